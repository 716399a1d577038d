.subckt vref_dac code0 code1 code2 code3 code4 en vref vdd vss
Bv vi vss v={v(vdd)*(0.450+0.005*((v(code0)>vdd/2)+2*(v(code1)>vdd/2)+4*(v(code2)>vdd/2)+8*(v(code3)>vdd/2)+16*(v(code4)>vdd/2)))/0.7}
Rv vi vref 1k
Cv vref vss 10f
.ends vref_dac
