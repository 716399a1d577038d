# Kayem DQ slice datasheet

Kayem is one controller-side DQ pin of a DDR-style DRAM interface at 12.8 Gb/s, with a forwarded
6.4 GHz strobe, in ASAP7 at 0.7 V. The write side is an 8:1 transistor serialiser driving a
pseudo-open-drain (POD) driver of six binary legs. The read side terminates the pad to VDDQ with
the driver's pull-up legs, compares it against a 5-bit Vref DAC in a single-ended-to-differential
preamp, and samples it with four quarter-rate StrongARMs on a phase interpolator. A fifth
StrongARM with its own threshold DAC and interpolator is the eye monitor that training scans.
The logic for eight pins (sequencer, eye counters, FIFOs, gears, ZQ control and registers) is
synthesisable SystemVerilog.

Every figure here is pre-layout and names the run that made it. "Schematic" means an ngspice run
of the transistor cells with estimated wire loads (cwire = 0.15 fF a net) and junctions on every
device. "Model" means the bit-by-bit Python model. No block is drawn, so there is no extracted
figure. "CI on 5f5e08b" means `.ci/run`, which runs `signoff run signoff/kayem.toml`, on a fresh
clone of commit 5f5e08b on 8 cores. Its verdict was SIGNOFF OPEN, and the rows it missed are
listed in `signoff/pending`.

## Main figures

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| supply, temperature | 0.70 V, 25 C | 0.665 V, 100 C | 0.735 V, 0 C | the locked corners |
| PRBS7 read errors / bits compared | 0 / 736 | 0 / 608 | 0 / 608 | lane, schematic, CI on 5f5e08b |
| PRBS7 write errors / bits compared | 0 / 512 | 0 / 512 | 0 / 513 | lane, schematic, CI on 5f5e08b |
| read eye at the data sampler input (mV, UI) | 174.2, 0.785 | 150.8, 0.793 | 183.3, 0.789 | lane, schematic, CI on 5f5e08b |
| write eye at the DRAM pad (mV, UI) | 145.3, 0.844 | 132.6, 0.730 | 161.5, 0.816 | lane, schematic, CI on 5f5e08b |
| sampling margin at the samplers' own clocks (ps) | 28.6 | 27.0 | 18.1 | lane, schematic, CI on 5f5e08b |
| energy, monitor off: read at the slice supply / write of the TX clock chain, serialiser and driver / the two added (pJ/bit) | 0.274 / 0.028 / 0.302 | | | lane, schematic, CI on 5f5e08b |
| pull-up / pull-down after ZQ, 0 C (ohm) | 49.0 / 49.3 | 48.9 / 48.4 | 47.7 / 46.9 | zq bench, schematic, CI on 5f5e08b |
| pull-up / pull-down after ZQ, 100 C (ohm) | 49.3 / 48.9 | 49.2 / 48.7 | 48.5 / 47.6 | zq bench, schematic, CI on 5f5e08b |
| data sampler offset, mean magnitude + 3 sigma, 50 seeds (mV) | 21.5 | 21.3 | 22.5 | mismatch bench, schematic, CI on 5f5e08b (unmet) |
| monitor offset after the trim, worst of 50 seeds (mV) | 5.92 | 5.91 | 5.97 | mismatch bench, schematic, CI on 5f5e08b |
| threshold DAC mean step at the sampler input (mV) | 8.99 | 8.45 | 9.13 | dac bench, schematic, CI on 5f5e08b (Threshold DAC below) |
| interpolator smallest step (ps), INL (steps) | | 0.50, 2.50 | | pi bench, schematic, CI on 5f5e08b |
| trained phase / threshold error, worst pin (steps) | 1.0 / 0.53 | 1.5 / 0.70 | 1.5 / 0.62 | model bench, logic on the model, CI on 5f5e08b |

The error counts are of the bits simulated, with no noise in the transistor runs, so they show
no low error rate. The README's results table gives the rest of the lane's figures and the
rows still missed.

## Control inputs of the transistor slice

