# Logic

The logic carries eight DQ slices: the 16:8 write gear, one read FIFO per pin, the 8:16 read
gear with marker alignment, ZQ control, the training sequencer with its eye counters, and the
register file. It is synthesisable SystemVerilog in `rtl/`, one module a file, with
`kayem_logic` as the top. This note covers the top, the training and the registers; the data
path modules are described in their own files.

## Clocks and reset

| clock | rate | source | what runs on it |
|---|---|---|---|
| `wclk` | 800 MHz | the TX 1.6 GHz clock divided by two in tx_clock | registers, sequencer, eye counters, ZQ control, FIFO read side, rx_gear, prbs |
| `tx_clk` | 1.6 GHz | TX divider | tx_gear |
| `rclk[p]` | 1.6 GHz | pin p's deserialiser divider, quadrature output | FIFO write side of pin p |

`rst_n` asserts asynchronously. The top releases it through a two-flop synchroniser on `wclk`
and another on `tx_clk`, and each FIFO releases its own two sides. Control and status registers
have an asynchronous reset, so no output is unknown after reset. Registers whose reset state
never matters take none, because ASAP7's only asynchronous flip-flop has both a set and a reset
pin and each reset flip-flop costs a tie cell besides. These are the FIFO entries and words,
rx_gear's word history and `read_word`, the eye counters (cleared at the start of every
window), and the sequencer's working codes, runs and point index, which are loaded before
their first use in every training.

Only the FIFOs cross clock domains. The sequencer reads each pin's words from its FIFO before
rx_gear rotates them, so data sampler 0 always sits in word bits 0, 4, 8 and 12, and monitor bit
k was taken on the cycle of word bit 4k.

## Ports of kayem_logic

Per-pin buses are flat, pin p of a W-bit field at `[W*p +: W]`. Bit 0 of a word is the first
bit on the line.

| port | direction | width | clock | function |
|---|---|---|---|---|
| `wclk`, `tx_clk`, `rst_n` | in | 1 each | | clocks and asynchronous reset |
| `reg_write`, `reg_read` | in | 1 each | wclk | register strobes; a write takes effect on the second edge after its strobe |
| `reg_address` | in | 8 | wclk | register address |
| `reg_write_data` | in | 32 | wclk | write data |
| `reg_read_data` | out | 32 | wclk | read data, valid two cycles after `reg_read` and held |
| `write_word` | in | 16 per pin | wclk | mission write words |
| `read_word`, `read_valid` | out | 16 per pin, 1 | wclk | aligned read words |
| `tx_bits` | out | 8 per pin | tx_clk | serialiser inputs d0..d7 |
| `rclk` | in | 1 per pin | | FIFO write clock |
| `rx_bits` | in | 8 per pin | rclk | deserialiser outputs r0..r7 |
| `rx_monitor` | in | 2 per pin | rclk | monitor bits rm0 (cycle of r0) and rm1 (cycle of r4) |
| `data_phase`, `monitor_phase` | out | 7 per pin | wclk | interpolator codes dc and mc |
| `vref_code`, `threshold_code` | out | 5 per pin | wclk | Vref DAC code vc and monitor threshold code tc |
| `cal` | out | 1 per pin | wclk | preamp input tied to Vref |
| `monitor_enable` | out | 1 per pin | wclk | men: monitor, its DAC and its interpolator |
| `pull_up_legs`, `pull_down_legs` | out | 6, 6 | wclk | driver leg codes pu and pd |
| `zq_pull_up`, `zq_pull_down` | out | 6, 6 | wclk | replica codes under search |
| `zq_select_pull_down`, `zq_chop`, `zq_clock` | out | 1 each | wclk | replica node select, comparator chop and clock |
| `zq_decision` | in | 1 | async | comparator output, synchronised in zq_control |

The pull-up legs carry the ZQ pull-up code while `drive` or `terminate` is set and during
training, and 0 otherwise. The pull-down legs carry the ZQ pull-down code only while `drive` is
set. A pull-up leg conducts only on the serialiser's ones, so `tx_bits` carries ones on every
pin whenever `drive` is clear. `monitor_enable` is low while `low_energy` is set, except during a
training.

## Training

