Steady start drifts below full code
===================================

Seen: at code 10 the coil power of the power bench swung by 1.1 dB over its
first ten periods (10.3 dBm to 11.4 dBm and back), while at code 31 the start
held within 0.4 dB.

Cause: below full code fewer cells carry the load current through the edges,
so the switch nodes slew more slowly, and the first bridge edge comes 49 ps
later at code 10 than at code 31 (801 ps against 752 ps at tt). The start
state was computed for the full-code edge, so at code 10 it was 49 ps out of
phase.

Fix: the start state is now a quadratic in the edge delay, and the deck moves
the delay by 2.33 ps for each disabled cell. The swing at code 10 fell to
0.45 dB over ten periods. Every power bench also runs 16 periods instead of 8.
