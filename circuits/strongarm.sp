.subckt strongarm inp inn clk thp thn q qb vdd vss

* INTEGRATION
Ntail tail clk vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Ninp thp inp tail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: pair offset sigma 4.3 mV
Ninn thn inn tail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}

* REGENERATION
Nlatchp setb resetb thp vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlatchn resetb setb thn vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nloadp setb resetb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nloadn resetb setb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* PRECHARGE
Nprep thp clk vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npren thn clk vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nprsetb setb clk vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nprresetb resetb clk vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* NAND SR LATCH
* setb and resetb drive the foot device of each NAND, so their load does not depend on the
* stored state. With them on top the latch fed back 12 mV of hysteresis into the decision.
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
Cw_thp thp vss {cwire*cfactor}
Cw_thn thn vss {cwire*cfactor}
Cw_setb setb vss {cwire*cfactor}
Cw_resetb resetb vss {cwire*cfactor}
Cw_q q vss {cwire*cfactor}
Cw_qb qb vss {cwire*cfactor}
Cw_qstack qstack vss {cwire*cfactor}
Cw_qbstack qbstack vss {cwire*cfactor}
.ends strongarm
