Switch overlap at enable edges
==============================

Seen: the gate_gap bench (schematic, first-cut pa_cell) showed the incoming
nfet of a leg crossing its threshold before the outgoing pfet crossed its own,
by 29 ps at tt and by 24 ps to 28 ps at ss and ff, whenever EN fell while CLK
ran. At phase edges the same pair was 17 ps apart, all of it the dead time of the
clock generator.

Cause: EN reaches both chains of a leg through their NAND gates at the same
instant, so an enable edge has no dead time at all. The first-cut chains
turned the switches on about as fast as off, and the pull-up chain turned off
later than the pull-down chain turned on.

Fix: the final stages are split into a turn-off half and a smaller turn-on
half, each from its own pre-driver, and the EN pfet of the pull-down chain's
NAND is 1 um, against 2.5 um for its phase pfet. A falling EN then turns the
nfet on about 110 ps after the pfet is off (tt), while phase edges keep their
short gap. The bench holds the least gap of phase and enable edges to zero or
more at every corner (own row gate_overlap).
