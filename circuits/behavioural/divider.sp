.subckt divider clk clkb rstb i q ib qb vdd vss
.model bsw_hi sw vt={vdd/2} vh=0.01 ron=200 roff=1e12
.model bsw_lo sw vt={-vdd/2} vh=0.01 ron=200 roff=1e12
* slave follows the master on the rising clock, master takes the inverted slave on the falling,
* so i is the slave and q, a quarter period later, the inverted master
Sm nsl m vss clk bsw_lo
Cm m vss 1f
Bmb mb vss v=(vdd/2*(1+tanh(60*(v(m)-vdd/2))))
Ss mb s clk vss bsw_hi
Cs s vss 1f
Bn nsl vss v={vdd}-(vdd/2*(1+tanh(60*(v(s)-vdd/2))))
Srm m vss vss rstb bsw_lo
Srs s vss vss rstb bsw_lo
Bi ii vss v=(vdd/2*(1+tanh(60*(v(s)-vdd/2))))
Bq qq vss v={vdd}-(vdd/2*(1+tanh(60*(v(m)-vdd/2))))
Bib iib vss v={vdd}-(vdd/2*(1+tanh(60*(v(s)-vdd/2))))
Bqb qqb vss v=(vdd/2*(1+tanh(60*(v(m)-vdd/2))))
Ri ii i 2k
Rq qq q 2k
Rib iib ib 2k
Rqb qqb qb 2k
Ci i vss 1f
Cq q vss 1f
Cib ib vss 1f
Cqb qb vss 1f
.ends divider
