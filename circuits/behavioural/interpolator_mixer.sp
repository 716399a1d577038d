.subckt interpolator_mixer a b w0 w1 w2 w3 w4 en out vdd vss
* slow linear ramps at the mixing node, then a slicer
Bw w vss v={(v(w0)>vdd/2)+2*(v(w1)>vdd/2)+4*(v(w2)>vdd/2)+8*(v(w3)>vdd/2)+16*(v(w4)>vdd/2)}
Gmix vss mix cur={((32-v(w))*v(a)+v(w)*v(b))/32/1k - v(mix)/1k}
Cmix mix vss 80f
Bo oi vss v={v(en) < vdd/2 ? 0 : (vdd/2*(1+tanh(60*(v(mix)-vdd/2))))}
Ro oi out 1k
Co out vss 1f
.ends interpolator_mixer
