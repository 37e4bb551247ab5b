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

Timing chain by stage and rail
------------------------------

The chain was followed further, into the cell, with each supply loop of the
bench set to 1 pH alone and together. These are copies of the harmonic
bench's deck at tt with mismatch off (schematic array, so every cell
switches alike), 10 periods, and each figure is the difference of the high
times of leg A and leg B (A - B) averaged over periods 7 to 10. For the NAND
outputs it is the time that each asks for its switch to be on, for the gates
the time each switch gate is past its threshold (1.0 V and 0.7 V), for the
switch nodes the time above VDD/2.

.. list-table::
   :header-rows: 1

   * - Supply loops at 1 pH
     - Pin duty
     - CLK pin, high - low
     - PHA - PHB at pa_clkgen
     - Pull-up NAND outputs
     - Pull-down NAND outputs
     - PMOS gates
     - NMOS gates
     - Switch nodes
   * - none (75 pH each)
     - 49.5%
     - -10.0
     - -11.2
     - -15.5
     - 14.3
     - -22.0
     - 13.3
     - -31.8
   * - none (75 pH each)
     - 50%
     - 0.0
     - -2.3
     - -5.3
     - 4.8
     - -8.5
     - 0.8
     - -17.5
   * - all three
     - 49.5%
     - -10.0
     - -8.7
     - -8.7
     - 8.7
     - -7.7
     - 2.8
     - -17.3
   * - all three
     - 50%
     - 0.0
     - 1.2
     - 0.3
     - -1.3
     - 2.2
     - -7.5
     - -7.0
   * - VSS
     - 49.5%
     - -10.0
     - -15.0
     - -15.5
     - 16.5
     - -21.8
     - 16.0
     - -27.2
   * - VDDD
     - 49.5%
     - -10.0
     - -13.7
     - -17.7
     - 15.7
     - -22.8
     - 22.5
     - -31.5
   * - VDD and VSS
     - 49.5%
     - -10.0
     - -14.2
     - -14.5
     - 15.2
     - -16.8
     - 9.5
     - -28.2
   * - VDD
     - 49.5%
     - -10.0
     - -61.2
     - -63.5
     - 67.7
     - -77.3
     - 69.7
     - -91.0

All figures in ps. The phase lines add nothing (PHA - PHB at the array's
input is within 1 ps of that at pa_clkgen in every run). Read by stage, at
49.5% with every loop at 75 pH against all at 1 pH:

- pa_clkgen adds -1.2 ps to the pin's -10 ps with the rails moving and
  +1.3 ps with them quiet.
- The NANDs add -4.8 ps with the rails moving and nothing with them quiet.
- The pre-drivers and final stages add -6.5 ps with the rails moving and
  +1.0 ps with them quiet.
- The switch-node transitions add -9.8 ps and -9.6 ps, and at 50% -9.0 ps
  and -9.2 ps. This part does not depend on the rails or on the duty, and it
  is the floor under the harmonic once the rails are quiet.

So the die rails' share, about -15 ps at 49.5%, is spread over the three
driver stages: -2.5 ps in pa_clkgen, -4.8 ps in the NANDs and -7.5 ps in the
pre-drivers and final stages. No stage carries it alone. No single rail carries it either.
Quieting VSS alone or VDD and VSS together leaves -27 ps to -28 ps at the
switch nodes, quieting VDDD alone leaves all of it, and quieting VDD alone
made it three times worse. With VDD at 1 pH the 310 pF of VDD decoupling ties
the die's VSS to the quiet VDD, and the VDDD loop is left alone with its
155 pF near the carrier frequency. The waveform of that run was not read, so
this mechanism is a reading of the circuit and not a measurement. A fix must
quiet the rails as a whole, or make each stage's delay insensitive to them,
and the bridge's own -9.5 ps at the switch nodes needs a fix of its own.
