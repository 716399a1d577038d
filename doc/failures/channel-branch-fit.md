# Channel ladder branch fit

The first ladder used four skin branches and four dielectric branches per element, with their corners spread from a third of 10 MHz to three times 30 GHz. Checked against the laws with `fit_branches` in kayem/channel.py, the fitted skin resistance was off by up to 18% and the dielectric conductance by up to 26% inside the 10 MHz to 30 GHz band.

The cause is the spacing. With a corner only every 1.1 decades, the sum of first-order sections forms a staircase around sqrt(f) and f, and the outermost corners sat too far outside the band to help at its edges.

We went to five branches of each kind, with the corners an octave past each band edge, and weighted the skin fit by the whole resistance (DC plus skin) so that the low end, where the DC term dominates, does not pull the fit. The ladder now follows the resistance law within 4.3% and the conductance law within 6.6% over the band, and `test_branch_fit_follows_the_laws` holds it there.
