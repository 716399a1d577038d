.subckt clock_receiver inp inn en out outb vdd vss

* ENABLE
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* INPUT INVERTERS
Nheada topa enb vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ 24 fins: shared with the pair, keeps the rails stiff
Nfoota bottoma en vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Npa a inp topa vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ 12 fins: beats the pair early in the swing
Nna a inp bottoma vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nheadb topb enb vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Nfootb bottomb en vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Npb b inn topb vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nnb b inn bottomb vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}

* CROSS-COUPLED PAIR
* The pair runs from the gated rails, so it goes dead with en low and the 1-fin
* holds can set the power-down state without a fight.
Npka a b topa vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: ties the crossings of a and b, narrows duty spread over corners
Nnka a b bottoma vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Npkb b a topb vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nnkb b a bottomb vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}

* POWER-DOWN STATE
Nholda a en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nholdb b enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* OUTPUT INVERTERS
Npo out a vdd vdd pmos_lvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)} $ 13:21 centres duty over corners
Nno out a vss vss nmos_lvt l=20n nfin=21 asej={jarea(21)} adej={jarea(21)} psej={jperim(21)} pdej={jperim(21)}
Npob outb b vdd vdd pmos_lvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}
Nnob outb b vss vss nmos_lvt l=20n nfin=21 asej={jarea(21)} adej={jarea(21)} psej={jperim(21)} pdej={jperim(21)}

* WIRE LOADS
Cw_enb enb vss {cwire*cfactor}
Cw_topa topa vss {cwire*cfactor}
Cw_bottoma bottoma vss {cwire*cfactor}
Cw_topb topb vss {cwire*cfactor}
Cw_bottomb bottomb vss {cwire*cfactor}
Cw_a a vss {cwire*cfactor}
Cw_b b vss {cwire*cfactor}
Cw_out out vss {cwire*cfactor}
Cw_outb outb vss {cwire*cfactor}
.ends clock_receiver
