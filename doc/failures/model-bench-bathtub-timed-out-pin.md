# Model bench stopped on a timed-out pin under the model-carried fault

## What failed

CI on a fresh clone of commit ce11df2 ended SIGNOFF FAIL on the faults check. With
threshold_dac_bits_swapped applied, the model bench at tt and ss missed trained_threshold
(9.93 and 7.94 steps against 2), but at ff it exited with a traceback before printing its
figures, so the row gave no value there and signoff could not count the fault as caught.

## Cause

The bench drew its bathtub for pin 0 of the first case and raised an error when that pin had
timed out. With the threshold DAC's bits crossed, pin 0 of closed_eye timed out at ff, so a plot
that no row reads stopped the bench.

## Fix

The bathtub is drawn for the first pin that trained, in case order and then pin order, which is
pin 0 of the first case whenever that pin trains, and its title names the pin. With no pin
trained the bench prints that there is no bathtub and exits non-zero, as it does for any figure
it cannot give. `signoff sim signoff/kayem.toml model --corner ff` on a patched copy of the fixed
tree then printed every figure and missed trained_threshold at 8.87 steps (schematic and model).
