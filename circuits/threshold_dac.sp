.subckt threshold_dac code0 code1 code2 code3 code4 en nbias outp outn vdd vss

* The monitor's threshold is the difference of two levels taken from one resistor string:
* outp from tap k and outn from tap 31 - k, so outp - outn = (2k - 31) string steps, zero
* between codes 15 and 16. A string from vdd makes the step a fixed fraction of the supply.
* The current-steering DAC it replaces took its step from the bias cell's current times a
* resistor, which rose 15% from tt to ss, and with the threshold pair's own spread the range
* at ss ran past what the preamp can reach while tt fell short of 145 mV. nbias is unused.

* CODE INVERTERS
* 4 fins: codeb0 drives 32 of the 24-fin switch gates.
Ninvp0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvn0 codeb0 code0 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvp1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvn1 codeb1 code1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvp2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvn2 codeb2 code2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvp3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvn3 codeb3 code3 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvp4 codeb4 code4 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninvn4 codeb4 code4 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* RESISTOR STRING
* 44 uA at tt: 4.38 mV a step, 0.452 to 0.588 V, centred on the preamp output's common mode
* (0.52 V), so the threshold pair works at the input pair's. The two outputs move apart by
* 8.75 mV a code, which the two pairs turn into about 9.8 mV at the sampler input.
Rtop vdd tap31 {2565*rfactor}
Rstring31 tap31 tap30 {100*rfactor}
Rstring30 tap30 tap29 {100*rfactor}
Rstring29 tap29 tap28 {100*rfactor}
Rstring28 tap28 tap27 {100*rfactor}
Rstring27 tap27 tap26 {100*rfactor}
Rstring26 tap26 tap25 {100*rfactor}
Rstring25 tap25 tap24 {100*rfactor}
Rstring24 tap24 tap23 {100*rfactor}
Rstring23 tap23 tap22 {100*rfactor}
Rstring22 tap22 tap21 {100*rfactor}
Rstring21 tap21 tap20 {100*rfactor}
Rstring20 tap20 tap19 {100*rfactor}
Rstring19 tap19 tap18 {100*rfactor}
Rstring18 tap18 tap17 {100*rfactor}
Rstring17 tap17 tap16 {100*rfactor}
Rstring16 tap16 tap15 {100*rfactor}
Rstring15 tap15 tap14 {100*rfactor}
Rstring14 tap14 tap13 {100*rfactor}
Rstring13 tap13 tap12 {100*rfactor}
Rstring12 tap12 tap11 {100*rfactor}
Rstring11 tap11 tap10 {100*rfactor}
Rstring10 tap10 tap9 {100*rfactor}
Rstring9 tap9 tap8 {100*rfactor}
Rstring8 tap8 tap7 {100*rfactor}
Rstring7 tap7 tap6 {100*rfactor}
Rstring6 tap6 tap5 {100*rfactor}
Rstring5 tap5 tap4 {100*rfactor}
Rstring4 tap4 tap3 {100*rfactor}
Rstring3 tap3 tap2 {100*rfactor}
Rstring2 tap2 tap1 {100*rfactor}
Rstring1 tap1 tap0 {100*rfactor}
Rbottom tap0 foot {10.2e3*rfactor}
Nfoot foot en vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ about 130 ohm, so en low leaves no current

