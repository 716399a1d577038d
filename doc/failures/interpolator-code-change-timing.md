# Interpolator: code changes landed on the p90 edge at ss

The pi testbench steps the code once per clock period plus one step, so every new code must arrive after the p0 and p90 edges that it follows and before the mixer starts on the next p0 edge. The first version placed the changes from a fixed 40 ps guess of the p0 delay. At ss the delay from i to p0 is 122 ps, so each code arrived 45 ps after its p0 edge and before p90. The ss quarter sweep (codes 0 to 33) read p90_error_ps = 12.2 ps, worst at codes 7, 15, 23 and 31.

The testbench now measures the i edge and the p0 delay at code_first in a short first run and places the sweep on them with alterparam, so every change falls 95 ps after the p0 edge at every corner. The ss p90 error fell to 1.3 ps.

The change point is a compromise, because at ss the mixing node is moving for most of the period. Against single-code runs at ss, code 16 (all five weight bits switch) read 0.3 ps early with the change at 95 ps, 0.6 ps late at 60 ps, and 6.5 ps early at 140 ps, where the change meets the start of the next edge.