A write of `start` trains every pin at once. One control sequence steps through the points, and
each pin keeps its own codes, counters and results, so all pins share the same point timing.
While a pin trains, its slice codes come from the sequencer. At all other times, and as soon as a
pin times out, the slice takes the pin's codes from its `pin_codes` register. Those registers
ignore bus writes during a training, so they are also the codes a time-out restores.

1. ZQ. The sequencer starts zq_control and waits for it. Each search walks from code 32 (the
   parameters `FIRST_PULL_UP` and `FIRST_PULL_DOWN`, which only the mismatch testbench sets, to
   start its walks near the crossing of a search without mismatch). A failed search keeps the
   old codes, raises `zq_fail`, and the training goes on.
2. Trim. With `cal` set, the threshold code steps up from 0. At the first code k whose monitor
   ones count falls below 1024, the trimmed zero is the half code k - 1/2, kept as 2k - 1. A
   count already below 1024 at code 0, or one that never falls below it, times the pin out. The
   trim stops once every pin has its zero.
3. Bootstrap. There are 24 starts: Vref at the held code, 6 codes below and 6 codes above, and
   in each of these the data phase at the held code and 4, 8 up to 28 codes later. At a start's
   first point data sampler 0 must count ones inside `ones_band` and break the PRBS7 recurrence
   nowhere. The monitor then scans the 32 phases from 16 codes before the data phase to 15 after
   it, modulo 128, at threshold code k. The pin keeps the passing start with the longest circular
   run of points without disagreement, the first of equal runs. A start whose Vref code falls
   outside the DAC does not pass. When no pin passes a start's first point, the rest of that
   start is skipped. A pin with no passing start times out.
4. Map. Around the data phase the monitor takes 32 phase columns, and in each column the 32
   threshold codes in turn. A point is inside when it has no disagreement and data sampler 0's
   ones lie inside `ones_band`. The longest run of inside thresholds in a column is its height,
   and a column with a height of 3 or more is open. Nothing is kept per column: the map keeps
   only the current run of open columns, the first run (for the circular join) and the best run.
5. Centre. The opening is the longest circular run of open columns, the first of equal runs.
   The pin times out when the opening is narrower than 3 columns or covers all 32, which
   includes a map with every point inside. The phase centre is the opening's column start +
   width / 2 (integer division). The sequencer then scans that middle column once more, 32
   points (step `centre` on the read port). The middle of that scan's longest inside run, in
   half codes (2 x start + height - 1), less the trimmed zero is the threshold centre. The
   second scan sees other samples than the map did, and a pin whose middle column now has a
   longest run under 3 codes times out.
6. Apply. The data phase moves to the phase centre, and Vref moves by the threshold centre times
   `vref_per_step` / 2 codes, rounded half to even and held inside 0 to 31. The map, centre and
   apply then run once more around the new codes. The monitor's centre threshold code is the
   middle found by the second map's centre scan, rounded up to a whole code. One arithmetic
   unit works out the Vref move for every pin in turn, a pin a word clock.
7. Check. One point at the final codes must again show sampler 0's ones inside `ones_band` and
   no recurrence error. A pin that passes takes its data phase, Vref code and monitor centre code
   into `pin_codes`. A pin that fails times out.

The PRBS7 check in the eye counter tests b[n] = b[n-6] xor b[n-7] on sampler 0's own bits.
Every fourth bit of PRBS7 obeys the same recurrence, because decimating an m-sequence by a power
of two gives the same sequence shifted. The check catches a closed eye in which sampler 0 puts
out the majority of three bits and the monitor repeats its errors.

Every bit has the same eye, so a pin can train onto the eye of a neighbouring bit when that start
gives the longer run. Sampler 0 then takes another bit of each word, which the marker alignment
absorbs along with the rest of the pin's skew.

`low_energy` takes the monitor, its DAC and its interpolator down and changes no code.

## Marker alignment

A write of `align` starts the search, which must come before the DRAM sends the marker word
once on every pin. rx_gear rotates each word as it arrives, with the word before it in the low
half, and delays the rotated words of each pin by whole words. In every word cycle each pin
compares the marker at all 16 bit offsets of the word and the one before. The 16 match bits are
registered, and on the following cycles the lowest offset set (the earliest in time) becomes
the pin's rotation, its arrival is counted in word clocks from the first pin's, and the last
arrival is the latest. A pin then waits the latest arrival less its own. `aligned` rises once
the history holds only words of the new rotation, and `align_fail` rises when a pin shows no
marker within 64 word clocks or arrives more than 3 word clocks after the first.