* P TREE
Nplo0_0 p1_0 code0 tap0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: a code settles to 0.1 mV in two cycles at ss
Nphi0_0 p1_0 codeb0 tap1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_1 p1_1 code0 tap2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_1 p1_1 codeb0 tap3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_2 p1_2 code0 tap4 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_2 p1_2 codeb0 tap5 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_3 p1_3 code0 tap6 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_3 p1_3 codeb0 tap7 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_4 p1_4 code0 tap8 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_4 p1_4 codeb0 tap9 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_5 p1_5 code0 tap10 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_5 p1_5 codeb0 tap11 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_6 p1_6 code0 tap12 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_6 p1_6 codeb0 tap13 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_7 p1_7 code0 tap14 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_7 p1_7 codeb0 tap15 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_8 p1_8 code0 tap16 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_8 p1_8 codeb0 tap17 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_9 p1_9 code0 tap18 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_9 p1_9 codeb0 tap19 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_10 p1_10 code0 tap20 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_10 p1_10 codeb0 tap21 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_11 p1_11 code0 tap22 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_11 p1_11 codeb0 tap23 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_12 p1_12 code0 tap24 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_12 p1_12 codeb0 tap25 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_13 p1_13 code0 tap26 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_13 p1_13 codeb0 tap27 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_14 p1_14 code0 tap28 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_14 p1_14 codeb0 tap29 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo0_15 p1_15 code0 tap30 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi0_15 p1_15 codeb0 tap31 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_0 p2_0 code1 p1_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_0 p2_0 codeb1 p1_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_1 p2_1 code1 p1_2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_1 p2_1 codeb1 p1_3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_2 p2_2 code1 p1_4 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_2 p2_2 codeb1 p1_5 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_3 p2_3 code1 p1_6 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_3 p2_3 codeb1 p1_7 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_4 p2_4 code1 p1_8 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_4 p2_4 codeb1 p1_9 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_5 p2_5 code1 p1_10 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_5 p2_5 codeb1 p1_11 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_6 p2_6 code1 p1_12 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_6 p2_6 codeb1 p1_13 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo1_7 p2_7 code1 p1_14 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi1_7 p2_7 codeb1 p1_15 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo2_0 p3_0 code2 p2_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi2_0 p3_0 codeb2 p2_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo2_1 p3_1 code2 p2_2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi2_1 p3_1 codeb2 p2_3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo2_2 p3_2 code2 p2_4 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi2_2 p3_2 codeb2 p2_5 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo2_3 p3_3 code2 p2_6 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi2_3 p3_3 codeb2 p2_7 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo3_0 p4_0 code3 p3_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi3_0 p4_0 codeb3 p3_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo3_1 p4_1 code3 p3_2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi3_1 p4_1 codeb3 p3_3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nplo4_0 outp code4 p4_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nphi4_0 outp codeb4 p4_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

* outn takes tap 31 - k: the same tree with every code bit inverted
* N TREE
Nnlo0_0 n1_0 codeb0 tap0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: a code settles to 0.1 mV in two cycles at ss
Nnhi0_0 n1_0 code0 tap1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_1 n1_1 codeb0 tap2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_1 n1_1 code0 tap3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_2 n1_2 codeb0 tap4 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_2 n1_2 code0 tap5 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_3 n1_3 codeb0 tap6 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_3 n1_3 code0 tap7 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_4 n1_4 codeb0 tap8 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_4 n1_4 code0 tap9 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_5 n1_5 codeb0 tap10 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_5 n1_5 code0 tap11 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_6 n1_6 codeb0 tap12 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_6 n1_6 code0 tap13 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_7 n1_7 codeb0 tap14 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_7 n1_7 code0 tap15 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_8 n1_8 codeb0 tap16 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_8 n1_8 code0 tap17 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_9 n1_9 codeb0 tap18 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_9 n1_9 code0 tap19 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_10 n1_10 codeb0 tap20 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_10 n1_10 code0 tap21 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_11 n1_11 codeb0 tap22 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_11 n1_11 code0 tap23 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_12 n1_12 codeb0 tap24 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_12 n1_12 code0 tap25 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_13 n1_13 codeb0 tap26 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_13 n1_13 code0 tap27 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_14 n1_14 codeb0 tap28 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_14 n1_14 code0 tap29 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo0_15 n1_15 codeb0 tap30 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi0_15 n1_15 code0 tap31 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_0 n2_0 codeb1 n1_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_0 n2_0 code1 n1_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_1 n2_1 codeb1 n1_2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_1 n2_1 code1 n1_3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_2 n2_2 codeb1 n1_4 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_2 n2_2 code1 n1_5 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_3 n2_3 codeb1 n1_6 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_3 n2_3 code1 n1_7 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_4 n2_4 codeb1 n1_8 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_4 n2_4 code1 n1_9 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_5 n2_5 codeb1 n1_10 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_5 n2_5 code1 n1_11 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_6 n2_6 codeb1 n1_12 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_6 n2_6 code1 n1_13 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo1_7 n2_7 codeb1 n1_14 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi1_7 n2_7 code1 n1_15 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo2_0 n3_0 codeb2 n2_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi2_0 n3_0 code2 n2_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo2_1 n3_1 codeb2 n2_2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi2_1 n3_1 code2 n2_3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo2_2 n3_2 codeb2 n2_4 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi2_2 n3_2 code2 n2_5 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo2_3 n3_3 codeb2 n2_6 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi2_3 n3_3 code2 n2_7 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo3_0 n4_0 codeb3 n3_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi3_0 n4_0 code3 n3_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo3_1 n4_1 codeb3 n3_2 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi3_1 n4_1 code3 n3_3 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnlo4_0 outn codeb4 n4_0 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nnhi4_0 outn code4 n4_1 vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

