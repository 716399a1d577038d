phase interpolator code sweep testbench

* The pi bench and the lane split the sweep into quarter runs by overriding these.
* code_count must be 2 or more, because ngspice treats a one-element vector as a scalar.
* monitor_table = 1 puts the monitor interpolator, with its own load, beside the data one
* on the same codes, and prints its table as well.
.param code_first = 0
.param code_count = 128
.param monitor_table = 0
* The lane's characterisation runs at a 2 ps maximum step; the pi bench keeps 1 ps.
.param time_step = 1p

.include circuits/parent/strobe_receiver.sp
.include circuits/parent/interpolator.sp

* TIMING
* The code advances once per clock period plus one step, so each new code lands
* change_after past the p0 edge of the code before it. The run pauses on the first
* i edge after 1.2 ns and on p0's edge at code_first, and the code sources are then
* placed on those two edges before it goes on.
.param period = 312.5p
.param step = {period/128}
.param code_period = {period + step}
.param change_after = 95p
.param run_limit = {1.2n + 2*period + code_first*step + code_count*code_period + 500p} $ past any sweep_stop
.csparam code_first = {code_first}
.csparam code_count = {code_count}
.csparam monitor_table = {monitor_table}
.csparam time_step = {time_step}
.csparam period = {period}
.csparam step = {step}
.csparam change_after = {change_after}
.csparam run_limit = {run_limit}

* SUPPLIES
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vstrobe vdd_strobe 0 {vdd}
Vload vdd_load 0 {vdd}

* STROBE AND QUADRATURE CLOCKS
Vdqsp dqsp_source 0 pulse(0.2 0.5 20p 20p 20p {period/4 - 20p} {period/2})
Vdqsn dqsn_source 0 pulse(0.5 0.2 20p 20p 20p {period/4 - 20p} {period/2})
Rdqsp dqsp_source dqsp 50
Rdqsn dqsn_source dqsn 50
Vrstb rstb_source 0 pwl(0 0 500p 0 520p {vdd})
Rrstb rstb_source rstb 1k
Xstrobe dqsp dqsn en rstb i q ib qb vdd_strobe vss strobe_receiver

* CODE COUNTER
* Bit k holds its value in code_first, behind a 1 s delay, until the control block gives it
* its first toggle, where the low k bits of the code roll over.
.param bit0 = {floor(code_first/1) - 2*floor(code_first/2)}
.param bit1 = {floor(code_first/2) - 2*floor(code_first/4)}
.param bit2 = {floor(code_first/4) - 2*floor(code_first/8)}
.param bit3 = {floor(code_first/8) - 2*floor(code_first/16)}
.param bit4 = {floor(code_first/16) - 2*floor(code_first/32)}
.param bit5 = {floor(code_first/32) - 2*floor(code_first/64)}
.param bit6 = {floor(code_first/64) - 2*floor(code_first/128)}
.csparam bit0 = {bit0}
.csparam bit1 = {bit1}
.csparam bit2 = {bit2}
.csparam bit3 = {bit3}
.csparam bit4 = {bit4}
.csparam bit5 = {bit5}
.csparam bit6 = {bit6}
Vcode0 code0_source 0 pulse({vdd*bit0} {vdd*(1 - bit0)} 1 20p 20p {1*code_period - 20p} {2*code_period})
Vcode1 code1_source 0 pulse({vdd*bit1} {vdd*(1 - bit1)} 1 20p 20p {2*code_period - 20p} {4*code_period})
Vcode2 code2_source 0 pulse({vdd*bit2} {vdd*(1 - bit2)} 1 20p 20p {4*code_period - 20p} {8*code_period})
Vcode3 code3_source 0 pulse({vdd*bit3} {vdd*(1 - bit3)} 1 20p 20p {8*code_period - 20p} {16*code_period})
Vcode4 code4_source 0 pulse({vdd*bit4} {vdd*(1 - bit4)} 1 20p 20p {16*code_period - 20p} {32*code_period})
Vcode5 code5_source 0 pulse({vdd*bit5} {vdd*(1 - bit5)} 1 20p 20p {32*code_period - 20p} {64*code_period})
Vcode6 code6_source 0 pulse({vdd*bit6} {vdd*(1 - bit6)} 1 20p 20p {64*code_period - 20p} {128*code_period})
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Rcode5 code5_source code5 1k
Rcode6 code6_source code6 1k
Ven en_source 0 {vdd}
Ren en_source en 1k

