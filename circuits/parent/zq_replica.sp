.subckt zq_replica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel_pd chop clk rzq q vdd vss

* PULL-UP REPLICA ON RZQ
Xrzq0 vdd pu0 vss rzq vdd vdd vss driver_leg units=1
Xrzq1 vdd pu1 vss rzq vdd vdd vss driver_leg units=2
Xrzq2 vdd pu2 vss rzq vdd vdd vss driver_leg units=4
Xrzq3 vdd pu3 vss rzq vdd vdd vss driver_leg units=8
Xrzq4 vdd pu4 vss rzq vdd vdd vss driver_leg units=16
Xrzq5 vdd pu5 vss rzq vdd vdd vss driver_leg units=32

* PULL-UP AGAINST PULL-DOWN
Xup0 vdd pu0 vss pdnode vdd vdd vss driver_leg units=1
Xup1 vdd pu1 vss pdnode vdd vdd vss driver_leg units=2
Xup2 vdd pu2 vss pdnode vdd vdd vss driver_leg units=4
Xup3 vdd pu3 vss pdnode vdd vdd vss driver_leg units=8
Xup4 vdd pu4 vss pdnode vdd vdd vss driver_leg units=16
Xup5 vdd pu5 vss pdnode vdd vdd vss driver_leg units=32
Xdown0 vss vss pd0 pdnode vdd vdd vss driver_leg units=1
Xdown1 vss vss pd1 pdnode vdd vdd vss driver_leg units=2
Xdown2 vss vss pd2 pdnode vdd vdd vss driver_leg units=4
Xdown3 vss vss pd3 pdnode vdd vdd vss driver_leg units=8
Xdown4 vss vss pd4 pdnode vdd vdd vss driver_leg units=16
Xdown5 vss vss pd5 pdnode vdd vdd vss driver_leg units=32

* COMPARATOR
Xchopper rzq pdnode sel_pd chop half inp inn vdd vss zq_chopper
Xcompare inp inn clk thp thn q qb vdd vss strongarm

* WIRE LOADS
Cw_pdnode pdnode vss {cwire*cfactor}
Cw_inp inp vss {cwire*cfactor}
Cw_inn inn vss {cwire*cfactor}

.ends zq_replica
