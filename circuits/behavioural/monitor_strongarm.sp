.subckt monitor_strongarm inp inn clk refp refn q qb vdd vss
.model bsw_hi sw vt={vdd/2} vh=0.01 ron=200 roff=1e12
.model bsw_lo sw vt={-vdd/2} vh=0.01 ron=200 roff=1e12
* decides one where inp - inn exceeds refp - refn
Sm dec m vss clk bsw_lo
Bdec dec vss v={v(inp)-v(inn)-(v(refp)-v(refn)) > 0 ? vdd : 0}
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
.ends monitor_strongarm
