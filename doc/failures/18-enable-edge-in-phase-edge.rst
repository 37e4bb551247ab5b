Enable edge inside a phase edge
===============================

Seen: with smaller NAND gates in the pull-up chain (variants h4 to h6 of
Switch sizing, section Variants), the gate gap bench at ss stopped with a failed
measure for the falling enable edge in a PHA-high half period. Its waveforms
showed that at ss the bench's EN of cell 30 falls while PHA rises, so the
pull-up NAND sees both inputs high for only about 80 ps. Its output dipped to
0.26 V, but the PMOS gate fell only from 1.7 V to 1.58 V and never crossed its
threshold, so the bench found no PMOS edge in its window.

Cause: the runt on the PMOS gate is harmless, since the PMOS never conducts
and the cell goes off as it should. The bench places its enable edges at a
fixed time per corner and its windows from the first PMOS edge, so a chain
whose NAND is too weak to turn the PMOS on in that short overlap leaves
nothing to measure, and the row fails, as a check that can't run must.

Fix: the pull-up NAND keeps an EN nfet of 4.25 um and a phase nfet of 2 um,
which pull the PMOS gate across its threshold in the overlap at every
corner, and the bench measures 234 ps at ss and 129 ps at ff for that edge. A cell with a slower
chain will need the bench's enable edges moved to mid-phase at each corner.
