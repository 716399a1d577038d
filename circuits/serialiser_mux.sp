.subckt serialiser_mux d0 d1 clk clkb q vdd vss
* d0 goes out while clk is low and d1 while clk is high, so d0 leads. Both inputs
* change shortly after clk rises, and d1 is held through the high half by the latch.

* D1 LATCH, OPEN WHILE CLK IS LOW
Nlatchtn d1 clkb hold vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlatchtp d1 clk hold vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlatchinvp holdb hold vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlatchinvn holdb hold vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlatchfbp latchfp holdb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 1 fin: keeper only
Nlatchfbpc hold clkb latchfp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlatchfbnc hold clk latchfn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlatchfbn latchfn holdb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* SELECT D0 WHILE CLK IS LOW
Nsel0p sel0p d0 vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsel0pc mux clk sel0p vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsel0nc mux clkb sel0n vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsel0n sel0n d0 vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* SELECT HELD D1 WHILE CLK IS HIGH
Nsel1p sel1p hold vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsel1pc mux clkb sel1p vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsel1nc mux clk sel1n vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsel1n sel1n hold vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* OUTPUT
Noutp q mux vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 fins: drives the driver's data input
Noutn q mux vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* WIRE LOADS
Cw_hold hold vss {cwire*cfactor}
Cw_holdb holdb vss {cwire*cfactor}
Cw_latchfp latchfp vss {cwire*cfactor}
Cw_latchfn latchfn vss {cwire*cfactor}
Cw_sel0p sel0p vss {cwire*cfactor}
Cw_sel0n sel0n vss {cwire*cfactor}
Cw_sel1p sel1p vss {cwire*cfactor}
Cw_sel1n sel1n vss {cwire*cfactor}
Cw_mux mux vss {cwire*cfactor}
Cw_q q vss {cwire*cfactor}
.ends serialiser_mux
