strongarm sampler testbench

.param period=312.5p input_cm=0.5
.param ramp_on=0 pulse_amp=0 pattern_on=0 input_bias=0 clock_high=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsampler_supply sampler_vdd 0 {vdd}

* CLOCK
* 50% crossings at the source fall at 107.5 ps + k*period.
Vclk clock_source 0 pulse({vdd*clock_high} {vdd} 100p 15p 15p 141.25p {period})
Rclk clock_source clk 1k
Vretime_clk retime_source 0 pulse({vdd} 0 100p 15p 15p 141.25p {period})
Rretime_clk retime_source retime_clk 1k

* INPUTS
* Each input is a stack of sources: common mode, slow ramp, sliding pulse and a bit pattern.
* The pulse period is half a picosecond longer than the clock, so it slides across the edge.
Vcm_p inp_source inp_ramp dc {input_cm+input_bias/2} ac 0.5
Vramp_p inp_ramp inp_pulse pwl(0 {-1.5m*ramp_on} 0.4n {-1.5m*ramp_on} 7.9n {1.5m*ramp_on} 15.4n {-1.5m*ramp_on})
Vpulse_p inp_pulse inp_pattern pulse(0 {pulse_amp/2} 96.5p 1p 1p 0.01p {period+0.5p})
Vpattern_p inp_pattern 0 pwl(0 {10m*pattern_on} 330p {10m*pattern_on} 345p {-10m*pattern_on}
+ 642.5p {-10m*pattern_on} 657.5p {10m*pattern_on} 955p {10m*pattern_on} 970p {-10m*pattern_on}
+ 1267.5p {-10m*pattern_on} 1282.5p {10m*pattern_on} 1580p {10m*pattern_on} 1595p {-10m*pattern_on}
+ 1892.5p {-10m*pattern_on} 1907.5p {10m*pattern_on} 2205p {10m*pattern_on} 2220p {-10m*pattern_on}
+ 2517.5p {-10m*pattern_on} 2532.5p {10m*pattern_on} 2830p {10m*pattern_on} 2845p {-10m*pattern_on}
+ 3142.5p {-10m*pattern_on} 3157.5p {10m*pattern_on})
Vcm_n inn_source inn_ramp dc {input_cm-input_bias/2} ac -0.5
Vramp_n inn_ramp inn_pulse pwl(0 {1.5m*ramp_on} 0.4n {1.5m*ramp_on} 7.9n {-1.5m*ramp_on} 15.4n {1.5m*ramp_on})
Vpulse_n inn_pulse inn_pattern pulse(0 {-pulse_amp/2} 96.5p 1p 1p 0.01p {period+0.5p})
Vpattern_n inn_pattern 0 pwl(0 {-10m*pattern_on} 330p {-10m*pattern_on} 345p {10m*pattern_on}
+ 642.5p {10m*pattern_on} 657.5p {-10m*pattern_on} 955p {-10m*pattern_on} 970p {10m*pattern_on}
+ 1267.5p {10m*pattern_on} 1282.5p {-10m*pattern_on} 1580p {-10m*pattern_on} 1595p {10m*pattern_on}
+ 1892.5p {10m*pattern_on} 1907.5p {-10m*pattern_on} 2205p {-10m*pattern_on} 2220p {10m*pattern_on}
+ 2517.5p {10m*pattern_on} 2532.5p {-10m*pattern_on} 2830p {-10m*pattern_on} 2845p {10m*pattern_on}
+ 3142.5p {10m*pattern_on} 3157.5p {-10m*pattern_on})
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* SAMPLER AND RETIMING LOAD
Xsampler inp inn clk thp thn q qb sampler_vdd vss strongarm
Xretime q retime_clk retimed vdd vss flip_flop

* KLU, which ran the lane's read deck 12% faster than Sparse 1.3 with the same waveforms
.options klu
.option noinit

