# Operating point of the whole read path

## What failed

The deserialiser bench stopped at data code 2 with "Transient op failed, timestep too small,
trouble with node rstb", and a read deck with the monitor's threshold code at 31 from time zero
ended with every node at NaN. Codes 0, 1 and 3 and the first lane deck had converged, each after
gmin stepping failed and source stepping completed.

## Cause

The read path holds dividers, latches and flip-flops whose DC solution depends on the codes and
the clock levels at time zero, and at some codes Newton's method finds none. Larger gmin, a shunt
resistance on every node, more iterations, a longer transient operating point and the other
linear solver all failed on the same deck.

## Fix

Every transistor deck of the lane and the deserialiser bench now starts from zero with `uic` and
reset asserted, which is the chip's own power-up. The Vref DAC's 200 fF decoupling node is given
its value with `.ic`, because through the DAC's 16 kohm it would take several of its 3 ns time
constants to charge. The same code 2 deck then ran to the end.
