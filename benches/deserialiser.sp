deserialiser testbench

* SUPPLIES
Vdes vdddes 0 {vdd}
Vrest vdd 0 {vdd}
Vss vss 0 0

* INTERPOLATOR PHASES
Vp0 p0s 0 pulse(0 {vdd} 92.5p 15p 15p 141.25p 312.5p)
Vp90 p90s 0 pulse(0 {vdd} 170.625p 15p 15p 141.25p 312.5p)
Vp180 p180s 0 pulse(0 {vdd} 248.75p 15p 15p 141.25p 312.5p)
Vp270 p270s 0 pulse(0 {vdd} 326.875p 15p 15p 141.25p 312.5p)
Rp0 p0s p0 1k
Rp90 p90s p90 1k
Rp180 p180s p180 1k
Rp270 p270s p270 1k
Vrstb rstbs 0 pwl(0 0 400p 0 415p {vdd})
Rrstb rstbs rstb 1k

* SAMPLER OUTPUTS
* Cycle k starts when p0 crosses at 100 ps + k*312.5 ps, and each sampler output moves a
* delay d after its own phase. Cycles 4 to 19 carry PRBS7 with d stepped from 20 to 90 ps
* twice. Cycles 20 to 27 push d from 100 to 170 ps (setup) and cycles 28 to 39 pull it from
* 10 down to -100 ps (hold), and there every output toggles each cycle. The monitor clock
* sits 39 ps after p0 in the first and third parts and 39 ps before it in the others.
Vs0 s0s 0 pwl(0 {vdd} 767.5p {vdd} 782.5p 0 1685p 0 1700p {vdd} 2007.5p {vdd} 2022.5p 0
+ 2652.5p 0 2667.5p {vdd} 2975p {vdd} 2990p 0 3620p 0 3635p {vdd} 4185p {vdd} 4200p 0
+ 4507.5p 0 4522.5p {vdd} 5152.5p {vdd} 5167.5p 0 5475p 0 5490p {vdd} 5797.5p {vdd} 5812.5p 0
+ 6120p 0 6135p {vdd} 6442.5p {vdd} 6457.5p 0 6765p 0 6780p {vdd} 7087.5p {vdd} 7102.5p 0
+ 7410p 0 7425p {vdd} 7732.5p {vdd} 7747.5p 0 8055p 0 8070p {vdd} 8377.5p {vdd} 8392.5p 0
+ 8700p 0 8715p {vdd} 8852.5p {vdd} 8867.5p 0 9155p 0 9170p {vdd} 9457.5p {vdd} 9472.5p 0
+ 9760p 0 9775p {vdd} 10062.5p {vdd} 10077.5p 0 10365p 0 10380p {vdd} 10667.5p {vdd} 10682.5p 0
+ 10970p 0 10985p {vdd} 11272.5p {vdd} 11287.5p 0 11575p 0 11590p {vdd}
+ 11877.5p {vdd} 11892.5p 0 12180p 0 12195p {vdd} 12642.5p {vdd} 12657.5p 0
+ 12955p 0 12970p {vdd} 13267.5p {vdd} 13282.5p 0 13580p 0 13595p {vdd})
Vs1 s1s 0 pwl(0 {vdd} 845.625p {vdd} 860.625p 0 1158.12p 0 1173.12p {vdd}
+ 1440.62p {vdd} 1455.62p 0 2085.62p 0 2100.62p {vdd} 2408.12p {vdd} 2423.12p 0
+ 2730.62p 0 2745.62p {vdd} 3698.12p {vdd} 3713.12p 0 3940.62p 0 3955.62p {vdd}
+ 4908.12p {vdd} 4923.12p 0 5553.12p 0 5568.12p {vdd} 6198.12p {vdd} 6213.12p 0
+ 6520.62p 0 6535.62p {vdd} 6843.12p {vdd} 6858.12p 0 7165.62p 0 7180.62p {vdd}
+ 7488.12p {vdd} 7503.12p 0 7810.62p 0 7825.62p {vdd} 8133.12p {vdd} 8148.12p 0
+ 8455.62p 0 8470.62p {vdd} 8778.12p {vdd} 8793.12p 0 8930.62p 0 8945.62p {vdd}
+ 9233.12p {vdd} 9248.12p 0 9535.62p 0 9550.62p {vdd} 9838.12p {vdd} 9853.12p 0
+ 10140.6p 0 10155.6p {vdd} 10443.1p {vdd} 10458.1p 0 10745.6p 0 10760.6p {vdd}
+ 11048.1p {vdd} 11063.1p 0 11350.6p 0 11365.6p {vdd} 11653.1p {vdd} 11668.1p 0
+ 11955.6p 0 11970.6p {vdd} 12258.1p {vdd} 12273.1p 0 12720.6p 0 12735.6p {vdd}
+ 13033.1p {vdd} 13048.1p 0 13345.6p 0 13360.6p {vdd} 13658.1p {vdd} 13673.1p 0)
Vs2 s2s 0 pwl(0 {vdd} 923.75p {vdd} 938.75p 0 2808.75p 0 2823.75p {vdd}
+ 3131.25p {vdd} 3146.25p 0 4663.75p 0 4678.75p {vdd} 5308.75p {vdd} 5323.75p 0
+ 6598.75p 0 6613.75p {vdd} 6921.25p {vdd} 6936.25p 0 7243.75p 0 7258.75p {vdd}
+ 7566.25p {vdd} 7581.25p 0 7888.75p 0 7903.75p {vdd} 8211.25p {vdd} 8226.25p 0
+ 8533.75p 0 8548.75p {vdd} 8856.25p {vdd} 8871.25p 0 9008.75p 0 9023.75p {vdd}
+ 9311.25p {vdd} 9326.25p 0 9613.75p 0 9628.75p {vdd} 9916.25p {vdd} 9931.25p 0
+ 10218.8p 0 10233.8p {vdd} 10521.2p {vdd} 10536.2p 0 10823.8p 0 10838.8p {vdd}
+ 11126.2p {vdd} 11141.2p 0 11428.8p 0 11443.8p {vdd} 11731.2p {vdd} 11746.2p 0
+ 12033.8p 0 12048.8p {vdd} 12336.2p {vdd} 12351.2p 0 12798.8p 0 12813.8p {vdd}
+ 13111.2p {vdd} 13126.2p 0 13423.8p 0 13438.8p {vdd} 13736.2p {vdd} 13751.2p 0)
Vs3 s3s 0 pwl(0 {vdd} 689.375p {vdd} 704.375p 0 1596.88p 0 1611.88p {vdd}
+ 1919.38p {vdd} 1934.38p 0 2241.88p 0 2256.88p {vdd} 2886.88p {vdd} 2901.88p 0
+ 3531.88p 0 3546.88p {vdd} 4419.38p {vdd} 4434.38p 0 4741.88p 0 4756.88p {vdd}
+ 5064.38p {vdd} 5079.38p 0 5386.88p 0 5401.88p {vdd} 5709.38p {vdd} 5724.38p 0
+ 6354.38p 0 6369.38p {vdd} 6676.88p {vdd} 6691.88p 0 6999.38p 0 7014.38p {vdd}
+ 7321.88p {vdd} 7336.88p 0 7644.38p 0 7659.38p {vdd} 7966.88p {vdd} 7981.88p 0
+ 8289.38p 0 8304.38p {vdd} 8611.88p {vdd} 8626.88p 0 8934.38p 0 8949.38p {vdd}
+ 9086.88p {vdd} 9101.88p 0 9389.38p 0 9404.38p {vdd} 9691.88p {vdd} 9706.88p 0
+ 9994.38p 0 10009.4p {vdd} 10296.9p {vdd} 10311.9p 0 10599.4p 0 10614.4p {vdd}
+ 10901.9p {vdd} 10916.9p 0 11204.4p 0 11219.4p {vdd} 11506.9p {vdd} 11521.9p 0
+ 11809.4p 0 11824.4p {vdd} 12111.9p {vdd} 12126.9p 0 12414.4p 0 12429.4p {vdd}
+ 12876.9p {vdd} 12891.9p 0 13189.4p 0 13204.4p {vdd} 13501.9p {vdd} 13516.9p 0
+ 13814.4p 0 13829.4p {vdd})
Vsm sms 0 pwl(0 0 767.5p 0 782.5p {vdd} 1401.5p {vdd} 1416.5p 0 2691.5p 0 2706.5p {vdd}
+ 3014p {vdd} 3029p 0 3336.5p 0 3351.5p {vdd} 3659p {vdd} 3674p 0 4468.5p 0 4483.5p {vdd}
+ 5758.5p {vdd} 5773.5p 0 6481.5p 0 6496.5p {vdd} 6804p {vdd} 6819p 0 7126.5p 0 7141.5p {vdd}
+ 7449p {vdd} 7464p 0 7771.5p 0 7786.5p {vdd} 8094p {vdd} 8109p 0 8416.5p 0 8431.5p {vdd}
+ 8739p {vdd} 8754p 0 8813.5p 0 8828.5p {vdd} 9116p {vdd} 9131p 0 9418.5p 0 9433.5p {vdd}
+ 9721p {vdd} 9736p 0 10023.5p 0 10038.5p {vdd} 10326p {vdd} 10341p 0 10628.5p 0 10643.5p {vdd}
+ 10931p {vdd} 10946p 0 11233.5p 0 11248.5p {vdd} 11536p {vdd} 11551p 0
+ 11838.5p 0 11853.5p {vdd} 12141p {vdd} 12156p 0 12642.5p 0 12657.5p {vdd}
+ 12955p {vdd} 12970p 0 13267.5p 0 13282.5p {vdd} 13580p {vdd} 13595p 0)
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Rs2 s2s s2 1k
Rs3 s3s s3 1k
Rsm sms sm 1k

