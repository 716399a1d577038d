# Model preamp late against the transistors

The model's preamp is the gain and two real poles that the frontend bench fits to the magnitude of its ac response. On the read decks of the last CI runs, the differential at the sampler input led the model's preamp output, fitted over the same bits, by 1.0 ps at tt and ss and 1.5 ps at ff, while the pad voltages agreed within 0.5 ps. The eye centre of the transistors was 1.4 to 2.0 ps earlier than the model's, so the codes trained on the model sampled that much late.

A fit to the magnitude alone leaves the phase free, and the preamp's response does not follow two real poles in phase.

Fix: the frontend bench prints preamp_delay_ps, the 50% point of its step response less that of the fitted poles for the same 15 ps ramp, and the model applies that delay after the poles. At tt it reads -1.10 ps, against the 1.0 ps lead seen in the read decks.
