Efficiency of the chain sizes below 42%
=======================================

Seen: with the drawn array's wire estimates the first split drivers gave
38.0% at tt, 36.4% at ss and 38.4% at ff (power bench, schematic). About thirty
variants of the chain sizes, run at tt (Switch sizing, section Variants), reached
40.0% at tt, 39.4% at ss and 40.1% at ff with the coil at 20.16 dBm at tt,
against the 42% at tt and 40.5% at ss and ff we aimed for.

Cause: the switch gates (74 mW) and the clock generator with its phase lines
(15 mW) do not depend on the chain sizes, and together they are 90 mW of the
259 mW. The chains themselves came down from 38 mW to 26 mW. Smaller chains
slow the switch-gate edges, and every variant that saved more than about
15 mW lost coil power below 20.15 dBm (every chain device at 0.5 gave 40.7%
with 19.91 dBm) or closed the gap between the outgoing and incoming switch at
ff. The only cheap source of coil power found was a later NMOS turn-off, and
the enable-on gap at ff limits it.

Fix: the built chains are about 0.7 of the first split design, with a late
NMOS turn-off, and meet 20.15 dBm at tt and gate_overlap at every corner.
The rest of the way to 42% needs less gate charge per switch (a lower gate
swing, or switch wiring with less capacitance than the 50 fF and 35 fF per
gate drawn now) or less phase-line load, none of which the chain sizes can
give. The efficiency row stays in signoff/pending.
