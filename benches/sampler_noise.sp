strongarm sampler decision noise testbench

.param period=312.5p input_cm=0.5
.param noise_step=2p noise_side=0
.options seed=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsampler_supply sampler_vdd 0 {vdd}

* INPUT PAIR AT THE START OF INTEGRATION
* A copy of the sampler's pair and tail with the clock high and the integrating nodes still at
* vdd. The drain currents are read by a noiseless transresistance, since a sense resistor
* small enough to keep the drains at vdd would add more noise than the pair.
Vpair_p pair_gp 0 dc {input_cm} ac 0.5
Vpair_n pair_gn 0 dc {input_cm} ac -0.5
Vsense_p vdd pair_dp 0
Vsense_n vdd pair_dn 0
Npair_p pair_dp pair_gp pair_tail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ as the sampler's input pair
Npair_n pair_dn pair_gn pair_tail vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Npair_tail pair_tail vdd vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ as the sampler's tail
Cw_pair_tail pair_tail vss {cwire*cfactor}
Hsense pair_out 0 ccvs vsense_p 1k
Hsense_n pair_outn 0 ccvs vsense_n 1k

* CLOCK
* 50% crossings at the source fall at 107.5 ps + k*period.
Vclk clock_source 0 pulse(0 {vdd} 100p 15p 15p 141.25p {period})
Rclk clock_source clk 1k
Vretime_clk retime_source 0 pulse({vdd} 0 100p 15p 15p 141.25p {period})
Rretime_clk retime_source retime_clk 1k

* INPUT LEVELS
* Eleven differential levels from -5 to +5 mV in 1 mV steps, each held for 16 decisions and
* changed half a period after a clock edge.
Vcm_p inp_cm 0 {input_cm}
Vcm_n inn_cm 0 {input_cm}
Bstep_p inp_level inp_cm v = 0.5e-3*(-5 + min(10, floor((time + 48.75p)/5n)))
Bstep_n inn_level inn_cm v = -0.5e-3*(-5 + min(10, floor((time + 48.75p)/5n)))
Rinp inp_level inp_gate 1k
Rinn inn_level inn_gate 1k
Cw_inp_gate inp_gate vss {cwire*cfactor}
Cw_inn_gate inn_gate vss {cwire*cfactor}

* INPUT-REFERRED NOISE OF THE PAIR
* Seeded Gaussian steps held for noise_step, in series with each gate, so that the source
* resistance does not filter them. noise_side is set from the pair's .noise density. The
* steps start 0.37 ps after the clock's breakpoints, because a step on a clock corner stopped
* the transient with a time step too small.
Vnoise_p inp inp_gate dc 0 trrandom(2 {noise_step} 0.37p {noise_side} 0)
Vnoise_n inn inn_gate dc 0 trrandom(2 {noise_step} 0.37p {noise_side} 0)

* SAMPLER AND RETIMING LOAD
Xsampler inp inn clk thp thn q qb sampler_vdd vss strongarm
Xretime q retime_clk retimed vdd vss flip_flop

.control
set num_threads=1
setplot const
let density = 0
let gain = 0
let side = 0
let injected = 0

* PAIR NOISE DENSITY
* The density is taken at 10 GHz, where the channel's thermal noise is well above its flicker
* noise, and most of the band the aperture passes lies higher still.
ac lin 1 10g 10g
let const.gain = abs(v(pair_out) - v(pair_outn))
noise v(pair_out,pair_outn) vpair_p lin 1 10g 10g
setplot noise1
let const.density = onoise_spectrum/const.gain
setplot const
let densitynv = 1e9*density
echo "sa_pair_noise_nv_per_rthz = $&densitynv"

* SEEDED TRANSIENT
* White noise of one-sided density S held in steps of T has a variance of S/(2T); each gate
* takes half the differential variance.
let const.side = density/sqrt(2*2*2p)
let const.injected = 1000*side*sqrt(2)
echo "sa_noise_injected_mv_rms = $&injected"
alterparam noise_side = $&side
reset
tran 1p 55.2n
let vhalf = v(vdd)[0]/2
set vhalf = $&vhalf
linearize v(q)
let ones = vector(11)*0
let decision = 0
while decision < 176
  let index = floor((107.5p + 150p + decision*312.5p)/1p)
  let level = floor(decision/16)
  let ones[level] = ones[level] + (v(q)[index] gt $vhalf)
  let decision = decision + 1
end
let level = 0
while level < 11
  let millivolts = -5 + level
  let count = ones[level]
  echo "sa_noise_level_mv_$&level = $&millivolts"
  echo "sa_noise_ones_$&level = $&count"
  let level = level + 1
end
echo "sa_noise_decisions_per_level = 16"
.endc
.end
