# Kayem

Kayem is the controller-side DQ slice of a DDR-style DRAM interface at 12.8 Gb/s per pin, for an
accelerator's memory controller, designed pre-layout in ASAP7 FinFETs at 0.7 V. The write side is
an 8:1 transistor serialiser driving a segmented pseudo-open-drain (POD) driver. The read side is
segmented termination to VDDQ, a single-ended-to-differential preamp against a 5-bit Vref DAC, and
four quarter-rate StrongARM samplers clocked by a phase interpolator from a forwarded 6.4 GHz
strobe. Training uses a two-dimensional counter-value eye monitor: a fifth StrongARM with a
second input pair set by its own threshold DAC, on its own interpolator, whose decisions are
compared with data sampler 0 on the same cycles.

Circuits are hand-written SPICE for ngspice 45, one leaf cell a file in `circuits/`, with parents
in `circuits/parent/`. The logic for eight pins (sequencer, eye counters, FIFOs, gears, ZQ
control, registers) is synthesisable SystemVerilog in `rtl/` (`doc/logic.md`). The channel, the
bit-by-bit model, the measurements and the command benches are Python in `kayem/`. The lane's
codes come from the RTL sequencer training the model of the lane's own pin, on the corner's
characterised block figures.

```
 WRITE   16b @ 800 MHz -> tx_gear (16:8) -> serialiser 8:1 -> driver (POD legs) -> pad -> channel -> DRAM pad, 50 ohm ODT
 READ    DRAM POD driver 50 ohm -> channel -> pad -> termination (driver pull-up legs)
           -> preamp (in against vref_dac) -> 4 x strongarm (data) -> deserialiser -> rx_fifo -> rx_gear (8:16)
                                           -> monitor_strongarm + threshold_dac (monitor) -^        -> eye_counter, sequencer
 STROBE  DQS 6.4 GHz -> clock_receiver -> divider -> I, Q, IB, QB @ 3.2 GHz -> data and monitor interpolators
 TX CLK  6.4 GHz -> clock_receiver -> divider 3.2 GHz -> divider 1.6 GHz -> divider 800 MHz word clock
```

