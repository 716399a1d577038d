.subckt threshold_dac code0 code1 code2 code3 code4 en nbias outp outn vdd vss
* 10 uA steps into the sampler's 1 kohm threshold loads, code 16 at zero
Bc code vss v={(v(code0)>vdd/2)+2*(v(code1)>vdd/2)+4*(v(code2)>vdd/2)+8*(v(code3)>vdd/2)+16*(v(code4)>vdd/2)}
Gp outp vss cur={v(en) > vdd/2 ? max(0, (16-v(code)))*10u : 0}
Gn outn vss cur={v(en) > vdd/2 ? max(0, (v(code)-16))*10u : 0}
.ends threshold_dac
