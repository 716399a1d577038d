.subckt quadrant_mux i q ib qb sel0 sel1 en a b vdd vss

* SELECT COMPLEMENTS
Nsel0p sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel0n sel0b sel0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel1p sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel1n sel1b sel1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* PHASE OR COMPLEMENT, BY SEL1
* The tree carries the complement of each output because the output NAND inverts.
* pair1 feeds a only, pair2 feeds both outputs and pair3 feeds b only.
Npair1in pair1 sel1b ib vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair1ip pair1 sel1 ib vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair1cn pair1 sel1 i vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair1cp pair1 sel1b i vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair2in pair2 sel1b qb vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair2ip pair2 sel1 qb vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair2cn pair2 sel1 q vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair2cp pair2 sel1b q vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair3in pair3 sel1b i vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair3ip pair3 sel1 i vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair3cn pair3 sel1 ib vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair3cp pair3 sel1b ib vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* i and ib feed two pairs each, q and qb one, so a dummy pair on q and qb gives each divider
* output the same select devices. Without it p90 came 3.0 ps early at code 124 at tt and 2.8 ps
* early at code 9 at ff.
Npair4in pair4 sel1b qb vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair4ip pair4 sel1 qb vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair4cn pair4 sel1 q vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npair4cp pair4 sel1b q vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* ADJACENT PHASE, BY SEL0
Npicka1n pickeda sel0b pair1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npicka1p pickeda sel0 pair1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npicka2n pickeda sel0 pair2 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npicka2p pickeda sel0b pair2 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npickb2n pickedb sel0b pair2 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npickb2p pickedb sel0 pair2 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npickb3n pickedb sel0 pair3 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npickb3p pickedb sel0b pair3 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* OUTPUT NANDS, PARKED HIGH WHEN EN IS LOW
* Sized so that a and b have slow edges into the mixer legs they drive. With the select
* gates' diffusions on a and b, the 3/4-fin stage of before slowed them until the mixer
* stepped back 7.3 ps at its mid-quadrant carry at ss, so it is 5/7 fins now.
Nappick a pickeda vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Napen a en vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nanpick a pickeda astack vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}
Nanen astack en vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}
Nbppick b pickedb vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nbpen b en vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nbnpick b pickedb bstack vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}
Nbnen bstack en vss vss nmos_lvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}

* WIRE LOADS
Cw_sel0b sel0b vss {cwire*cfactor}
Cw_sel1b sel1b vss {cwire*cfactor}
Cw_pair1 pair1 vss {cwire*cfactor}
Cw_pair2 pair2 vss {cwire*cfactor}
Cw_pair3 pair3 vss {cwire*cfactor}
Cw_pair4 pair4 vss {cwire*cfactor}
Cw_pickeda pickeda vss {cwire*cfactor}
Cw_pickedb pickedb vss {cwire*cfactor}
Cw_astack astack vss {cwire*cfactor}
Cw_bstack bstack vss {cwire*cfactor}
Cw_a a vss {cwire*cfactor}
Cw_b b vss {cwire*cfactor}
.ends quadrant_mux
