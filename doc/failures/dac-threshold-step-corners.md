# Threshold DAC step over the corners

## What failed

The monitor's threshold pair was first driven by a current-steering DAC: units mirrored from the
bias cell's nbias, steered between two load dividers of 823 ohm. In the running receiver
(`signoff sim signoff/kayem.toml dac --corner C`, schematic, with the input still) the step came
out 9.2 mV at tt, 9.6 mV at ff and 11.6 mV at ss, where the search for code 31 found no level at
all: past about 180 mV the preamp cannot drive the sampler input, so the top of the table was
out of reach while the tt range ended near 140 mV, short of the 145 mV that half the inner eye,
30 mV of Vref offset and 40 mV of trim need.

## Cause

The step between the two outputs was the unit current times a resistor. The bias cell's current
goes as one over mobility and resistance squared, so that product rose 15% from tt to ss
(8.6 to 9.9 mV in an operating-point run of the DAC alone). The two pairs' own ratio, 1.12 at tt
and about 1.2 at ss, added to it. No scaling of the resistors fits both the slow corner's
reach and the typical corner's range with that spread.

## Fix

The DAC is now a resistor string from vdd, 4.38 mV a step at tt, centred on the preamp output's
common mode, with two binary trees of pmos switches: outp takes tap k and outn tap 31 - k. Its
step is a fixed fraction of the supply, linear to within the operating point's printing in the
same run (8.18 mV a code at ss, 8.64 at tt, 9.09 at ff). The first trees, of 8-fin switches with
40 fF of filter, settled too slowly: a step from code 0 to 16 was still 45% short after one
3.2 GHz cycle at ss, and the search in the dac bench lands on the wrong side of its first
levels when the code has not settled. With 24-fin switches, 4-fin code inverters and 20 fF, the
same step came within 3.5 mV after one cycle and 0.1 mV after two.
