.subckt preamp in vref cal en nbias outp outn vdd vss
* unity gain with two real poles at 12 and 30 GHz
Bd d1 vss v={v(en) > vdd/2 ? (v(cal) > vdd/2 ? 0 : v(in)-v(vref)) : 0}
R1 d1 d2 1k
C1 d2 vss 13.3f
Bd2 d3 vss v=v(d2)
R2 d3 d4 1k
C2 d4 vss 5.3f
Bp outp vss v={0.5+v(d4)/2}
Bn outn vss v={0.5-v(d4)/2}
.ends preamp
