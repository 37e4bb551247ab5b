Second harmonic over the limit under mismatch
=============================================

Seen: the harmonic bench (16 mismatch samples at tt, each at 49.5% and 50.5%
CLK duty, schematic) gave a worst second harmonic of -17.5 dBc, and 13 of the
16 samples were above the -26 dBc of second_harmonic. Without mismatch the
clock generator's duty skew is under 0.5 ps at every corner.

Cause: the kit clkbuf_4 that models the host's clock buffer has small devices,
and under mismatch its own duty error spreads by about +-35 ps (sigma 18 ps,
measured with the clkgen bench over 16 samples). That is 3.5% of the period,
more than the whole 1.6% that the row allows. The clock generator alone
spreads by a sigma of about 2.3 ps.

Fix: none yet. A duty-cycle correction in pa_clkgen, or a larger clock buffer
at the pin, is the next step. The row stands in signoff/pending with its best
figure.
