.subckt pad pad vdd vss

* ESD CLAMPS
Nclampn pad vss vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ gate at its own rail, so off in normal operation
Nclampp pad vdd vdd vdd pmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}

* PAD METAL
Cmetal pad vss {198.8f*cfactor} $ 200 fF in all with the clamps at tt

* WIRE LOADS
Cw_pad pad vss {cwire*cfactor}

.ends pad