* INTERPOLATOR
Xpi i q ib qb code0 code1 code2 code3 code4 code5 code6 en p0 p90 p180 p270 vdd vss interpolator

* PHASE LOADS
* One StrongARM clock input (8+8 fins) and two flip_flop clock inputs (2+2 fins each).
.subckt phase_load phase vdd vss
Nsamplerp samplerd phase vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsamplern samplerd phase vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nflop1p flop1d phase vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nflop1n flop1d phase vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nflop2p flop2d phase vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nflop2n flop2d phase vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cw_samplerd samplerd vss {cwire*cfactor}
Cw_flop1d flop1d vss {cwire*cfactor}
Cw_flop2d flop2d vss {cwire*cfactor}
.ends phase_load
Xload0 p0 vdd_load vss phase_load
Xload90 p90 vdd_load vss phase_load
Xload180 p180 vdd_load vss phase_load
Xload270 p270 vdd_load vss phase_load
Cw_p0 p0 vss {3*cwire*cfactor} $ three clock pins spread over the slice
Cw_p90 p90 vss {3*cwire*cfactor}
Cw_p180 p180 vss {3*cwire*cfactor}
Cw_p270 p270 vss {3*cwire*cfactor}

* MONITOR INTERPOLATOR
* The strobe divider also feeds the monitor interpolator. Its quadrant_mux pair is
* the whole load that the divider sees there, because the mux outputs are buffered.
* For the monitor's own table the whole interpolator is placed instead, with its own
* code resistors, the monitor StrongARM's clock input on m0 and wires on the rest.
.if (monitor_table == 1)
Rmonitorcode0 code0_source mcode0 1k
Rmonitorcode1 code1_source mcode1 1k
Rmonitorcode2 code2_source mcode2 1k
Rmonitorcode3 code3_source mcode3 1k
Rmonitorcode4 code4_source mcode4 1k
Rmonitorcode5 code5_source mcode5 1k
Rmonitorcode6 code6_source mcode6 1k
Xpim i q ib qb mcode0 mcode1 mcode2 mcode3 mcode4 mcode5 mcode6 en m0 m90 m180 m270
+ vdd vss interpolator
Xmonitorsampler vdd_load vdd_load m0 vdd_load vdd_load monitorq monitorqb vdd_load vss monitor_strongarm
Cw_m0 m0 vss {cwire*cfactor}
Cw_m90 m90 vss {cwire*cfactor}
Cw_m180 m180 vss {cwire*cfactor}
Cw_m270 m270 vss {cwire*cfactor}
.else
Xmonitornear ib qb i q vss vss vdd monitor0 monitor1 vdd_load vss quadrant_mux
Xmonitorfar i q ib qb vss vss vdd monitor2 monitor3 vdd_load vss quadrant_mux
Cw_monitor0 monitor0 vss {cwire*cfactor}
Cw_monitor1 monitor1 vss {cwire*cfactor}
Cw_monitor2 monitor2 vss {cwire*cfactor}
Cw_monitor3 monitor3 vss {cwire*cfactor}
.endif

* KLU, which ran the lane's read deck 12% faster than Sparse 1.3 with the same waveforms
.options klu
.control
* PLACEMENT
* Only the vectors read below are kept, which cut the run's time by 6%.
save v(i) v(p0) v(p90) v(vdd) i(vdd)
if monitor_table = 1
  save v(m0)
end
stop when time > 1.2n
tran $&time_step $&run_limit
let half = v(vdd)[0]/2
delete all
stop when v(i) < $&half
resume
delete all
stop when v(i) > $&half
resume
meas tran i_edge when v(i)=$&half rise=1 td=1.2n
let search_p0 = i_edge + code_first*step
if search_p0 > time[length(time) - 1]
  delete all
  stop when time > $&search_p0
  resume