## Timing of a point

Each point takes 528 word clocks (660 ns). The codes change on one word clock edge, and the
first 16 words after it are not counted, which covers the analog settling, the deserialiser and
the FIFO. The counters then run over 512 words, 2048 cycles of the 3.2 GHz clock. The counts
are judged while the next point settles, so points follow each other without a gap. One
comparator checks every pin's data ones against `ones_band`, a pin a word clock, and the runs
move on the clock after the last pin, well before the counters clear 16 word clocks into the
next point. Moving from one step to the next adds a few word clocks.

| part | points | time at 800 MHz |
|---|---|---|
| trim | up to 32 | 21 us |
| bootstrap | up to 768 | 0.51 ms |
| one map of all eight pins | 1024 | 0.676 ms |
| centre scan after a map | 32 | 21 us |
| two maps with their centre scans | 2112 | 1.39 ms |
| check | 1 | 0.66 us |
| whole training, after ZQ | up to 2913 | 1.92 ms |

A full map of all eight pins is 1024 points of 528 words at 800 MHz, or 675.8 us, against the
4 ms of the stretch row.

## Map read port

The read port shows the last point counted on the pin that `map_select` names: its step, start,
column, threshold code, monitor phase and the four counts. The pin is taken when each point's
count starts, so a change of `map_select` shows from the next point on. Every pin counts its
monitor and data ones, but keeps only a flag for disagreements and recurrence errors, and the
port counts those two for its own pin. It changes once a point, so a controller or testbench
that reads `map_index`, `map_ones` and `map_errors` within a few hundred word clocks of a change
sees one point. Reading every point draws the map as it is scanned. During a centre scan the
column field holds the opening's middle column.

## Registers

The register map has one source, `rtl/registers.toml`. `python3 -m kayem.regmap` writes the RTL
package `rtl/kayem_registers_pkg.sv`, the model's `kayem/register_map.py` and the table below,
and `tests/test_regmap.py` fails when a committed copy differs from a fresh generation. Access
`rw` is written and read back, `ro` is driven by the logic, and `pulse` gives a one-cycle strobe
on a write of 1 and reads 0. Registers with one copy a pin sit at consecutive addresses from pin
0. Unused addresses read 0.

The port registers its strobes, address and write data on the word clock edge that sees them,
and the writes, the read select and their decodes work from those copies. A write therefore
takes effect on the second edge after its strobe, and a read's data is valid from that edge and
held until the next read. Both move by the same edge, so a read in the cycle after a write already
returns the new value. Taken straight from the port, the decodes sat behind the hold buffers that the flow puts
on every controller input, about 310 ps of the 1.25 ns word clock at the slow library, and
missed setup there (failure note Flow setup at the slow corner, attempt 6).

