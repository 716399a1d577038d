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
Verilog, Verilator, Yosys, OpenROAD with the stock ORFS flow in `$FLOW_HOME` (for `flow/`) and
the sign-off command `signoff`, which is installed on the design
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

Figures from CI's `signoff run signoff/kayem.toml` on a fresh clone of commit ecd004f
(`.ci/run` on 8 cores): the benches on transistors at each corner (schematic, with estimated
wire loads and the junctions of every device), the model's figures from the same runs (model),
and the sequencer's codes from training the model of the lane's own pin. Every bench but the
flow had finished 37.5 minutes after CI started, in about 16,100 CPU seconds. The flow bench
then ran the router on one thread, because signoff starts every run with NUM_CORES=1, and the
run was stopped there, before its verdict and the planted faults; the flow's figures and the
logic's case count come from `signoff sim signoff/kayem.toml flow` and `make logic` on 36ba828,
whose flow meets every row. The rows missed in that run are those that `signoff/pending` lists
(sampler_offset, dac_still_running, dac_offset_spread, dac_top, dac_bottom and sampling_common
at ff). The figures of the four faults are those of CI
on a fresh clone of commit 5f5e08b, before pi_quadrant_swap gave way to flow_no_hold_repair.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| read errors / bits compared, PRBS7 | 0 / 736 | 0 / 608 | 0 / 608 | lane, schematic |
| distinct PRBS7 positions seen by every data sampler | 127 | 127 | 127 | lane, schematic |
| write errors / bits compared, PRBS7 | 0 / 512 | 0 / 512 | 0 / 513 | lane, schematic |
| read eye at the data sampler input (mV, UI) | 175.3, 0.785 | 150.6, 0.793 | 182.8, 0.809 | lane, schematic |
| sampling margin at the samplers' own clocks (ps) | 27.1 | 27.2 | 19.0 | lane, schematic |
| samplers' instants against the eye's centre, common part / spread (ps, late positive) | -2.95 / 1.53 | +3.53 / 0.44 | -12.65 / 0.26 | lane, schematic (common part unmet at ff) |
| write eye at the DRAM pad (mV, UI) | 145.0, 0.844 | 132.5, 0.730 | 161.3, 0.820 | lane, schematic |
| read FIFO setup / hold at rclkq (ps) | 130.9 / 180.6 | 118.9 / 192.8 | 135.3 / 176.2 | lane, schematic |
| monitor ones minus data ones at the trained centre | 0 | 0 | 0 | lane, schematic |
| monitor against data sampler 0 at code 31 / code 0, 64 cycles each (% disagreeing) | 53.1 / 51.6 | 57.8 / 56.3 | 48.4 / 45.3 | lane, schematic |
| energy, read at the slice supply / write of the TX clock chain, serialiser and driver (pJ/bit) | 0.276 / 0.028 | | | lane, schematic (tt only) |
| energy, monitor off, that write plus that read (pJ/bit) | 0.304 | | | lane, schematic (tt only) |
| model eye at the sampler input (mV, UI) | 176.6, 0.793 | 154.9, 0.805 | 192.6, 0.809 | model |
| model eye error, height / width (%) | 0.7 / 1.0 | 2.8 / 1.5 | 5.3 / 0.0 | model against schematic |
| model noise at the sampler input / strobe jitter (mV, ps rms) | 1.61 / 0.59 | 2.06 / 0.81 | 1.46 / 0.43 | model, from schematic block runs |
| trained codes: ZQ pull-up / pull-down, Vref, data phase, monitor centre | 32/32, 15, 124, 16 | 42/41, 16, 11, 16 | 26/27, 15, 8, 16 | sequencer on the model |
| ZQ codes found, pull-up / pull-down, 0 C and 100 C | 32/32, 34/34 | 39/39, 42/41 | 27/28, 28/29 | zq bench, zq_control on the schematic replica |
| pull-up / pull-down / termination after ZQ, 0 C (ohm) | 49.0 / 49.3 / 49.0 | 48.9 / 48.4 / 48.9 | 47.7 / 46.9 / 47.7 | zq bench, schematic |
| pull-up / pull-down / termination after ZQ, 100 C (ohm) | 49.3 / 48.9 / 49.3 | 49.2 / 48.7 / 49.2 | 48.5 / 47.6 / 48.5 | zq bench, schematic |
| 50 ohm searches failed, 0 C / 100 C | 0 / 0 | 0 / 0 | 0 / 0 | zq bench |
| references with zq_fail low, 0 C / 100 C (ohm, 5 ohm steps) | 40-75 / 40-80 | 45-90 / 50-95 | 35-60 / 35-65 | zq bench, schematic |
| data sampler offset under mismatch, mean magnitude + 3 sigma (mV) | 21.5 | 21.3 | 22.5 | mismatch bench, 50 seeds, schematic (unmet) |
| monitor offset after the trim, worst of 50 (mV) | 5.88 | 5.84 | 5.95 | mismatch bench, schematic, trim on settled codes |
| driver and termination error after ZQ under mismatch, worst of 50 (%) | 3.32 | 2.64 | 6.16 | mismatch bench, schematic |
| ZQ searches failed among the 50 seeds | 0 | 0 | 0 | mismatch bench |
| monitor threshold with data moving, code 0 / code 31 (mV) | -136.4 / 142.4 | -127.1 / 134.8 | -136.3 / 146.8 | dac bench, schematic (unmet but code 31 at ff) |
| worst still minus moving threshold, codes 8 to 24 (mV) | 3.91 | 2.53 | 2.85 | dac bench, schematic (unmet) |
| monitor threshold's spread over data phases -16, 0 and +16 codes, codes 8, 16 and 24 (mV) | 2.13 | 9.30 | 4.90 | dac bench, schematic (unmet) |
| threshold DAC mean step, smallest step, moving (mV) | | 8.45, 4.29 | | dac bench, schematic |
| monitor clock's first rise in the dac deck (ps into the cycle) | 112.2 | 148.1 | 89.6 | dac bench, schematic |
| interpolator smallest step (ps), INL (steps) | | 0.50, 2.50 | | pi bench, schematic |
| deserialiser over a turn: errors / bits, worst register window (ps) | 0 / 512, 50.7 | | | deserialiser_turn, schematic |
| trained phase / threshold error, worst pin (steps) | 1.0 / 0.53 | 1.5 / 0.70 | 1.5 / 0.62 | model bench, logic on the model |
| training cases' expectation misses, trained pins of 32 | 0, 30 | 0, 30 | 0, 30 | model bench |
| logic cases, failures, unknown outputs | 77, 0, 0 | | | logic bench, Icarus |
| channel loss at 6.4 GHz, far-end crosstalk (dB) | 5.24, -26.1 | | | channel bench, ladder |
| logic flip-flops, cells as mapped | 3,820, 25,706 | | | flow, synthesis |
| setup / hold slack, slow and fast library, 5% derate (ps) | slow 2.72 / 31.90, fast 69.34 / 5.52 | | | flow, routed |
| detailed-route violations after four iterations | 0 | | | flow |

