Crossings
=========

The locked corners pair slow process with hot and low supply, and fast
process with cold and high supply. The specification's ranges also allow the
crossings below, which we ran once, outside CI, with the power bench (full
code, 16 periods) and the clkgen bench on the schematic with the drawn
array's wire estimates. The corners are in benches/outside.toml, and each
run was ``signoff sim benches/outside.toml power clkgen --corner C`` on the
circuits of commit 71bc6a0.

==========  =====  ======  ======  ==========  ============================
Corner      MOS    Supply  Temp    R and C     What it stands for
==========  =====  ======  ======  ==========  ============================
ss_cold     ss     1.62 V  -40 C   high        slow and cold
ff_hot_low  ff     1.62 V  85 C    low         fast and hot at low supply
ff_rc_high  ff     1.98 V  -40 C   high        passives against transistors
ss_rc_low   ss     1.62 V  85 C    low         passives against transistors
==========  =====  ======  ======  ==========  ============================

Results
-------

==========  =========  ==========  ======  ========  ==========  =========  ==========
Corner      Coil       Efficiency  Supply  Settle    Pad margin  Rails      PHA - PHB
                                                                 excursion  high time
==========  =========  ==========  ======  ========  ==========  =========  ==========
ss_cold     no value   no value                                             21.3 ps
ff_hot_low  18.95 dBm  36.3%       216 mW  0.005 dB  0.334 V     348 mV     -11.8 ps
ff_rc_high  21.16 dBm  39.1%       334 mW  0.000 dB  0.459 V     182 mV     0.43 ps
ss_rc_low   18.70 dBm  37.0%       200 mW  0.026 dB  0.375 V     378 mV     0.80 ps
==========  =========  ==========  ======  ========  ==========  =========  ==========

For comparison the locked corners give 0.85 ps, 0.80 ps and 0.43 ps of
high-time difference at tt, ss and ff.

What the crossings show
-----------------------

The clock generator's true and complement split holds its balance only at
the temperatures it was trimmed at. At ss and -40 C the high times of PHA and
PHB differ by 21.3 ps, and at ff, 1.62 V and 85 C by -11.8 ps, against 2 ps
allowed. The split is a pass gate against an inverter, whose delays follow
temperature differently, and the retrim for the CLK pin was made at the three
locked corners only, each at a single temperature. We keep both cases as own
rows (clkgen_skew_cold and clkgen_skew_hot_low), which fail and stand in
signoff/pending. Such a skew alone gives about -24 dBc of second harmonic at
21 ps, so the split needs a structure whose two paths track over
temperature before the second harmonic can close.

The power run at ss_cold stops with "timestep too small" at 2.3 ns, on the
die VDD node, the same node as the start failures of the steps bench
(doc/failures on the timestep), so it gives no coil power or efficiency. It
is not mended.

Coil power holds the 18 dBm of the coil_power row at every crossing that
ran, 18.70 dBm being the least (ss transistors with low R and C). Efficiency
is under 40% at every crossing, as it is at every locked corner. Supply power
at ff_rc_high is 334 mW, but the 300 mW row is held at tt only. The pads keep
at least 0.33 V of margin. The power run at ss_rc_low settles only to
0.026 dB between its last two periods. The steady start knows its corner only
by the supply, so every run at 1.62 V takes the start computed for the ss
corner, whose R and C are high.
