# Preamp gain spread over process

The second preamp was a plain nmos pair at the bias cell's current density (5 uA a fin), with divider loads for the common mode, so its gain was gm times the load resistance alone. Hand runs of that preamp with an ideal 0.525 V vref gave 0.984 at tt, 0.876 at ss and 1.053 at ff, so ss missed the 0.9 floor.

The cause is the bias cell. Its beta multiplier holds gm times R only from -9% to +6% over the corners, because the 2-fin reference device runs in moderate inversion and the loop current rises 17% per 100 mV of supply. Separate runs showed the ss process alone taking 10% off, against 3% for 100 C and 2% for the low supply. Raising the beta multiplier ratio from 4x to 16x cut the supply term by about a third and left the process term.

We now degenerate the pair with a resistor between split tails, so 40% of the gain is a resistor ratio and only 60% follows gm. The bench gives 1.013 at tt, 0.955 at ss and 1.048 at ff (`signoff sim signoff/kayem.toml frontend --corner CORNER`). The split tails add offset because their mismatch current crosses the degeneration resistor. A delvtrand run of one sigma on one tail moved the input offset by 1.57 mV, which is 2.2 mV sigma for the pair of tails. Full degeneration with the resistive load alone had given the best gain spread, but its tail offset was estimated at 6.4 mV sigma, over the sampler row's budget.
