.subckt receiver in cal en men vc0 vc1 vc2 vc3 vc4 tc0 tc1 tc2 tc3 tc4 nbias
+ p0 p90 p180 p270 mclk s0 s1 s2 s3 sm vdd_preamp vdd_sampler vss

* PREAMP AND REFERENCE
Xvref vc0 vc1 vc2 vc3 vc4 en vref vdd_preamp vss vref_dac
Xpre in vref cal en nbias outp outn vdd_preamp vss preamp

* DATA SAMPLERS
Xs0 outp outn p0 thp0 thn0 s0 sb0 vdd_sampler vss strongarm
Xs1 outp outn p90 thp1 thn1 s1 sb1 vdd_sampler vss strongarm
Xs2 outp outn p180 thp2 thn2 s2 sb2 vdd_sampler vss strongarm
Xs3 outp outn p270 thp3 thn3 s3 sb3 vdd_sampler vss strongarm

* MONITOR
* The DAC's two levels drive the monitor's threshold pair.
Xsm outp outn mclk mrefp mrefn sm smb vdd_sampler vss monitor_strongarm
Xthr tc0 tc1 tc2 tc3 tc4 men nbias mrefp mrefn vdd_sampler vss threshold_dac

* WIRES
Cw_vref vref vss {cwire*cfactor}
* the preamp outputs run to five samplers, so they carry two wire loads
Cw_outp outp vss {2*cwire*cfactor}
Cw_outn outn vss {2*cwire*cfactor}
Cw_mrefp mrefp vss {cwire*cfactor}
Cw_mrefn mrefn vss {cwire*cfactor}
.ends receiver
