# Interpolator: weak quadrant_mux drive broke monotonicity

We tried to linearise the mixer by slowing its input edges, cutting the quadrant_mux output NANDs to 1-fin pull-ups and 2-fin stacked pull-downs. The quarter sweep of benches/pi.sp at tt (codes 0 to 33, one clock period per code) then read codes 16, 24 and 32 several picoseconds late, and min_step_ps fell to -4.8 ps.

The a and b edges into the mixer legs no longer settled within half a clock period. Each code change moves legs between a and b while those nets are still moving, so the next p0 edge depended on the code before it.

We restored 3-fin pull-ups and 4-fin pull-downs (a and b rise 20 to 80 % in about 53 ps at tt) and slowed the shared mixing node with a 40 fF capacitor instead. The same sweep then rose smoothly with a smallest step of 1.3 ps.
