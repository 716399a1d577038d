.subckt vref_dac code0 code1 code2 code3 code4 en vref vdd vss

* CODE INVERTERS
Ninvp0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvn0 codeb0 code0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvp1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvn1 codeb1 code1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvp2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvn2 codeb2 code2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvp3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvn3 codeb3 code3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvp4 codeb4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ninvn4 codeb4 code4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* RESISTOR STRING
* The bottom resistor is short by the 132 ohm of Nfoot at tt so that tap0 lands on 0.450 V.
Rtop vdd tap31 {3.8e3*rfactor}
Rstring31 tap31 tap30 {200*rfactor}
Rstring30 tap30 tap29 {200*rfactor}
Rstring29 tap29 tap28 {200*rfactor}
Rstring28 tap28 tap27 {200*rfactor}
Rstring27 tap27 tap26 {200*rfactor}
Rstring26 tap26 tap25 {200*rfactor}
Rstring25 tap25 tap24 {200*rfactor}
Rstring24 tap24 tap23 {200*rfactor}
Rstring23 tap23 tap22 {200*rfactor}
Rstring22 tap22 tap21 {200*rfactor}
Rstring21 tap21 tap20 {200*rfactor}
Rstring20 tap20 tap19 {200*rfactor}
Rstring19 tap19 tap18 {200*rfactor}
Rstring18 tap18 tap17 {200*rfactor}
Rstring17 tap17 tap16 {200*rfactor}
Rstring16 tap16 tap15 {200*rfactor}
Rstring15 tap15 tap14 {200*rfactor}
Rstring14 tap14 tap13 {200*rfactor}
Rstring13 tap13 tap12 {200*rfactor}
Rstring12 tap12 tap11 {200*rfactor}
Rstring11 tap11 tap10 {200*rfactor}
Rstring10 tap10 tap9 {200*rfactor}
Rstring9 tap9 tap8 {200*rfactor}
Rstring8 tap8 tap7 {200*rfactor}
Rstring7 tap7 tap6 {200*rfactor}
Rstring6 tap6 tap5 {200*rfactor}
Rstring5 tap5 tap4 {200*rfactor}
Rstring4 tap4 tap3 {200*rfactor}
Rstring3 tap3 tap2 {200*rfactor}
Rstring2 tap2 tap1 {200*rfactor}
Rstring1 tap1 tap0 {200*rfactor}
Rbottom tap0 foot {17.868e3*rfactor}
Nfoot foot en vss vss nmos_lvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ 132 ohm, so its spread moves tap0 by under 1 mV

* SWITCH TREE
Nlow0_0 node1_0 code0 tap0 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ tree under 16 kohm at tt
Nhigh0_0 node1_0 codeb0 tap1 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_1 node1_1 code0 tap2 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_1 node1_1 codeb0 tap3 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_2 node1_2 code0 tap4 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_2 node1_2 codeb0 tap5 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_3 node1_3 code0 tap6 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_3 node1_3 codeb0 tap7 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_4 node1_4 code0 tap8 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_4 node1_4 codeb0 tap9 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_5 node1_5 code0 tap10 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_5 node1_5 codeb0 tap11 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_6 node1_6 code0 tap12 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_6 node1_6 codeb0 tap13 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_7 node1_7 code0 tap14 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_7 node1_7 codeb0 tap15 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_8 node1_8 code0 tap16 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_8 node1_8 codeb0 tap17 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_9 node1_9 code0 tap18 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_9 node1_9 codeb0 tap19 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_10 node1_10 code0 tap20 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_10 node1_10 codeb0 tap21 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_11 node1_11 code0 tap22 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_11 node1_11 codeb0 tap23 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_12 node1_12 code0 tap24 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_12 node1_12 codeb0 tap25 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_13 node1_13 code0 tap26 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_13 node1_13 codeb0 tap27 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_14 node1_14 code0 tap28 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_14 node1_14 codeb0 tap29 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow0_15 node1_15 code0 tap30 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhigh0_15 node1_15 codeb0 tap31 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlow1_0 node2_0 code1 node1_0 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ upper levels doubled
Nhigh1_0 node2_0 codeb1 node1_1 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_1 node2_1 code1 node1_2 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_1 node2_1 codeb1 node1_3 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_2 node2_2 code1 node1_4 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_2 node2_2 codeb1 node1_5 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_3 node2_3 code1 node1_6 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_3 node2_3 codeb1 node1_7 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_4 node2_4 code1 node1_8 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_4 node2_4 codeb1 node1_9 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_5 node2_5 code1 node1_10 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_5 node2_5 codeb1 node1_11 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_6 node2_6 code1 node1_12 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_6 node2_6 codeb1 node1_13 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow1_7 node2_7 code1 node1_14 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh1_7 node2_7 codeb1 node1_15 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow2_0 node3_0 code2 node2_0 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh2_0 node3_0 codeb2 node2_1 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow2_1 node3_1 code2 node2_2 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh2_1 node3_1 codeb2 node2_3 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow2_2 node3_2 code2 node2_4 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh2_2 node3_2 codeb2 node2_5 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow2_3 node3_3 code2 node2_6 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh2_3 node3_3 codeb2 node2_7 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow3_0 node4_0 code3 node3_0 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh3_0 node4_0 codeb3 node3_1 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow3_1 node4_1 code3 node3_2 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh3_1 node4_1 codeb3 node3_3 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlow4_0 vref code4 node4_0 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nhigh4_0 vref codeb4 node4_1 vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* DECOUPLING
* Sized to hold vref against kickback through the preamp gate while still settling a 30 mV step within 20 ns through the tree.
Cdecouple vref vss {200e-15*cfactor}