## Set-up and use

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3.11, Icarus
Verilog, Verilator, Yosys and the sign-off command `signoff`, which is installed on the design
machines and is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make lane     # PRBS7 read and write through pads and channel on transistors at tt, with eye plots
make check    # the tests: pytest, Verilator lint and Yosys synthesis of the logic
```

On first use both make a virtual environment in `build/venv` with the project's Python packages
(numpy, scipy, matplotlib, pytest, cocotb), and build the channel ladder from
`channel/params.toml`. `make lane` runs its ngspice decks on all of the machine's cores and
prints a line as each deck starts and ends, with its CPU seconds. Whatever the verdict, it then
copies the eye plots and the lane's training map to `doc/`, lists the rows it missed with
whether `signoff/pending` lists them, and exits with the run's status. `make model` works the
same way. `.ci/run` calls `make check` and then runs `signoff run` on every
configuration in `signoff/`, with the same environment first on PATH.

Other targets: `make lane CORNER=ss`, `make model` (the logic trains eight model pins on every
training case, with its trace and map), `make logic` (the cocotb logic bench on Icarus),
`make lane-behavioural` (the lane on the behavioural cells of `circuits/behavioural/`, with
`TRANSISTORS="cell ..."` swapping cells back to transistors), `make deserialiser-turn` (all 128
data codes), `make channel-plot`, `make wires NORMAL=path/to/spec/values.csv` (the lane at tt
and ss and the mismatch bench at tt with every wire load doubled, beside a normal run's values in
`doc/wire_loads.md`) and `make crossed` (the block benches at the crossed corners, outside CI).

## Results

Every device now carries its junctions, and the interpolator's quadrant mux was resized and
balanced for them (`doc/failures/junctions-quadrant-mux-drive.md`,
`doc/failures/quadrant-mux-divider-load.md`). The lane after the junctions, from
`signoff sim signoff/kayem.toml lane` at each corner (schematic, no CI run yet):

| figure | tt | ss | ff |
|---|---|---|---|
| commit | 1c8a418 | 3f3fbf9 | 1c8a418 |
| read errors / bits, write errors / bits | 0 / 736, 0 / 528 | 0 / 608, 0 / 528 | 0 / 608, 0 / 529 |
| read eye at the data sampler input (mV, UI) | 170.6, 0.809 | 152.2, 0.793 | 183.6, 0.785 |
| monitor against data sampler 0 at code 31 / code 0 (% disagreeing) | 53.1 / 53.1 | 57.8 / 57.8 | 53.1 / 53.1 |
| samplers' instants against the eye's centre, common part / spread (ps) | -4.50 / 3.35 | +4.76 / 1.02 | -9.73 / 2.94 |
| energy, write plus read, monitor off (pJ/bit) | 0.303 | | |

The spread of 3.35 ps at tt missed its 3 ps row. The quadrant mux's dummy select pair of commit
6a28247 mends it: on that commit the lane at tt met every row, with a spread of 1.48 ps, a common
part of -2.50 ps, a read eye of 176.2 mV by 0.809 UI and 0.304 pJ/bit (`signoff sim`, schematic).
ss and ff were not run again after it. The common part at ff stays in `signoff/pending`. The table below is
from the CI run before these changes.

Figures from CI's `signoff run signoff/kayem.toml` on a fresh clone of commit b4b4a34: the
lane, dac, zq, mismatch and model benches on transistors at each corner (schematic with estimated
wire loads), the model's figures from the same runs (model), and the sequencer's codes from
training the model of the lane's own pin. The CI run took 4,210 s of wall time on 8 cores (3,926 s for the rows and 220 s for the planted faults), over the hour that CI is held to, and its verdict was SIGNOFF FAIL: the zq bench at tt and 0 C and at ff and 100 C ran past its 30-minute limit while its decks waited for cores behind the lane's, and monitor_bottom_code read 39.1% at tt against 40; both are taken up after this run (an hour and an earlier core for the zq bench, and a pending row), and CI was not run again. The three planted faults were caught. Empty zq cells are the two runs that timed out.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| read errors / bits compared, PRBS7 | 0 / 736 | 0 / 608 | 0 / 608 | lane, schematic |
| distinct PRBS7 positions seen by every data sampler | 127 | 127 | 127 | lane, schematic |
| write errors / bits compared, PRBS7 | 0 / 528 | 0 / 528 | 0 / 529 | lane, schematic |
| read eye at the data sampler input (mV, UI) | 170.0, 0.812 | 157.9, 0.770 | 200.3, 0.812 | lane, schematic |
| sampling margin at the samplers' own clocks (ps) | 19.4 | 22.0 | 23.3 | lane, schematic |
| samplers' instants against the eye's centre, common part / spread (ps, late positive) | -11.1 / 2.2 | +6.6 / 2.8 | +7.6 / 0.8 | lane, schematic (common part unmet) |
| write eye at the DRAM pad (mV, UI) | 146.1, 0.871 | 134.6, 0.785 | 172.0, 0.832 | lane, schematic |
| read FIFO setup / hold at rclkq (ps) | 134.9 / 176.5 | 127.8 / 183.5 | 136.7 / 175.0 | lane, schematic |
| monitor ones minus data ones at the trained centre | 0 | 0 | 0 | lane, schematic |
| monitor against data sampler 0 at code 31 / code 0, 64 cycles each (% disagreeing) | 48.4 / 39.1 | 57.8 / 57.8 | 53.1 / 45.3 | lane, schematic |
| read / write energy (pJ/bit) | 0.263 / 0.024 |  |  | lane, schematic (tt only) |
| energy, write plus read, monitor off (pJ/bit) | 0.287 |  |  | lane, schematic (tt only) |
| model eye at the sampler input (mV, UI) | 178.4, 0.812 | 157.2, 0.789 | 194.1, 0.812 | model |
| model eye error, height / width (%) | 4.9 / 0.0 | 0.4 / 2.5 | 3.1 / 0.0 | model against schematic |
| model noise at the sampler input / strobe jitter (mV, ps rms) | 1.97 / 0.61 | 2.47 / 0.78 | 1.72 / 0.47 | model, from schematic block runs |
| trained codes: ZQ pull-up / pull-down, Vref, data phase, monitor centre | 32/32, 16, 2, 16 | 42/41, 15, 22, 15 | 26/27, 16, 14, 16 | sequencer on the model |
| ZQ codes found, pull-up / pull-down, 0 C and 100 C |  | 39/39, 42/41 |  | zq bench, zq_control on the schematic replica |
| pull-up / pull-down / termination after ZQ, 0 C (ohm) |  | 48.9 / 48.4 / 48.9 | 49.5 / 48.7 / 49.5 | zq bench, schematic |
| pull-up / pull-down / termination after ZQ, 100 C (ohm) | 49.3 / 48.9 / 49.3 | 49.2 / 48.7 / 49.2 |  | zq bench, schematic |
| references with zq_fail low, 0 C / 100 C (ohm, 5 ohm steps) |  | 45-90 / 50-95 |  | zq bench, schematic |
| data sampler offset under mismatch, mean magnitude + 3 sigma (mV) | 24.0 | 23.0 | 24.0 | mismatch bench, 50 seeds, schematic (unmet) |
| monitor offset after the trim, worst of 50 (mV) | 9.03 | 9.01 | 10.47 | mismatch bench, schematic (unmet at ff) |
| driver and termination error after ZQ under mismatch, worst of 50 (%) | 3.32 | 2.64 | 6.16 | mismatch bench, schematic |
| monitor threshold with data moving, code 0 / code 31 (mV) | -158.0 / 174.1 | -128.6 / 133.1 | -137.0 / 143.5 | dac bench, schematic (unmet at ss and ff) |
| worst still minus moving threshold, codes 8 to 24 (mV) | 2.7 | 1.1 | 4.3 | dac bench, schematic (unmet at tt and ff) |
| threshold DAC mean step, smallest step, moving (mV) |  | 8.44, 4.10 |  | dac bench, schematic |
| trained phase / threshold error, worst pin (steps) | 1.5 / 0.45 | 1.5 / 0.62 | 1.5 / 0.56 | model bench, logic on the model |
| training cases' expectation misses, trained pins of 32 | 0, 30 | 0, 30 | 0, 30 | model bench |

In the lane's end-code decks, 64 cycles of data sampler 0 each, the monitor disagreed with data
sampler 0 on 48.4% of cycles at code 31 and 39.1% at code 0 at tt, under the 40% row; the CI
run before this one read 53.1% at both. The cause is not yet found (the trained data phase moved
from code 4 to code 2 with the sampling fixes), and the row stands in `signoff/pending`. The dac
bench reads both its tables with the monitor on its interpolator, as the trim reads it; with data
moving the ends fall short of 145 mV at ss and ff, and moving and still thresholds differ by more
than 2 mV at tt and ff (`doc/failures/monitor-top-code-in-situ.md`). Those rows stand in
`signoff/pending`. The read energy deck, with the monitor off, runs at tt only, where the energy
rows are set.

Block figures (preamp, samplers, DACs, interpolator, clocks, driver, channel) are in
`doc/datasheet.md`; the deserialiser over a full turn in `doc/deserialiser_turn.md`; the logic's
70 cocotb cases in `doc/logic.md` (0 failures and 0 unknown outputs in this CI run).

The error counts are of the bits simulated, with no noise in the transistor runs, so they show
no low error rate. The model's error-rate estimates and training streams use the corner's own
noise and jitter from block runs (`doc/model_training.md`): the preamp's input noise from .noise,
the sampler's decision noise from decisions under seeded input noise, added in quadrature, and the
strobe cells' noise at their crossings over the edge's slope. The bathtub at ss is from
`make model CORNER=ss` on commit 2099f5a, before the sampling fixes were merged.

The eye plots and the lane's map are those of this CI run at tt; the model's trace and map come
from `make model` at tt on commit 5c96efb, before the monitor's own StrongARM and the string DAC.

![read eye at tt](doc/eye_read_tt.png) ![write eye at tt](doc/eye_write_tt.png)

![lane's training map at tt](doc/training_map_tt.png) ![channel](doc/channel.png)

![model training trace at tt](doc/model_trace_tt.png) ![model map at tt](doc/model_map_tt.png)

![bathtub at ss](doc/bathtub_ss.png)

Not built yet, and listed in `signoff/pending`: the stock OpenROAD flow for the logic with its
timing rows and planted fault, and the area. The wire-load study (`make wires`) has its doubled
runs; `doc/wire_loads.md` sets them beside CI's figures. The crossed corners are in
`doc/crossed_corners.md`.

## Benches

Each bench runs at the corners its rows need, in `signoff run` and one at a time with
`signoff sim signoff/kayem.toml BENCH --corner C`. Every ngspice run that a command bench starts
takes one of the machine's cores first (a lock file each under `build/cores`, shared by all the
benches), so no more of them run at once than there are cores; the lane's chain of runs takes a
free core first, the dac bench's and the zq searches' second, and the runs that stand alone fill
the rest
(`doc/failures/ci-cpu-under-load.md`). Each run files its CPU seconds beside its log as
`NAME.cpu_s`. The CPU seconds below are those each command bench printed in the CI run above
(its own process and its ngspice runs). The deck benches print no CPU time of their own.

| bench | what it runs | cpu_s tt | ss | ff |
|---|---|---|---|---|
| frontend | deck: preamp, Vref DAC, bias; preamp_bandwidth | deck, not printed | | |
| dac | command: the monitor's still and moving thresholds in the running receiver | 1395 | 1423 | 1481 |
| pi | command: benches/pi.sp over four quarters side by side | | 490 | |
| lane | command: training on the model, then the read decks (trained centre, code 31, code 0, and at tt the monitor off) and the write deck, and the characterisation where it ran first | 4340 | 4080 | 4130 |
| model | command: the logic training eight model pins per case, and the characterisation where it ran first | 358 | 318 | 341 |
| deserialiser_turn | command: the read path at 16 data codes over a turn | 2320 | | |
| zq | command: benches/zq.sp decision decks for zq_control's search on Icarus at 50, 25 and 100 ohm and at the reference range's edges, then the driver at the codes found, at 0 C / 100 C | time-out / 141 | 144 / 94 | 216 / time-out |
| mismatch | command: 50 seeds of the receiver with the trim and a pad ramp, and the zq bench's searches on each seed | 2707 | 3318 | 3055 |
| channel | command: the channel ladder against its field solution | 9 | | |
| logic | command: 70 cocotb cases on Icarus | 417 | | |
| clocks, serialiser, deserialiser, driver, sampler | decks for the block figures; no row uses them, so CI does not run them | | | |

The lane and the model bench at one corner share one characterisation: whichever starts first
runs it and the other reads its figures (`build/characterisation`), so one of the two carries
its CPU time. The faults rerun their rows after the rows: pi_quadrant_swap the pi bench,
preamp_load_tenfold the frontend bench and inside_by_counts the logic bench.

## Blocks

Every block in the lane's decks is transistors: ASAP7 BSIM-CMG devices with ideal R and C, and a
wire load of cwire x cfactor on every local net. Every device carries its source and drain
junctions (asej, adej, psej, pdej) from one rule on its fin count in `circuits/junctions.sp`,
which every signoff header includes, since the kit's cards give no drain capacitance beyond the
gate overlap. Device counts are from `python3 -m kayem.count`.

| leaf cell | devices | function |
|---|---|---|
| clock_receiver | 20 | 6.4 GHz differential clock to CMOS, duty cycle within 1% |
| divider | 28 | divide by two with quadrature outputs and reset |
| serialiser_mux | 18 | 2:1 with a retiming latch, unit of the 8:1 tree |
| flip_flop | 20 | static master-slave register |
| driver_leg | 16 | binary-weighted pull-up and pull-down leg with its pre-driver, 1600 ohm a unit |
| pad | 2 | pad metal and ESD clamps, 200 fF |
| bias | 11 | constant-gm beta multiplier |
| preamp | 15 | single-ended to differential, unity gain, tail gate held by 200 fF |
| vref_dac | 73 | resistor string from VDDQ, 0.450 to 0.605 V in 5 mV steps |
| strongarm | 19 | data sampler: StrongARM with NAND SR latch, 24-fin input pair |
| monitor_strongarm | 22 | monitor: the data sampler's input pair and a second 24-fin pair for the threshold |
| threshold_dac | 135 | resistor string from vdd with two pmos trees: outp - outn in steps of a fraction of vdd |
| quadrant_mux | 36 | picks two adjacent phases of the quadrature clocks, with a dummy select pair so that every divider output carries the same load |
| interpolator_mixer | 48 | 32-step weighted mix of two phases |
| zq_chopper | 16 | ZQ replica node select, input chopper and VDDQ/2 reference |

| parent | devices | contents |
|---|---|---|
| tx_clock | 104 | clock_receiver and three dividers to 3.2 GHz, 1.6 GHz and the 800 MHz word clock |
| strobe_receiver | 48 | clock_receiver and divider for DQS |
| serialiser | 286 | eight input flip_flops and seven serialiser_mux |
| driver | 96 | six binary driver_legs |
| interpolator | 264 | two quadrant_mux and four mixers for p0, p90, p180 and p270 |
| receiver | 321 | preamp, vref_dac, four data strongarms, monitor_strongarm and threshold_dac |
| deserialiser | 416 | sixteen flip_flops and a divider on the data interpolator's phases |
| read_path | 1276 | bias, receiver, data and monitor interpolators, deserialiser |
| zq_replica | 323 | pull-up and pull-down replicas, zq_chopper and a strongarm comparator |
| dq_slice | 1660 | pad, driver, serialiser and read_path: one pin |

The logic synthesises in Yosys to 35,810 generic cells with no latch (`make check`, `build/synth.log`, CI on commit b6125cc).

## Documents

- `doc/datasheet.md`: modes, control inputs, power per block and block figures, each with its run.
- `doc/logic.md`: the logic's ports, training sequence and register map.
- `doc/model_training.md`: the model pins, the training loop on the logic and the model bench.
- `doc/deserialiser_turn.md`: the read path over all 128 data codes.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the tests that cover them.
- `doc/failures/`: one note per design failure met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.
