clock receiver and divider testbench

.include circuits/parent/strobe_receiver.sp
.include circuits/parent/tx_clock.sp

* WORD CLOCK STAND-IN
.subckt clock_pin_load pin vdd vss
Nnload drain pin vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npload drain pin vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cw_drain drain vss {cwire*cfactor}
.ends clock_pin_load

* SUPPLIES
* Each parent has its own source, and every load cell sits on vdd.
Vvss vss 0 0
Vload vdd 0 {vdd}
Vstrobe vdd_strobe 0 {vdd}
Vtx vdd_tx 0 {vdd}
Voff vdd_off 0 {vdd}

* CONTROLS
Ven en_source 0 {vdd}
Ren en_source en 1k
Venoff enoff_source 0 pwl(0 {vdd} 800p {vdd} 820p 0)
Renoff enoff_source enoff 1k
Vrstb rstb_source 0 pwl(0 0 500p 0 520p {vdd})
Rrstb rstb_source rstb 1k

* 6.4 GHZ SOURCES
Vdqsp dqsp_source 0 pulse(0.2 0.5 20p 20p 20p 58.125p 156.25p)
Vdqsn dqsn_source 0 pulse(0.5 0.2 20p 20p 20p 58.125p 156.25p)
Rdqsp dqsp_source dqsp 50
Rdqsn dqsn_source dqsn 50
Vpllp pllp_source 0 pulse(0.2 0.5 20p 20p 20p 58.125p 156.25p)
Vplln plln_source 0 pulse(0.5 0.2 20p 20p 20p 58.125p 156.25p)
Rpllp pllp_source pllp 50
Rplln plln_source plln 50
Voffp offp_source 0 pulse(0.2 0.5 20p 20p 20p 58.125p 156.25p)
Voffn offn_source 0 pulse(0.5 0.2 20p 20p 20p 58.125p 156.25p)
Roffp offp_source offp 50
Roffn offn_source offn 50

* STROBE PATH
* Two interpolators with two quadrant_mux each, in their own phase order.
Xstrobe dqsp dqsn en rstb i q ib qb vdd_strobe vss strobe_receiver
Xmux_data_near ib qb i q vss vss vdd data_a0 data_b0 vdd vss quadrant_mux
Xmux_data_far i q ib qb vss vss vdd data_a1 data_b1 vdd vss quadrant_mux
Xmux_monitor_near ib qb i q vdd vdd vdd monitor_a0 monitor_b0 vdd vss quadrant_mux
Xmux_monitor_far i q ib qb vdd vdd vdd monitor_a1 monitor_b1 vdd vss quadrant_mux

* TX CLOCK PATH
Xtx pllp plln en rstb c6 c6b c3 c3b c16 c16b wclk wclkb vdd_tx vss tx_clock
Xserial_6 vss vdd c6 c6b serial_q6 vdd vss serialiser_mux
Xserial_3a vss vdd c3 c3b serial_q3a vdd vss serialiser_mux
Xserial_3b vss vdd c3 c3b serial_q3b vdd vss serialiser_mux
Xserial_16a vss vdd c16 c16b serial_q16a vdd vss serialiser_mux
Xserial_16b vss vdd c16 c16b serial_q16b vdd vss serialiser_mux
Xserial_16c vss vdd c16 c16b serial_q16c vdd vss serialiser_mux
Xserial_16d vss vdd c16 c16b serial_q16d vdd vss serialiser_mux
Xregister_0 vdd c16 register_q0 vdd vss flip_flop
Xregister_1 vdd c16 register_q1 vdd vss flip_flop
Xregister_2 vdd c16 register_q2 vdd vss flip_flop
Xregister_3 vdd c16 register_q3 vdd vss flip_flop
Xregister_4 vdd c16 register_q4 vdd vss flip_flop
Xregister_5 vdd c16 register_q5 vdd vss flip_flop
Xregister_6 vdd c16 register_q6 vdd vss flip_flop
Xregister_7 vdd c16 register_q7 vdd vss flip_flop
Xword_load wclk vdd vss clock_pin_load

* POWER-DOWN CHECK
* en falls while the clock runs, so the holds must take the receiver from a live state.
Xoff offp offn enoff rstb off_i off_q off_ib off_qb vdd_off vss strobe_receiver

* KLU, which ran the lane's read deck 12% faster than Sparse 1.3 with the same waveforms
.options klu
.tran 0.5p 3.8n

.control
run
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]
let start = 1.25e-9
let stop = 3.75e-9

* RECEIVER DUTY CYCLE
meas tran rise_first when v(xstrobe.clk)=$&half rise=1 td=$&start
let high_sum = 0
let k = 1
while k <= 12
  meas tran rise_edge when v(xstrobe.clk)=$&half rise=$&k td=$&start
  meas tran fall_edge when v(xstrobe.clk)=$&half fall=$&k td=$&rise_first
  let high_sum = high_sum + fall_edge - rise_edge
  let k = k + 1
