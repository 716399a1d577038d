# Monitor thresholds in the running receiver

## What failed

In the first transistor lane at tt the monitor at threshold code 31 disagreed with data sampler 0
on only 1 of 26 cycles, and in the lane runs with the 3.5 ns start (tt, ss and ff) on none. The
dac bench of that time put code 31 at +157 mV at tt, with the input still and the first decision
after a long precharge, while in place the monitor decided one at +123 mV with data moving and
kept deciding zero up to +250 mV with a still input on a running clock.

## Attempts

1. The first monitor was the data StrongARM with the DAC's currents drawn from its integrating
   nodes, so the threshold was a drop across the precharge devices, set by how far each
   precharge had settled. That depends on the decisions and input edges before each sample.
2. A monitor StrongARM of its own, `monitor_strongarm`: the data sampler's input pair and a
   second 24-fin pair on the same integrating nodes, driven by the DAC's two levels, so the
   threshold is the ratio of two equal transconductances. Its precharge devices on the
   integrating nodes are 16 fins, since with 8 the next decision leaned against the last one.
   The first dac bench in the running receiver (`signoff sim signoff/kayem.toml dac --corner
   tt`, schematic, current-steering DAC) found the threshold with data moving up to 4.9 mV from
   the still one at codes 8 to 24, and the moving thresholds scattered by 1 to 2 mV from code to
   code. The preamp's output common mode still carried the bit before by 4 mV
   (`frontend-preamp-common-mode-tail.md`), and the monitor's threshold, a ratio of two
   transconductances at two common modes, moves with it in proportion to the threshold.
3. 200 fF on the preamp's tail gate, and a resistor-string DAC whose step is a fraction of the
   supply (`dac-threshold-step-corners.md`). The ends now reach past 145 mV at tt with moving
   data (+167.7 and -157.3 mV) and the step at ss is about 10 mV, but with moving data the
   thresholds are still farther from zero than the still ones at tt, by 0.1 mV at code 16
   rising to 6.3 mV at code 24, and nearer to zero at ss and ff (7.5 mV and 8.7 mV at code 8).
   The difference grows with the threshold and changes sign with the corner.

## Status

In the lane with this monitor (`signoff sim signoff/kayem.toml lane --corner C`, schematic, tt,
ss and ff) the read deck's ends part held the monitor at code 31 and then code 0. At code 31 it
decided zero on all 18 of its samples and at code 0 one on all 16, at every corner, so its range
in place covers the data. The lane's rows monitor_top_code and monitor_bottom_code still read
38.9% and 37.5% at tt: with a monitor that never decides one, the disagreement is data sampler
0's share of ones in the window, 7 of 18, and 16 samples hold only 6 zeros. Those rows want
longer windows, and they stand in signoff/pending with that reason.

dac_still_running, dac_top and dac_bottom stand in signoff/pending with their figures. The
cause of the remaining difference between moving and still thresholds is not isolated. It grows
with the distance between the two pairs' gate voltages, which points at the common mode at the
sample or at the input still moving there after the data bit; the next step is to read both in
the dac bench's moving decks, code by code. Near code 16, where the trim works, the two tables
agreed within 0.6 mV at tt and 1.6 mV at ff at codes 15 and 16 in the runs of attempt 3.
