# Kayem

Kayem is the controller-side DQ slice of a DDR-style DRAM interface at 12.8 Gb/s per pin, for an
accelerator's memory controller, designed pre-layout in ASAP7 FinFETs at 0.7 V. The write side is
an 8:1 transistor serialiser driving a segmented pseudo-open-drain (POD) driver. The read side is
segmented termination to VDDQ, a single-ended-to-differential preamp against a 5-bit Vref DAC, and
four quarter-rate StrongARM samplers clocked by a phase interpolator from a forwarded 6.4 GHz
strobe. Training uses a two-dimensional counter-value eye monitor: a fifth StrongARM with its own
current-mode threshold DAC and interpolator, whose decisions are compared with data sampler 0 on
the same cycles.

Circuits are hand-written SPICE for ngspice 45, one leaf cell a file in `circuits/`, with parents
in `circuits/parent/`. The channel, the bit-by-bit model, the measurements and the lane bench are
Python in `kayem/`. The logic (sequencer, FIFOs, gears, counters, registers) is not written yet;
until it is, the lane finds its codes by the model's exhaustive search, which runs the same
training rule as the sequencer will.

```
 WRITE   16b @ 800 MHz -> (16:8 gear, logic) -> serialiser 8:1 -> driver (POD legs) -> pad -> channel -> DRAM pad, 50 ohm ODT
 READ    DRAM POD driver 50 ohm -> channel -> pad -> termination (driver pull-up legs)
           -> preamp (in against vref_dac) -> 4 x strongarm (data) -> deserialiser -> (read FIFO, logic)
                                           -> strongarm + threshold_dac (monitor) -^
 STROBE  DQS 6.4 GHz -> clock_receiver -> divider -> I, Q, IB, QB @ 3.2 GHz -> data and monitor interpolators
 TX CLK  6.4 GHz -> clock_receiver -> divider 3.2 GHz -> divider 1.6 GHz -> divider 800 MHz word clock
```

