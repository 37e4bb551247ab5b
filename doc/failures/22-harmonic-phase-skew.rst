Second harmonic from the phase skew, the bridge and the die supply
==================================================================

Seen: the harmonic bench (``signoff sim signoff/libwptdrive.toml harmonic
--corner tt --samples 16 -j 2``, schematic, with the present pa_clkgen) gave
-23.3 dBc in its worst sample (seed 5) and -28.5 dBc in its best, with 10 of
the 16 over the -26 dBc of second_harmonic. The 49.5% run is the worse one in
15 of the 16 samples. The sign-off run of commit f7c9325 gave -22.6 dBc worst
and 12 samples over. Its record names the 50.5% runs as the worse ones, but
the first two samples of that design, run again here, were worse at 49.5% as
well (-26.0 dBc and -24.7 dBc, against -38.0 dBc and -34.1 dBc at 50.5%).

Cause, from copies of the bench's deck at tt with mismatch off
("pa_clkgen: the two-phase clock generator", section In the whole
circuit):

- The second harmonic follows the difference of the legs' high times at the
  switch nodes, as pi/2 times its share of the period. Settled, that
  difference is about 1.9 times the PHA minus PHB skew at pa_clkgen's pins
  plus 11 ps of the bridge's own, leg A shorter. With the switch gates of
  both legs within 2.3 ps of each other, the switch nodes still differ by
  12.6 ps, so that part arises in the switch-node transitions during the dead
  time (load current and supply at each edge), in pa_cell and the network
  around it.
- At 49.5% the pin clock's -10 ps alone gives about -30 ps at the switch
  nodes, -26.6 dBc. The architecture's budget assumed that a duty error at
  the pin reaches the bridge one for one.
- pa_clkgen adds about -6 ps in the whole circuit: -1.2 ps of its own at
  50% and about 5 ps from the die supply, which moves its thresholds and
  delays (-1.0 ps with pa_clkgen alone on an ideal supply). Its mismatch
  spreads the skew by a sigma of 6.4 ps.
- The bench's six periods are not settled. The die rails still ring and
  PHA's high time moves by up to 136 ps from one period to the next. Over
  periods 17 to 20 the same circuit at 49.5% gives -22.6 dBc, against
  -26.0 dBc over periods 3 to 6.

Fix: none in pa_clkgen yet. Holding the row needs, in order of size: the
bridge's own 11 ps and its gain of 1.9 on a phase skew (pa_cell, for example
by making the switch-node transitions of the two legs see the same current at
their edges), a split with less mismatch and less supply sensitivity
(pa_clkgen), and a harmonic bench that measures after the die rails settle.
