driver, pad and zq replica testbench

.include circuits/parent/driver.sp
.include circuits/parent/zq_replica.sp

* SUPPLIES
Vdriver vdd 0 {vdd}
Vzq vddzq 0 {vdd}

* SERIALISER STAND-IN
* Vdatadc sets the data level for the impedance loops and is zero during the transient.
Vdatadc datadc 0 0
Vdata source datadc pwl(0p 0 378.125p 0 393.125p {vdd} 456.25p {vdd} 471.25p 0 690.625p 0
+ 705.625p {vdd} 768.75p {vdd} 783.75p 0 846.875p 0 861.875p {vdd} 1003.125p {vdd} 1018.125p 0
+ 1159.375p 0 1174.375p {vdd} 1393.75p {vdd} 1408.75p 0 1471.875p 0 1486.875p {vdd} 1550p {vdd}
+ 1565p 0 1628.125p 0 1643.125p {vdd} 1706.25p {vdd} 1721.25p 0 1784.375p 0 1799.375p {vdd}
+ 1862.5p {vdd} 1877.5p 0 1940.625p 0 1955.625p {vdd} 2018.75p {vdd} 2033.75p 0 2096.875p 0
+ 2111.875p {vdd} 2175p {vdd} 2190p 0 2253.125p 0 2268.125p {vdd} 2331.25p {vdd} 2346.25p 0
+ 2409.375p 0 2424.375p {vdd} 2487.5p {vdd} 2502.5p 0 2565.625p 0 2580.625p {vdd} 2643.75p {vdd}
+ 2658.75p 0 2721.875p 0 2736.875p {vdd} 3000p {vdd})
Rdata source data 1k
Cw_data data 0 {cwire*cfactor}

* DRIVER CODES
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpu5 pu5 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpd5 pd5 0 0

* DRIVER AND PAD
Xdriver data pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vdd 0 driver
Xpad pad vdd 0 pad
Cw_pad pad 0 {cwire*cfactor}

* DRAM TERMINATION
* The impedance loops set Rterm to 1 milliohm and Vterm to VDDQ/2, which holds the pad there.
Rterm pad term 50
Vterm term 0 {vdd/2}

* REFERENCE INVERTER
* A 4+4 fin inverter with a fanout of four, fed like the driver, to compare input charge.
Rreference source reference 1k
Nreferencep referenceb reference vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nreferencen referenceb reference 0 0 nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nloadp referenceload referenceb vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nloadn referenceload referenceb 0 0 nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Cw_reference reference 0 {cwire*cfactor}
Cw_referenceb referenceb 0 {cwire*cfactor}
Cw_referenceload referenceload 0 {cwire*cfactor}

* PAD ALONE
Vpadac padalone 0 dc {vdd/2} ac 1
Xpadalone padalone vdd 0 pad

* ZQ REPLICA AT CODE 32
* Characterisation reads the driver's figures alone, so its copy of this deck sets with_zq
* to 0 and leaves out the replica, three times the driver's legs, and its comparator's load.
.param with_zq = 1
.csparam with_zq = {with_zq}
.if (with_zq == 1)
Vzqpu5 zqpu5 0 {vdd}
Vzqpd5 zqpd5 0 {vdd}
Vselpd selpdsource 0 pwl(0 0 1055p 0 1070p {vdd})
Rselpd selpdsource selpd 1k
Vchop chopsource 0 pwl(0 0 430p 0 445p {vdd} 1055p {vdd} 1070p 0 1680p 0 1695p {vdd})
Rchop chopsource chop 1k
Vclk clksource 0 pulse(0 {vdd} 400p 15p 15p 297.5p 625p)
Rclk clksource clk 1k
Xzq 0 0 0 0 0 zqpu5 0 0 0 0 0 zqpd5 selpd chop clk rzq q vddzq 0 zq_replica
Rzq rzq 0 50
Cw_selpd selpd 0 {cwire*cfactor}
Cw_chop chop 0 {cwire*cfactor}
Cw_clk clk 0 {cwire*cfactor}
Cw_rzq rzq 0 {cwire*cfactor}
Cw_q q 0 {cwire*cfactor}

* FLIP-FLOP INPUT STAND-IN
Nqloadp qload q vddzq vddzq pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nqloadn qload q 0 0 nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cw_qload qload 0 {cwire*cfactor}
.endif

.control
set num_threads=1

* ZQ NODES AT CODE 32
op
let supply = v(vdd)
let half = supply/2
if with_zq = 1
  let millivolts = 1000*v(rzq)
  echo "zq_rzq_mv = $&millivolts"
  let millivolts = 1000*v(xzq.pdnode)
  echo "zq_pd_node_mv = $&millivolts"
  let millivolts = 1000*v(xzq.half)
  echo "zq_half_mv = $&millivolts"
end

