.subckt bias en nbias pbias vdd vss
Bn nbias vss v={v(en) > vdd/2 ? 0.3 : 0}
Bp pbias vss v={v(en) > vdd/2 ? vdd-0.3 : vdd}
.ends bias
