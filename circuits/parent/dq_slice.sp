* The read and write decks carry read_path and the serialiser on their own, each with the
* shared pad and driver, to keep the simulated device count down. This parent is the whole pin.
.subckt dq_slice pad d0 d1 d2 d3 d4 d5 d6 d7 c16 c16b c3 c3b c6 c6b
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ cal en men vc0 vc1 vc2 vc3 vc4 tc0 tc1 tc2 tc3 tc4
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 mc0 mc1 mc2 mc3 mc4 mc5 mc6 i q ib qb rstb
+ r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk rclkq vddq vdd_predriver vdd_serialiser vdd_preamp
+ vdd_sampler vdd_interpolator vdd_deserialiser vss

Xpad pad vddq vss pad
Xser d0 d1 d2 d3 d4 d5 d6 d7 c16 c16b c3 c3b c6 c6b data vdd_serialiser vss serialiser
Xdrv data pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vddq vdd_predriver vss driver
Xrd pad cal en men vc0 vc1 vc2 vc3 vc4 tc0 tc1 tc2 tc3 tc4
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 mc0 mc1 mc2 mc3 mc4 mc5 mc6 i q ib qb rstb
+ r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk rclkq vdd_preamp vdd_sampler vdd_interpolator
+ vdd_deserialiser vss read_path

Cw_data data vss {cwire*cfactor}
.ends dq_slice