<!-- register table: generated by python3 -m kayem.regmap from rtl/registers.toml -->
| address | register | field | bits | access | reset | function |
|---|---|---|---|---|---|---|
| 0x00 | control | start | 0 | pulse | 0 | train every pin: ZQ, trim, bootstrap, two maps with apply, final check |
|  | control | low_energy | 1 | rw | 0 | monitor, its DAC and its interpolator powered down, codes held |
|  | control | align | 2 | pulse | 0 | find the marker word on every pin |
|  | control | drive | 3 | rw | 0 | driver legs at the ZQ codes |
|  | control | terminate | 4 | rw | 0 | pull-up legs at the ZQ code terminate the pad |
|  | control | write_prbs | 5 | rw | 0 | write PRBS7 on every pin in place of write_word |
| 0x01 | status | busy | 0 | ro | 0 | training runs |
|  | status | done | 1 | ro | 0 | training has ended, cleared by start |
|  | status | zq_fail | 2 | ro | 0 | the last ZQ search failed and the old codes were kept |
|  | status | aligned | 3 | ro | 0 | every pin found the marker in the same word cycle |
|  | status | align_fail | 4 | ro | 0 | the marker was not found on every pin |
|  | status | time_out | 15:8 | ro | 0 | one bit a pin: training failed and the pin's codes were kept |
| 0x02 | zq_codes | pull_up | 5:0 | rw | 32 | pull-up legs |
|  | zq_codes | pull_down | 13:8 | rw | 32 | pull-down legs |
| 0x03 | zq_window | pull_up_min | 5:0 | rw | 22 | lowest pull-up code a search may end on |
|  | zq_window | pull_up_max | 13:8 | rw | 45 | highest pull-up code |
|  | zq_window | pull_down_min | 21:16 | rw | 22 | lowest pull-down code |
|  | zq_window | pull_down_max | 29:24 | rw | 44 | highest pull-down code |
| 0x04 | ones_band | low | 11:0 | rw | 1000 | fewest data sampler 0 ones over 2048 cycles that a point or a start accepts |
|  | ones_band | high | 27:16 | rw | 1060 | most data sampler 0 ones |
| 0x05 | vref_per_step | vref_per_step | 3:0 | rw | 2 | Vref codes for each threshold code, 2 for a preamp gain of 1 |
| 0x06 | marker | marker | 15:0 | rw | 0x1F35 | word the DRAM sends on every pin for alignment |
| 0x08 | map_select | pin | 2:0 | rw | 0 | pin shown on the map read port |
| 0x09 | map_index | threshold | 4:0 | ro | 0 | monitor threshold code |
|  | map_index | column | 12:8 | ro | 0 | phase column, 16 is the data phase |
|  | map_index | phase | 22:16 | ro | 0 | monitor phase code |
|  | map_index | start | 28:24 | ro | 0 | bootstrap start, Vref outer and phase inner |
|  | map_index | step | 31:29 | ro | 0 | training step (0 idle, 1 trim, 2 bootstrap, 3 first_map, 4 second_map, 5 check, 6 centre) |
| 0x0A | map_ones | monitor | 11:0 | ro | 0 | monitor ones |
|  | map_ones | data | 27:16 | ro | 0 | data sampler 0 ones |
| 0x0B | map_errors | disagreements | 11:0 | ro | 0 | cycles where the monitor and data sampler 0 differ |
|  | map_errors | recurrence | 27:16 | ro | 0 | sampler 0 bits that break the PRBS7 recurrence |
| 0x10 to 0x17 | pin_codes | data_phase | 6:0 | rw | 0 | data interpolator code |
|  | pin_codes | vref | 12:8 | rw | 15 | Vref DAC code |
|  | pin_codes | monitor_threshold | 20:16 | rw | 16 | monitor threshold code at the trained centre |
| 0x18 to 0x1F | pin_results | trimmed_zero | 5:0 | ro | 0 | monitor zero in half codes, 2k - 1 |
|  | pin_results | eye_height | 13:8 | ro | 0 | inside threshold codes in the centre column |
|  | pin_results | eye_width | 21:16 | ro | 0 | columns of the opening |
<!-- end of register table -->

## Synthesis

The stock ORFS synthesis alone (`make synth` in `$FLOW_HOME` for platform asap7, with
`SYNTH_HDL_FRONTEND = slang` and `CORNER = WC` in a configuration outside the repository), run
on commit 2370265, maps the 8-pin logic to 25,727 cells and 3,739 flip-flops, 1,114 of them
with a reset. OpenSTA on that netlist, with the slow Liberty, a 5% derate, ideal clocks and no
wire load, leaves the worst word-clock path 125 ps of slack. These figures come from synthesis
only, and the flow's own rows replace them. The paths that OpenSTA found over about 1.1 ns at
the slow corner are each cut by a register:

| path | cut |
|---|---|
| marker compares to the latest of eight arrivals (rx_gear) | compares registered, the latest taken from the arrival count |
| threshold centre times `vref_per_step`, rounding, Vref add and clamp | three stages of one shared unit, the pin's operands registered first |
| `wclk` into tx_gear's half-word select | a word clock toggle against its sample on `tx_clk`, so that `wclk` is no register's data |
| ZQ average and window check after the comparator's decision | both possible averages registered while the code settles |
| the shown pin's word disagreements into the map read port's count | the shown pin's word counts registered |
| the shown pin's monitor phase into the map read port | the shown pin's codes registered |

The flow (section Flow) found two more, each behind the hold buffers that the controller inputs
take against the word clock tree:

