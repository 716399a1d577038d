# Kayem DQ slice datasheet

Kayem is one controller-side DQ pin of a DDR-style DRAM interface at 12.8 Gb/s, with a forwarded
6.4 GHz strobe, in ASAP7 at 0.7 V. Every figure here is pre-layout and names the run that made it.
"Schematic" means an ngspice run of the transistor cells with estimated wire loads
(cwire = 0.15 fF a net); "model" means the bit-by-bit Python model. No block is drawn, so there is
no extracted figure and no area.

## Modes

| mode | what runs | state of the pin |
|---|---|---|
| write | TX clock chain, serialiser, driver | pull-up and pull-down legs at the ZQ codes drive the pad |
| read | strobe receiver, data interpolator, preamp, four data samplers, deserialiser | pull-up legs at the ZQ code terminate the pad to VDDQ (the serialiser is held at ones) |
| training | read path plus monitor sampler, threshold DAC and monitor interpolator | as read; the sequencer scans the 32 x 32 map |
| low energy | read path with the monitor, its DAC and its interpolator powered down (men low), codes held | as read |
| ZQ calibration | zq_replica against the 50 ohm reference on rzq | pad idle |

The logic (`rtl/`, `doc/logic.md`) sequences these modes for eight pins: ZQ calibration, then
training (trim, bootstrap, two maps and the final check), then mission mode with low energy as a
register bit. The lane bench sets the codes that this logic's sequencer finds on the model of the
lane's own pin.

## Control inputs of the transistor slice

| port | width | function |
|---|---|---|
| pu0..pu5, pd0..pd5 | 6 + 6 | pull-up and pull-down leg enables, gated by the logic with oe and odt |
| vc0..vc4 | 5 | Vref DAC code, 0.450 V + 5 mV x code at VDDQ = 0.70 V, ratiometric to VDDQ |
| dc0..dc6 | 7 | data interpolator code, 2.44 ps a step, quadrant in dc6 dc5 |
| mc0..mc6 | 7 | monitor interpolator code |
| tc0..tc4 | 5 | monitor threshold code, about 10 mV a step at the sampler input, zero between codes 15 and 16 |
| cal | 1 | ties the preamp input to Vref for the monitor trim |
| en, men | 1 + 1 | read path enable, monitor enable |
| rstb | 1 | divider reset |

The register map of the logic (control, status, ZQ codes and window, ones_band, vref_per_step,
and per pin the data phase, Vref, trimmed zero, eye height and width and a map read port) is in
`doc/logic.md`, generated with the RTL's constants from `rtl/registers.toml`.

## Power per block

The lane's read and write decks feed every block from its own source. At tt, over whole PRBS7
periods with the monitor off (CI on a fresh clone of commit 5f5e08b, lane bench, schematic with
junctions on every device):

