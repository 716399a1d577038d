strobe path edge slope testbench

.include circuits/parent/strobe_receiver.sp
.include circuits/parent/interpolator.sp

* SUPPLIES
Vpath vdd 0 {vdd}

* STROBE PATH AS THE LANE RUNS IT
* Both interpolators at code 0, the samplers and the monitor on their outputs.
Vrst rst_source 0 pwl(0 0 0.3n 0 0.32n {vdd})
Rrst rst_source rstb 1k
Vdqs_p dqs_p_source 0 pulse(0.2 0.5 0 20p 20p 58.125p 156.25p)
Vdqs_n dqs_n_source 0 pulse(0.5 0.2 0 20p 20p 58.125p 156.25p)
Rdqs_p dqs_p_source dqs_p 50
Rdqs_n dqs_n_source dqs_n 50
Xstrobe dqs_p dqs_n vdd rstb i q ib qb vdd 0 strobe_receiver
Xpi i q ib qb 0 0 0 0 0 0 0 vdd p0 p90 p180 p270 vdd 0 interpolator
Xpim i q ib qb 0 0 0 0 0 0 0 vdd m0 m90 m180 m270 vdd 0 interpolator
Xload0 vdd vdd p0 lt0 ln0 lq0 lb0 vdd 0 strongarm
Xload1 vdd vdd p90 lt1 ln1 lq1 lb1 vdd 0 strongarm
Xload2 vdd vdd p180 lt2 ln2 lq2 lb2 vdd 0 strongarm
Xload3 vdd vdd p270 lt3 ln3 lq3 lb3 vdd 0 strongarm
Xloadm vdd vdd m0 vdd vdd lq4 lb4 vdd 0 monitor_strongarm

* KLU, as in the lane's transient decks
.options klu
.csparam supply={vdd}

.control
set num_threads=1
tran 1p 3n uic

* SLOPES AT THE CROSSINGS
* The mean slope from 40 to 60% of vdd on the first rising and falling edges after the
* divider has settled, in mV/ps; the slower of the two is kept. The receiver is read on
* its input stage's output and the mixer on its shared node, as in the noise testbench.
let low = 0.4*supply
let high = 0.6*supply
set low = $&low
set high = $&high
set cells = ( receiver divider quadrant_mux mixer )
set nodes = ( xstrobe.xreceiver.a i xpi.edge0 xpi.xmix0.mix )
let index = 1
while index <= 4
  set cell = $cells[$&index]
  set node = $nodes[$&index]
  meas tran rise_low when v($node)=$low rise=1 from=2n
  meas tran rise_high when v($node)=$high rise=1 from=$&rise_low
  meas tran fall_high when v($node)=$high fall=1 from=2n
  meas tran fall_low when v($node)=$low fall=1 from=$&fall_high
  let rising = 1e-9*(high - low)/(rise_high - rise_low)
  let falling = 1e-9*(high - low)/(fall_low - fall_high)
  let slowest = rising
  if falling < rising
    let slowest = falling
  end
  echo "strobe_{$cell}_slope_mv_per_ps = $&slowest"
  let index = index + 1
end
.endc
.end
