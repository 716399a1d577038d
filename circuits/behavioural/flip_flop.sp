.subckt flip_flop d clk q vdd vss
.model bsw_hi sw vt={vdd/2} vh=0.01 ron=200 roff=1e12
.model bsw_lo sw vt={-vdd/2} vh=0.01 ron=200 roff=1e12
* master open while clk is low, slave while clk is high
Sm d m vss clk bsw_lo
Cm m vss 1f
Bm mb vss v=(vdd/2*(1+tanh(60*(v(m)-vdd/2))))
Ss mb s clk vss bsw_hi
Cs s vss 1f
Bq qi vss v=(vdd/2*(1+tanh(60*(v(s)-vdd/2))))
Rq qi q 2k
Cq q vss 1f
.ends flip_flop
