# Monitor's top threshold in the lane

## What failed

In the first transistor lane at tt the monitor at threshold code 31 disagreed with data sampler 0
on only 1 of 26 cycles, and in the lane runs with the 3.5 ns start (tt, ss and ff, `signoff sim
signoff/kayem.toml lane --corner C`) on none. The dac bench puts code 31 at +157 mV at tt, and the
inner eye's ones at the sampling instant lie above about +85 mV.

## Cause

A short read deck held at code 31 showed the DAC's imbalance in place (thp - thn about 152 mV
before each clock edge) and the monitor deciding one at inputs of +123 and +159 mV, so in the
running lane the monitor's threshold at the top code is below the inner eye. The dac bench finds
each threshold from the first decision after a long, settled precharge, with the input held
still. A receiver deck clocked at 3.2 GHz with a slow input ramp (no data edges) kept the monitor
at zero up to +250 mV at code 31. The threshold therefore depends on the decisions and input
edges just before each sample, which neither deck of the dac bench exercises, and the cause has
not been isolated further.

## Status

Not fixed. The lane prints monitor_top_disagreements, and the item stands in signoff/pending. The
next step is a dac bench that measures each threshold with the clock running and data moving,
so that its table is the one that holds in place, and then the DAC sized to that table. The
monitor at the trained centre is not affected: its count equalled data sampler 0's at every
corner.
