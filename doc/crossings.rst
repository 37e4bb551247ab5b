Crossings
=========

The locked corners pair slow process with hot and low supply, and fast
process with cold and high supply. The specification's ranges also allow the
crossings below, which we ran once, outside CI, with the power bench (full
code, 16 periods, extracted array) and the clkgen bench (schematic, with the
drawn phase lines). The corners are in benches/outside.toml, and each run was
``signoff sim benches/outside.toml power clkgen --corner C`` on the circuits
of commit fa5fcf8.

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
ss_cold     19.03 dBm  38.9%       206 mW  0.003 dB  0.583 V     85 mV      19.6 ps
ff_hot_low  19.34 dBm  38.4%       224 mW  0.101 dB  0.341 V     256 mV     -11.6 ps
ff_rc_high  21.13 dBm  34.6%       374 mW  0.018 dB  0.480 V     84 mV      0.08 ps
ss_rc_low   18.94 dBm  36.2%       216 mW  0.004 dB  0.370 V     112 mV     -0.19 ps
==========  =========  ==========  ======  ========  ==========  =========  ==========

For comparison the locked corners give 1.23 ps, 0.19 ps and 0.08 ps of
high-time difference at tt, ss and ff (.ci/run of commit bdd452a).

What the crossings show
-----------------------

The clock generator's true and complement split holds its balance only at the
temperatures it was trimmed at. At ss and -40 C the high times of PHA and PHB
differ by 19.6 ps, and at ff, 1.62 V and 85 C by -11.6 ps, against 2 ps
allowed. The split is a pass gate against an inverter, whose thresholds follow
temperature differently ("pa_clkgen: the two-phase clock generator", section
"Why the split drifts at the crossings"). We keep both cases as own rows
(clkgen_skew_cold and clkgen_skew_hot_low), which fail and stand in
signoff/pending. Such a skew alone gives about -24 dBc of second harmonic at
20 ps, so the split needs a structure whose two paths track over temperature
before the second harmonic can close.

Coil power holds the 18 dBm of the coil_power row at every crossing, 18.94 dBm
being the least (ss transistors with low R and C, 85 C). Efficiency is under
40% at every crossing, as it is at every locked corner, and is highest at the
low supply (38.9% slow and cold, 38.4% fast and hot), where the drivers take
less. Supply power at ff_rc_high is 374 mW, but the 300 mW row is held at tt
only. The pads keep at least 0.34 V of margin. The power run at ss_cold, which
stopped with "timestep too small" on the schematic of commit 71bc6a0, now
runs to its end.

The steady start knows its corner only by the supply, so every run at 1.62 V
takes the start fitted for the ss corner. At ff_hot_low that start is far
from the fast transistors' state (first edge at 1020 ps against 1272 ps
fitted for ss, and the ss supply currents), so the die rails ring by 256 mV
and coil power still moves by 0.10 dB between the last two periods. Its
coil power and efficiency are therefore good to about 0.1 dB and half a
point, which leaves the coil power row met with 1.3 dB to spare.