.control
set num_threads=1
setplot const
let vhalf = 0
let offset = 0
let hysteresis = 0
let pin_delay = 0
let read_delay = 0
let response = vector(52)
let position = vector(52)
let cycle = 0
let edge = 0
let value = 0
let peak_index = 0
let peak = 0
let base = 0
let half = 0
let left = 0
let right = 0
let index = 0
let aperture = 0
let sample_delay = 0
let clk_to_q = 0
let energy = 0
let input_cap = 0
let clock_cap = 0
let found = 0

* OFFSET
* The differential input ramps from -3 to +3 mV and back at 0.25 mV per decision.
* Each crossing is read at the clock edge that made the first changed decision,
* and the mean of the rising and falling crossings cancels the ramp step.
* The rising crossing is searched from 0.6 ns, after the first two decisions, because at ss
* the first decision from the operating point can set q high at -3 mV.
alterparam ramp_on=1
reset
tran 2p 15.5n
let const.vhalf = v(vdd)[0]/2
meas tran up_time when v(q)=$&vhalf rise=1 from=0.6n
meas tran down_time when v(q)=$&vhalf fall=1 from=8n
let up_edge = 107.5p + 312.5p*floor((up_time - 107.5p)/312.5p)
let down_edge = 107.5p + 312.5p*floor((down_time - 107.5p)/312.5p)
let input_diff = v(inp_source) - v(inn_source)
meas tran up_input find input_diff at=$&up_edge
meas tran down_input find input_diff at=$&down_edge
let const.offset = 500*(up_input + down_input)
let const.hysteresis = 500*(up_input - down_input)
setplot const
echo "sa_offset_mv = $&offset"
echo "sa_hysteresis_mv = $&hysteresis"
alterparam ramp_on=0

* SAMPLING WINDOW
* A 10 mV, 1 ps triangle slides 0.5 ps per cycle from 10 ps before to 16 ps after the clock.
* A 1 mV bias keeps every decision at 1, so the latch never changes its load.
* The response is resetb - setb at the instant a pulse-free cycle brings their common mode
* to vdd/2, which is early in regeneration and still linear in the input.
* The window includes the test pulse itself, so it slightly overstates the aperture.
* A 0.5 ps step moved the aperture by 0.1% against 0.25 ps, at half the time, because the
* triangle's corners are breakpoints either way.
alterparam pulse_amp=10m
alterparam input_bias=1m
reset
tran 0.5p 16.6n
let latch_cm = (v(xsampler.setb) + v(xsampler.resetb))/2
let pin_diff = v(inp) - v(inn)
meas tran pin_peak max_at pin_diff from=94p to=104p
meas tran reference_edge when v(clk)=$&vhalf rise=2
meas tran reference_cm when latch_cm=$&vhalf fall=1 from=$&reference_edge
let const.pin_delay = pin_peak - 97.5p
let const.read_delay = reference_cm - reference_edge
let const.edge = reference_edge
linearize v(xsampler.setb) v(xsampler.resetb)
let latch_diff = v(xsampler.resetb) - v(xsampler.setb)
let first_edge = edge - 312.5p
let const.cycle = 0
while cycle < 52
  let const.edge = first_edge + cycle*312.5p
  let slot = (edge + read_delay)/0.5p
  let lower = floor(slot)
  let const.response[cycle] = latch_diff[lower] + (slot - lower)*(latch_diff[lower+1] - latch_diff[lower])
  let const.position[cycle] = 97.5p + cycle*313p + pin_delay - edge
  let const.cycle = cycle + 1
end
setplot const
* Cycle 0 is the latch's first decision from the operating point, and its residue can top
* the window's peak (47 mV against 22 mV at ss with rfactor 0.85 and cfactor 0.90), so the base,
* the peak and both half points come from cycle 1 on. A half point outside the sweep leaves
* both figures unprinted.
let base = mean(response[1,8])
let peak = vecmax(response[1,51])
let index = 1
while index < 52
  if response[index] >= peak
    let peak_index = index
  end
  let index = index + 1
