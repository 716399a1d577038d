.subckt threshold_dac code0 code1 code2 code3 code4 en nbias outp outn vdd vss
* outp - outn in 10 mV steps about 0.52 V, zero between codes 15 and 16, through 1 kohm
Bc code vss v={(v(code0)>vdd/2)+2*(v(code1)>vdd/2)+4*(v(code2)>vdd/2)+8*(v(code3)>vdd/2)+16*(v(code4)>vdd/2)}
Bp outp_ideal vss v={v(en) > vdd/2 ? 0.52 + 0.005*(v(code)-15.5) : vdd}
Bn outn_ideal vss v={v(en) > vdd/2 ? 0.52 - 0.005*(v(code)-15.5) : vdd}
Rp outp_ideal outp {1e3*rfactor}
Rn outn_ideal outn {1e3*rfactor}
Cp outp vss {40e-15*cfactor}
Cn outn vss {40e-15*cfactor}
.ends threshold_dac
