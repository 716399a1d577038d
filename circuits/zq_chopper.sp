.subckt zq_chopper rzq pdnode sel_pd chop half inp inn vdd vss

* VDDQ/2 REFERENCE
Rhalfup vdd half {5e3*rfactor}
Rhalfdown half vss {5e3*rfactor}
Chalf half vss {100f*cfactor}

* CONTROL INVERTERS
Nselp sel_pdb sel_pd vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nseln sel_pdb sel_pd vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nchopp chopb chop vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nchopn chopb chop vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* NODE SELECT
Nrzqn rzq sel_pdb node vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrzqp rzq sel_pd node vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Npdnoden pdnode sel_pd node vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Npdnodep pdnode sel_pdb node vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* CHOPPER
Nstraightpn node chopb inp vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nstraightpp node chop inp vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nstraightnn half chopb inn vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nstraightnp half chop inn vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ncrosspn half chop inp vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ncrosspp half chopb inp vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ncrossnn node chop inn vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ncrossnp node chopb inn vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* KICKBACK HOLD
* Equal capacitors sit on the comparator side of the switches. Without them the kickback
* through the unequal switch paths left a few millivolts of error that chopping does not cancel.
Cinp inp vss {10f*cfactor}
Cinn inn vss {10f*cfactor}

* WIRE LOADS
Cw_half half vss {cwire*cfactor}
Cw_sel_pdb sel_pdb vss {cwire*cfactor}
Cw_chopb chopb vss {cwire*cfactor}
Cw_node node vss {cwire*cfactor}
Cw_inp inp vss {cwire*cfactor}
Cw_inn inn vss {cwire*cfactor}

.ends zq_chopper