## Set-up and use

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3.11 and the
sign-off command `signoff`, which is installed on the design machines and is the project's
sign-off. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make lane     # PRBS7 read and write through pads and channel on transistors at tt, with eye plots
make check    # the tests: pytest, then the deserialiser at 16 data codes on transistors
```

Both build what they need (the channel ladder from `channel/params.toml`). The Python packages are
numpy, scipy, matplotlib and pytest (`pip install -e ".[test]"`). `.ci/run` does all of this in a
fresh virtual environment and then runs `signoff run` on every configuration in `signoff/`.

Other targets: `make lane CORNER=ss`, `make lane-behavioural` (the same lane on the behavioural
cells of `circuits/behavioural/`, with `TRANSISTORS="cell ..."` swapping cells back to
transistors), `make deserialiser-turn` (all 128 data codes) and `make channel-plot`.

## Results

Figures from CI's `signoff run signoff/kayem.toml` on a fresh clone: the lane bench on
transistors at each corner (schematic with estimated wire loads), the model's figures from the
same runs (model), and the channel, dac and pi benches. The CI run took 3042 s of wall time on 8
cores.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| read errors / bits compared, PRBS7 | 0 / 536 | 0 / 544 | 0 / 544 | lane, schematic |
| write errors / bits compared, PRBS7 | 0 / 528 | 0 / 528 | 0 / 528 | lane, schematic |
| read eye at the data sampler input (mV, UI) | 169.3, 0.793 | 155.3, 0.785 | 187.5, 0.785 | lane, schematic |
| sampling margin at the samplers' own clocks (ps) | 23.0 | 21.8 | 11.1 | lane, schematic |
| write eye at the DRAM pad (mV, UI) | 146.1, 0.871 | 133.1, 0.766 | 172.0, 0.492 | lane, schematic |
| monitor ones minus data ones at the trained centre | 0 | 0 | 0 | lane, schematic |
| monitor disagreements at the top threshold code | 0 | 0 | 0 | lane, schematic (unmet, see below) |
| read / write energy (pJ/bit) | 0.270 / 0.024 | 0.240 / 0.023 | 0.334 / 0.030 | lane, schematic |
| energy, write plus read, monitor off (pJ/bit) | 0.294 | 0.263 | 0.364 | lane, schematic |
| model eye at the sampler input (mV, UI) | 181.2, 0.813 | 161.1, 0.813 | 197.3, 0.809 | model |
| model eye error, height / width (%) | 7.0 / 2.5 | 3.7 / 3.5 | 5.3 / 3.0 | model against schematic |
| trained codes: ZQ pull-up / pull-down, Vref, data phase, monitor centre | 32/32, 15, 5, 17 | 41/40, 15, 24, 17 | 26/27, 15, 18, 17 | model's exhaustive search |
| threshold DAC step, smallest step (mV) | | 8.79, 7.50 | | dac bench, schematic |
| interpolator smallest step (ps), INL (steps) | | 0.636, 2.56 | | pi bench, schematic |
| channel loss at 6.4 GHz (dB), weaker FEXT (dB), pulse error (%) | 5.24, -26.1, 0.10 | | | channel bench, ladder |
| lane CPU (s) | 3395 | 3289 | 3365 | lane |

The deserialiser at 16 data codes over a full turn (`make check`, tt) had no error in 512 bits
and a worst register window of 59.0 ps; all 128 codes are in `doc/deserialiser_turn.md`.

The monitor at the top threshold code should disagree with data sampler 0 and did not: inside
the receiver its threshold at code 31 is well below the dac bench's +157 mV
(`doc/failures/monitor-top-code-in-situ.md`). The model's training uses the dac bench's table and
does not see this, so a map taken on the transistors would not match the model's in threshold.

The error counts are of the bits simulated, with no noise in the transistor runs, so they show
no low error rate. The model's error-rate estimates assume 1.0 mV rms of noise and 1.0 ps rms of
jitter.

The plots come from `make lane` at tt on the commit before the write deck was lengthened by 24
bits, and the map from the model's search on that run's characterisation.

![read eye at tt](doc/eye_read_tt.png) ![write eye at tt](doc/eye_write_tt.png)

![model training map at tt](doc/training_map_tt.png) ![channel](doc/channel.png)

Not built yet, and listed in `signoff/pending`: the logic (sequencer, FIFOs, gears, counters,
registers, ZQ control) with its cocotb and Icarus benches and the stock OpenROAD flow; the
model bench for eight pins; the zq and mismatch benches; the wire-load study; and the four
planted faults but the interpolator's.

## Blocks

Every block in the lane's decks is transistors: ASAP7 BSIM-CMG devices with ideal R and C, and a
wire load of cwire x cfactor on every local net. Device counts are from `python3 -m kayem.count`.

| leaf cell | devices | function |
|---|---|---|
| clock_receiver | 20 | 6.4 GHz differential clock to CMOS, duty cycle within 1% |
| divider | 28 | divide by two with quadrature outputs and reset |
| serialiser_mux | 18 | 2:1 with a retiming latch, unit of the 8:1 tree |
| flip_flop | 20 | static master-slave register |
| driver_leg | 16 | binary-weighted pull-up and pull-down leg with its pre-driver, 1600 ohm a unit |
| pad | 2 | pad metal and ESD clamps, 200 fF |
| bias | 11 | constant-gm beta multiplier |
| preamp | 15 | single-ended to differential, unity gain, 21.7 GHz under five samplers |
| vref_dac | 73 | resistor string from VDDQ, 0.450 to 0.605 V in 5 mV steps |
| strongarm | 19 | StrongARM with NAND SR latch, 24-fin input pair |
| threshold_dac | 30 | current-steering threshold DAC into the monitor's integrating nodes |
| quadrant_mux | 32 | picks two adjacent phases of the quadrature clocks |
| interpolator_mixer | 48 | 32-step weighted mix of two phases |
| zq_chopper | 16 | ZQ replica node select, input chopper and VDDQ/2 reference |

| parent | devices | contents |
|---|---|---|
| tx_clock | 104 | clock_receiver and three dividers to 3.2 GHz, 1.6 GHz and the 800 MHz word clock |
| strobe_receiver | 48 | clock_receiver and divider for DQS |
| serialiser | 286 | eight input flip_flops and seven serialiser_mux |
| driver | 96 | six binary driver_legs |
| interpolator | 256 | two quadrant_mux and four mixers for p0, p90, p180 and p270 |
| receiver | 213 | preamp, vref_dac, four data strongarms, monitor strongarm and threshold_dac |
| deserialiser | 348 | sixteen flip_flops and a divider on the data interpolator's phases |
| read_path | 1084 | bias, receiver, data and monitor interpolators, deserialiser |
| zq_replica | 323 | pull-up and pull-down replicas, zq_chopper and a strongarm comparator |
| dq_slice | 1468 | pad, driver, serialiser and read_path: one pin |

The read deck carries read_path, the strobe receiver, the driver and the pad (about 1,230
devices), and the write deck the TX clock, serialiser, driver and pad (about 490), each with the
channel and the other side's bench sources.

## Documents

- `doc/datasheet.md`: modes, registers, power per block and the source of each figure.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the tests that cover them.
- `doc/failures/`: one note per design failure met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.
