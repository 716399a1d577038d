.subckt leaf a b vdd vss
Nn1 a b vss vss nmos_lvt l=20n nfin=2
Np1 a b vdd vdd pmos_lvt l=20n nfin=2
Nn2 b a vss vss nmos_lvt l=20n nfin=1
Cw a vss 1f
.ends leaf
.subckt top a b vdd vss
Xone a m vdd vss leaf
Xtwo m
+ b vdd vss leaf units=2
Nextra a vdd vdd vdd pmos_lvt l=20n nfin=1
.ends top
