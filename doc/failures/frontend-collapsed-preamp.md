# Frontend bench on a collapsed preamp

With the preamp's four load resistors made ten times too large, the frontend bench stopped with ngspice errors and printed no fitted rise time. The tail current pulls both outputs to about 60 mV, so the pair sits in triode and the dc gain falls to 0.036 V/V at tt. The differential response then rises with frequency instead of falling, because the input's feedthrough to the outputs grows past the small gain (0.11 at 100 GHz against 0.036 at 100 MHz, with the phase turning through 190 degrees).

Three things went wrong in the deck:

- The -3 dB search never found the level, ran to the end of the sweep and extrapolated past it, so it printed 463 GHz. The row would have passed.
- The two-pole fit of 1/|H|^2 came out with negative terms, so both poles read 0 and the fitted step divided by zero.
- The step and offset searches divided by the difference of two samples that could be equal.

The band edge is now where the gain falls to 0.707 V/V, 3 dB under the unity target, so a gain that never reaches it reads 0 GHz. Every search loop stops at its vector's end and has a value for a level never crossed, a pole whose fitted term is not positive is held at 100 GHz (the fit error shows the miss), and equal poles are moved 0.1% apart before the closed-form step.

The clean preamp now reads 22.2, 18.4 and 24.1 GHz at tt, ss and ff, and the collapsed one 0 GHz at all three with no ngspice error (`signoff sim signoff/kayem.toml frontend --corner CORNER`, on a copy with `tests/faults/preamp_load_tenfold.patch` for the second set). The ss figure is lower than the 20.1 GHz of the older definition because the gain there is 0.955 V/V.
