Coil power short of 20 dBm at typical
=====================================

Seen: with 60 um of nfet and 150 um of pfet per cell and leg, the power bench
gave 19.97 dBm at tt after 16 periods (schematic), against the 20 dBm of
function_typical. That run, like every run before the slip in
08-code-off-by-one.rst was found, had only 30 cells enabled. The switch node rose above VDD when its pfet turned off.

Cause: Ron,n + Ron,p was 1.33 ohm, and the load was slightly capacitive
(20.8 - j0.95 ohm at the bridge in the linear model), so the bridge current
led the voltage and every edge was hard-switched.

Fix: the switches were widened by 25% (75 um and 190 um, 1.07 ohm) and the
slices made 30% larger than resonance with the bondwires (1.55 pF a cell),
which leaves +1.1 ohm of reactance at the bridge. The final driver stages were
made smaller at the same time (fanout 5 and 6) to pay for the wider gates.
The power bench then gave 20.10 dBm and 41.7% at tt with 30 cells, and
20.34 dBm and 40.3% with all 31 cells once the slip was mended.
