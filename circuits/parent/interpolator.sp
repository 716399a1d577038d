.subckt interpolator i q ib qb code0 code1 code2 code3 code4 code5 code6 en p0 p90 p180 p270 vdd vss

* QUADRANT EDGES
* The mixers invert, so the first mux takes the clocks in complement order. edge0 to
* edge3 are the four clock phases from the start of the selected quadrant onwards.
Xmuxnear ib qb i q code5 code6 en edge0 edge1 vdd vss quadrant_mux
Xmuxfar i q ib qb code5 code6 en edge2 edge3 vdd vss quadrant_mux

* MIXERS
* p180 and p270 are mixed from the opposite edges rather than inverted from p0 and
* p90, so every output rising edge is made the same way and each edge net feeds one
* a input and one b input.
Xmix0 edge0 edge1 code0 code1 code2 code3 code4 en p0 vdd vss interpolator_mixer
Xmix90 edge1 edge2 code0 code1 code2 code3 code4 en p90 vdd vss interpolator_mixer
Xmix180 edge2 edge3 code0 code1 code2 code3 code4 en p180 vdd vss interpolator_mixer
Xmix270 edge3 edge0 code0 code1 code2 code3 code4 en p270 vdd vss interpolator_mixer

* WIRE LOADS
Cw_edge0 edge0 vss {cwire*cfactor}
Cw_edge1 edge1 vss {cwire*cfactor}
Cw_edge2 edge2 vss {cwire*cfactor}
Cw_edge3 edge3 vss {cwire*cfactor}
.ends interpolator
