bias, preamp and vref DAC testbench

* SUPPLIES
Vbias vddbias 0 {vdd}
Vpreamp vddpreamp 0 {vdd}
Vdac vdddac 0 {vdd}
Vsampler vddsampler 0 {vdd}

* CONTROLS
Venable enable 0 {vdd}
Renable enable en 1k
Vcal calsource 0 0
Rcal calsource cal 1k
Vcode0 codesource0 0 {vdd}
Vcode1 codesource1 0 {vdd}
Vcode2 codesource2 0 {vdd}
Vcode3 codesource3 0 {vdd}
Vcode4 codesource4 0 0
Rcode0 codesource0 code0 1k
Rcode1 codesource1 code1 1k
Rcode2 codesource2 code2 1k
Rcode3 codesource3 code3 1k
Rcode4 codesource4 code4 1k

* PAD SIDE INPUT
* The step rides on a dc level that the control block sets from the measured vref. It rises between sampler clock edges, and the levels are averaged where no sampler kicks.
Vpad padbase 0 dc 0.525 ac 1
Vstep padsource padbase dc 0 pwl(0 0 420p 0 435p 0.2 900p 0.2 915p 0)
Rpad padsource in 50

* BLOCKS
Xbias en nbias pbias vddbias 0 bias
Xdac code0 code1 code2 code3 code4 en vref vdddac 0 vref_dac
Xpreamp in vref cal en nbias outp outn vddpreamp 0 preamp
Cw_nbias nbias 0 {cwire*cfactor}
Cw_vref vref 0 {cwire*cfactor}
Cw_outp outp 0 {2*cwire*cfactor}
Cw_outn outn 0 {2*cwire*cfactor}

* SAMPLER LOAD
* Clocks start high so that the operating point and the ac analysis see the samplers evaluating, which is their larger input capacitance.
Vclock0 clocksource0 0 pulse({vdd} 0 0 15p 15p 141p 312.5p)
Vclock90 clocksource90 0 pulse({vdd} 0 78.125p 15p 15p 141p 312.5p)
Vclock180 clocksource180 0 pulse({vdd} 0 156.25p 15p 15p 141p 312.5p)
Vclock270 clocksource270 0 pulse({vdd} 0 234.375p 15p 15p 141p 312.5p)
Rclock0 clocksource0 clock0 1k
Rclock90 clocksource90 clock90 1k
Rclock180 clocksource180 clock180 1k
Rclock270 clocksource270 clock270 1k
Xsampler0 outp outn clock0 thp0 thn0 q0 qb0 vddsampler 0 strongarm
Xsampler1 outp outn clock90 thp1 thn1 q1 qb1 vddsampler 0 strongarm
Xsampler2 outp outn clock180 thp2 thn2 q2 qb2 vddsampler 0 strongarm
Xsampler3 outp outn clock270 thp3 thn3 q3 qb3 vddsampler 0 strongarm
* the monitor's threshold pair sits at the preamp's output common mode, as its DAC holds it
Vmref mref_source 0 0.515
Rmref mref_source mref {1e3*rfactor}
Xmonitor outp outn clock0 mref mref qm qbm vddsampler 0 monitor_strongarm

.csparam supply={vdd}

.control
set num_threads=1

* VREF CODE SWEEP
let code = 0
let levels = vector(32)
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  let level3 = bit3*supply
  let level4 = bit4*supply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  op
  let millivolts = 1000*v(vref)
  echo "vref_mv_$&code = $&millivolts"
  let levels[code] = millivolts
  let code = code + 1
end
let steps = levels[1,31] - levels[0,30]
let lsb = (levels[31] - levels[0])/31
let smallest = vecmin(steps)
let largest = vecmax(steps)
echo "vref_lsb_mv = $&lsb"
echo "vref_min_step_mv = $&smallest"
echo "vref_max_step_mv = $&largest"

* OPERATING POINT AT CODE 15
* Scalars are kept in shell variables, because every analysis opens a new plot.
alter vcode0 dc = $&supply
alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
alter vcode3 dc = $&supply
alter vcode4 dc = 0
op
let vrefdc = v(vref)
set vrefdc = $&vrefdc
alter vpad dc = $vrefdc
op
let commonmode = 500*(v(outp) + v(outn))
let zerodiff = v(outp) - v(outn)
set zerodiff = $&zerodiff
let preamppower = -1e6*supply*i(vpreamp)
let refpower = -1e6*supply*i(vdac)
let biaspower = -1e6*supply*i(vbias)
let nbiasmv = 1000*v(nbias)
echo "preamp_out_cm_mv = $&commonmode"
echo "preamp_power_uw = $&preamppower"
echo "vref_power_uw = $&refpower"
echo "bias_power_uw = $&biaspower"
echo "nbias_mv = $&nbiasmv"

