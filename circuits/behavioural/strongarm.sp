.subckt strongarm inp inn clk thp thn q qb vdd vss
.model bsw_hi sw vt={vdd/2} vh=0.01 ron=200 roff=1e12
.model bsw_lo sw vt={-vdd/2} vh=0.01 ron=200 roff=1e12
* thp and thn are loaded by 1 kohm to vdd, so 10 uA of threshold current is 10 mV
Rthp vdd thp 1k
Rthn vdd thn 1k
Sm dec m vss clk bsw_lo
Bdec dec vss v={v(inp)-v(inn)-(v(thp)-v(thn)) > 0 ? vdd : 0}
Cm m vss 1f
Bmb mb vss v=(vdd/2*(1+tanh(60*(v(m)-vdd/2))))
Ss mb s clk vss bsw_hi
Cs s vss 1f
Bq qi vss v=(vdd/2*(1+tanh(60*(v(s)-vdd/2))))
Bqb qbi vss v={vdd}-(vdd/2*(1+tanh(60*(v(s)-vdd/2))))
Rq qi q 2k
Rqb qbi qb 2k
Cq q vss 1f
Cqb qb vss 1f
.ends strongarm
