.subckt driver_leg data en_pu en_pd pad vddq vdd vss units=1

* DATA INPUT
Ninputp datab data vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum: six legs load the serialiser
Ninputn datab data vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* PULL-UP GATING
Nbufferp datad datab vdd vdd pmos_lvt l=20n nfin={max(1, nint(units/8))} asej={jarea(max(1, nint(units/8)))} adej={jarea(max(1, nint(units/8)))} psej={jperim(max(1, nint(units/8)))} pdej={jperim(max(1, nint(units/8)))}
Nbuffern datad datab vss vss nmos_lvt l=20n nfin={max(1, nint(units/8))} asej={jarea(max(1, nint(units/8)))} adej={jarea(max(1, nint(units/8)))} psej={jperim(max(1, nint(units/8)))} pdej={jperim(max(1, nint(units/8)))}
Ngateupp gateup datad vdd vdd pmos_lvt l=20n nfin={max(1, nint(units*3/4))} asej={jarea(max(1, nint(units*3/4)))} adej={jarea(max(1, nint(units*3/4)))} psej={jperim(max(1, nint(units*3/4)))} pdej={jperim(max(1, nint(units*3/4)))}
Ngateupholdp gateup en_pu vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static hold only
Ngateupn gateup datad stackup vss nmos_lvt l=20n nfin={max(1, nint(units/2))} asej={jarea(max(1, nint(units/2)))} adej={jarea(max(1, nint(units/2)))} psej={jperim(max(1, nint(units/2)))} pdej={jperim(max(1, nint(units/2)))}
Ngateupenn stackup en_pu vss vss nmos_lvt l=20n nfin={max(1, nint(units/2))} asej={jarea(max(1, nint(units/2)))} adej={jarea(max(1, nint(units/2)))} psej={jperim(max(1, nint(units/2)))} pdej={jperim(max(1, nint(units/2)))}

* PULL-DOWN GATING
Ngatedownp gatedownb datab vdd vdd pmos_lvt l=20n nfin={max(1, nint(units/8))} asej={jarea(max(1, nint(units/8)))} adej={jarea(max(1, nint(units/8)))} psej={jperim(max(1, nint(units/8)))} pdej={jperim(max(1, nint(units/8)))}
Ngatedownholdp gatedownb en_pd vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ static hold only
Ngatedownn gatedownb datab stackdown vss nmos_lvt l=20n nfin={max(1, nint(units*3/16))} asej={jarea(max(1, nint(units*3/16)))} adej={jarea(max(1, nint(units*3/16)))} psej={jperim(max(1, nint(units*3/16)))} pdej={jperim(max(1, nint(units*3/16)))} $ sets the fall delay equal to the rise
Ngatedownenn stackdown en_pd vss vss nmos_lvt l=20n nfin={max(1, nint(units*3/16))} asej={jarea(max(1, nint(units*3/16)))} adej={jarea(max(1, nint(units*3/16)))} psej={jperim(max(1, nint(units*3/16)))} pdej={jperim(max(1, nint(units*3/16)))}
Ndrivedownp gatedown gatedownb vdd vdd pmos_lvt l=20n nfin={max(1, nint(units*3/4))} asej={jarea(max(1, nint(units*3/4)))} adej={jarea(max(1, nint(units*3/4)))} psej={jperim(max(1, nint(units*3/4)))} pdej={jperim(max(1, nint(units*3/4)))}
Ndrivedownn gatedown gatedownb vss vss nmos_lvt l=20n nfin={max(1, nint(units/2))} asej={jarea(max(1, nint(units/2)))} adej={jarea(max(1, nint(units/2)))} psej={jperim(max(1, nint(units/2)))} pdej={jperim(max(1, nint(units/2)))}

* OUTPUT
* The output stage has its own supply pin, so that termination and pre-driver power are read
* apart. The pull-up's gate swings only to vdd, so vddq must not sit above vdd.
Npullup up gateup vddq vddq pmos_lvt l=20n nfin={14*units} asej={jarea(14*units)} adej={jarea(14*units)} psej={jperim(14*units)} pdej={jperim(14*units)} $ about 580 ohm a unit, the unit moves 4% from 0.35 to 0.70 V
Rup up pad {1020/units*rfactor}
Npulldown down gatedown vss vss nmos_lvt l=20n nfin={10*units} asej={jarea(10*units)} adej={jarea(10*units)} psej={jperim(10*units)} pdej={jperim(10*units)} $ about 610 ohm a unit, the unit rises 18% at a 0.70 V pad
Rdown down pad {990/units*rfactor}

* WIRE LOADS
Cw_datab datab vss {cwire*cfactor}
Cw_datad datad vss {cwire*cfactor}
Cw_gateup gateup vss {cwire*cfactor}
Cw_stackup stackup vss {cwire*cfactor}
Cw_gatedownb gatedownb vss {cwire*cfactor}
Cw_stackdown stackdown vss {cwire*cfactor}
Cw_gatedown gatedown vss {cwire*cfactor}
Cw_up up vss {cwire*cfactor}
Cw_down down vss {cwire*cfactor}
Cw_pad pad vss {cwire*cfactor}

.ends driver_leg