| path | cut |
|---|---|
| controller strobes, address and write data into the register decodes and the read mux | the port's inputs registered first, reads and writes a cycle later |
| the choice of `write_word`, ones or PRBS, then tx_gear on `tx_clk` | the choice registered on `wclk` a word earlier, `write_word` through one gate |

## Verification

The logic bench (`make logic`) runs every `tb/logic/test_*.py` on Icarus. The training cases
drive `sequencer_bench`, which holds the registers and the sequencer and replays per-pin streams
that the testbench computes from a simple pin description whenever a code changes: an eye built
from bit taps, edge time and pattern jitter, with Vref, preamp, sampler 0 and monitor offsets.
`training_top_bench` does the same through `kayem_logic`, its FIFOs on rclk at their own phases
and a ZQ replica model. The expected centre is that of the pin's own noiseless eye, and a trained
pin must land within 2 phase codes and 2 threshold steps of it.

| module | case | expected |
|---|---|---|
| test_sequencer | closed_eye | time_out, codes kept, recurrence errors at every start |
| test_sequencer | majority_of_three | time_out, codes kept, ones inside the band at a start |
| test_sequencer | counts_tie_past_the_edge | time_out, codes kept, no point without disagreement |
| test_sequencer | pin_held_at_one | time_out, codes kept, 2048 data ones |
| test_sequencer | pin_held_above_vref | time_out, codes kept, 2048 data ones |
| test_sequencer | small_eye_at_slow_corner | trained within 2 steps |
| test_sequencer | centre_near_code_zero | trained within 2 steps, window across code 0 |
| test_trim | trim_at_half_a_step, trim_plus_4mv, trim_minus_37mv, trim_preamp_offset | trimmed zero 33, 31, 39 and 35 half codes, residual at most half a step |
| test_trim | trim_below_half_at_code_zero, trim_never_falls | time_out |
| test_sequencer_pins | eight_pins_in_parallel | seven pins within 2 steps, a closed pin timed out |
| test_registers | reset_values_follow_the_map, writable_fields_read_back | every field as generated from rtl/registers.toml |
| test_registers | codes_held_while_training | pin code writes dropped during a training, codes restored |
| test_sequencer_top | training_through_the_top | one pin: ZQ 32/32 or 32/33, within 2 steps, termination on while training |
| test_sequencer_top_pins | zq_fail_keeps_codes | eight pins: zq_fail, old ZQ codes, trim and bootstrap run |
| test_sequencer_top_pins | low_energy_holds_every_code | eight pins: monitor_enable low, every code held |
| test_sequencer_top_pins | serialiser_sends_ones_while_terminating | tx_bits all ones with terminate, write_word with drive |
| test_rx_gear | a_single_marker_at_eight_rotations_aligns | one marker, at eight bit offsets over three word cycles, aligned |

The planted fault `inside_by_counts` calls a point inside when the two ones counts are equal.
The case counts_tie_past_the_edge then trains its pin and fails, as the fault entry expects.

## Flow

The logic goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform asap7) by
`flow/run.sh FOLDER`. The script runs the flow in FOLDER with `flow/config.mk` and
`flow/kayem_logic.sdc`, from synthesis to the final report, and makes no merged GDS. It then
times the routed and extracted logic once more with `flow/report.tcl`, which loads the slow and
fast libraries as two corners of its own, so that the slacks do not depend on the corners the
flow repaired. The `flow` bench (`python3 -m kayem.flow_bench`) runs the script in its run folder
and prints these figures:

| figure | read from |
|---|---|
| `setup_slack_slow_ps`, `hold_slack_slow_ps`, `setup_slack_fast_ps`, `hold_slack_fast_ps` | `7_kayem_slack.rpt`, the worst path group of each check and corner, 5% derate |
| `route_violations` | the detailed router's last count, checked against `5_route_drc.rpt` |
| `cells`, `flip_flops` | Yosys's statistics after mapping, before the flow's buffering |
| `unclocked_pins`, `unconstrained_endpoints` | `check_setup` in `7_kayem_slack.rpt` |
| `wall_s`, `cpu_s` | the whole flow, with the threads and load average printed beside them |

A missing report or a line the bench cannot read fails the bench with no figure.

### Constraints

