# Eye width cut at the bit slot

The first `kayem.measure.eye` scanned sampling phases only across the caller's bit slot, from `t_bits` to `t_bits + ui`. An opening that ran past the slot boundary was cut there. On a first-order waveform with a time constant of half a UI and a threshold at half swing it reported 0.653 UI, while the real opening starts 0.35 UI into the bit and ends 0.27 UI into the next one, for 0.927 UI.

The run that showed it was `python3 -m pytest tests/test_measure.py`. There `find_bit_start`, which searches three UI with the labels fixed, placed the bit start 10.8 ps away from the value derived from the cut window.

The fix scans from half a UI before the slot to half a UI after it, with every bit keeping its own label, and takes the longest open run. `sampling_margin` uses the same scan. The test now holds the analytic width of 0.927 UI and the height of 1 - 2 exp(-2) of the swing.