* LARGE SIGNAL GAIN
let high = $vrefdc + 0.1
alter vpad dc = $&high
op
let gainhigh = (v(outp) - v(outn) - $zerodiff)/0.1
set gainhigh = $&gainhigh
let low = $vrefdc - 0.1
alter vpad dc = $&low
op
let gainlow = ($zerodiff - v(outp) + v(outn))/0.1
let gain100 = $gainhigh
if gainlow < gain100
  let gain100 = gainlow
end
echo "preamp_gain_100mv_vv = $&gain100"
echo "preamp_gain_plus100mv_vv = $gainhigh"
echo "preamp_gain_minus100mv_vv = $&gainlow"

* SYSTEMATIC OFFSET
let start = $vrefdc - 0.02
let stop = $vrefdc + 0.02
set start = $&start
set stop = $&stop
dc vpad $start $stop 0.5m
* An output that never crosses zero reads as the end of the sweep on its side.
let difference = v(outp) - v(outn)
let sweep = v(padbase)
let last = length(difference) - 1
let crossing = sweep[last]
if difference[0] >= 0
  let crossing = sweep[0]
end
let index = 1
while index <= last
  if difference[index-1] < 0 & difference[index] >= 0
    let fraction = difference[index-1]/(difference[index-1] - difference[index])
    let crossing = sweep[index-1] + fraction*(sweep[index] - sweep[index-1])
    break
  end
  let index = index + 1
end
let offset = 1000*(crossing - $vrefdc)
echo "preamp_offset_mv = $&offset"

* CAL ISOLATION
* With cal set the pad is pulled to the read-zero level, and any output left is pad leakage plus offset.
alter vcal dc = $&supply
alter vpad dc = 0.35
op
let calresidual = 1000*(v(outp) - v(outn) - $zerodiff)
echo "preamp_cal_residual_mv = $&calresidual"
alter vcal dc = 0
alter vpad dc = $vrefdc

* SMALL SIGNAL RESPONSE
* The band edge is where the gain falls to 0.707 V/V, 3 dB under the unity target, and not
* 3 dB under the preamp's own dc gain. A starved pair keeps a few percent of gain on top of
* input feedthrough that rises with frequency, which a level taken from its own gain reads
* as a band past 100 GHz. A gain under the level at 100 MHz reads 0 GHz, and one that never
* falls reads the end of the sweep.
ac dec 40 100meg 100g
let response = mag(v(outp) - v(outn))
let gain = response[0]
let level = 0.7071068
let last = length(response) - 1
let f3dbghz = 0
if response[0] >= level
  let f3dbghz = real(frequency[last])/1e9
  let index = 1
  while index <= last
    if response[index] < level
      let fraction = (response[index-1] - level)/(response[index-1] - response[index])
      let f3dbghz = real(frequency[index-1] + fraction*(frequency[index] - frequency[index-1]))/1e9
      break
    end
    let index = index + 1
  end
end
echo "preamp_gain_vv = $&gain"
echo "preamp_f3db_ghz = $&f3dbghz"

* TWO POLE FIT
* The fit is made on 1/|H|^2, which is a quadratic in f^2 for two real poles, over the points up to 30 GHz.
let fghz = real(frequency)/1e9
let inside = fghz le 30
let x = fghz*fghz*inside
let u = (gain*gain/(response*response) - 1)*inside
let sxx = mean(x*x)
let sxxx = mean(x*x*x)
let sxxxx = mean(x*x*x*x)
let sxu = mean(x*u)
let sxxu = mean(x*x*u)
let determinant = sxx*sxxxx - sxxx*sxxx
let sumterm = (sxu*sxxxx - sxxu*sxxx)/determinant
let productterm = (sxx*sxxu - sxxx*sxu)/determinant
let discriminant = sumterm*sumterm - 4*productterm
if discriminant < 0
  echo "two pole fit: complex poles, discriminant $&discriminant"
  let discriminant = 0
end
let inversefirst = (sumterm + sqrt(discriminant))/2
let inversesecond = (sumterm - sqrt(discriminant))/2
* A response that does not fall gives terms of zero or below. Such a pole is held at the
* sweep's last frequency, and the fit error shows the miss.
let sweepedge = 1/(100*100)
if inversefirst < sweepedge
  let inversefirst = sweepedge
end
if inversesecond < sweepedge
  let inversesecond = sweepedge
