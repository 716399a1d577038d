.subckt deserialiser s0 s1 s2 s3 sm p0 p90 p180 p270 rstb r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk
+ rclkq vdd vss

* RETIMING
* The data bits land on p270, p270, p0 and p90, so all four hold one cycle's values around
* the rising edge of p180. The monitor is taken on p180 and moved on to p0 for the same reason.
Xretime0 s0 p270 u0 vdd vss flip_flop
Xretime1 s1 p270 u1 vdd vss flip_flop
Xretime2 s2 p0 u2 vdd vss flip_flop
Xretime3 s3 p90 u3 vdd vss flip_flop
Xretimem sm p180 um vdd vss flip_flop
Xalignm um p0 ua vdd vss flip_flop

* 1.6 GHZ CLOCK
* The read FIFO is written on rclkq's rising edge. rclkq is taken from the divider's qb, so
* it rises a quarter period before rclk, when r0 to r3 hold one cycle and r4 to r7 the cycle
* after it. The divider's q rises a quarter period after rclk, when r4 to r7 still hold the
* cycle before r0 to r3, and words written there would come out pair-swapped.
Xdivide p180 p0 rstb rclk rclkqb rclkb rclkq vdd vss divider

* LOAD BALANCE
* The divider's clock inputs put 48 fins on p0 and p180 that p90 and p270 lacked, and the
* lane's samplers on p90 and p270 then sat 2 to 6 ps early. A second divider, running with
* its outputs unused, and a flip-flop each on p90 and p180 give every phase the same load.
Xbalance p270 p90 rstb bi bq bib bqb vdd vss divider
Xbalance90 vdd p90 bd90 vdd vss flip_flop
Xbalance180 vdd p180 bd180 vdd vss flip_flop

* 1:2
* r4 to r7 and rm1 are taken on the falling edge of rclk, so they change half a period
* after r0 to r3 and rm0.
Xfirst0 u0 rclk r0 vdd vss flip_flop
Xfirst1 u1 rclk r1 vdd vss flip_flop
Xfirst2 u2 rclk r2 vdd vss flip_flop
Xfirst3 u3 rclk r3 vdd vss flip_flop
Xfirstm ua rclk rm0 vdd vss flip_flop
Xsecond0 u0 rclkb r4 vdd vss flip_flop
Xsecond1 u1 rclkb r5 vdd vss flip_flop
Xsecond2 u2 rclkb r6 vdd vss flip_flop
Xsecond3 u3 rclkb r7 vdd vss flip_flop
Xsecondm ua rclkb rm1 vdd vss flip_flop

* WIRES
Cw_u0 u0 vss {cwire*cfactor}
Cw_u1 u1 vss {cwire*cfactor}
Cw_u2 u2 vss {cwire*cfactor}
Cw_u3 u3 vss {cwire*cfactor}
Cw_um um vss {cwire*cfactor}
Cw_ua ua vss {cwire*cfactor}
Cw_rclkb rclkb vss {cwire*cfactor}
Cw_bi bi vss {cwire*cfactor}
Cw_bq bq vss {cwire*cfactor}
Cw_bib bib vss {cwire*cfactor}
Cw_bqb bqb vss {cwire*cfactor}
Cw_bd90 bd90 vss {cwire*cfactor}
Cw_bd180 bd180 vss {cwire*cfactor}
.ends deserialiser
