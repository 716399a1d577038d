# Data sampler offset under mismatch

## What failed

The mismatch bench (`signoff sim signoff/kayem.toml mismatch --corner tt`, schematic, 50 seeds,
delvtrand on every device with 15 mV over the square root of its fins) gave
sampler_offset_3sigma_mv = 24.04 against the specification's 20 mV. The thresholds of the
200 data samplers, from the pad less Vref to each decision, spread with a sigma of 7.79 mV
about a mean of 0.68 mV, against the 5.6 mV the architecture's Budgets section plans. The
furthest lay at -33.1 mV (seed 126, sampler 2) and -26.0 mV (seed 121, sampler 1). The preamp's
offset alone, with cal high, spread with a sigma of 4.28 mV, against the 3.4 mV planned. At ss
(`--corner ss`) the figure was 23.00 mV, with a sigma of 7.47 mV, and at ff 24.03 mV, with a
sigma of 7.78 mV.

## Cause

The budget counted only the sampler's input pair. The StrongARM's latch pair and its loads
(8-fin nmos, 4-fin pmos) reach the input almost one for one, because the latch fires about
9 ps after the clock edge at tt and the input pair integrates for very little of that. In runs
of this deck at tt with a ramp of 16 mV a cycle, sampler 1 of seed 121 lay at -25.1 mV with
every device mismatched and at -6.0 mV with the delvtrand of the samplers' latch and load
devices set to zero (the draws of every other device kept). Its latch nmos differed by 15.8 mV
in threshold, its input pair by 0.7 mV. Doubling the latch and load devices (16 and 8 fins,
each with its own smaller sigma) left that sampler at -25.1 mV, so a larger latch alone does
not bring the offset down.

## Fix

Not made yet. The latch's share falls only as the integration gain rises, through a lower
overdrive of the input pair (more fins than R9's 24, or less tail current) or more charge to
move before the latch starts. Each of these moves the sampler's aperture, its clock-to-q and
the preamp's load, so the change must be run through the sampler, frontend, dac and lane
benches as well as this one. The monitor has the same input pair and latch, but the trim
removes its offset, and monitor_offset_trimmed was met at tt and ss (9.03 and 9.01 mV).