The rows still missed have their causes and attempts in `doc/failures/`. The data samplers'
offset under mismatch is set by the StrongARM's latch and loads as much as by its input pair
(`mismatch-sampler-latch-offset.md`). The dac bench reads its tables with the data samplers on
the data interpolator, as in the read path, and again 16 codes either side of the data phase.
There the monitor's thresholds at codes 8, 16 and 24 spread by 2.13, 9.30, 4.90 mV at tt,
ss and ff against 2 mV, most at ss, where they sit about 6 mV nearer zero at the data phase,
with data sampler 0 firing 5 ps before the monitor. The DAC's ends and its still-against-moving
agreement are short as well (`monitor-top-code-in-situ.md`). At ff the interpolator's
nonlinearity puts the trained data phase 12 ps early against the eye's centre
(`lane-sampling-interpolator-inl.md`).

The error counts are of the bits simulated, with no noise in the transistor runs, so they show
no low error rate. The model's error-rate estimates and training streams use the corner's own
noise and jitter from block runs (`doc/model_training.md`): the preamp's input noise from .noise,
the sampler's decision noise from decisions under seeded input noise, added in quadrature, and the
strobe cells' noise at their crossings over the edge's slope. The bathtub at ss is from
`make model CORNER=ss` on commit 2099f5a, before the sampling fixes were merged.

