# Frontend bench hang and blank figures

The first run of the frontend bench printed the vref sweep and then empty figures for the preamp. Every op, dc and ac analysis in the control block opens a new plot, so scalars made with let after the first analysis were not found by the next one. They are now copied into shell variables with set, and read back as `$name`.

A later tt run did not finish after 15 min of CPU and had to be stopped. The preamp's bandwidth had risen to 31 GHz, past the end of the 30 GHz ac sweep, and the while loop that looked for the -3 dB point ran on past the last sample. The sweep now runs to 100 GHz with the pole fit restricted to 30 GHz, and every search loop stops at the end of its vector.
