.subckt threshold_dac code0 code1 code2 code3 code4 en nbias outp outn vdd vss

* REFERENCE
* The unit current is a copy of the on-current of a pmos stack with its gates at vss and is not
* mirrored from nbias. Most of the threshold is the DC drop of this current across the sampler's
* precharge pmos devices, and the stack current follows their on-resistance inversely over corners.
* The stack runs from en, so en low cuts every source. The nbias port is kept and left unused.
Nstack1 stack1 vss en vdd pmos_slvt l=20n nfin=1
Nstack2 stack2 vss stack1 vdd pmos_slvt l=20n nfin=1
Nstack3 unit_bias vss stack2 vdd pmos_slvt l=20n nfin=1 $ three slvt: 14 uA at tt, LSB near 10 mV
Ndiode unit_bias unit_bias vss vss nmos_lvt l=20n nfin=6 $ 2.4 uA per source fin at tt

* CODE INVERTERS
Ninvp0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=1
Ninvn0 codeb0 code0 vss vss nmos_lvt l=20n nfin=1
Ninvp1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=1
Ninvn1 codeb1 code1 vss vss nmos_lvt l=20n nfin=1
Ninvp2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=1
Ninvn2 codeb2 code2 vss vss nmos_lvt l=20n nfin=1
Ninvp3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=1
Ninvn3 codeb3 code3 vss vss nmos_lvt l=20n nfin=1
Ninvp4 codeb4 code4 vdd vdd pmos_lvt l=20n nfin=1
Ninvn4 codeb4 code4 vss vss nmos_lvt l=20n nfin=1

* SOURCES
Nfixed outp unit_bias vss vss nmos_lvt l=20n nfin=1 $ puts the zero at code 16
Nsource0 tap0 unit_bias vss vss nmos_lvt l=20n nfin=1
Nsource1 tap1 unit_bias vss vss nmos_lvt l=20n nfin=2
Nsource2 tap2 unit_bias vss vss nmos_lvt l=20n nfin=4
Nsource3 tap3 unit_bias vss vss nmos_lvt l=20n nfin=8
Nsource4 tap4 unit_bias vss vss nmos_lvt l=20n nfin=16

* SWITCHES
* The rvt switches hold every tap near 0.3 V, below the level at which outp and outn decide,
* so little tap charge flows back into them during integration.
Nsteern0 outn code0 tap0 vss nmos_rvt l=20n nfin=1
Nsteerp0 outp codeb0 tap0 vss nmos_rvt l=20n nfin=1
Nsteern1 outn code1 tap1 vss nmos_rvt l=20n nfin=2
Nsteerp1 outp codeb1 tap1 vss nmos_rvt l=20n nfin=2
Nsteern2 outn code2 tap2 vss nmos_rvt l=20n nfin=4
Nsteerp2 outp codeb2 tap2 vss nmos_rvt l=20n nfin=4
Nsteern3 outn code3 tap3 vss nmos_rvt l=20n nfin=8
Nsteerp3 outp codeb3 tap3 vss nmos_rvt l=20n nfin=8
Nsteern4 outn code4 tap4 vss nmos_rvt l=20n nfin=16
Nsteerp4 outp codeb4 tap4 vss nmos_rvt l=20n nfin=16

* GATE BYPASS
* A falling outp or outn kicks the switch gates through Cgd and lifts the tap charge into the node.
* Equal bypass on both gates of a pair keeps that kick alike on the two sides.
Cbypass0 code0 vss {20e-15*cfactor}
Cbypassb0 codeb0 vss {20e-15*cfactor}
Cbypass1 code1 vss {20e-15*cfactor}
Cbypassb1 codeb1 vss {20e-15*cfactor}
Cbypass2 code2 vss {20e-15*cfactor}
Cbypassb2 codeb2 vss {20e-15*cfactor}
Cbypass3 code3 vss {20e-15*cfactor}
Cbypassb3 codeb3 vss {20e-15*cfactor}
Cbypass4 code4 vss {20e-15*cfactor}
Cbypassb4 codeb4 vss {20e-15*cfactor}

* TAP MATCHING
* Late in evaluation each tap returns its charge into the out node it is steered to. With one
* wire load per tap that charge does not follow the bit weight, and the carry steps came out up to
* twice the mean. These capacitors make the extra load of every tap proportional to its weight.
Cmatch1 tap1 vss {1*cwire*cfactor}
Cmatch2 tap2 vss {3*cwire*cfactor}
Cmatch3 tap3 vss {7*cwire*cfactor}
Cmatch4 tap4 vss {15*cwire*cfactor}

* WIRE LOADS
Cw_stack1 stack1 vss {cwire*cfactor}
Cw_stack2 stack2 vss {cwire*cfactor}
Cw_unit_bias unit_bias vss {cwire*cfactor}
Cw_codeb0 codeb0 vss {cwire*cfactor}
Cw_codeb1 codeb1 vss {cwire*cfactor}
Cw_codeb2 codeb2 vss {cwire*cfactor}
Cw_codeb3 codeb3 vss {cwire*cfactor}
Cw_codeb4 codeb4 vss {cwire*cfactor}
Cw_tap0 tap0 vss {cwire*cfactor}
Cw_tap1 tap1 vss {cwire*cfactor}
Cw_tap2 tap2 vss {cwire*cfactor}
Cw_tap3 tap3 vss {cwire*cfactor}
Cw_tap4 tap4 vss {cwire*cfactor}
Cw_outp outp vss {cwire*cfactor}
Cw_outn outn vss {cwire*cfactor}
.ends threshold_dac
