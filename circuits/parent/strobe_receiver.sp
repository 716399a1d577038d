.subckt strobe_receiver inp inn en rstb i q ib qb vdd vss
Xreceiver inp inn en clk clkb vdd vss clock_receiver
Xdivider clk clkb rstb i q ib qb vdd vss divider

* WIRES
Cw_clk clk vss {cwire*cfactor}
Cw_clkb clkb vss {cwire*cfactor}
.ends strobe_receiver
