# Training on the model

The logic trains eight model pins the way it trains the slice: the register port writes start,
the sequencer runs ZQ, trim, bootstrap, two maps with apply and the final check, and the bench
reads back each pin's codes. The pins are the bit-by-bit model of `kayem/model.py` with the
corner's block figures, so the loop closes around the same receiver that the lane simulates on
transistors. The model bench (`signoff sim signoff/kayem.toml model`) runs this on every case in
`tests/cases/training/` and compares each trained centre with the model's own eye.

## Model pins

Each pin sees the DRAM's PRBS7 through the project's channel with its two neighbours, as the
lane does. Two figures set a pin apart:

| key | meaning |
|---|---|
| skew_ps | DQ delay against DQS at the pad, within one UI either way |
| vref_offset_mv | offset of the pin's signal middle against Vref at the pad |
| pole_ghz | optional, one more real pole between pad and preamp (closes the eye) |

The termination follows the pull-up legs that the logic drives, so the pin is rebuilt when ZQ
changes the code. The logic gets its samples as the deserialiser would hand them over: r0 to r7
for two cycles of the 3.2 GHz clock and rm0, rm1 from the monitor on the cycles of r0 and r4.
Every decision carries its own Gaussian noise and every sampling instant its own jitter, at
the corner's figures below, drawn from a generator seeded by the case's seed and the pin's index.
With cal set both preamp inputs sit at Vref, so the trim sees only offset and noise. The ZQ
comparator decides on the model's driver tables against a 50 ohm RZQ, with 8 mV of offset
referred to its inp.

## Noise and jitter

The model's noise and jitter come from the blocks at each corner, in four decks that run with
the characterisation. Both are rms and Gaussian, and the model adds its parts in quadrature.

- Noise at the data sampler input (noise_mv_rms) is the preamp's input-referred noise times its
  gain, and the sampler's decision noise. The preamp's figure is a .noise run of the frontend
  testbench at Vref code 15, integrated from 1 MHz to 100 GHz and divided by the gain at
  100 MHz. 100 GHz lies past the preamp's second pole and under the 150 GHz band of the
  samplers' 3.3 ps aperture, so this is the noise the samplers see.
- The sampler's decision noise cannot come from a .noise run, because a StrongARM has no
  operating point while it decides. `benches/sampler_noise.sp` takes the .noise density of a
  copy of its input pair at the start of integration (at 10 GHz), injects it as seeded Gaussian
  steps of 2 ps in series with both gates, and counts the decisions over eleven input levels
  from -5 to +5 mV, 16 at each. A Gaussian fit to the counts (`kayem/noise.py`) gives the
  offset and the rms noise. Latch noise and the integrating nodes' own kT/C are not injected.
  The monitor is given the same noise, although its threshold pair adds its own.
- Jitter (jitter_ps_rms) is the strobe path's, receiver to interpolator. `benches/strobe_noise.sp`
  holds a copy of each cell at its crossing and integrates its output noise from 1 MHz to
  100 GHz, and the lane's clock-path deck, which runs the strobe path with the lane's own
  loads, reads each node's slope from 40 to 60% of vdd, the slower edge of the two. Each cell's
  jitter is its noise over its slope. The receiver is read at its input stage's output and the
  mixer at its shared node, whose edges set their timing. The inverters behind them are fast
  and are left out.

A node held at its crossing builds up the noise of the cell's whole gain, which an edge passing
through in a few picoseconds does not, so the jitter is an upper estimate. The quadrant mux,
whose outputs are slowed for the mixer legs, sets most of it.

| figure | tt | ss | ff |
|---|---|---|---|
| preamp noise, input-referred (mV rms) | 1.51 | 1.92 | 1.29 |
| preamp noise at the samplers (mV rms) | 1.53 | 1.83 | 1.36 |
| sampler decision noise (mV rms) | 1.24 | 1.65 | 1.06 |
| noise at the sampler input, noise_mv_rms (mV rms) | 1.97 | 2.47 | 1.72 |
| jitter of receiver, divider, quadrant mux, mixer (ps rms) | 0.043, 0.039, 0.59, 0.13 | 0.067, 0.068, 0.75, 0.21 | 0.028, 0.028, 0.46, 0.091 |
| strobe jitter, jitter_ps_rms (ps rms) | 0.61 | 0.78 | 0.47 |
| CPU seconds of the three new decks | 164 | 168 | 187 |

The ss column is from the characterisation of `make model CORNER=ss` on commit 2099f5a. At tt
and ff the three new decks were run alone with ngspice on the corner's header and the preamp's
figures come from `signoff sim signoff/kayem.toml frontend --corner tt` (and `ff`).
`signoff sim signoff/kayem.toml model --corner tt` on commit 5c6db90 then gave the same tt
figures from its own characterisation, with the new decks taking 158 CPU seconds. The
sampler's figure rests on 176 decisions and is good to about 20%.

