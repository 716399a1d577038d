.subckt read_path in cal en men vc0 vc1 vc2 vc3 vc4 tc0 tc1 tc2 tc3 tc4
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 mc0 mc1 mc2 mc3 mc4 mc5 mc6 i q ib qb rstb
+ r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk rclkq vdd_preamp vdd_sampler vdd_interpolator
+ vdd_deserialiser vss

Xbias en nbias pbias vdd_preamp vss bias
Xrx in cal en men vc0 vc1 vc2 vc3 vc4 tc0 tc1 tc2 tc3 tc4 nbias
+ p0 p90 p180 p270 mclk s0 s1 s2 s3 sm vdd_preamp vdd_sampler vss receiver

* DATA AND MONITOR INTERPOLATORS
Xpid i q ib qb dc0 dc1 dc2 dc3 dc4 dc5 dc6 en p0 p90 p180 p270 vdd_interpolator vss interpolator
Xpim i q ib qb mc0 mc1 mc2 mc3 mc4 mc5 mc6 men mclk m90 m180 m270 vdd_interpolator vss interpolator

* RETIMING ON THE DATA PHASES
Xdes s0 s1 s2 s3 sm p0 p90 p180 p270 rstb r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk rclkq
+ vdd_deserialiser vss deserialiser

* WIRES
Cw_nbias nbias vss {cwire*cfactor}
Cw_pbias pbias vss {cwire*cfactor}
Cw_p0 p0 vss {cwire*cfactor}
Cw_p90 p90 vss {cwire*cfactor}
Cw_p180 p180 vss {cwire*cfactor}
Cw_p270 p270 vss {cwire*cfactor}
Cw_mclk mclk vss {cwire*cfactor}
Cw_m90 m90 vss {cwire*cfactor}
Cw_m180 m180 vss {cwire*cfactor}
Cw_m270 m270 vss {cwire*cfactor}
Cw_s0 s0 vss {cwire*cfactor}
Cw_s1 s1 vss {cwire*cfactor}
Cw_s2 s2 vss {cwire*cfactor}
Cw_s3 s3 vss {cwire*cfactor}
Cw_sm sm vss {cwire*cfactor}
.ends read_path
