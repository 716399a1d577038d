# Preamp compression at high input

The first preamp used a 30-fin slvt pair with a 1 kohm load and no output divider. In a dc sweep of the pad input at ss (hand run, ideal vref at 0.525 V), the gain at +100 mV fell to 0.73 while -100 mV still gave 0.92, and the output common mode was 0.443 V.

A high pad level lifts the input device's source as well as its gate, while its drain falls with the output, so the input device at +100 mV had only about 0.13 V across it and left saturation. The slvt device made this worse by raising the source node.

The pair is now lvt at about 3.5 uA a fin, and the common mode is set by a divider at the outputs instead of by the pair current, which leaves the input device in saturation at +100 mV. The frontend bench now prints 0.911 at ss for the smaller of the two 100 mV gains, and 0.978 at tt.
