# Driver data input load above target

The driver's data input was meant to load the serialiser no more than an inverter of 4+4 fins. The driver bench measures it by input charge over a data edge. At tt the driver takes 0.85 fF against 0.62 fF for a 4+4 fin inverter at a fanout of four, each with 0.15 fF of wire (`signoff sim signoff/kayem.toml driver --corner tt`, data_input_cap_ff and reference_inverter_cap_ff).

Each of the six legs needs its own input inverter, and the smallest possible one is 1+1 fins, so the driver presents 12 fins. Every leg keeps the minimum inverter, and the later stages are sized with the leg weight. The target can only be met with a shared input buffer, which would be a new leaf cell. Until then the serialiser must drive 0.85 fF at tt and 0.95 fF at ff.
