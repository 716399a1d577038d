.subckt zq_chopper rzq pdnode sel_pd chop half inp inn vdd vss
.model bsw_hi sw vt={vdd/2} vh=0.01 ron=200 roff=1e12
.model bsw_lo sw vt={-vdd/2} vh=0.01 ron=200 roff=1e12
Rup vdd half {10e3*rfactor}
Rdown half vss {10e3*rfactor}
Srzq rzq node vss sel_pd bsw_lo
Spd pdnode node sel_pd vss bsw_hi
Sstraight_p node inp vss chop bsw_lo
Sstraight_n half inn vss chop bsw_lo
Scross_p half inp chop vss bsw_hi
Scross_n node inn chop vss bsw_hi
.ends zq_chopper
