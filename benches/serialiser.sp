serialiser testbench

* SUPPLIES
Vser vddser 0 {vdd}
Vclock vddclock 0 {vdd}
Vrest vdd 0 {vdd}
Vss vss 0 0

* TX CLOCK
Vpllp pllps 0 pulse(0.2 0.5 20p 20p 20p 58.125p 156.25p)
Vplln pllns 0 pulse(0.5 0.2 20p 20p 20p 58.125p 156.25p)
Rpllp pllps pllp 50
Rplln pllns plln 50
Vrstb rstbs 0 pwl(0 0 200p 0 215p {vdd})
Rrstb rstbs rstb 1k
.include circuits/parent/tx_clock.sp
Xclock pllp plln vdd rstb c6 c6b c3 c3b c16 c16b wclk wclkb vddclock vss tx_clock
Nwordp wordload wclk vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nwordn wordload wclk vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cw_wordload wordload vss {cwire*cfactor}

* WORDS
* After reset c16 rises near 231 ps + n*625 ps at tt, which takes word n. Words 1 to 8 are
* PRBS7 and change half a period before their edge. From word 9 on every input toggles.
* d0 to d3 move towards their own edge in 4 ps steps (setup tests in words 9 to 13) while
* d4 to d7 move away from the previous edge (hold tests of words 9 to 13).
Vd0 ds0 0 pwl(0 {vdd} 536p {vdd} 551p 0 2411p 0 2426p {vdd} 3036p {vdd} 3051p 0
+ 3661p 0 3676p {vdd} 4911p {vdd} 4926p 0 5808.5p 0 5823.5p {vdd} 6449.5p {vdd} 6464.5p 0
+ 7090.5p 0 7105.5p {vdd} 7731.5p {vdd} 7746.5p 0 8372.5p 0 8387.5p {vdd} 8661p {vdd} 8676p 0
+ 9286p 0 9301p {vdd})
Vd1 ds1 0 pwl(0 {vdd} 536p {vdd} 551p 0 1786p 0 1801p {vdd} 4911p {vdd} 4926p 0
+ 5812.5p 0 5827.5p {vdd} 6453.5p {vdd} 6468.5p 0 7094.5p 0 7109.5p {vdd}
+ 7735.5p {vdd} 7750.5p 0 8376.5p 0 8391.5p {vdd} 8661p {vdd} 8676p 0 9286p 0 9301p {vdd})
Vd2 ds2 0 pwl(0 {vdd} 536p {vdd} 551p 0 2411p 0 2426p {vdd} 3036p {vdd} 3051p 0
+ 4286p 0 4301p {vdd} 4911p {vdd} 4926p 0 5816.5p 0 5831.5p {vdd} 6457.5p {vdd} 6472.5p 0
+ 7098.5p 0 7113.5p {vdd} 7739.5p {vdd} 7754.5p 0 8380.5p 0 8395.5p {vdd} 8661p {vdd} 8676p 0
+ 9286p 0 9301p {vdd})
Vd3 ds3 0 pwl(0 {vdd} 536p {vdd} 551p 0 1161p 0 1176p {vdd} 2411p {vdd} 2426p 0
+ 3036p 0 3051p {vdd} 5820.5p {vdd} 5835.5p 0 6461.5p 0 6476.5p {vdd} 7102.5p {vdd} 7117.5p 0
+ 7743.5p 0 7758.5p {vdd} 8384.5p {vdd} 8399.5p 0 8661p 0 8676p {vdd} 9286p {vdd} 9301p 0)
Vd4 ds4 0 pwl(0 {vdd} 536p {vdd} 551p 0 1161p 0 1176p {vdd} 1786p {vdd} 1801p 0
+ 3036p 0 3051p {vdd} 3661p {vdd} 3676p 0 4286p 0 4301p {vdd} 5536p {vdd} 5551p 0
+ 5888.5p 0 5903.5p {vdd} 6497.5p {vdd} 6512.5p 0 7106.5p 0 7121.5p {vdd}
+ 7715.5p {vdd} 7730.5p 0 8324.5p 0 8339.5p {vdd} 9286p {vdd} 9301p 0)
Vd5 ds5 0 pwl(0 {vdd} 1161p {vdd} 1176p 0 2411p 0 2426p {vdd} 3036p {vdd} 3051p 0
+ 3661p 0 3676p {vdd} 4286p {vdd} 4301p 0 4911p 0 4926p {vdd} 5536p {vdd} 5551p 0
+ 5884.5p 0 5899.5p {vdd} 6493.5p {vdd} 6508.5p 0 7102.5p 0 7117.5p {vdd}
+ 7711.5p {vdd} 7726.5p 0 8320.5p 0 8335.5p {vdd} 9286p {vdd} 9301p 0)
Vd6 ds6 0 pwl(0 {vdd} 536p {vdd} 551p 0 4286p 0 4301p {vdd} 4911p {vdd} 4926p 0
+ 5536p 0 5551p {vdd} 5880.5p {vdd} 5895.5p 0 6489.5p 0 6504.5p {vdd} 7098.5p {vdd} 7113.5p 0
+ 7707.5p 0 7722.5p {vdd} 8316.5p {vdd} 8331.5p 0 9286p 0 9301p {vdd})
Vd7 ds7 0 pwl(0 0 1786p 0 1801p {vdd} 2411p {vdd} 2426p 0 3036p 0 3051p {vdd}
+ 3661p {vdd} 3676p 0 5536p 0 5551p {vdd} 5876.5p {vdd} 5891.5p 0 6485.5p 0 6500.5p {vdd}
+ 7094.5p {vdd} 7109.5p 0 7703.5p 0 7718.5p {vdd} 8312.5p {vdd} 8327.5p 0 9286p 0 9301p {vdd})
Rd0 ds0 d0 1k
Rd1 ds1 d1 1k
Rd2 ds2 d2 1k
Rd3 ds3 d3 1k
Rd4 ds4 d4 1k
Rd5 ds5 d5 1k
Rd6 ds6 d6 1k
Rd7 ds7 d7 1k