end
let half = base + (peak - base)/2
let index = peak_index
while (index > 1) & (response[index] > half)
  let index = index - 1
end
let found = response[index] <= half
let left = position[index] + (half - response[index])*(position[index+1] - position[index])/(response[index+1] - response[index])
let index = peak_index
while (index < 51) & (response[index] > half)
  let index = index + 1
end
let found = found & (response[index] <= half)
let right = position[index-1] + (half - response[index-1])*(position[index] - position[index-1])/(response[index] - response[index-1])
let aperture = 1e12*(right - left)
let sample_delay = 1e12*(left + right)/2
if found
  echo "sa_aperture_ps = $&aperture"
  echo "sa_sample_delay_ps = $&sample_delay"
else
  echo "sampler window: a half point lies outside the sweep"
end
alterparam pulse_amp=0
alterparam input_bias=0

* CLOCK TO Q, ENERGY AND CLOCK LOAD
* The input alternates +-20 mV for ten decisions, so every decision toggles q.
* Energy is taken from the sampler's own supply. The clock load is charged by the
* interpolator and is given as sa_clock_cap_ff instead.
alterparam pattern_on=1
reset
tran 1p 3.3n
meas tran rise_edge when v(clk)=$&vhalf rise=5
meas tran fall_edge when v(clk)=$&vhalf rise=6
meas tran q_rise when v(q)=$&vhalf rise=1 from=$&rise_edge
meas tran q_fall when v(q)=$&vhalf fall=1 from=$&fall_edge
meas tran supply_charge integ i(vsampler_supply) from=725p to=3225p
let clock_current = (v(clock_source) - v(clk))/1k
meas tran clock_charge integ clock_current from=1350p to=1500p
let const.clk_to_q = 1e12*max(q_rise - rise_edge, q_fall - fall_edge)
let const.energy = -1e15*v(vdd)[0]*supply_charge/8
let const.clock_cap = 1e15*clock_charge/v(vdd)[0]
setplot const
echo "sa_clk_to_q_ps = $&clk_to_q"
echo "sa_energy_fj = $&energy"
echo "sa_clock_cap_ff = $&clock_cap"

* CLOCK TO Q AT THE COMMON-MODE ENDS
alterparam input_cm=0.4
reset
tran 1p 2n
meas tran rise_edge when v(clk)=$&vhalf rise=5
meas tran fall_edge when v(clk)=$&vhalf rise=6
meas tran q_rise when v(q)=$&vhalf rise=1 from=$&rise_edge
meas tran q_fall when v(q)=$&vhalf fall=1 from=$&fall_edge
let const.clk_to_q = 1e12*max(q_rise - rise_edge, q_fall - fall_edge)
setplot const
echo "sa_clk_to_q_cm400_ps = $&clk_to_q"

alterparam input_cm=0.6
reset
tran 1p 2n
meas tran rise_edge when v(clk)=$&vhalf rise=5
meas tran fall_edge when v(clk)=$&vhalf rise=6
meas tran q_rise when v(q)=$&vhalf rise=1 from=$&rise_edge
meas tran q_fall when v(q)=$&vhalf fall=1 from=$&fall_edge
let const.clk_to_q = 1e12*max(q_rise - rise_edge, q_fall - fall_edge)
setplot const
echo "sa_clk_to_q_cm600_ps = $&clk_to_q"

* INPUT CAPACITANCE
* The figure is the mean of the small-signal differential input capacitance in precharge
* and in evaluation, with the pattern's 20 mV across the inputs so the latch is not metastable.
alterparam input_cm=0.5
foreach state 0 1
  alterparam clock_high=$state
  reset
  ac lin 1 1g 1g
  let admittance = (v(inp_source) - v(inp))/(1k*v(inp))
  let const.input_cap = input_cap + 0.5e15*imag(admittance)/(2*pi*1e9)
end
setplot const
echo "sa_input_cap_ff = $&input_cap"
.endc
.end