Block figures (preamp, samplers, DACs, interpolator, clocks, driver, channel) are in
`doc/datasheet.md`; the deserialiser over a full turn in `doc/deserialiser_turn.md`; the logic's
77 cocotb cases in `doc/logic.md`.

The eye plots and the lane's map are those of this CI run at tt; the model's trace and map come
from `make model` at tt on commit 5c96efb, before the monitor's own StrongARM and the string DAC.

![read eye at tt](doc/eye_read_tt.png) ![write eye at tt](doc/eye_write_tt.png)

![lane's training map at tt](doc/training_map_tt.png) ![channel](doc/channel.png)

![model training trace at tt](doc/model_trace_tt.png) ![model map at tt](doc/model_map_tt.png)

![bathtub at ss](doc/bathtub_ss.png)

Not built yet, and listed in `signoff/pending`: the slice's clock buffer and the byte's spine,
and DQS through the channel. The analog cells' areas are estimates from their decks in
`doc/datasheet.md`, since nothing analog is drawn; the logic's come from the flow. The wire-load study (`make wires`) has
its doubled runs; `doc/wire_loads.md` sets them beside CI's figures. The crossed corners are in
`doc/crossed_corners.md`.

## Benches

Each bench runs at the corners its rows need, in `signoff run` and one at a time with
`signoff sim signoff/kayem.toml BENCH --corner C`. Every ngspice run that a command bench starts
takes one of the machine's cores first (a lock file each under `build/cores`, shared by all the
benches), so no more of them run at once than there are cores; the lane's chain of runs takes a
free core first, the dac bench's and the zq searches' second, and the runs that stand alone fill
the rest. The flow takes cores from the same pool, two for synthesis through the clock tree and
six for routing, and runs as many threads as it holds
(`doc/failures/ci-cpu-under-load.md`). Each run files its CPU seconds beside its log as
`NAME.cpu_s`. The CPU seconds below are those each command bench printed (its own process and
its ngspice runs) in CI on a fresh clone of commit 79962f9 (`.ci/run` with the shared documents
beside it, an empty HOME, 8 cores), beside the budget of a run from the architecture's Budgets;
a characterisation's CPU seconds are the sum of those its ngspice runs printed in the bench's
log. That run's verdict was SIGNOFF OPEN with the misses of the run above, every flow row met,
and three of the four faults caught; flow_no_hold_repair, listed in `signoff/pending`, was not.
The deck benches print no CPU time of their own.