* DESERIALISER
.include circuits/parent/deserialiser.sp
Xdes s0 s1 s2 s3 sm p0 p90 p180 p270 rstb r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk rclkq vdddes vss
+ deserialiser

* FIFO INPUT STAND-INS
* Ten flip_flop clock inputs on rclkq, the FIFO's write clock, and one 2+2 fin gate on
* every output.
Nclockp clockload rclkq vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nclockn clockload rclkq vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nload0p load0 r0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload0n load0 r0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload1p load1 r1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload1n load1 r1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload2p load2 r2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload2n load2 r2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload3p load3 r3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload3n load3 r3 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload4p load4 r4 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload4n load4 r4 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload5p load5 r5 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload5n load5 r5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload6p load6 r6 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload6n load6 r6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload7p load7 r7 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload7n load7 r7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nloadm0p loadm0 rm0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nloadm0n loadm0 rm0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nloadm1p loadm1 rm1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nloadm1n loadm1 rm1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* KLU, which ran the lane's read deck 12% faster than Sparse 1.3 with the same waveforms
.options klu
.control
option interp
tran 1p 13.6n

* CONSTANTS
* A cycle's bits are packed as s0 in bit 0 up to s3 in bit 3 and the monitor in bit 4.
let vsupply = v(vdddes)[0]
let vmid = vsupply/2
let points = length(time)
let dt = time[1] - time[0]

