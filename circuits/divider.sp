.subckt divider clk clkb rstb i q ib qb vdd vss

* RESET
Nrstp rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrstn rst rstb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* MASTER LATCH
* Open while clk is high, i takes qb and ib takes q. Reset turns off the rail stack so
* that the latch never fights the reset pull-down.
Nmgatep mrailp rst vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: stack costs little against the 12-fin inputs
Nmclkp mtop clkb mrailp vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nmgaten mrailn rstb vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nmclkn mbottom clk mrailn vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nmpi i q mtop vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: i and ib carry more mux load than q and qb
Nmni i q mbottom vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmpib ib qb mtop vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmnib ib qb mbottom vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmki i ib vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ keeper only
Nmkin i ib vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nmkib ib i vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nmkibn ib i vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* SLAVE LATCH
* Open while clk is low, q takes i and qb takes ib. The always-on rail devices
* match the master stack, so both latches have the same clock-to-output delay.
Nsgatep srailp vss vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nsclkp stop clk srailp vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nsgaten srailn vdd vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nsclkn sbottom clkb srailn vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nspq q ib stop vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nsnq q ib sbottom vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nspqb qb i stop vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nsnqb qb i sbottom vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nskq q qb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nskqn q qb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nskqb qb q vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nskqbn qb q vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* RESET PULL-DOWNS
Nclri i rst vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: twice the keeper
Nclrq q rst vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}

* WIRE LOADS
Cw_rst rst vss {cwire*cfactor}
Cw_mrailp mrailp vss {cwire*cfactor}
Cw_mrailn mrailn vss {cwire*cfactor}
Cw_mtop mtop vss {cwire*cfactor}
Cw_mbottom mbottom vss {cwire*cfactor}
Cw_srailp srailp vss {cwire*cfactor}
Cw_srailn srailn vss {cwire*cfactor}
Cw_stop stop vss {cwire*cfactor}
Cw_sbottom sbottom vss {cwire*cfactor}
Cw_i i vss {cwire*cfactor}
Cw_ib ib vss {cwire*cfactor}
Cw_q q vss {cwire*cfactor}
Cw_qb qb vss {cwire*cfactor}
.ends divider
