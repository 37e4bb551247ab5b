Enable latches without the overlap they were meant to remove
============================================================

Seen: with each leg of pa_cell taking EN through its own static latch, the
gate_gap bench on the extracted array still found the switches of a leg
overlapping at every enable edge: -61.4 ps after the enable rise at tt and
-57.2 ps at ff, -22.7 ps and -27.5 ps after the enable fall. At ss one leg of
cell 30 never switched after an enable rise, so the row had no value. The
phase-edge gaps were -47.0 ps at tt, 3.9 ps at ss and -54.3 ps at ff. The tt
power run on the extracted array gave 20.10 dBm and 34.8% (293.6 mW), against
about 36% for the cell without latches, and its first bridge edge came 56 ps
later. These runs were made on a branch that was not merged.

What was built: leg A's latch was open only while PHB was high, and leg B's
only while PHA was high, which is each leg's own low half, where a disabled
leg and an enabled one are in the same state (PMOS off, NMOS on). So an
enable edge could only take effect at the leg's next phase edge, behind the
clock generator's non-overlap. Each latch was an input pass gate, a store
inverter, an output inverter that drives the leg's four NAND enable inputs,
and a keeper pass gate clocked the other way. Each phase line gained 2.52 um
of gate per cell (0.84 um nfet and 1.68 um pfet), against the 4 um of its
NAND input. LVS matched and DRC passed on the drawing.

The first sizes (0.42 um pass and keeper devices) worked on the schematic but
not on the extracted array, where each store node carries about 15 fF of
track against the 4 fF estimated. A 0.42 um pass pfet charged it in about
400 ps, and en_a crept up while PHA was already high. The 0.84 um and 1.68 um
devices of the run above still left ss without a second leg switching. Its
waveform was not read, so the cause at ss is not known.

Cause of the remaining overlap: once the enable edges come at phase edges,
what is left is the late NMOS turn-off of the pull-down chain at a phase edge,
the same as the phase-edge gap. The latch moves the enable edge onto a phase
edge, but it cannot make that edge any better.

Fix: none. pa_cell keeps its enables without latches, and gate_overlap stays
in the pending list. A latch only helps together with a pull-down chain that
turns the NMOS off ahead of the PMOS turn-on at every corner, and at ss the
turn-off pre-driver variants of "Cell sizing" (section On the extracted array)
cost more than 1 dB of coil power. An edge-triggered latch (two latches, one
open in each phase) would also close the window in which an enable that
arrives just before the latch closes still moves the leg's enable afterwards.