* POWER OVER EIGHT RCLK PERIODS
let supply_current = i(vdes)
let from = floor((1350e-12 - time[0])/dt + 0.5)
let to = floor((6350e-12 - time[0])/dt + 0.5) - 1
let des_power_uw = 0 - mean(supply_current[from,to])*vsupply*1e6
let clock = v(rclk)
compose sent values 15 7 16 18 8 1 10 8 23 2 26 9 11 2 31 21 24 19 2 9 22 9 22 9 22 9 22 9
+ 22 9 22 9 22 9 22 9 22 9 22 9 22 9 22 9
let delay = vector(44)*0 + 50
let k = 4
while k lt 40
  if k lt 12
    let delay[k] = 20 + 10*(k - 4)
  else
    if k lt 20
      let delay[k] = 20 + 10*(k - 12)
    else
      if k lt 28
        let delay[k] = 100 + 10*(k - 20)
      else
        let delay[k] = 10 - 10*(k - 28)
      end
    end
  end
  let k = k + 1
end
let cycles = 44

* WRITE EDGES OF RCLK
let edge = vector(30)*0
let edges = 0
let k = 0
while k lt points - 1
  let c0 = clock[k] - vmid
  let c1 = clock[k+1] - vmid
  if c0 lt 0 and c1 ge 0
    let edge[edges] = time[k] + dt*c0/(c0 - c1)
    let edges = edges + 1
  end
  let k = k + 1