The bathtub below is the model's error-rate estimate for pin 0 of the closed_eye case (the first
case, whose pin 0 trains) at ss, against its data phase, at the Vref code that the logic trained
(16, data phase code 24). It comes from the same `make model CORNER=ss` run on commit 2099f5a and
is an estimate from the noise and jitter above over 508 bits of PRBS7, not a measured rate. Its
floor is drawn at 1e-30. Where pin 0 of the first case times out, as under the model-carried
fault, the bathtub is drawn for the first pin that trained.

![bathtub at ss](bathtub_ss.png)

## Harness and speed

`tb/model/model_harness.sv` holds the clocks, the logic and one stream buffer per pin for the
data samplers and the monitor, each 1016 rclk cycles long (eight PRBS7 periods of r0..r7). The
buffers replay on rclk, and Python rewrites a pin's buffers only when one of its codes moves, so
no Python runs per clock. After each code change the sequencer's 16 words of settling cover the
FIFO and the rewrite. Every pin's rclk has the same phase, 200 ps after tx_clk.

The loop runs on Verilator through cocotb. On Icarus the same harness took 14 to 16 CPU seconds
a 100,000 word clocks, over 200 seconds a sequence (see
`doc/failures/training-loop-icarus-time.md`). On Verilator a case of about 1.5 million word
clocks and 2,850 code changes takes 66 to 77 seconds. The logic bench stays on Icarus.

## Exhaustive centre

The reference of the trained-centre rows is the centre of each pin's noiseless eye at the data
sampler input, found over all 128 data codes through the characterised phase table and the
sampler's aperture, and over levels on a 1 mV grid. At a data code, sampler 0 over 127 cycles
takes every PRBS7 bit once, and for each latency the codes at which that bit's eye is open form
one circular run. The best level is the one with the widest run, the phase centre is the middle
of that run, and the level centre is the middle of the eye at that phase.

The eye recurs once a UI, so a turn holds four openings. They differ in width only through the
interpolator's INL, by up to three codes at tt. The sequencer's window holds one of them, so each
trained pin is compared with the opening that holds its trained phase (or the nearest one when
it lies in none). The errors are:

- phase: trained data code against that opening's middle, in codes, circular over 128;
- threshold: the level at which the data samplers decide at the final Vref code, against the
  eye's middle, in steps of the monitor DAC's mean step from the characterised table.

A pin that trains on an eye that the exhaustive search finds closed gets 64 phase steps and 32
threshold steps.

## Cases

| file | pins | expected |
|---|---|---|
| spread.toml | skew from -70 to +70 ps, offsets from -40 to +40 mV | all trained |
| closed_eye.toml | spread, pin 3 behind a 1 GHz pole | pin 3 time_out |
| never_crosses.toml | spread, pin 5 offset by +300 mV, above the Vref DAC's top code | pin 5 time_out |
| edges.toml | skew up to one UI either way, offsets of 45 mV | all trained |

A case file holds `name`, optionally `seed` (default 1), and eight `[[pin]]` tables with
skew_ps, vref_offset_mv and expect ("trained" or "time_out"), plus pole_ghz where wanted. The
bench runs every file in the folder that KAYEM_TRAINING_CASES names, or in
`tests/cases/training/` when it is unset.

## Results

From CI's `signoff run signoff/kayem.toml` on a fresh clone of commit a2a2903 (the model bench at
each corner, schematic figures with the model), with the monitor's own StrongARM, the string
threshold DAC and the preamp's tail-gate capacitor.

| figure | tt | ss | ff |
|---|---|---|---|
| centre_phase_error_steps | 1.0 | 1.0 | 1.5 |
| centre_threshold_error_steps | 0.85 | 0.71 | 0.73 |
| expectation_misses | 0 | 0 | 0 |
| trained pins of 32 | 30 | 30 | 30 |
| map_time_ms | 0.676 | 0.676 | 0.676 |
| cpu_s | 1968 | 388 | 2026 |

At tt and ff the model bench ran the corner's characterisation and the lane read it; at ss the
lane ran it and the model bench read it, so its CPU time is the training alone.

A map of 1,024 points of 528 words takes 540,675 word clocks. The model bench characterises the
corner in its own run folder, as the lane does in its own, with all the decks handed at once to
the pool of cores; nothing is kept between runs. The four cases run two at a time.

The monitor's thresholds in the model are the dac bench's still table, as the trim sees it, read
in the running receiver at codes 0, 8, 16, 24 and 31 with the monitor on its interpolator and
the data samplers on the data interpolator at the data phase, and joined by straight lines. With data moving the thresholds differ from it by up to the
figures of dac_still_running in the README, which the model does not carry.

In `make model` at tt on commit 5c96efb, before the monitor's own StrongARM and the string DAC,
the trained levels lay from 1.8 mV above to 4.7 mV below the eye's middle, most of them below. The data samplers see the preamp's and their own offsets, which the trim hides from the
monitor, and the Vref code moves in 5 mV steps.

The plots are from that tt run and were not made again: the codes of the closed_eye case against word clocks, where
pin 3 keeps its held codes after its time-out, and pin 0's second map as the read port gave it.

![training trace at tt](model_trace_tt.png) ![pin 0's second map at tt](model_map_tt.png)