* IMPEDANCE AT VDDQ/2
* The pad is held by Vterm, so each leg's current is independent of the others. One op with
* every leg off and one with each leg on give every code's current exactly, at 7 ops a side.
set supply = "$&supply"
alter Rterm = 1m
alter Vterm dc = $&half
alter Vdatadc dc = $supply
foreach side pu pd
  op
  let current = i(Vterm)
  set base = "$&current"
  foreach bit 0 1 2 3 4 5
    alter V$side$bit dc = $supply
    op
    let current = i(Vterm) - $base
    set leg$bit = "$&current"
    alter V$side$bit dc = 0
  end
  set best = 1e9
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let bits = floor($code/2^vector(6)) - 2*floor($code/2^(vector(6) + 1))
    let current = $base + bits[0]*$leg0 + bits[1]*$leg1 + bits[2]*$leg2 + bits[3]*$leg3 + bits[4]*$leg4 + bits[5]*$leg5
    * the data level is the rail that the enabled side pulls to
    let ohm = (v(datadc) - v(pad))/current
    echo "r_$side{}_ohm_c$code = $&ohm"
    let miss = abs(ohm - 50)
    if miss < $best
      set best = "$&miss"
      set nearest = $code
    end
  end
  echo "$side{}_code_50 = $nearest"
  alter Vdatadc dc = 0
end

* PAD CAPACITANCE
ac lin 1 1g 1g
let farads = abs(imag(i(Vpadac)))/(2*pi*1e9)
let femtofarads = 1e15*farads
echo "pad_cap_ff = $&femtofarads"

* WRITE AT CODE 32 INTO 50 OHM TO VDDQ
alter Rterm = 50
alter Vterm dc = $supply
alter Vpu5 dc = $supply
alter Vpd5 dc = $supply
tran 1p 2900p 0 1p

* EDGES
meas tran high max v(pad) from=350p to=1550p
meas tran low min v(pad) from=350p to=1550p
let level20 = low + 0.2*(high - low)
let level80 = low + 0.8*(high - low)
* A failed measure keeps its last value, so each edge starts from stop = start and a
* figure is printed only when every edge gave a positive time.
let missed = 0
let sum = 0
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12 13
  let start = 0
  let stop = 0
  meas tran start when v(pad)=$&level20 rise=$edge td=350p
  meas tran stop when v(pad)=$&level80 rise=$edge td=350p
  let missed = missed + (stop le start)
  let sum = sum + stop - start
end
let picoseconds = 1e12*sum/13
if missed eq 0
  echo "tr_ps = $&picoseconds"
end
let sum = 0
foreach edge 1 2 3 4 5 6 7 8 9 10 11 12
  let start = 0
  let stop = 0
  meas tran start when v(pad)=$&level80 fall=$edge td=350p
  meas tran stop when v(pad)=$&level20 fall=$edge td=350p
  let missed = missed + (stop le start)
  let sum = sum + stop - start
end
let picoseconds = 1e12*sum/12
if missed eq 0
  echo "tf_ps = $&picoseconds"
end

* SLICE SUPPLY ON 0101
* Eight whole periods, shifted past the driver delay. The termination current flows in Vterm.
meas tran supplycurrent avg i(Vdriver) from=1600p to=2850p
let microwatts = -1e6*supplycurrent*$supply
echo "driver_power_uw = $&microwatts"

* DATA INPUT CHARGE
let datacurrent = (v(source) - v(data))/1k
let referencecurrent = (v(source) - v(reference))/1k
meas tran datarise integ datacurrent from=1620p to=1700p
meas tran datafall integ datacurrent from=1698p to=1778p
meas tran referencerise integ referencecurrent from=1620p to=1700p
meas tran referencefall integ referencecurrent from=1698p to=1778p
let femtofarads = 1e15*(datarise - datafall)/(2*$supply)
echo "data_input_cap_ff = $&femtofarads"
let femtofarads = 1e15*(referencerise - referencefall)/(2*$supply)
echo "reference_inverter_cap_ff = $&femtofarads"

* ZQ COMPARATOR
* The clock rises at 0.4, 1.025, 1.65 and 2.275 ns. chop and sel_pd change 30 ps after an edge,
* so the inputs have 600 ps to settle, and each decision is read before the next edge.
if with_zq = 1
  meas tran rzqchop0 find v(q) at=1000p
  meas tran rzqchop1 find v(q) at=1600p
  meas tran pdnodechop0 find v(q) at=2250p
  meas tran pdnodechop1 find v(q) at=2850p
  let bit = rzqchop0 gt $supply/2
  echo "zq_decision_rzq_chop0 = $&bit"
  let bit = rzqchop1 gt $supply/2
  echo "zq_decision_rzq_chop1 = $&bit"
  let bit = pdnodechop0 gt $supply/2
  echo "zq_decision_pd_node_chop0 = $&bit"
  let bit = pdnodechop1 gt $supply/2
  echo "zq_decision_pd_node_chop1 = $&bit"
end
.endc
.end
