Phase lines loaded unequally
============================

Seen: the first extraction of the whole array (``signoff extract
signoff/pa_array.toml pa_array``) gave 1030 fF of wiring on PHA against
952 fF on PHAB (8 %), and 938 fF on PHB against 994 fF on PHBB. PHA coupled
164 fF to PHBB beside it and 54 fF to the enable track EN0.

Cause: the four lines lay 0.5 um apart on metal3 with the enable band right
beside PHA, and the leg A drivers reached their lines across the enable band
while the leg B drivers did not. Each line therefore saw different
neighbours, and the true and complement lines of a phase different loads.

Fix: a VDDD shield 2.5 um from each side of every line, metal4 opened above
the lines, the enable band moved under the lower decoupling block, the cell
made symmetric about the middle of the phase band, and the corridor feeds
widened in proportion to their length and kept 2 um from the enable feeds.
The phase-load bench then measured PHA and PHAB within 1.1 % of their mean,
and PHB and PHBB within 0.7 %, at every corner (own rows phase_pair_a and
phase_pair_b).