* FILTER
* 20 fF with the tree's own capacitance: a step from code 0 to 16 came within 3.5 mV after one
* 3.2 GHz cycle and 0.1 mV after two at ss, and the threshold pair's kickback is spread over
* the cycle. With 8-fin switches and 40 fF the same step was 45% short after a cycle.
Cfiltp outp vss {20e-15*cfactor}
Cfiltn outn vss {20e-15*cfactor}

* WIRE LOADS
Cw_codeb0 codeb0 vss {cwire*cfactor}
Cw_codeb1 codeb1 vss {cwire*cfactor}
Cw_codeb2 codeb2 vss {cwire*cfactor}
Cw_codeb3 codeb3 vss {cwire*cfactor}
Cw_codeb4 codeb4 vss {cwire*cfactor}
Cw_foot foot vss {cwire*cfactor}
Cw_outp outp vss {cwire*cfactor}
Cw_outn outn vss {cwire*cfactor}
Cw_tap0 tap0 vss {cwire*cfactor}
Cw_tap1 tap1 vss {cwire*cfactor}
Cw_tap2 tap2 vss {cwire*cfactor}
Cw_tap3 tap3 vss {cwire*cfactor}
Cw_tap4 tap4 vss {cwire*cfactor}
Cw_tap5 tap5 vss {cwire*cfactor}
Cw_tap6 tap6 vss {cwire*cfactor}
Cw_tap7 tap7 vss {cwire*cfactor}
Cw_tap8 tap8 vss {cwire*cfactor}
Cw_tap9 tap9 vss {cwire*cfactor}
Cw_tap10 tap10 vss {cwire*cfactor}
Cw_tap11 tap11 vss {cwire*cfactor}
Cw_tap12 tap12 vss {cwire*cfactor}
Cw_tap13 tap13 vss {cwire*cfactor}
Cw_tap14 tap14 vss {cwire*cfactor}
Cw_tap15 tap15 vss {cwire*cfactor}
Cw_tap16 tap16 vss {cwire*cfactor}
Cw_tap17 tap17 vss {cwire*cfactor}
Cw_tap18 tap18 vss {cwire*cfactor}
Cw_tap19 tap19 vss {cwire*cfactor}
Cw_tap20 tap20 vss {cwire*cfactor}
Cw_tap21 tap21 vss {cwire*cfactor}
Cw_tap22 tap22 vss {cwire*cfactor}
Cw_tap23 tap23 vss {cwire*cfactor}
Cw_tap24 tap24 vss {cwire*cfactor}
Cw_tap25 tap25 vss {cwire*cfactor}
Cw_tap26 tap26 vss {cwire*cfactor}
Cw_tap27 tap27 vss {cwire*cfactor}
Cw_tap28 tap28 vss {cwire*cfactor}
Cw_tap29 tap29 vss {cwire*cfactor}
Cw_tap30 tap30 vss {cwire*cfactor}
Cw_tap31 tap31 vss {cwire*cfactor}
Cw_p1_0 p1_0 vss {cwire*cfactor}
Cw_p1_1 p1_1 vss {cwire*cfactor}
Cw_p1_2 p1_2 vss {cwire*cfactor}
Cw_p1_3 p1_3 vss {cwire*cfactor}
Cw_p1_4 p1_4 vss {cwire*cfactor}
Cw_p1_5 p1_5 vss {cwire*cfactor}
Cw_p1_6 p1_6 vss {cwire*cfactor}
Cw_p1_7 p1_7 vss {cwire*cfactor}
Cw_p1_8 p1_8 vss {cwire*cfactor}
Cw_p1_9 p1_9 vss {cwire*cfactor}
Cw_p1_10 p1_10 vss {cwire*cfactor}
Cw_p1_11 p1_11 vss {cwire*cfactor}
Cw_p1_12 p1_12 vss {cwire*cfactor}
Cw_p1_13 p1_13 vss {cwire*cfactor}
Cw_p1_14 p1_14 vss {cwire*cfactor}
Cw_p1_15 p1_15 vss {cwire*cfactor}
Cw_p2_0 p2_0 vss {cwire*cfactor}
Cw_p2_1 p2_1 vss {cwire*cfactor}
Cw_p2_2 p2_2 vss {cwire*cfactor}
Cw_p2_3 p2_3 vss {cwire*cfactor}
Cw_p2_4 p2_4 vss {cwire*cfactor}
Cw_p2_5 p2_5 vss {cwire*cfactor}
Cw_p2_6 p2_6 vss {cwire*cfactor}
Cw_p2_7 p2_7 vss {cwire*cfactor}
Cw_p3_0 p3_0 vss {cwire*cfactor}
Cw_p3_1 p3_1 vss {cwire*cfactor}
Cw_p3_2 p3_2 vss {cwire*cfactor}
Cw_p3_3 p3_3 vss {cwire*cfactor}
Cw_p4_0 p4_0 vss {cwire*cfactor}
Cw_p4_1 p4_1 vss {cwire*cfactor}
Cw_n1_0 n1_0 vss {cwire*cfactor}
Cw_n1_1 n1_1 vss {cwire*cfactor}
Cw_n1_2 n1_2 vss {cwire*cfactor}
Cw_n1_3 n1_3 vss {cwire*cfactor}
Cw_n1_4 n1_4 vss {cwire*cfactor}
Cw_n1_5 n1_5 vss {cwire*cfactor}
Cw_n1_6 n1_6 vss {cwire*cfactor}
Cw_n1_7 n1_7 vss {cwire*cfactor}
Cw_n1_8 n1_8 vss {cwire*cfactor}
Cw_n1_9 n1_9 vss {cwire*cfactor}
Cw_n1_10 n1_10 vss {cwire*cfactor}
Cw_n1_11 n1_11 vss {cwire*cfactor}
Cw_n1_12 n1_12 vss {cwire*cfactor}
Cw_n1_13 n1_13 vss {cwire*cfactor}
Cw_n1_14 n1_14 vss {cwire*cfactor}
Cw_n1_15 n1_15 vss {cwire*cfactor}
Cw_n2_0 n2_0 vss {cwire*cfactor}
Cw_n2_1 n2_1 vss {cwire*cfactor}
Cw_n2_2 n2_2 vss {cwire*cfactor}
Cw_n2_3 n2_3 vss {cwire*cfactor}
Cw_n2_4 n2_4 vss {cwire*cfactor}
Cw_n2_5 n2_5 vss {cwire*cfactor}
Cw_n2_6 n2_6 vss {cwire*cfactor}
Cw_n2_7 n2_7 vss {cwire*cfactor}
Cw_n3_0 n3_0 vss {cwire*cfactor}
Cw_n3_1 n3_1 vss {cwire*cfactor}
Cw_n3_2 n3_2 vss {cwire*cfactor}
Cw_n3_3 n3_3 vss {cwire*cfactor}
Cw_n4_0 n4_0 vss {cwire*cfactor}
Cw_n4_1 n4_1 vss {cwire*cfactor}
.ends threshold_dac
