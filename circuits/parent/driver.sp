* The logic owns the enable gating. When writing (oe), pu0..pu5 and pd0..pd5 carry the ZQ
* pull-up and pull-down codes. For read termination (odt), pu0..pu5 carry the pull-up code,
* pd0..pd5 are all zero and the serialiser is held at ones, so every enabled pull-up leg
* terminates the pad to VDDQ. All zero leaves the pad at high impedance.
.subckt driver data pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vddq vdd vss

* BINARY LEGS
Xleg0 data pu0 pd0 pad vddq vdd vss driver_leg units=1
Xleg1 data pu1 pd1 pad vddq vdd vss driver_leg units=2
Xleg2 data pu2 pd2 pad vddq vdd vss driver_leg units=4
Xleg3 data pu3 pd3 pad vddq vdd vss driver_leg units=8
Xleg4 data pu4 pd4 pad vddq vdd vss driver_leg units=16
Xleg5 data pu5 pd5 pad vddq vdd vss driver_leg units=32

.ends driver
