.subckt driver_leg data en_pu en_pd pad vddq vdd vss units=1
Spu vddq pad pu_on vss bsw_leg
Spd pad vss pd_on vss bsw_leg
Bpu pu_on vss v={v(en_pu) > vdd/2 && v(data) > vdd/2 ? vdd : 0}
Bpd pd_on vss v={v(en_pd) > vdd/2 && v(data) < vdd/2 ? vdd : 0}
.model bsw_leg sw vt={vdd/2} vh=0.01 ron={1600/units} roff=1e12
.ends driver_leg