end
delete all
stop when v(p0) < $&half
resume
delete all
stop when v(p0) > $&half
resume
meas tran edge_p0 when v(p0)=$&half rise=1 td=$&search_p0
let p0_delay = edge_p0 - search_p0

* SWEEP
let sweep_start = i_edge - period + (code_first - 1)*step + p0_delay + change_after
let sweep_stop = sweep_start + code_count*(period + step) + 100e-12
set sweep_start = $&sweep_start
set sweep_stop = $&sweep_stop
let code_period = period + step
let bit = 0
while bit < 7
  let weight = 2^bit
  let low = v(vdd)[0]*bit$&bit
  let high = v(vdd)[0] - low
  let toggle = sweep_start - 10e-12 + (weight - (code_first - weight*floor(code_first/weight)))*code_period
  let width = weight*code_period - 20e-12
  let repeat = 2*weight*code_period
  alter vcode$&bit pulse = [ $&low $&high $&toggle 20p 20p $&width $&repeat ]
  let bit = bit + 1
end
delete all
stop when time > $&sweep_stop
resume
let first = code_first
let count = code_count

* EDGES PER CODE
* Each edge is set to -1 before its measure, so a failed measure shows as a
* negative delay instead of keeping the last code's value.
let phase = vector(count)
let quadrature = vector(count)
let failed = 0
let n = 0
while n < count
  let code = first + n
  let search_i = i_edge + n*period - 40e-12
  let edge_i = -1
  meas tran edge_i when v(i)=$&half rise=1 td=$&search_i
  let search_p0 = edge_i + code*step + p0_delay - period/2
  let edge_p0 = -1
  meas tran edge_p0 when v(p0)=$&half rise=1 td=$&search_p0
  let search_p90 = edge_p0 - period/4
  let edge_p90 = -1
  meas tran edge_p90 when v(p90)=$&half rise=1 td=$&search_p90
  if edge_i < 0 | edge_p0 < 0 | edge_p90 < 0
    let failed = failed + 1
  end
  let phase[n] = edge_p0 - edge_i
  let quadrature[n] = edge_p90 - edge_p0 - period/4
  let phase_ps = phase[n]*1e12
  echo "phase_ps_$&code = $&phase_ps"
  if monitor_table = 1
    let edge_m0 = -1
    meas tran edge_m0 when v(m0)=$&half rise=1 td=$&search_p0
    if edge_m0 < 0
      let failed = failed + 1
    end
    let monitor_phase_ps = (edge_m0 - edge_i)*1e12
    echo "monitor_phase_ps_$&code = $&monitor_phase_ps"
  end
  let n = n + 1
end

* MONOTONICITY
let steps = phase[1,count - 1] - phase[0,count - 2]
let min_step = vecmin(steps)
if count = 128
  let wrap = phase[0] + period - phase[127]
  if wrap < min_step
    let min_step = wrap
  end
end
if failed > 0
  let min_step = -period
end

* INTEGRAL NONLINEARITY
let ideal = (first + vector(count))*step
let error = phase - ideal
let error = error - mean(error)
let inl = vecmax(abs(error))/step

* QUADRATURE ERROR
let worst = vecmax(quadrature)
if abs(vecmin(quadrature)) > abs(worst)
  let worst = vecmin(quadrature)
end

* POWER
meas tran pi_current avg i(vdd) from=$sweep_start to=$sweep_stop

* FIGURES
let min_step_ps = min_step*1e12
let inl_steps = inl
let p90_error_ps = worst*1e12
let pi_power_uw = -pi_current*v(vdd)[0]*1e6
echo "min_step_ps = $&min_step_ps"
echo "inl_steps = $&inl_steps"
echo "p90_error_ps = $&p90_error_ps"
echo "pi_power_uw = $&pi_power_uw"
echo "failed_edges = $&failed"
.endc

.end
