Efficiency below 40% with the drawn array's wire loads
=====================================================

Seen: with the split drivers and the first cut's wire estimates (42 fF on each
switch node, 8 fF and 4 fF on the switch gates, 9 fF of phase line a cell) the
power bench gave 42.9% at tt on the schematic. With the loads that extraction
of the drawn array gave (171 fF on each switch node, of which 73 fF goes to
its own output bus, 50 fF and 35 fF on the gates, 0.68 pF to 0.74 pF a phase
line with a 12.2 ohm feed) the same bench gave 38.0% at tt, 36.4% at ss and
38.4% at ff, with 20.09 dBm at tt (.ci/run of commit 71bc6a0). VDDD rose from 110 mW to 129 mW at tt and
the bridge from 134 mW to 138 mW.

Cause: the gate wiring adds 73 fF to each leg, 4.5 pF over the 62 legs, so
about 15 mW of gate charge at tt, and the larger phase-line load and the
switch-node wiring take most of the rest. The driver sizing and the loss
budget in doc/sizing.rst were made with the first estimates.

Fix: none yet. The driver chain and the switch gates take 129 mW against
104 mW in the coil, so the next step is the gate charge itself (narrower
switches with lower-resistance wiring, or a lower driver swing), and the
gate wiring of the drawn cell.
