# Monitor's top threshold in the lane

## What failed

In the lane at tt the monitor at threshold code 31 disagreed with data sampler 0 on only 1 of 26
cycles, where the dac bench puts code 31 at +157 mV and the ones at the sampling instant lie
between about +90 and +160 mV.

## Cause

A short read deck held at code 31 showed the DAC's imbalance in place (thp - thn about 152 mV
before each clock edge) and the monitor deciding one at inputs of +123 and +159 mV. In the lane
the monitor's threshold at the top code is therefore near +110 to +120 mV, well below the dac
bench's figure. The dac bench drives the sampler from 1 kohm sources with nothing else on them,
while in the receiver the monitor shares the preamp's outputs with the four data samplers and
their kickback, so the table measured on the bench does not hold at the top of the range.

## Status

Not fixed. The lane prints monitor_top_disagreements, and the item stands in signoff/pending. The
fix is either a dac bench that loads the sampler as the receiver does, so that the model's table
is the one that holds in place, or less kickback into the preamp's outputs.
