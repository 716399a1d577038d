.subckt quadrant_mux i q ib qb sel0 sel1 en a b vdd vss
Bs s vss v={(v(sel0)>vdd/2)+2*(v(sel1)>vdd/2)}
Ba ai vss v={v(en) < vdd/2 ? 0 : (v(s) < 0.5 ? v(i) : (v(s) < 1.5 ? v(q) : (v(s) < 2.5 ? v(ib) : v(qb))))}
Bb bi vss v={v(en) < vdd/2 ? 0 : (v(s) < 0.5 ? v(q) : (v(s) < 1.5 ? v(ib) : (v(s) < 2.5 ? v(qb) : v(i))))}
Ra ai a 1k
Rb bi b 1k
Ca a vss 1f
Cb b vss 1f
.ends quadrant_mux
