Switch nodes 0.9 V past the rails
=================================

Seen: with the first draft of pa_clkgen the bridge's switch nodes swung from
-0.9 V to 2.5 V at every edge, and the dead time at the switches was about
200 ps.

Cause: the draft's NAND pair fed back through slow, lightly sized inverters,
so the non-overlap at the block's pins was about 180 ps. During the dead time
the bondwire current drives the switch node until a body diode clamps it.
The cells' middle driver stage added about 120 ps to every turn-on as well,
because its weak device was on the wrong edge.

Fix: the clock generator was redesigned for 40 ps of non-overlap at tt (25 ps
at ff, 59 ps at ss, doc/clkgen.rst), and the middle stage of each cell driver
was made symmetric, leaving the asymmetry to the last stage alone.