| port | width | function |
|---|---|---|
| pu0..pu5, pd0..pd5 | 6 + 6 | pull-up and pull-down leg enables, gated by the logic with drive and terminate |
| vc0..vc4 | 5 | Vref DAC code, 0.450 V + 5 mV x code at vdd_preamp = 0.70 V, ratiometric to vdd_preamp |
| dc0..dc6 | 7 | data interpolator code, 2.44 ps a step, quadrant in dc6 dc5 |
| mc0..mc6 | 7 | monitor interpolator code |
| tc0..tc4 | 5 | monitor threshold code, 8.45 to 9.13 mV a step at the sampler input, zero between codes 15 and 16 |
| cal | 1 | ties the preamp input to Vref for the monitor trim |
| en, men | 1 + 1 | read path enable, monitor enable; en is set before a training and stays set through mission reads and writes, because no logic output drives it, the deserialiser's dividers run free while it is low, and the read path's settling after it rises is not specified |
| rstb | 1 | divider reset |

The pull-up legs are gated by the serialiser's data as well as by pu0..pu5, so the logic sends
ones on every pin whenever `drive` is clear, and an enabled pull-up leg then terminates the pad.

## Modes

| mode | entered by | what runs | what is held |
|---|---|---|---|
| mission write | `drive` set | TX clock chain, tx_gear, serialiser, driver legs at the ZQ codes (pull-up and pull-down), and the read path powered: en is set before a training and stays set through mission reads and writes, because no logic output drives it, the deserialiser's dividers run free while it is low, and the read path's settling after it rises is not specified | read codes in `pin_codes`, ZQ codes |
| mission read | `terminate` set | pull-up legs at the ZQ pull-up code, strobe receiver and divider, data interpolator, preamp, Vref DAC, bias, four data samplers, deserialiser, read FIFO and rx_gear, and the monitor, its DAC and its interpolator unless `low_energy` is set | data phase, Vref and monitor threshold codes from `pin_codes`, ZQ codes |
| training | a write of `start` | ZQ calibration first, then per pin the trim (with cal), bootstrap, two maps with apply, and the final check, with the monitor, its DAC, its interpolator and the eye counters, while the pull-up legs terminate whatever `terminate` says | `pin_codes`, which ignore bus writes, and the codes of a pin that times out |
| ZQ calibration | the first step of every training | zq_control's chopped search on the zq_replica (pull-up and pull-down replica legs, zq_chopper, StrongARM comparator) against RZQ | `zq_codes` until a search passes, and a failed search keeps them and raises `zq_fail` |
| low energy | `low_energy` set | mission read or write with the monitor, its DAC and its interpolator powered down (men low) | every code, and a training turns the monitor on again while it runs |

The lane bench sets the codes that the logic's sequencer finds on the model of the lane's own
pin, then reads and writes PRBS7 on transistors at those codes.

## Registers

The register map has one source, `rtl/registers.toml`. `python3 -m kayem.regmap` writes the RTL
package, the model's map and the table below, which is generated and must not be edited, and
`tests/test_regmap.py` fails when the committed table differs from a fresh generation. Access
`rw` is written and read back, `ro` is driven by the logic, and `pulse` gives a one-cycle strobe
on a write of 1 and reads 0. Registers with one copy a pin sit at consecutive addresses from pin
0. Unused addresses read 0.