* SERIALISER
.include circuits/parent/serialiser.sp
Xser d0 d1 d2 d3 d4 d5 d6 d7 c16 c16b c3 c3b c6 c6b q vddser vss serialiser
Cw_q q vss {cwire*cfactor}

* DRIVER AND FAR-END TERMINATION
* Both arrays take code 33, near the middle of the ZQ range.
.include circuits/parent/driver.sp
Xdriver q vdd vss vss vss vss vdd vdd vss vss vss vss vdd pad vdd vdd vss driver
Xpad pad vdd vss pad
Rterm pad vdd {50*rfactor}

* KLU, which ran the lane's read deck 12% faster than Sparse 1.3 with the same waveforms
.options klu
.control
option interp
tran 1p 10.3n

* CONSTANTS
let ui = 78.125e-12
let period = 625e-12
let vsupply = v(vddser)[0]
let vmid = vsupply/2
let qwave = v(q)
let clock = v(c16)
let points = length(time)
let dt = time[1] - time[0]
compose sent values 127 32 24 138 39 154 43 95 56 199 56 199 56 199 56 199
let planned_offset = 40 - 4*vector(20)

* POWER OVER EIGHT C16 PERIODS
let supply_current = i(vser)
let from = floor((856e-12 - time[0])/dt + 0.5)
let to = floor((5856e-12 - time[0])/dt + 0.5) - 1
let ser_power_uw = 0 - mean(supply_current[from,to])*vsupply*1e6

* EDGES OF Q AND C16
let qcross = vector(200)*0
let edge = vector(40)*0
let nq = 0
let nc = 0
let k = 0
while k lt points - 1
  let q0 = qwave[k] - vmid
  let q1 = qwave[k+1] - vmid
  if q0*q1 lt 0
    let qcross[nq] = time[k] + dt*q0/(q0 - q1)
    let nq = nq + 1
  end
  let c0 = clock[k] - vmid
  let c1 = clock[k+1] - vmid
  if c0 lt 0 and c1 ge 0 and time[k] gt 150e-12
    let edge[nc] = time[k] + dt*c0/(c0 - c1)
    let nc = nc + 1
  end
  let k = k + 1
end

* EYE PHASE OVER THE PRBS WORDS
let phase_sum = 0
let phase_count = 0
let reference = 0
let k = 0
while k lt nq
  if qcross[k] gt edge[1] and qcross[k] lt edge[9]
    if phase_count = 0
      let reference = qcross[k]
    end
    let offset = qcross[k] - reference
    let phase_sum = phase_sum + offset - ui*floor(offset/ui + 0.5)
    let phase_count = phase_count + 1
  end
  let k = k + 1
end
let centre = reference + phase_sum/phase_count + ui/2
let grid = centre - ui*floor((centre - edge[0])/ui)

* LATENCY
* The latency is searched over two words. A wrong bit order can't pass at any latency.
let best_errors = 1000
let latency = 0
let trial = 0
while trial lt 16
  let errors = 0
  let n = 1
  while n lt 9
    let j = 0
    while j lt 8
      let expect = floor(sent[n]/2^j) - 2*floor(sent[n]/2^(j+1))
      let index = floor((grid + (8*n + j + trial)*ui - time[0])/dt + 0.5)
      let got = qwave[index] gt vmid
      if got ne expect
        let errors = errors + 1
      end
      let j = j + 1
    end
    let n = n + 1
  end
  if errors lt best_errors
    let best_errors = errors
    let latency = trial
  end
  let trial = trial + 1
