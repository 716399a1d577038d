.subckt pad pad vdd vss
Cpad pad vss {200f*cfactor}
.ends pad