| bench | what it runs | budget a run | cpu_s tt | ss | ff |
|---|---|---|---|---|---|
| frontend | deck: preamp, Vref DAC, bias; preamp_bandwidth | | deck, not printed | | |
| dac | command: the monitor's still and moving thresholds in the running receiver with the data samplers on the data interpolator, placed from the monitor clock measured first, then again 16 codes either side of the data phase at codes 8, 16 and 24 | 500 | 536 | 664 | 579 |
| pi | command: benches/pi.sp over four quarters side by side | 490 | | 269 | |
| lane | command: its own characterisation, training on the model, then the read decks (trained centre, code 31, code 0, and at tt the monitor off) and the write deck | 800 + 1,600 | 1,960 | 1,633 | 1,746 |
| of which the characterisation | the block decks and the interpolator's sweep | 800 | 543 | 550 | 595 |
| of which the read and write decks | | 1,600 | 1,340 | 995 | 1,052 |
| model | command: its own characterisation, then the logic training eight model pins per case | 800 + 300 | 635 | 626 | 658 |
| of which the characterisation | as in the lane | 800 | 511 | 506 | 535 |
| deserialiser_turn | command: the read path at 16 data codes over a turn | 1,200 | 789 | | |
| zq | command: benches/zq.sp decision decks for zq_control's search on Icarus at 50, 25 and 100 ohm and at the reference range's edges, then the driver at the codes found, 0 C + 100 C | 300 | 83 + 83 | 91 + 58 | 100 + 88 |
| mismatch | command: 50 seeds, each with its own ZQ search by walk decks started near a search without mismatch, then the receiver with the trim on settled codes and a pad ramp that ends at the last threshold | 1,000 | 1,137 | 1,322 | 1,122 |
| channel | command: the channel ladder against its field solution | 430 with logic | 7 | | |
| logic | command: 77 cocotb cases on Icarus | | 550 | | |
| flow | command: flow/run.sh, the stock OpenROAD flow on the eight-pin logic, then its timing at both libraries, on two threads through the clock tree and six for routing; 1,619 s of wall time in this CI, 139 s of it waiting for cores, and 1,116 s alone in `signoff sim` on 36ba828 | 2,500, 15 minutes | 5,779 | | |
| faults | threshold_dac_bits_swapped (model bench), inside_by_counts (logic), preamp_load_tenfold (frontend deck), flow_no_hold_repair (flow); at tt the model bench + logic + flow | 7,400 with the flow's | 1,072 + 798 + 5,537 | 1,040 | 822 |
| clocks, serialiser, deserialiser, driver, sampler | decks for the block figures; no row uses them, so CI does not run them | | | | |

The rows' cpu_s add to about 20,500 CPU s in CI on 79962f9, 5,779 of them the flow's, and the
faults' to about 9,270, some 29,800 in all against the architecture's 27,900. CI took 4,344 s,
the rows 2,866 s of it and the faults 1,422 s, against the 60 minutes it is held to (the hard
limit is 120; `signoff/pending`, ci_time); on abc366a it took 4,109 s and on 56b2835 3,938 s.
Signoff runs as many benches at once as the machine has cores, in the order of its
configuration, so the flow started 15 minutes in, when a bench ended, and ended with the rows;
the logic bench's Icarus runs, which take no core from the pool, ran beside it at loads of 10 to
13, and most benches printed more than on 56b2835. The flow's fault, after the rows, is most of
the faults' time. The lane and the model bench each run the characterisation in their own run
folder, and the model-carried fault runs it again at every corner on its patched copy. These
benches printed more than their budget, and each is listed in `signoff/pending`:

- the mismatch bench, 1,137, 1,322 and 1,122 CPU s against 1,000 (1,045, 1,025 and 1,056 on
  56b2835), whose 50 receiver runs are about three quarters of a run, with the trim walking
  from code 15 (`doc/failures/zq-mismatch-bench-time.md`; mismatch_bench);
- the dac bench, 536, 664 and 579 CPU s against 500, since a cycle of the running receiver with
  the data interpolator costs 3 to 3.6 CPU s and the tables and searches need some 220 pauses
  (`doc/failures/dac-bench-cpu-and-placement.md`; dac_bench);
- the logic and channel benches, 550 + 7 CPU s against 430 (logic_bench_time);
- the flow, 5,779 CPU s and 1,619 s against 2,500 and 15 minutes (flow_time);
- the faults, about 9,270 CPU s against 7,400 (faults_time).

A run's CPU seconds follow the machine's load by a fifth or more. The faults rerun their rows
after the rows: threshold_dac_bits_swapped the model bench at every corner, preamp_load_tenfold
the frontend bench, inside_by_counts the logic bench and flow_no_hold_repair the flow.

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
| vref_dac | 73 | resistor string from vdd_preamp, 0.450 to 0.605 V in 5 mV steps |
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

- `doc/datasheet.md`: main figures, control inputs, modes, registers, power per block, the analog
  cells' estimated area, the threshold DAC, the ZQ reference range and block figures, each with its run.
- `doc/logic.md`: the logic's ports, training sequence and register map.
- `doc/model_training.md`: the model pins, the training loop on the logic and the model bench.
- `doc/deserialiser_turn.md`: the read path over all 128 data codes.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the tests that cover them.
- `doc/failures/`: one note per design failure met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.