end

* BIT ERRORS
let bit_error = vector(120)*0
let n = 1
while n lt 15
  let j = 0
  while j lt 8
    let expect = floor(sent[n]/2^j) - 2*floor(sent[n]/2^(j+1))
    let index = floor((grid + (8*n + j + latency)*ui - time[0])/dt + 0.5)
    let got = qwave[index] gt vmid
    if got ne expect
      let bit_error[8*n + j] = 1
    end
    let j = j + 1
  end
  let n = n + 1
end
let ser_bits = 64
let ser_errors = 0
let k = 8
while k lt 72
  let ser_errors = ser_errors + bit_error[k]
  let k = k + 1
end

* NARROWEST BIT OVER THE PRBS WORDS
let start = grid + (8 + latency)*ui - ui/2
let stop = grid + (72 + latency)*ui - ui/2
let ser_min_eye_ps = 1000
let k = 0
while k lt nq - 1
  if qcross[k] gt start and qcross[k+1] lt stop
    let gap = qcross[k+1] - qcross[k]
    let width = (gap - ui*(floor(gap/ui + 0.5) - 1))*1e12
    if width lt ser_min_eye_ps
      let ser_min_eye_ps = width
    end
  end
  let k = k + 1
end

* INPUT WINDOW
* Each test finds its input's crossing near the planned change and measures it from the
* c16 edge under test. The setup bound is the smallest passing offset above every failing
* one, and the hold bound the same on the other side.
let setup_offset = vector(20)*0
let setup_pass = vector(20)*0
let hold_offset = vector(20)*0
let hold_pass = vector(20)*0
let test = 0
while test lt 40
  let slot = test - 20*floor(test/20)
  let j = slot - 4*floor(slot/4)
  if test ge 20
    let j = j + 4
  end
  let dwave = v(d$&j)
  if test lt 20
    let n = 9 + floor(slot/4)
    let planned = 231e-12 + n*period - planned_offset[slot]*1e-12
  else
    let n = 10 + floor(slot/4)
    let planned = 231e-12 + (n - 1)*period + planned_offset[slot]*1e-12
  end
  let k = floor((planned - 10e-12 - time[0])/dt)
  let crossing = 0
  while k lt floor((planned + 30e-12 - time[0])/dt)
    let e0 = dwave[k] - vmid
    let e1 = dwave[k+1] - vmid
    if e0*e1 lt 0
      let crossing = time[k] + dt*e0/(e0 - e1)
    end
    let k = k + 1
  end
  if test lt 20
    let setup_offset[slot] = (edge[n] - crossing)*1e12
    let setup_pass[slot] = 1 - bit_error[8*n + j]
  else
    let hold_offset[slot] = (crossing - edge[n-1])*1e12
    let hold_pass[slot] = 1 - bit_error[8*(n - 1) + j]
  end
  let test = test + 1
end
let setup_fail = -1000
let hold_fail = -1000
let k = 0
while k lt 20
  if setup_pass[k] = 0 and setup_offset[k] gt setup_fail
    let setup_fail = setup_offset[k]
  end
  if hold_pass[k] = 0 and hold_offset[k] gt hold_fail
    let hold_fail = hold_offset[k]
  end
  let k = k + 1
end
let setup_ps = period*1e12
let hold_ps = period*1e12
let k = 0
while k lt 20
  if setup_pass[k] = 1 and setup_offset[k] gt setup_fail and setup_offset[k] lt setup_ps
    let setup_ps = setup_offset[k]
  end
  if hold_pass[k] = 1 and hold_offset[k] gt hold_fail and hold_offset[k] lt hold_ps
    let hold_ps = hold_offset[k]
  end
  let k = k + 1
end
let ser_input_window_ps = period*1e12 - setup_ps - hold_ps
if setup_ps = period*1e12 or hold_ps = period*1e12
  let ser_input_window_ps = 0
end

echo ser_bits = $&ser_bits
echo ser_errors = $&ser_errors
echo ser_min_eye_ps = $&ser_min_eye_ps
echo ser_input_window_ps = $&ser_input_window_ps
echo ser_power_uw = $&ser_power_uw
echo latency $&latency ui, setup $&setup_ps ps, hold $&hold_ps ps
echo setup offsets $&setup_offset
echo setup passes $&setup_pass
echo hold offsets $&hold_offset
echo hold passes $&hold_pass
.endc

.end
