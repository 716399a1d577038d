.subckt channel dram_l dram_v dram_r ctrl_l ctrl_v ctrl_r
Rthru dram_v ctrl_v 25
Rleft dram_l ctrl_v 1000
Rright dram_r ctrl_v 3000
.ends channel