end

* OUTPUTS AT EVERY WRITE EDGE
* Output j holds r0 to r7 for j up to 7, then rm0 and rm1.
let sample = vector(300)*0
let output = 0
while output lt 10
  if output lt 8
    let wave = v(r$&output)
  else
    let monitor = output - 8
    let wave = v(rm$&monitor)
  end
  let w = 0
  while w lt edges
    let index = floor((edge[w] - time[0])/dt + 0.5)
    let sample[10*w + output] = wave[index] gt vmid
    let w = w + 1
  end
  let output = output + 1
end

* CYCLE ALIGNMENT
* Word w holds cycles first + 2w and first + 2w + 1. The search only fixes the latency.
let best_errors = 1000
let first = 0
let trial = -6
while trial lt 7
  let errors = 0
  let w = 0
  while w lt edges
    let cycle = trial + 2*w
    if cycle ge 4 and cycle lt 19
      let output = 0
      while output lt 10
        let half = floor(output/4)
        let path = output - 4*half
        if output ge 8
          let half = output - 8
          let path = 4
        end
        let value = sent[cycle + half]
        let expect = floor(value/2^path) - 2*floor(value/2^(path + 1))
        if sample[10*w + output] ne expect
          let errors = errors + 1
        end
        let output = output + 1
      end
    end
    let w = w + 1
  end
  if errors lt best_errors
    let best_errors = errors
    let first = trial
  end
  let trial = trial + 1
end

* ERRORS BY CYCLE AND PATH
* Path 0 to 3 are s0 to s3 and path 4 the monitor.
let wrong = vector(5*cycles)*0
let w = 0
while w lt edges
  let cycle = first + 2*w
  if cycle ge 0 and cycle lt cycles - 1
    let output = 0
    while output lt 10
      let half = floor(output/4)
      let path = output - 4*half
      if output ge 8
        let half = output - 8
        let path = 4
      end
      let value = sent[cycle + half]
      let expect = floor(value/2^path) - 2*floor(value/2^(path + 1))
      if sample[10*w + output] ne expect
        let wrong[5*(cycle + half) + path] = 1
      end
      let output = output + 1
    end
  end
  let w = w + 1
end
let des_bits = 80
let des_errors = 0
let k = 20
while k lt 100
  let des_errors = des_errors + wrong[k]
  let k = k + 1
end

* MARGINS
* The setup margin of a path is the largest delay it passes in cycles 20 to 27 beyond
* 90 ps, and the hold margin the smallest delay of the next cycle it passes in cycles 28
* to 38 below 20 ps. Both stop at the first failure.
let des_margin_ps = 1000
let path = 0
while path lt 5
  let passed = 90
  let failed = 0
  let k = 20
  while k lt 28
    if failed = 0 and wrong[5*k + path] = 0
      let passed = delay[k]
    else
      let failed = 1
    end
    let k = k + 1
  end
  let setup_margin = passed - 90
  let passed = 20
  let failed = 0
  let k = 28
  while k lt 39
    if failed = 0 and wrong[5*k + path] = 0
      let passed = delay[k+1]
    else
      let failed = 1
    end
    let k = k + 1
  end
  let hold_margin = 20 - passed
  echo path $&path setup margin $&setup_margin ps, hold margin $&hold_margin ps
  if setup_margin lt des_margin_ps
    let des_margin_ps = setup_margin
  end
  if hold_margin lt des_margin_ps
    let des_margin_ps = hold_margin
  end
  let path = path + 1
end

echo des_bits = $&des_bits
echo des_errors = $&des_errors
echo des_margin_ps = $&des_margin_ps
echo des_power_uw = $&des_power_uw
echo first cycle $&first, write edges $&edges
.endc

.end