<!-- register table: generated by python3 -m kayem.regmap from rtl/registers.toml -->
| address | register | field | bits | width | access | reset | function |
|---|---|---|---|---|---|---|---|
| 0x00 | control | start | 0 | 1 | pulse | 0 | train every pin: ZQ, trim, bootstrap, two maps with apply, final check |
|  | control | low_energy | 1 | 1 | rw | 0 | monitor, its DAC and its interpolator powered down, codes held |
|  | control | align | 2 | 1 | pulse | 0 | find the marker word on every pin |
|  | control | drive | 3 | 1 | rw | 0 | driver legs at the ZQ codes |
|  | control | terminate | 4 | 1 | rw | 0 | pull-up legs at the ZQ code terminate the pad |
|  | control | write_prbs | 5 | 1 | rw | 0 | write PRBS7 on every pin in place of write_word |
| 0x01 | status | busy | 0 | 1 | ro | 0 | training runs |
|  | status | done | 1 | 1 | ro | 0 | training has ended, cleared by start |
|  | status | zq_fail | 2 | 1 | ro | 0 | the last ZQ search failed and the old codes were kept |
|  | status | aligned | 3 | 1 | ro | 0 | every pin found the marker in the same word cycle |
|  | status | align_fail | 4 | 1 | ro | 0 | the marker was not found on every pin |
|  | status | time_out | 15:8 | 8 | ro | 0 | one bit a pin: training failed and the pin's codes were kept |
| 0x02 | zq_codes | pull_up | 5:0 | 6 | rw | 32 | pull-up legs |
|  | zq_codes | pull_down | 13:8 | 6 | rw | 32 | pull-down legs |
| 0x03 | zq_window | pull_up_min | 5:0 | 6 | rw | 22 | lowest pull-up code a search may end on |
|  | zq_window | pull_up_max | 13:8 | 6 | rw | 45 | highest pull-up code |
|  | zq_window | pull_down_min | 21:16 | 6 | rw | 22 | lowest pull-down code |
|  | zq_window | pull_down_max | 29:24 | 6 | rw | 44 | highest pull-down code |
| 0x04 | ones_band | low | 11:0 | 12 | rw | 1000 | fewest data sampler 0 ones over 2048 cycles that a point or a start accepts |
|  | ones_band | high | 27:16 | 12 | rw | 1060 | most data sampler 0 ones |
| 0x05 | vref_per_step | vref_per_step | 3:0 | 4 | rw | 2 | Vref codes for each threshold code, 2 for a preamp gain of 1 |
| 0x06 | marker | marker | 15:0 | 16 | rw | 0x1F35 | word the DRAM sends on every pin for alignment |
| 0x08 | map_select | pin | 2:0 | 3 | rw | 0 | pin shown on the map read port |
| 0x09 | map_index | threshold | 4:0 | 5 | ro | 0 | monitor threshold code |
|  | map_index | column | 12:8 | 5 | ro | 0 | phase column, 16 is the data phase |
|  | map_index | phase | 22:16 | 7 | ro | 0 | monitor phase code |
|  | map_index | start | 28:24 | 5 | ro | 0 | bootstrap start, Vref outer and phase inner |
|  | map_index | step | 31:29 | 3 | ro | 0 | training step (0 idle, 1 trim, 2 bootstrap, 3 first_map, 4 second_map, 5 check, 6 centre) |
| 0x0A | map_ones | monitor | 11:0 | 12 | ro | 0 | monitor ones |
|  | map_ones | data | 27:16 | 12 | ro | 0 | data sampler 0 ones |
| 0x0B | map_errors | disagreements | 11:0 | 12 | ro | 0 | cycles where the monitor and data sampler 0 differ |
|  | map_errors | recurrence | 27:16 | 12 | ro | 0 | sampler 0 bits that break the PRBS7 recurrence |
| 0x10 to 0x17 | pin_codes | data_phase | 6:0 | 7 | rw | 0 | data interpolator code |
|  | pin_codes | vref | 12:8 | 5 | rw | 15 | Vref DAC code |
|  | pin_codes | monitor_threshold | 20:16 | 5 | rw | 16 | monitor threshold code at the trained centre |
| 0x18 to 0x1F | pin_results | trimmed_zero | 5:0 | 6 | ro | 0 | monitor zero in half codes, 2k - 1 |
|  | pin_results | eye_height | 13:8 | 6 | ro | 0 | inside threshold codes in the centre column |
|  | pin_results | eye_width | 21:16 | 6 | ro | 0 | columns of the opening |
<!-- end of register table -->

## Power per block

The lane's read and write decks feed each block that they hold from its own source, at tt over
whole PRBS7 periods with the monitor off (lane bench, schematic, CI on 5f5e08b). The budget is
that of the architecture's Budgets.

