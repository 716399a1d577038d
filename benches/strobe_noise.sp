strobe path noise at the crossings testbench

* CELLS HELD AT THEIR CROSSINGS
* Each cell is a copy driven by DC sources, so that its output noise is its own, and loaded
* as in the path. Each has its own supply and only the cell under study is powered, because
* the receiver and the divider cross where their latches balance, an operating point that
* the solver keeps only in a small, symmetric circuit.
Vrx_supply rx_vdd 0 0
Vrx_p rx_p_source 0 dc 0.35 ac 1
Vrx_n rx_n_source 0 dc 0.35
Rrx_p rx_p_source rx_p 50
Rrx_n rx_n_source rx_n 50
Xrx rx_p rx_n rx_vdd rx_clk rx_clkb rx_vdd 0 clock_receiver
Xrx_load rx_clk rx_clkb rx_vdd rx_i rx_q rx_ib rx_qb rx_vdd 0 divider
Cw_rx_clk rx_clk 0 {cwire*cfactor}
Cw_rx_clkb rx_clkb 0 {cwire*cfactor}

* the divider's master open, with q and qb together, so i and ib cross as they do in the path
Vdiv_supply div_vdd 0 0
Vdiv_q div_q 0 dc 0 ac 1
Xdiv div_vdd 0 div_vdd div_i div_q div_ib div_q div_vdd 0 divider
* the four quadrant muxes of the two interpolators, in their own phase order
Xdiv_load0 div_ib div_q div_i div_q 0 0 div_vdd div_a0 div_b0 div_vdd 0 quadrant_mux
Xdiv_load1 div_i div_q div_ib div_q 0 0 div_vdd div_a1 div_b1 div_vdd 0 quadrant_mux
Xdiv_load2 div_ib div_q div_i div_q 0 0 div_vdd div_a2 div_b2 div_vdd 0 quadrant_mux
Xdiv_load3 div_i div_q div_ib div_q 0 0 div_vdd div_a3 div_b3 div_vdd 0 quadrant_mux

* the mux's a output drives the a input of one mixer and the b input of another, as edge0 does
Vmux_supply mux_vdd 0 0
Vmux_in mux_in 0 dc 0 ac 1
Xmux mux_in mux_in mux_in mux_in 0 0 mux_vdd mux_a mux_b mux_vdd 0 quadrant_mux
Xmux_load_a mux_a 0 0 0 0 0 0 mux_vdd mux_out_a mux_vdd 0 interpolator_mixer
Xmux_load_b 0 mux_a 0 0 0 0 0 mux_vdd mux_out_b mux_vdd 0 interpolator_mixer

* the mixer is read on its shared node, whose slow edge sets its timing, as the receiver is on
* its input stage's output a; the inverters behind them are fast and left out
Vmix_supply mix_vdd 0 0
Vmix_in mix_in 0 dc 0 ac 1
Xmix mix_in mix_in 0 0 0 0 0 mix_vdd mix_out mix_vdd 0 interpolator_mixer
Xmix_load mix_vdd mix_vdd mix_out mix_t mix_n mix_q mix_b mix_vdd 0 strongarm

.csparam supply={vdd}

.control
set num_threads=1
let half = supply/2
set half = $&half

* NOISE AT THE CROSSINGS
* Integrated from 1 MHz to 100 GHz, past the band of every cell's output. The divider's
* level is read off a 10 mV sweep, where its gain is under 2; the mux's and the mixer's are
* read again on a 0.5 mV sweep around it, since their gain is higher. Each output's level at
* its noise run is printed to show the crossing.
alter vrx_supply dc = $&supply
op
let bias = 1000*v(xrx.a)
echo "strobe_receiver_bias_mv = $&bias"
noise v(xrx.a) vrx_p dec 10 1meg 100g 1
let millivolts = 1000*onoise_total
echo "strobe_receiver_noise_mv_rms = $&millivolts"
alter vrx_supply dc = 0

alter vdiv_supply dc = $&supply
dc vdiv_q 0.2 0.5 10m
meas dc trip when v(div_i)=$half
alter vdiv_q dc = $&trip
op
let bias = 1000*v(div_i)
echo "strobe_divider_bias_mv = $&bias"
noise v(div_i) vdiv_q dec 10 1meg 100g 1
let millivolts = 1000*onoise_total
echo "strobe_divider_noise_mv_rms = $&millivolts"
alter vdiv_supply dc = 0

alter vmux_supply dc = $&supply
dc vmux_in 0.2 0.5 10m
meas dc coarse when v(mux_a)=$half
let start = coarse - 5m
let stop = coarse + 5m
dc vmux_in $&start $&stop 0.5m
meas dc trip when v(mux_a)=$half
alter vmux_in dc = $&trip
op
let bias = 1000*v(mux_a)
echo "strobe_quadrant_mux_bias_mv = $&bias"
noise v(mux_a) vmux_in dec 10 1meg 100g 1
let millivolts = 1000*onoise_total
echo "strobe_quadrant_mux_noise_mv_rms = $&millivolts"
alter vmux_supply dc = 0

alter vmix_supply dc = $&supply
dc vmix_in 0.2 0.5 10m
meas dc coarse when v(xmix.mix)=$half
let start = coarse - 5m
let stop = coarse + 5m
dc vmix_in $&start $&stop 0.5m
meas dc trip when v(xmix.mix)=$half
alter vmix_in dc = $&trip
op
let bias = 1000*v(xmix.mix)
echo "strobe_mixer_bias_mv = $&bias"
noise v(xmix.mix) vmix_in dec 10 1meg 100g 1
let millivolts = 1000*onoise_total
echo "strobe_mixer_noise_mv_rms = $&millivolts"
.endc
.end