* WIRE LOADS
Cw_codeb0 codeb0 vss {cwire*cfactor}
Cw_codeb1 codeb1 vss {cwire*cfactor}
Cw_codeb2 codeb2 vss {cwire*cfactor}
Cw_codeb3 codeb3 vss {cwire*cfactor}
Cw_codeb4 codeb4 vss {cwire*cfactor}
Cw_tap0 tap0 vss {cwire*cfactor}
Cw_tap1 tap1 vss {cwire*cfactor}
Cw_tap2 tap2 vss {cwire*cfactor}
Cw_tap3 tap3 vss {cwire*cfactor}
Cw_tap4 tap4 vss {cwire*cfactor}
Cw_tap5 tap5 vss {cwire*cfactor}
Cw_tap6 tap6 vss {cwire*cfactor}
Cw_tap7 tap7 vss {cwire*cfactor}
Cw_tap8 tap8 vss {cwire*cfactor}
Cw_tap9 tap9 vss {cwire*cfactor}
Cw_tap10 tap10 vss {cwire*cfactor}
Cw_tap11 tap11 vss {cwire*cfactor}
Cw_tap12 tap12 vss {cwire*cfactor}
Cw_tap13 tap13 vss {cwire*cfactor}
Cw_tap14 tap14 vss {cwire*cfactor}
Cw_tap15 tap15 vss {cwire*cfactor}
Cw_tap16 tap16 vss {cwire*cfactor}
Cw_tap17 tap17 vss {cwire*cfactor}
Cw_tap18 tap18 vss {cwire*cfactor}
Cw_tap19 tap19 vss {cwire*cfactor}
Cw_tap20 tap20 vss {cwire*cfactor}
Cw_tap21 tap21 vss {cwire*cfactor}
Cw_tap22 tap22 vss {cwire*cfactor}
Cw_tap23 tap23 vss {cwire*cfactor}
Cw_tap24 tap24 vss {cwire*cfactor}
Cw_tap25 tap25 vss {cwire*cfactor}
Cw_tap26 tap26 vss {cwire*cfactor}
Cw_tap27 tap27 vss {cwire*cfactor}
Cw_tap28 tap28 vss {cwire*cfactor}
Cw_tap29 tap29 vss {cwire*cfactor}
Cw_tap30 tap30 vss {cwire*cfactor}
Cw_tap31 tap31 vss {cwire*cfactor}
Cw_foot foot vss {cwire*cfactor}
Cw_node1_0 node1_0 vss {cwire*cfactor}
Cw_node1_1 node1_1 vss {cwire*cfactor}
Cw_node1_2 node1_2 vss {cwire*cfactor}
Cw_node1_3 node1_3 vss {cwire*cfactor}
Cw_node1_4 node1_4 vss {cwire*cfactor}
Cw_node1_5 node1_5 vss {cwire*cfactor}
Cw_node1_6 node1_6 vss {cwire*cfactor}
Cw_node1_7 node1_7 vss {cwire*cfactor}
Cw_node1_8 node1_8 vss {cwire*cfactor}
Cw_node1_9 node1_9 vss {cwire*cfactor}
Cw_node1_10 node1_10 vss {cwire*cfactor}
Cw_node1_11 node1_11 vss {cwire*cfactor}
Cw_node1_12 node1_12 vss {cwire*cfactor}
Cw_node1_13 node1_13 vss {cwire*cfactor}
Cw_node1_14 node1_14 vss {cwire*cfactor}
Cw_node1_15 node1_15 vss {cwire*cfactor}
Cw_node2_0 node2_0 vss {cwire*cfactor}
Cw_node2_1 node2_1 vss {cwire*cfactor}
Cw_node2_2 node2_2 vss {cwire*cfactor}
Cw_node2_3 node2_3 vss {cwire*cfactor}
Cw_node2_4 node2_4 vss {cwire*cfactor}
Cw_node2_5 node2_5 vss {cwire*cfactor}
Cw_node2_6 node2_6 vss {cwire*cfactor}
Cw_node2_7 node2_7 vss {cwire*cfactor}
Cw_node3_0 node3_0 vss {cwire*cfactor}
Cw_node3_1 node3_1 vss {cwire*cfactor}
Cw_node3_2 node3_2 vss {cwire*cfactor}
Cw_node3_3 node3_3 vss {cwire*cfactor}
Cw_node4_0 node4_0 vss {cwire*cfactor}
Cw_node4_1 node4_1 vss {cwire*cfactor}
Cw_vref vref vss {cwire*cfactor}

.ends