| clock | period | defined on |
|---|---|---|
| `tx_clk` | 625 ps | its port, the first period in the SDC, which the flow's mapping reads |
| `wclk` | 1250 ps | its port, generated from `tx_clk` divided by two |
| `rclk[p]` | 625 ps | its port, one clock a pin |

- `rx_bits` and `rx_monitor` arrive on their pin's `rclk` between 176.2 ps and 506.2 ps after the
  edge. In the lane's read decks (CI on 5f5e08b, schematic) the deserialiser's outputs settle
  118.8 ps before the FIFO's write edge at ss (625 - 118.8 = 506.2) and hold 176.2 ps after it
  at ff.
- Every path from an `rclk` to `wclk`, the Gray pointers and the entries, is held to 625 ps of
  data path (`set_max_delay -ignore_clock_latency`, since this OpenSTA has no `-datapath_only`)
  with no hold check. Every other path between `rclk` and the other clocks is false.
  `set_clock_groups -asynchronous` is not used, because OpenSTA then drops the bound as well.
- Controller inputs on `wclk` arrive between 20 ps and 500 ps after the edge, and the read words
  and register data must be valid 500 ps before the next edge. The slice takes its codes as levels,
  and every training point lets 16 words settle before its counts start, so the codes are given
  two word clocks (a multicycle path of 2).
- `tx_bits` meet the serialiser's input registers on the same `tx_clk` net. The serialiser bench
  (`signoff sim` at ff and ss on 8f2a627, schematic, 4 ps steps) passed with data 2.3 ps after
  the edge and needed 6.2 ps of hold at ss, so the output delays are 0 ps (max) and -6.2 ps (min).
- `rst_n` is false, as it asserts asynchronously and is released through synchronisers.
  `zq_decision` is held to 625 ps of wire into its synchroniser with no hold check.
- `set_timing_derate` is 0.95 early and 1.05 late, for the flow and for the figures.

`check_setup` finds no unclocked register pin and no unconstrained endpoint on the one-pin and
two-pin instances.

### Settings

- Synthesis maps on the slow library (`CORNER = WC`). `CORNERS = slow fast` with the kit's
  `WC_NLDM` and `BC_NLDM` lists, so that the repairs after placement, after the clock tree and
  after global routing see both corners, with a hold margin of 10 ps.
- For speed, global placement is neither timing- nor routability-driven, repair_timing skips its
  last gasp, the final report runs no drop analysis, and no GDS is merged. The core is 40%
  utilised and placed at a density of 0.50, and global routing derates every layer by 0.45
  instead of the kit's 0.25, so that the detailed router starts with fewer violations.
- The detailed router stops after its fourth iteration, and `flow_route` counts what it leaves.
- The flow runs in two parts, `flow/run.sh FOLDER cts` (synthesis through the clock tree) on two
  threads and `flow/run.sh FOLDER route` (routing, the final report and the slack) on all cores
  but two, and on those two as well if they are free once it has the rest
  (`KAYEM_FLOW_THREADS` sets a fixed count). Before each part the bench takes as many cores of
  the pool that the ngspice runs share as the part runs threads, so that beside the benches
  the machine is never asked for more threads than it has cores.
- `KAYEM_FLOW_PARAMS` (for example `PINS 2`) passes a smaller instance to synthesis while
  settings are tried. The bench then prints its figures but fails, as they are not the design's.

### Figures

`signoff sim signoff/kayem.toml flow` on f967b32 (its flow files as on ecd004f), with 8 threads
on an otherwise idle machine, took 1,205 s of wall time and 6,108 CPU s. The router stops after
its fourth iteration (`DETAILED_ROUTE_END_ITERATION = 4`): it left 5,630 violations after the
first, 341 after the third and 2 after the fourth. The flow bench had to set NUM_CORES itself,
because signoff starts every run with NUM_CORES=1, and in CI on a fresh clone of ecd004f the
router ran on one thread and was still in pin access after 45 minutes of the bench's limit.
The runs on 03d7a16 and d7790bc below were `signoff sim signoff/kayem.toml flow` on an idle
machine, the second with the bench's two parts (first part on two threads, routing on six);
their figures are equal, and detailed routing took 628 s on eight threads and 771 s on six.
The run on 36ba828 was the same, on an idle machine, where the routing took the two cores more;
its router left 5,628 violations after the first iteration, 359 after the third, 2 after the
fourth and none after its final check.

