* Unknown model on the victim, so ngspice must fail
.subckt channel dram_l dram_v dram_r ctrl_l ctrl_v ctrl_r
Dthru dram_v ctrl_v no_such_model
.ends channel
