.subckt tx_clock inp inn en rstb c6 c6b c3 c3b c16 c16b wclk wclkb vdd vss
Xreceiver inp inn en c6 c6b vdd vss clock_receiver

* DIVIDER CHAIN
Xdivide3 c6 c6b rstb c3 q3 c3b qb3 vdd vss divider
Xdivide16 c3 c3b rstb c16 q16 c16b qb16 vdd vss divider
Xdivideword c16 c16b rstb wclk qword wclkb qbword vdd vss divider

* WIRES
Cw_c6 c6 vss {cwire*cfactor}
Cw_c6b c6b vss {cwire*cfactor}
Cw_c3 c3 vss {cwire*cfactor}
Cw_c3b c3b vss {cwire*cfactor}
Cw_c16 c16 vss {cwire*cfactor}
Cw_c16b c16b vss {cwire*cfactor}
.ends tx_clock
