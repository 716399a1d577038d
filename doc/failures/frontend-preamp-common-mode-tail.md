# Preamp common mode carried the bit before

## What failed

In the first running-receiver deck of the dac bench (tt, threshold code 16, the pad held at one
level over the monitor's sample and a PRBS7 bit of +-150 mV half a cycle away), the preamp
outputs' common mode 5 ps before the monitor's clock edge read 520.1 mV after a low data bit and
515.9 mV after a high one, while the differential level there was the same within 0.2 mV. The
monitor's decision followed the bit before rather than the level. Over a cycle the common mode
swung from about 499 to 543 mV with the single-ended input and had not settled when the next
sample came.

## Cause

The input swings the preamp's source nodes, which kicked the tail devices' shared gate through
their gate-drain capacitance. The gate sits behind a 2-fin pass device from nbias and recovered
over hundreds of picoseconds, so the tail currents, and with them the output common mode, kept
the previous bit. The data samplers take a difference and hardly notice; the monitor's threshold
is a ratio of two pairs' transconductances, one at the preamp's common mode and one at the
threshold DAC's, so at a threshold of 80 mV a 4 mV shift of common mode moved it by about 2 mV,
different with moving data than with still input.

## Fix

200 fF on the tail gate (circuits/preamp.sp). In a copy of the same deck with the capacitor the
excursion over the data bit fell to about 7 mV, the common mode 5 ps before the next sample read
516.4 mV after either bit, and the differential level held within 0.02 mV.

The first lane runs with the capacitor (`signoff sim signoff/kayem.toml lane --corner C`) read
190 errors in 528 bits at tt with the eye closed. The lane and deserialiser decks start from uic,
and nbias, a 10 uA node, takes about 7 ns to charge 200 fF, so the preamp had no tail current
through the first words. Those decks now give the tail gate nbias's value from the frontend bench
as an initial condition, as they already did for the Vref DAC's decoupling node. In the product
the receiver is enabled long before it is used, so the start-up time does not meet a read.