| run | setup slow | hold slow | setup fast | hold fast | route | flip-flops | cells | wall, CPU |
|---|---|---|---|---|---|---|---|---|
| eight pins, f967b32, 8 threads | -11.61 ps | -14.13 ps | 71.41 ps | 5.72 ps | 2 | 3,762 | 25,508 | 1,205 s, 6,108 s |
| eight pins, 03d7a16, 8 threads | -11.61 ps | -14.13 ps | 71.41 ps | 5.72 ps | 2 | 3,762 | 25,508 | 1,132 s, 5,632 s |
| eight pins, d7790bc, the flow in two parts, 2 and 6 threads | -11.61 ps | -14.13 ps | 71.41 ps | 5.72 ps | 2 | 3,762 | 25,508 | 1,269 s, 5,317 s |
| eight pins, 36ba828, the flow in two parts, 2 and 8 threads | 2.72 ps | 31.90 ps | 69.34 ps | 5.52 ps | 0 | 3,820 | 25,706 | 1,116 s, 5,574 s |
| PINS 2 of the RTL before the cut, b545ae2, 4 threads | -1028.45 ps | 14.23 ps | 77.83 ps | 11.14 ps | 0 | 2,039 | 13,512 | 1,514 s, 4,113 s |

`check_setup` finds no unclocked pin and no unconstrained endpoint on the eight-pin runs. On
36ba828 the routed logic occupies 3,996 um2 of cells at 44% utilisation, and the final report's
report_power, with its default activity at the slow corner, gives 10.7 mW for the eight pins
(11.1 mW at the slow corner and 18.0 mW at the fast one on f967b32).

Every flow row is met on 36ba828. The slow corner's worst setup path (2.72 ps) is the mission
word from `write_word` into tx_gear, which the controller gives 500 ps into the word clock and
tx_gear takes on the `tx_clk` edge half a word later; the fast corner's worst hold (5.52 ps) is
a read FIFO's Gray synchroniser. Until then setup at the slow corner was short by 60.9 ps
(c8e4c39), 11.61 ps (f967b32) and 1.69 ps, and hold at the slow corner by 14.13 ps, as the
failure note Flow setup at the slow corner records with the changes between. The flow misses
its budget of 2,500 CPU s and 15 minutes by about 3,000 CPU s and 4 minutes, most of them in
detailed routing (failure note Flow time in detailed routing).

### Planted fault

`flow_no_hold_repair` gives the flow the slow corner alone, so repair_timing fixes hold against
the slow library only. The register inputs from the controller, whose hold the repair fixes at
both corners, then miss hold at the fast corner, and `flow_hold_fast` fails.

The patch was applied to a copy of c8e4c39 and the eight-pin flow taken from the nominal run's
placement through the clock tree and its repair (1 thread). `flow/report.tcl`, run on that
database with placement parasitics, gave -47.53 ps of hold at the fast corner
(`u_registers.ones_band`) against +9.64 ps at the slow one. On the two-pin instance of b545ae2
with the patch, the same report after global routing's repair gave -23.35 ps and +10.13 ps. A copy
of f967b32 with the patch, run whole by `signoff sim signoff/kayem.toml flow` on 8 threads (965 s,
5,085 CPU s), gave -15.44 ps of hold at the fast corner against +5.72 ps without it, so
flow_hold_fast fails as it should. The same copy met setup at the slow corner (+22.21 ps) and
routed with no violation, so the hold buffers that the fast corner's repair adds cost the slow
corner's setup about 34 ps.

The fault is not caught on 36ba828. A copy with the patch, run whole by `signoff sim
signoff/kayem.toml flow` on an idle machine (944 s, 5,181 CPU s), met hold at the fast
corner by 6.95 ps and at the slow one by 10.41 ps, set up by 36.55 and 86.05 ps, and routed with
no violation. Since `wclk` is no register's data and the register port registers its inputs,
the paths the fast corner's repair alone had fixed are gone, and the slow corner's repair covers
the fast one. The fault stays as planted and `signoff/pending` lists its miss; a fault that
leaves out the timing repairs after the clock tree and global routing is the next one, not yet
added, since a third flow in CI would add some 1,100 s to the faults.
