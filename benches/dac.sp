threshold dac testbench

.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 code_bit4=0 enable=1
.param input_diff=0 input_cm=0.5

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias_en bias_en 0 {vdd}
Xbias bias_en nbias pbias vdd vss bias

* CODES AND ENABLE
Vcode0 code_source0 0 {vdd*code_bit0}
Vcode1 code_source1 0 {vdd*code_bit1}
Vcode2 code_source2 0 {vdd*code_bit2}
Vcode3 code_source3 0 {vdd*code_bit3}
Vcode4 code_source4 0 {vdd*code_bit4}
Ven en_source 0 {vdd*enable}
Rcode0 code_source0 code0 1k
Rcode1 code_source1 code1 1k
Rcode2 code_source2 code2 1k
Rcode3 code_source3 code3 1k
Rcode4 code_source4 code4 1k
Ren en_source en 1k

* MONITOR SAMPLER
Vclk clock_source 0 pulse(0 {vdd} 20p 15p 15p 141.25p 312.5p)
Rclk clock_source clk 1k
Vinp inp_source 0 {input_cm+input_diff/2}
Vinn inn_source 0 {input_cm-input_diff/2}
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Vdac_supply dac_vdd 0 {vdd}
Vsense_p thp dac_outp 0
Vsense_n thn dac_outn 0
Xdac code0 code1 code2 code3 code4 en nbias dac_outp dac_outn dac_vdd vss threshold_dac
Xsampler inp inn clk thp thn q qb vdd vss strongarm
Vretime_clk retime_source 0 {vdd}
Rretime_clk retime_source retime_clk 1k
Xretime q retime_clk retimed vdd vss flip_flop

.option noinit

.control
set num_threads=1
setplot const
let thresholds = vector(32)
let code = 0
let step = 0
let low = 0
let high = 0
let middle = 0
let threshold = 0
let off_current = 0

* DAC CURRENT WITH EN LOW
alterparam enable=0
reset
op
let const.off_current = 1e9*(i(vsense_p) + i(vsense_n) - i(vdac_supply) - i(ven))
setplot const
echo "dac_off_current_na = $&off_current"
alterparam enable=1

* THRESHOLD SEARCH
* The threshold of a code is the differential input (inp - inn) at which the sampler's
* first decision after a settled precharge turns from 0 to 1, at a common mode of 0.50 V.
* Each code gets a binary search of ten single-edge transients of 100 ps over +-320 mV, each started
* from the operating point with clk low, so every search step sees the full DAC current
* in precharge and no history from an earlier decision. The figure is the centre of the
* last 0.625 mV interval. A higher code sinks more current from thn and raises the threshold.
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alterparam code_bit0=$&bit0
  alterparam code_bit1=$&bit1
  alterparam code_bit2=$&bit2
  alterparam code_bit3=$&bit3
  alterparam code_bit4=$&bit4
  let low = -0.32
  let high = 0.32
  let step = 0
  while step < 10
    let middle = (low + high)/2
    alterparam input_diff=$&middle
    reset
    tran 1p 100p
    let decision = v(q)[length(v(q)) - 1]/v(vdd)[0]
    if decision > 0.5
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let thresholds[code] = 500*(low + high)
  let threshold = thresholds[code]
  echo "thr_mv_$&code = $&threshold"
  let code = code + 1
end

* STEP FIGURES
let steps = thresholds[1,31] - thresholds[0,30]
let lsb = (thresholds[31] - thresholds[0])/31
let smallest = vecmin(steps)
let largest = vecmax(steps)
echo "lsb_mv = $&lsb"
echo "min_step_mv = $&smallest"
echo "max_step_mv = $&largest"
.endc
.end