| block | read (uW) | write (uW) |
|---|---|---|
| termination (pull-up legs' output stage) | 2373 | |
| driver output stage | | 71 |
| pre-drivers (driver legs' gating) | 0.02 | 89 |
| preamp, Vref DAC and bias | 338 | |
| four data samplers (monitor and its DAC off) | 40 | |
| data and monitor interpolators (monitor's off) | 512 | |
| clocks (strobe receiver and divider on reads, TX clock chain on writes) | 154 | 163 |
| deserialiser | 89 | |
| serialiser | | 31 |

The write figures exclude the DRAM-end termination, which has its own source, as do the two
neighbours. The deserialiser's figure includes the second divider that evens out the load on the
four data phases.

The block benches measured these before the split, each on its own supply, and are kept for
reference. Typical corner, each block's own supply over whole periods, from its block bench
(`signoff sim signoff/kayem.toml BENCH --corner tt`, schematic).

| block | bench | power (uW) | note |
|---|---|---|---|
| strobe receiver and divider | clocks | 112 | shared by a byte, counted whole |
| TX clock receiver and three dividers | clocks | 135 | includes the 800 MHz word clock |
| serialiser | serialiser | 24 | clock pins charged by the clock chain |
| driver pre-drivers | driver | 318 | 0101 at 12.8 Gb/s, termination current excluded |
| preamp | frontend | 307 | |
| Vref DAC | frontend | 18 | |
| bias | frontend | 14 | |
| data interpolator | pi | 553 | the monitor interpolator is off in mission mode |
| four data samplers | sampler | 29 | 2.29 fJ a decision at 3.2 GHz |
| deserialiser | deserialiser | 50 | |

The termination draws about 7 mA from VDDQ while the DRAM drives a zero.

## ZQ

The zq bench runs the logic's chopped search on the transistor replica against a 50 ohm reference
and measures the driver at the codes found. Its figures are in the README. A search against a
reference outside the range below raises zq_fail and keeps the old codes; the range is taken in
5 ohm steps between 20 and 120 ohm (zq bench, schematic, CI on a fresh clone of commit
5f5e08b, the same ranges as CI on commits 80aba4f and b4b4a34 gave).

| corner | 0 C (ohm) | 100 C (ohm) |
|---|---|---|
| tt | 40 to 75 | 40 to 80 |
| ss | 45 to 90 | 50 to 95 |
| ff | 35 to 60 | 35 to 65 |

At ss and 100 C a 45 ohm reference already raises zq_fail. The lane bench measures
the whole slice's supply in each direction, and its figures are in the README.

## Figures and their sources

The lane's figures (PRBS7 errors and bits, eyes, sampling margin, energy, the monitor's counts and
the model's agreement, at tt, ss and ff) are in the results table of the README, each with its
run. Measured there on the lane's own supply at tt (CI on commit 5f5e08b), read takes
0.274 pJ/bit and write 0.028 pJ/bit, 0.302 pJ/bit in all against the 2.0 pJ/bit limit
and the 1.2 pJ/bit stretch. The read energy deck runs at tt only, where the energy rows are set.

## Block figures

The monitor threshold rows, the noise and jitter rows, the preamp bandwidth and the ss column
of the interpolator rows are from CI's `signoff run signoff/kayem.toml` on a fresh clone of
commit 5f5e08b, with junctions on every device, where the dac bench reads both tables with the data
samplers on the data interpolator and the monitor on its own, and places its data from the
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
| monitor threshold step, data moving, mean over 32 codes (mV) | | 8.45 | | dac bench, schematic |
| monitor threshold smallest step, data moving (mV) | | 4.29 | | dac bench, schematic |
| monitor threshold at code 0 / code 31, data moving (mV) | -136.4 / 142.4 | -127.1 / 134.8 | -136.3 / 146.8 | dac bench, schematic (unmet but code 31 at ff) |
| monitor threshold at code 16, still / moving (mV) | 5.7 / 6.2 | 4.8 / 5.8 | 5.7 / 5.7 | dac bench, schematic |
| worst still minus moving threshold, codes 8 to 24 (mV) | 3.91 | 2.53 | 2.85 | dac bench, schematic (unmet) |
| threshold spread over data phases -16, 0 and +16 codes, codes 8, 16 and 24 (mV) | 2.13 | 9.30 | 4.90 | dac bench, schematic (unmet) |
| interpolator smallest step (ps) | 0.90 | 0.50 | 0.67 | pi bench, schematic (ss from CI on 5f5e08b) |
| interpolator INL (steps) | 3.17 | 2.50 | 4.20 | pi bench, schematic (ss from CI on 5f5e08b) |
| channel loss at 6.4 GHz (dB) | 5.24 | | | channel bench, ladder |
| channel far-end crosstalk, weaker neighbour (dB) | -26.1 | | | channel bench, ladder |

The interpolator's INL at ff (4.20 steps, before the junctions) is over the 4-step figure that
the specification sets at the slow corner, where it is 2.50.
