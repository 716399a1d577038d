.subckt monitor_strongarm inp inn clk refp refn q qb vdd vss

* INTEGRATION
* The input pair and its tail are the data sampler's, so the monitor loads the preamp as a
* data sampler does.
Ntail tail clk vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Ninp thp inp tail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: pair offset sigma 4.3 mV
Ninn thn inn tail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

* THRESHOLD PAIR
* A copy of the input pair with its own tail, crossed onto the same integrating nodes: refp
* discharges thn as inp discharges thp, so the decision turns where inp - inn = refp - refn.
* With both pairs alike and at the same common mode the threshold is a ratio of two equal
* transconductances, whatever the clock or the decisions before it. Its own tail keeps the
* input pair's current, and so its gain, free of the threshold.
Nreftail reftail clk vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nrefp thn refp reftail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: as the input pair, for a gain of one
Nrefn thp refn reftail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

* REGENERATION
* Twice the data sampler's latch, since each integrating node carries two drains.
Nlatchp setb resetb thp vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nlatchn resetb setb thn vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nloadp setb resetb vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nloadn resetb setb vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* PRECHARGE
* 16 fins on the integrating nodes: with 8 the node a decision had discharged came back a
* little short, and the next decision leaned against the last one.
Nprep thp clk vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Npren thn clk vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nprsetb setb clk vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nprresetb resetb clk vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* NAND SR LATCH
* As in the data sampler: setb and resetb drive the foot devices, so the latch feeds no
* hysteresis back into the decision.
Nsetp q setb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nholdp q qb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nholdn q qb qstack vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsetn qstack setb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nresetp qb resetb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nholdbp qb q vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nholdbn qb q qbstack vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nresetn qbstack resetb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* WIRE LOADS
Cw_tail tail vss {cwire*cfactor}
Cw_reftail reftail vss {cwire*cfactor}
Cw_thp thp vss {cwire*cfactor}
Cw_thn thn vss {cwire*cfactor}
Cw_setb setb vss {cwire*cfactor}
Cw_resetb resetb vss {cwire*cfactor}
Cw_q q vss {cwire*cfactor}
Cw_qb qb vss {cwire*cfactor}
Cw_qstack qstack vss {cwire*cfactor}
Cw_qbstack qbstack vss {cwire*cfactor}
.ends monitor_strongarm
