.subckt serialiser_mux d0 d1 clk clkb q vdd vss
.model bsw_lo sw vt={-vdd/2} vh=0.01 ron=200 roff=1e12
* d0 goes out while clk is low and the d1 latch, open while clk is low, while it is high
Sl d1 hold vss clk bsw_lo
Cl hold vss 1f
Bq qi vss v={v(clk) < vdd/2 ? (vdd/2*(1+tanh(60*(v(d0)-vdd/2)))) : (vdd/2*(1+tanh(60*(v(hold)-vdd/2))))}
Rq qi q 1k
Cq q vss 1f
.ends serialiser_mux