| block | read, slice supply (uW) | write, TX clock chain, serialiser and driver (uW) | budget (uW) |
|---|---|---|---|
| termination (pull-up legs' output stage and the pad's clamps) | 2373 | | 2500 |
| driver output stage and the pad's clamps | | 71 | 1000 with the pre-drivers |
| pre-drivers (driver legs' gating) | 0.02 | 89 | |
| preamp, Vref DAC and bias | 338 | | 1600 |
| four data samplers (the monitor and its DAC off) | 40 | | 400 |
| data and monitor interpolators (the monitor's off) | 512 | | 1500 |
| clocks (strobe receiver and divider on reads, TX clock chain on writes) | 154 | 163 | 800 each |
| deserialiser | 89 | | 400 |
| serialiser | | 31 | 800 |
| in all | 3506 | 354 | |
| energy at 12.8 Gb/s (pJ/bit) | 0.274 | 0.028 | |

The write deck does not hold the read path, which stays powered during writes, and with en low
its deserialiser's dividers run free, so the slice draws more on writes than the table shows.
The deserialiser's figure includes the second divider that evens out the load on the four data
phases. Neither direction counts the byte's DQS termination or its clock spine, which are not
built yet, and the two neighbours and the DRAM end have their own sources.

The write figure leaves out the POD signalling current. While the slice drives a zero, current
flows from the DRAM's VDDQ through its 50 ohm termination, the channel's 1.6 ohm at DC and the
slice's pull-down to ground. The pull-down read 49.3 and 48.9 ohm at tt after ZQ at 0 and 100 C
(zq bench, CI on 5f5e08b), so we take 49 ohm and 0.70 V / 100.6 ohm = 6.96 mA. PRBS7 holds 63
zeros in 127 bits, so the DRAM's supply carries 3.45 mA on average, 2.42 mW or 0.189 pJ/bit, of
which 1.18 mW is spent in the slice's pull-down, 1.20 mW in the DRAM's termination and 0.04 mW in
the channel. This is a DC calculation that leaves out the edges. It is the mirror of the read's
termination, where the slice's pull-up legs and the DRAM's 50 ohm driver carry the same current
from the slice's VDDQ, which the lane measured at 2.373 mW.

| energy at tt, monitor off (pJ/bit) | without the POD current | with the write's POD current |
|---|---|---|
| write of the TX clock chain, serialiser and driver | 0.028 | 0.216 |
| that write plus the read at the slice supply | 0.302 | 0.490 |

The specification's energy row (2.0 pJ/bit, stretch 1.2 pJ/bit) is taken at the slice's own
supply, as the architecture's Budgets set it, so it counts the read's termination current and
leaves out the write's signalling current, which the DRAM's supply carries. Counted either way,
write plus read is inside both limits.

The logic for eight pins draws 11.1 mW at the slow library and 18.0 mW at the fast one, from
OpenSTA's report_power on the routed logic with its default activity (`signoff sim
signoff/kayem.toml flow` on commit f967b32, flow figure), about 1.4 to 2.3 mW a pin; on 36ba828
the final report's figure at the slow library is 10.7 mW. The kit's
flow carries no typical library, so no figure at tt is given, and the default activity stands in
for the word clock's real traffic. The specification's energy row covers the slice's analog
circuits and leaves the logic out.

## Area

Nothing analog is drawn. ASAP7 has no analog layout, no resistor and no capacitor device, so the
areas below are estimates from the decks, neither schematic, model nor flow figures.
`python3 -m kayem.area` reads each leaf cell in `circuits/` and prints the table, and
`tests/test_area.py` fails when the table here differs from its output on the decks of the same
commit. The pitches are those of the kit's ASAP7 PDK Design Rule Manual
(release 1p7): 27 nm fins (section 3.3, FIN.S.1), 54 nm gates (section 3.4, GATE.S.1) and 36 nm
tracks on M1 to M3 (section 3.12, 18 nm lines 18 nm apart). The estimate takes:

- every device as fingers of at most 4 fins side by side, one gate pitch a finger plus one for
  the diffusion break, in a row 6 fin pitches high (4 fins and 2 pitches of active spacing and
  well enclosure), so a 1-fin device takes as much as a 4-fin one.
- every local net (one for each wire load that the decks put on a net) as one 36 nm track 1 um
  long, about the length that holds the 0.15 fF each deck gives it.
- every resistor as a strip 0.1 um wide at a 0.2 um pitch of an assumed 500 ohm per square, plus
  0.02 um2 for its two heads.
- every capacitor as metal fingers on M1 to M5 at an assumed 4 fF/um2.
- nothing for the pad's 200 fF, which is the bond pad itself, whose size the bump pitch sets.
  The pad row holds its clamps alone.

Each cell is read at the tt corner factors and its default parameters (driver_leg at one unit).

<!-- analog area table: generated by python3 -m kayem.area from circuits/*.sp -->
| cell | devices | fins | local nets | resistors (kohm) | capacitors (fF) | devices (um2) | resistors (um2) | capacitors (um2) | wiring (um2) | total (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 11 | 45 | 6 | 11.80 | 0 | 0.25 | 0.49 | 0.00 | 0.22 | 0.96 |
| clock_receiver | 20 | 240 | 9 | 0.00 | 0 | 0.77 | 0.00 | 0.00 | 0.32 | 1.09 |
| divider | 28 | 326 | 13 | 0.00 | 0 | 1.00 | 0.00 | 0.00 | 0.47 | 1.47 |
| driver_leg | 16 | 38 | 10 | 2.01 | 0 | 0.32 | 0.12 | 0.00 | 0.36 | 0.80 |
| flip_flop | 20 | 34 | 10 | 0.00 | 0 | 0.35 | 0.00 | 0.00 | 0.36 | 0.71 |
| interpolator_mixer | 48 | 232 | 14 | 0.00 | 40 | 1.07 | 0.00 | 10.00 | 0.50 | 11.57 |
| monitor_strongarm | 22 | 256 | 10 | 0.00 | 0 | 0.79 | 0.00 | 0.00 | 0.36 | 1.15 |
| pad | 2 | 96 | 1 | 0.00 | 0 | 0.23 | 0.00 | 0.00 | 0.04 | 0.26 |
| preamp | 15 | 191 | 9 | 14.26 | 200 | 0.61 | 0.67 | 50.00 | 0.32 | 51.61 |
| quadrant_mux | 36 | 100 | 12 | 0.00 | 0 | 0.70 | 0.00 | 0.00 | 0.43 | 1.13 |
| serialiser_mux | 18 | 44 | 10 | 0.00 | 0 | 0.31 | 0.00 | 0.00 | 0.36 | 0.67 |
| strongarm | 19 | 128 | 9 | 0.00 | 0 | 0.48 | 0.00 | 0.00 | 0.32 | 0.81 |
| threshold_dac | 135 | 3032 | 100 | 15.87 | 40 | 7.81 | 1.29 | 10.00 | 3.60 | 22.71 |
| vref_dac | 73 | 418 | 69 | 27.87 | 200 | 1.62 | 1.77 | 50.00 | 2.48 | 55.88 |
| zq_chopper | 16 | 100 | 6 | 10.00 | 120 | 0.38 | 0.44 | 30.00 | 0.22 | 31.04 |
<!-- end of analog area table -->

The capacitors dominate wherever a cell has one: the preamp's tail gate, the Vref DAC's
decoupling, the ZQ divider and the mixer's shared node. A thin-oxide MOS capacitor on the dc
nodes among them would take several times less area, which is not estimated here. The driver
holds legs of 1 to 32 units, 63 units in all, and its output devices, resistors and most of its
pre-driver grow with the units, so it takes up to 63 times the unit leg's row.

The logic for eight pins is placed and routed by the stock flow (`signoff sim
signoff/kayem.toml flow` on commit 36ba828, flow figure). Its 3,820 flip-flops and 25,706
mapped cells take 3,996 um2 of cells at 44% utilisation of its core, about 500 um2 of cells a pin,
and it meets setup and hold at both libraries with no route violation (README, Results).

## Threshold DAC

The monitor's threshold is set as a current imbalance on the integrating nodes of its StrongARM
(monitor_strongarm). Beside the data sampler's 24-fin input pair, which discharges thp from inp
and thn from inn, it has a second 24-fin pair with its own clocked tail, crossed onto the same
nodes: refp discharges thn and refn discharges thp. While the nodes integrate, thp falls with the
current of inp plus that of refn, and thn with inn plus refp, and the latch takes the side that
falls first. The decision therefore turns where the input pair's current difference, gm (inp -
inn), equals the threshold pair's, gm (refp - refn). With both pairs alike and at the same
common mode the two transconductances cancel, and the threshold at the sampler input is close to
refp - refn, whatever the clock or the decisions before it.

refp and refn come from the threshold DAC, a resistor string from vdd (threshold_dac). The
string carries 44 uA at tt through 2565 ohm at the top, 31 steps of 100 ohm and 10.2 kohm at the
bottom, so its taps lie 4.38 mV apart from 0.452 to 0.588 V, around the preamp output's common
mode. Two trees of 24-fin pmos switches take tap k for outp and tap 31 - k for outn (the same
tree with every code bit inverted), each output with 20 fF. The difference is (2k - 31) string
steps, 8.75 mV a code, zero between codes 15 and 16, and the pair passes it to the sampler input
at about 9 mV a code. Every resistor of the string spreads alike, so the step is a fixed
fraction of the supply whatever the resistors' corner, and no bias current enters it. Only the
enable switch at the foot (about 130 ohm) does not scale with the resistors.

The specification asks for a current-mode threshold DAC of 10 mV steps. The current mode here is
in the threshold pair, which turns the string's two levels into the current difference on the
integrating nodes. The first cut steered units of the bias cell's current between two load
resistors instead, so its step was a bias current times a resistor, which rose 15% from tt to ss,
and at the sampler input it read 9.2, 11.6 and 9.6 mV at tt, ss and ff with the input still
(dac bench of that time, failure note Threshold DAC step over the corners). The string's step follows the supply, 5% either way, and the two
pairs' ratio:

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| threshold at code 0 / code 31, data moving (mV) | -136.4 / 142.4 | -127.1 / 134.8 | -136.3 / 146.8 | dac bench, schematic, CI on 5f5e08b |
| mean step, (code 31 - code 0) / 31 (mV) | 8.99 | 8.45 | 9.13 | the row above, and at ss the bench's dac_lsb |
| against tt | | -6.0% | +1.6% | the row above |
| smallest step over 32 codes, data moving (mV) | | 4.29 | | dac bench, schematic, CI on 5f5e08b |

dac_lsb (7.5 to 12.5 mV) and dac_monotonic are met at ss, where the specification sets them. The
ends are short of the 145 mV that the eye, 30 mV of Vref offset and the trim need (dac_top and
dac_bottom, in `signoff/pending`), and the thresholds at codes 8 to 24 move with the data
interpolator's phase by up to 9.30 mV at ss (dac_offset_spread, pending, failure note Monitor
thresholds in the running receiver).

## ZQ reference range

The zq bench runs zq_control's chopped search on Icarus against the transistor replica's
decisions with RZQ of 50 ohm, measures the driver at the codes found, and searches again with 25
and 100 ohm and at references in 5 ohm steps from 20 to 120 ohm until it has found the edges of
the range that trains without zq_fail. A search that ends outside zq_window raises zq_fail and
keeps the old codes. By default zq_window holds pull-up codes 22 to 45 and pull-down codes 22 to
44: the codes nearest 50 ohm at ff and ss (26/26 and 41/40 in the driver bench), widened by 4.

The legs' conductance is linear in code, and a search ends on the first code past its crossing,
so against RZQ it ends near ceil(c x 50 / RZQ), where c is the code found at 50 ohm. The window
then passes RZQ from the larger of 50 c_pu / 45 and 50 c_pd / 44 up to, but not including,
50 c / 21 for the smaller code. The calculated range below is that, from the 50 ohm codes of CI on
5f5e08b, and the bench's own searches (CI on 5f5e08b, the same ranges as CI on commits 80aba4f
and b4b4a34 gave) fall inside it at every corner, with the references a step beyond them
outside it.

| corner | temperature | codes at 50 ohm, pull-up / pull-down | RZQ without zq_fail, calculated (ohm) | RZQ without zq_fail, zq bench in 5 ohm steps (ohm) |
|---|---|---|---|---|
| tt | 0 C | 32 / 32 | 36.4 to 76.2 | 40 to 75 |
| tt | 100 C | 34 / 34 | 38.6 to 81.0 | 40 to 80 |
| ss | 0 C | 39 / 39 | 44.3 to 92.9 | 45 to 90 |
| ss | 100 C | 42 / 41 | 46.7 to 97.6 | 50 to 95 |
| ff | 0 C | 27 / 28 | 31.8 to 64.3 | 35 to 60 |
| ff | 100 C | 28 / 29 | 33.0 to 66.7 | 35 to 65 |

Against 25 and 100 ohm the search raised zq_fail and kept the old codes at every corner and both
temperatures, so zq_fail_25_ohm and zq_fail_100_ohm were met (zq bench, schematic and logic, CI on
5f5e08b). `signoff sim signoff/kayem.toml zq --corner C` with KAYEM_CORES=2 on commit 8f2a627,
whose circuits and benches are those of 5f5e08b, gave the same codes, impedances, ranges and
flags at tt, ss and ff, and showed the references a step beyond each edge raising zq_fail: 35 and
80 ohm at tt and 0 C, 35 and 85 ohm at tt and 100 C, 40 and 95 ohm at ss and 0 C, 45 and 100 ohm
at ss and 100 C, 30 and 65 ohm at ff and 0 C, 30 and 70 ohm at ff and 100 C.

The range is narrowest below 50 ohm at ss and 100 C, where a 45 ohm reference already raises
zq_fail, because the window's top pull-up code is only 3 codes above the 42 found there. A
reference 10% high or low trains without zq_fail at tt, and a 100 ohm reference, which would
otherwise train the driver to 100 ohm, is caught at every corner.

## Block figures

The monitor threshold rows, the noise and jitter rows, the preamp bandwidth and the ss column
of the interpolator rows are from CI on 5f5e08b, where the dac bench reads both tables with the
data samplers on the data interpolator and the monitor on its own, and places its data from the
monitor clock it measures first. The preamp's gain, common mode and the Vref DAC step are from
`signoff sim signoff/kayem.toml frontend` at each corner on commit b75b4ed, whose cal switches
match the pad switches. The clock, driver, pad and sampler rows, and the tt and ff columns of the
interpolator rows, are from the CI run recorded in commit 5cd1bc9. Those were run before the
junctions and were not refreshed, since CI runs only the benches that rows use.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| clock receiver duty cycle (%) | 49.98 | 50.62 | 49.51 | clocks bench, schematic |
| strobe divider quadrature error (ps) | 1.60 | 2.35 | 1.24 | clocks bench, schematic |
| driver impedance at code 32, pull-up / pull-down (ohm) | 49.9 / 50.0 | 64.6 / 62.5 | 40.2 / 41.1 | driver bench, schematic |
| code nearest 50 ohm, pull-up / pull-down | 32 / 32 | 41 / 40 | 26 / 26 | driver bench, schematic |
| pad capacitance (fF) | 200 | 220 | 180 | driver bench, schematic |
| preamp gain (V/V) | 1.013 | 0.955 | 1.048 | frontend bench, schematic |
| preamp output common mode (mV) | 516 | 471 | 549 | frontend bench, schematic |
| preamp bandwidth to 0.707 V/V under five samplers (GHz) | 20.5 | 16.6 | 22.7 | frontend bench, schematic |
| Vref DAC step (mV) | 5.00 | 4.75 | 5.25 | frontend bench, schematic |
| sampler aperture (ps) | 3.30 | 3.52 | 3.19 | sampler bench, schematic, after its window fix (`make crossed`, locked corners) |
| sampler clock to q (ps) | 21.7 | 29.1 | 17.1 | sampler bench, schematic |
| noise at the sampler input, preamp and sampler decision in quadrature (mV rms) | 1.61 | 2.06 | 1.46 | model bench's block runs, schematic |
| strobe path jitter, receiver, divider, quadrant mux and mixer in quadrature (ps rms) | 0.59 | 0.81 | 0.43 | model bench's block runs, schematic |
| monitor threshold at code 16, still / moving (mV) | 5.7 / 6.2 | 4.8 / 5.8 | 5.7 / 5.7 | dac bench, schematic |
| worst still minus moving threshold, codes 8 to 24 (mV) | 3.91 | 2.53 | 2.85 | dac bench, schematic (unmet) |
| threshold spread over data phases -16, 0 and +16 codes, codes 8, 16 and 24 (mV) | 2.13 | 9.30 | 4.90 | dac bench, schematic (unmet) |
| interpolator smallest step (ps) | 0.90 | 0.50 | 0.67 | pi bench, schematic (ss from CI on 5f5e08b) |
| interpolator INL (steps) | 3.17 | 2.50 | 4.20 | pi bench, schematic (ss from CI on 5f5e08b) |
| channel loss at 6.4 GHz (dB) | 5.24 | | | channel bench, ladder |
| channel far-end crosstalk, weaker neighbour (dB) | -26.1 | | | channel bench, ladder |

The interpolator's INL at ff (4.20 steps, before the junctions) is over the 4-step figure that
the specification sets at the slow corner, where it is 2.50.
