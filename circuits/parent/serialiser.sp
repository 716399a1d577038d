.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 c16 c16b c3 c3b c6 c6b q vdd vss

* INPUT REGISTERS
Xreg0 d0 c16 w0 vdd vss flip_flop
Xreg1 d1 c16 w1 vdd vss flip_flop
Xreg2 d2 c16 w2 vdd vss flip_flop
Xreg3 d3 c16 w3 vdd vss flip_flop
Xreg4 d4 c16 w4 vdd vss flip_flop
Xreg5 d5 c16 w5 vdd vss flip_flop
Xreg6 d6 c16 w6 vdd vss flip_flop
Xreg7 d7 c16 w7 vdd vss flip_flop

* 1.6 GHZ STAGE
* Each mux sends its d0 first, so the even stream takes bits 0, 2, 4, 6 in that order
* and the odd stream 1, 3, 5, 7.
Xeven0 w0 w4 c16 c16b even0 vdd vss serialiser_mux
Xeven1 w2 w6 c16 c16b even1 vdd vss serialiser_mux
Xodd0 w1 w5 c16 c16b odd0 vdd vss serialiser_mux
Xodd1 w3 w7 c16 c16b odd1 vdd vss serialiser_mux

* 3.2 GHZ STAGE
Xeven even0 even1 c3 c3b even vdd vss serialiser_mux
Xodd odd0 odd1 c3 c3b odd vdd vss serialiser_mux

* 6.4 GHZ STAGE
Xlast even odd c6 c6b q vdd vss serialiser_mux

* WIRES
Cw_w0 w0 vss {cwire*cfactor}
Cw_w1 w1 vss {cwire*cfactor}
Cw_w2 w2 vss {cwire*cfactor}
Cw_w3 w3 vss {cwire*cfactor}
Cw_w4 w4 vss {cwire*cfactor}
Cw_w5 w5 vss {cwire*cfactor}
Cw_w6 w6 vss {cwire*cfactor}
Cw_w7 w7 vss {cwire*cfactor}
Cw_even0 even0 vss {cwire*cfactor}
Cw_even1 even1 vss {cwire*cfactor}
Cw_odd0 odd0 vss {cwire*cfactor}
Cw_odd1 odd1 vss {cwire*cfactor}
Cw_even even vss {cwire*cfactor}
Cw_odd odd vss {cwire*cfactor}
.ends serialiser
