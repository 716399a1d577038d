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

Not fixed: dac_still_running stays in signoff/pending with its figures, and the lane's rows at
codes 31 and 0 show how far the range reaches in place. The cause of the remaining difference is
not isolated. It grows with the distance between the two pairs' gate voltages, which points at
the common mode at the sample or at the input still moving there after the data bit; the next
step is to read both in the dac bench's moving decks, code by code. The trim sees the still
table and the map the moving one, so near code 16, where the trim works, the two agreed within
0.6 mV at every corner.
