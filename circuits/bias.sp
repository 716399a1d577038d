.subckt bias en nbias pbias vdd vss

* BETA MULTIPLIER
Nreference nbias nbias vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 fins at 10 uA: the mirror reference
Nwide pbias nbias source vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ 16x: a third less supply sensitivity than 4x
Rsource source vss {11.8e3*rfactor} $ 10 uA at tt
Nmirror nbias pbias vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndiode pbias pbias vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* START-UP
* Two stacked rvt diodes lift nbias while vdd - nbias exceeds two thresholds, and leak only nA once the loop runs.
Nstartswitch start1 enb vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nstartp start2 start2 start1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nstartn start2 start2 nbias vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* SHUTDOWN
Ninvp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npullup pbias en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulldown nbias enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* WIRE LOADS
Cw_nbias nbias vss {cwire*cfactor}
Cw_pbias pbias vss {cwire*cfactor}
Cw_source source vss {cwire*cfactor}
Cw_start1 start1 vss {cwire*cfactor}
Cw_start2 start2 vss {cwire*cfactor}
Cw_enb enb vss {cwire*cfactor}

.ends