end
meas tran rise_last when v(xstrobe.clk)=$&half rise=13 td=$&start
let clock_period = (rise_last - rise_first) / 12
let duty = high_sum / 12 / clock_period

* STROBE QUADRATURE
* Spacings are averaged over six output periods and held against a quarter of the
* 3.2 GHz period, which is half of the measured input period.
let quarter = clock_period / 2
let spacing = vector(4) * 0
meas tran edge_i when v(i)=$&half rise=1 td=$&start
let k = 1
while k <= 6
  meas tran edge_q when v(q)=$&half rise=1 td=$&edge_i
  meas tran edge_ib when v(ib)=$&half rise=1 td=$&edge_q
  meas tran edge_qb when v(qb)=$&half rise=1 td=$&edge_ib
  meas tran edge_next when v(i)=$&half rise=1 td=$&edge_qb
  let spacing[0] = spacing[0] + (edge_q - edge_i) / 6
  let spacing[1] = spacing[1] + (edge_ib - edge_q) / 6
  let spacing[2] = spacing[2] + (edge_qb - edge_ib) / 6
  let spacing[3] = spacing[3] + (edge_next - edge_qb) / 6
  let edge_i = edge_next
  let k = k + 1
end
let quad_error = vecmax(abs(spacing - quarter))

* TX EDGE DELAYS
* Each reference edge is the last faster-clock rise before the slower rise, found by
* starting the search one faster period earlier.
meas tran edge_c3 when v(c3)=$&half rise=1 td=$&start
let search = edge_c3 - 156.25e-12
meas tran edge_c6 when v(c6)=$&half rise=1 td=$&search
meas tran edge_c16 when v(c16)=$&half rise=1 td=$&start
let search = edge_c16 - 312.5e-12
meas tran edge_c3_ref when v(c3)=$&half rise=1 td=$&search
meas tran edge_wclk when v(wclk)=$&half rise=1 td=$&start
let search = edge_wclk - 625e-12
meas tran edge_c16_ref when v(c16)=$&half rise=1 td=$&search

* POWER
* The window holds two word clock periods, which is eight strobe output periods.
meas tran strobe_current avg i(vstrobe) from=$&start to=$&stop
meas tran tx_current avg i(vtx) from=$&start to=$&stop
meas tran off_current avg i(voff) from=$&start to=$&stop

* RESET STATE
meas tran reset_i find v(i) at=480p
meas tran reset_q find v(q) at=480p
meas tran reset_ib find v(ib) at=480p
meas tran reset_qb find v(qb) at=480p

* FIGURES
let rx_duty_pct = 100 * duty
let quad_error_ps = 1e12 * quad_error
let quad_i_to_q_ps = 1e12 * spacing[0]
let quad_q_to_ib_ps = 1e12 * spacing[1]
let quad_ib_to_qb_ps = 1e12 * spacing[2]
let quad_qb_to_i_ps = 1e12 * spacing[3]
let tx_c6_to_c3_ps = 1e12 * (edge_c3 - edge_c6)
let tx_c3_to_c16_ps = 1e12 * (edge_c16 - edge_c3_ref)
let tx_c16_to_wclk_ps = 1e12 * (edge_wclk - edge_c16_ref)
let strobe_power_uw = -1e6 * strobe_current * supply
let tx_clock_power_uw = -1e6 * tx_current * supply
let strobe_off_current_na = -1e9 * off_current
let reset_i_mv = 1e3 * reset_i
let reset_q_mv = 1e3 * reset_q
let reset_ib_mv = 1e3 * reset_ib
let reset_qb_mv = 1e3 * reset_qb
echo "rx_duty_pct = $&rx_duty_pct"
echo "quad_error_ps = $&quad_error_ps"
echo "quad_i_to_q_ps = $&quad_i_to_q_ps"
echo "quad_q_to_ib_ps = $&quad_q_to_ib_ps"
echo "quad_ib_to_qb_ps = $&quad_ib_to_qb_ps"
echo "quad_qb_to_i_ps = $&quad_qb_to_i_ps"
echo "tx_c6_to_c3_ps = $&tx_c6_to_c3_ps"
echo "tx_c3_to_c16_ps = $&tx_c3_to_c16_ps"
echo "tx_c16_to_wclk_ps = $&tx_c16_to_wclk_ps"
echo "strobe_power_uw = $&strobe_power_uw"
echo "tx_clock_power_uw = $&tx_clock_power_uw"
echo "strobe_off_current_na = $&strobe_off_current_na"
echo "reset_i_mv = $&reset_i_mv"
echo "reset_q_mv = $&reset_q_mv"
echo "reset_ib_mv = $&reset_ib_mv"
echo "reset_qb_mv = $&reset_qb_mv"
.endc

.end