end
let pole1 = 1/sqrt(inversefirst)
let pole2 = 1/sqrt(inversesecond)
let fitted = gain/sqrt((1 + x/(pole1*pole1))*(1 + x/(pole2*pole2)))
let fiterror = 100*vecmax(abs(fitted - response)*inside)/gain
echo "preamp_pole1_ghz = $&pole1"
echo "preamp_pole2_ghz = $&pole2"
echo "preamp_fit_error_pct = $&fiterror"
set pole1 = $&pole1
set pole2 = $&pole2
set dcgain = $&gain

* NOISE
* The output noise is integrated to 100 GHz, the sweep's end, which is past the preamp's
* second pole and under the 150 GHz band of the samplers' 3.3 ps aperture, so it is what the
* samplers see. Dividing by the gain at 100 MHz refers it to the pad.
noise v(outp,outn) vpad dec 20 1meg 100g 1
let noiseout = 1000*onoise_total
let noisein = noiseout/$dcgain
echo "preamp_noise_out_mv_rms = $&noiseout"
echo "preamp_noise_in_mv_rms = $&noisein"

* STEP RESPONSE
let base = $vrefdc - 0.1
alter vpad dc = $&base
tran 1p 1.2n
linearize v(outp) v(outn)
let stepout = v(outp) - v(outn)
let before = mean(stepout[355,385])
let after = mean(stepout[820,855])
let swing = after - before
let level20 = before + 0.2*swing
let level80 = before + 0.8*swing

* Each level is the first crossing after the step starts, in the direction of the swing.
* A level never crossed reads as the end of the 480 ps window.
let sense = 1
if swing < 0
  let sense = -1
end
let towards = sense*stepout
let rise20 = 900
let index = 421
while index < 900
  if towards[index-1] < sense*level20 & towards[index] >= sense*level20
    let rise20 = index - (stepout[index] - level20)/(stepout[index] - stepout[index-1])
    break
  end
  let index = index + 1
end
let rise80 = 900
let index = 421
while index < 900
  if towards[index-1] < sense*level80 & towards[index] >= sense*level80
    let rise80 = index - (stepout[index] - level80)/(stepout[index] - stepout[index-1])
    break
  end
  let index = index + 1
end
let level50 = before + 0.5*swing
let rise50 = 900
let index = 421
while index < 900
  if towards[index-1] < sense*level50 & towards[index] >= sense*level50
    let rise50 = index - (stepout[index] - level50)/(stepout[index] - stepout[index-1])
    break
  end
  let index = index + 1
end
let riseps = rise80 - rise20
let stepgain = swing/0.2
echo "preamp_step_gain_vv = $&stepgain"
echo "preamp_rise_20_80_ps = $&riseps"
let settled = stepout[600,900]
let kickback = 1000*(vecmax(settled) - vecmin(settled))
echo "preamp_kickback_mv = $&kickback"

* Fitted response to the same 15 ps ramp, for comparison with the transient
let omega1 = 2*pi*$pole1*1e9
let omega2 = 2*pi*$pole2*1e9
* Equal poles divide by zero below, so the second is moved up by 0.1%, far under a
* picosecond of rise time.
if omega2 < 1.001*omega1
  let omega2 = 1.001*omega1
end
let ramp = 15e-12
let fittime = vector(4000)*0.05e-12
let delayed = (fittime - ramp)*(fittime gt ramp)
let integral = fittime - (omega2*(1 - exp(-omega1*fittime))/omega1 - omega1*(1 - exp(-omega2*fittime))/omega2)/(omega2 - omega1)
let integraldelayed = delayed - (omega2*(1 - exp(-omega1*delayed))/omega1 - omega1*(1 - exp(-omega2*delayed))/omega2)/(omega2 - omega1)
let fitstep = (integral - integraldelayed)/ramp
let fit20 = mean(fitstep lt 0.2)*length(fitstep)*0.05e-12
let fit80 = mean(fitstep lt 0.8)*length(fitstep)*0.05e-12
let fitriseps = 1e12*(fit80 - fit20)
echo "preamp_fit_rise_20_80_ps = $&fitriseps"

* DELAY AGAINST THE FIT
* The fit matches the magnitude alone. The model adds this delay, the transient's 50% point
* less the fit's, both taken from the start of the ramp at 420 ps.
let fit50 = mean(fitstep lt 0.5)*length(fitstep)*0.05e-12
let delayps = rise50 - 420 - 1e12*fit50
echo "preamp_delay_ps = $&delayps"

* POWER DOWN
alter venable dc = 0
op
let offpower = -1e6*supply*(i(vpreamp) + i(vdac) + i(vbias))
echo "frontend_off_power_uw = $&offpower"
.endc

.end
