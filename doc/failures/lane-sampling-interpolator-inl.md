# Lane sampling instant off the eye centre by the interpolator's nonlinearity

The lane now prints each data sampler's offset from the centre of the transistor eye and splits it into a common part (the mean of the four) and a spread. Measured again from the saved waveforms of the last CI runs, the common part was +15.9 ps at ff, +8.1 ps at ss and -7.9 ps at tt (late positive), against a row of 4.9 ps (2 phase steps).

Three causes add up in the common part. The clock path deck put p0 3.4 to 5.9 ps early (see the note on the clock path load), and the model's preamp was 1.0 to 1.5 ps late against the transistor preamp (see the note on the preamp delay). The largest is the data interpolator's integral nonlinearity. The sequencer takes the middle of the opening in codes, and the model's exhaustive centre does the same, but a code's phase is not proportional to the code. Within a quadrant the steps run from 1.0 to 5.3 ps at ff, 1.3 to 3.8 ps at tt and 1.2 to 3.7 ps at ss. At ff the opening runs from code 6 to code 30 (84.3 to 148.3 ps on the phase table), whose middle in time falls at code 13.5, while its middle in codes, code 18, is 14.3 ps later. At tt the middle in codes is 10.8 ps early and at ss 1.4 ps late. Where the error lands depends on where the eye falls in the quadrant, and over the quadrant it reaches 12 ps at tt and 15 ps at ff. The pi_inl row allows 4 steps at ss, which is room for about 17 ps of this error, so the rows of the interpolator do not bound it.

The error was not removed. We ran quarter 0 of benches/pi.sp (codes 0 to 32) at ff with the mixer's shared-node capacitor raised from 40 fF.

| Cmix | smallest and largest step | distance from the line through codes 0 and 32 | delay at code 0 |
|---|---|---|---|
| 40 fF | 1.03 to 5.28 ps | -3.8 to +13.7 ps | 73.8 ps |
| 80 fF | 1.21 to 4.08 ps | -1.5 to +11.4 ps | 86.4 ps |
| 120 fF | 1.31 to 3.62 ps | -0.4 to +9.8 ps | 97.2 ps |

Three times the capacitance takes 40% off the bow, while the common part needs it cut about five times at ff. The mixer legs are inverters that switch with the a and b edges, and at ff those edges are done well inside the 78 ps between the two phases, so the shared node follows a alone at low codes and b alone at high codes. Slowing a and b at their source failed before (the note on the weak quadrant_mux drive), and a larger capacitor slows ss most, where the node already moves for most of the half period.

With the clock path, the preamp delay and the deserialiser's load fixed, the ss lane (`signoff sim signoff/kayem.toml lane --corner ss`, schematic) trained data code 22 and gave a common part of +6.56 ps and a spread of 2.82 ps. On the model the opening now runs from code 8 to code 35, whose middle in codes is 4.2 ps later than its middle in time, and the trained code 22 is 5.2 ps later. Sampler 0 sat 5.3 ps late, which that error accounts for within 0.5 ps. The tt lane ran out of its 90 minutes with its centre deck queued, since three corners shared two cores. That deck was then run alone and all four read decks measured by the lane's own code. It trained code 2 and gave a common part of -11.0 ps and a spread of 2.20 ps, where the model puts the middle of the opening in codes 11.1 ps early. The ff lane was stopped in its characterisation for lack of time and was not measured again.

What is left to do is a mixer whose legs slew at a rate held by the bias block rather than by the corner (current-starved legs on nbias and pbias), sized so that the shared node crosses its threshold after both edges at every corner, or a centre rule that works in time rather than in codes. Both change the interpolator's rows, the dac bench and the model's centre, and were not attempted here.
