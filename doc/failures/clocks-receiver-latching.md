# Clock receiver behaved as a slow latch

An early clock_receiver had 4-fin input inverters against a 4-fin cross-coupled pair. The input swing of 0.15 V each side could only just overturn the pair, so a and b flipped about 125 ps after the input crossing, almost one 6.4 GHz period. When the output inverters were doubled to drive a larger divider, a and b no longer switched symmetrically (duty of a 46.4% against 49.6% for b) and the duty cycle of out rose to 53.3% at tt. These figures come from ngspice transient runs at tt of a copy of the strobe path outside the benches, with the delay taken from the input crossing to the crossings of a and b.

We raised the input devices to 12 fins on 24-fin rails and kept the pair at 6 fins, half the input width. The input stage now sets the crossing and the pair only sharpens it. The delay from input to out is 19 ps at tt, and the duty cycle of the strobe receiver is 50.0% at tt, 50.6% at ss and 49.5% at ff.
