Clock split out of balance at the temperature crossings
=======================================================

Seen: the clkgen bench, run once at the crossings (doc/crossings.rst),
gave 21.3 ps of difference between the PHA and PHB high times at ss and
-40 C, and -11.8 ps at ff, 1.62 V and 85 C. The same bench gives 0.43 ps to
0.85 ps at the three locked corners, and 0.80 ps at ss and 85 C.

Cause: the true and complement split is a pass gate against an inverter.
Their delays follow temperature differently, and the split was retrimmed for
the CLK pin at the three locked corners only, each at one temperature. The
crossing runs show that the balance does not hold between those points; no
run has yet separated the pass gate's share from the inverter's.

Fix: none yet. Both cases are kept as own rows (clkgen_skew_cold and
clkgen_skew_hot_low) and stand in signoff/pending. The split needs two paths
that track over temperature and supply.
