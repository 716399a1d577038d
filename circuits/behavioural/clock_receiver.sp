.subckt clock_receiver inp inn en out outb vdd vss
Bo oi vss v={v(en) > vdd/2 ? vdd/2*(1+tanh(30*(v(inp)-v(inn)))) : 0}
Bob obi vss v={v(en) > vdd/2 ? vdd/2*(1-tanh(30*(v(inp)-v(inn)))) : vdd}
Ro oi out 2k
Rob obi outb 2k
Co out vss 1f
Cob outb vss 1f
Cinp inp vss 2f
Cinn inn vss 2f
.ends clock_receiver
