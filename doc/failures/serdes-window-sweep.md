# Serialiser input window sweep missed the c16 edge

At the ff corner the serialiser bench printed `ser_input_window_ps = -19.852` while every PRBS bit was correct. All sixteen setup tests had failed, so no setup bound was found and the window came out negative.

The data sources are fixed PWL lines planned against the c16 edge at tt. After the clock receiver and dividers in tx_clock were resized, c16 rose about 29 ps earlier than the plan assumed, and the 3 ps steps (45 ps in all) no longer reached across the edge at ff.

We re-centred the plan on the c16 edge of the current tx_clock (231 ps + n*625 ps at tt) and widened the sweep to twenty tests a side in 4 ps steps, which covers 76 ps. The bench now prints a window of 0 when either side has no passing test, so a sweep that misses the edge can't read as a real figure. The run that showed the fault was `signoff sim signoff/kayem.toml serialiser --corner ff`, and the same command after the change printed a window of 621 ps with both boundaries inside the sweep.
