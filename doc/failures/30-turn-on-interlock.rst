Turn-on interlock that serialises the switch edges
===================================================

Seen: with each switch's turn-on gated on the other switch of its leg being
off, the gate_gap bench on the extracted array found no overlap at any edge it
measured, but the gap between the outgoing and the incoming gate became 76 ps
to 217 ps at tt, and coil power and efficiency both fell. No sizing of the new
gates brought the tt power run back to the cell without the interlock
(20.14 dBm and 36.2%, .ci/run of commit ba02a44).

What was built: the NMOS turn-on pre-driver of each pull-down chain became
NAND(na_nand, gpa) and the PMOS turn-on pre-driver of each pull-up chain
NOR(pa_nand, gna), the sensed gate at the output end of each series pair,
the turn-off paths unchanged. The runs below are trials on the extracted
array of commit 560c744 with the extra devices, their middle nodes and 10 fF
of sense wiring added to every cell of the extraction, and with the schematic
resized to match, so that signoff accepted each netlist. The interlock was not
drawn, and these trials are not in the repository.

Widths in um; the turn-on and turn-off halves are whole devices.

.. list-table::
   :header-rows: 1

   * - Trial
     - NOR pfets, sense nfet
     - NAND nfets, sense pfet
     - Other changes
     - Coil (dBm)
     - Efficiency
     - Bridge, drivers (mW)
     - Switch-node rise, fall (ps)
     - Gate gap (ps)
   * - without interlock
     - (inverter 1.5)
     - (inverter 1.25)
     -
     - 20.14
     - 36.2%
     - 152.7, 132.7
     - 35, 33
     - -49 to 1
   * - first cut
     - 3, 1
     - 2.5, 1
     -
     - 18.04
     - 27.9%
     - 91.9, 136.3
     - 279, 146
     - 217 (leg up)
   * - E
     - 6, 0.42
     - 5, 0.42
     -
     - 19.41
     - 33.4%
     - 113.2, 148.4
     - 188, 87
     - not measured
   * - G
     - 6, 0.42
     - 5, 0.42
     - NMOS turn-off half 8, its pre-driver pfet 2.5
     - 18.16
     - 25.5%
     - 104.4, 152.5
     - 142, 35
     - 101 to 135
   * - H
     - 8, 0.42
     - 7, 0.42
     - turn-on halves 24 and 19.2
     - 19.76
     - 30.5%
     - 122.8, 186.9
     - 144, 33
     - 77 to 131
   * - M
     - 10, 0.42
     - 8, 0.42
     - as H with 20 and 19.2, NOR nfet 4, NAND pfet 6, turn-off half of
       the NMOS 12, release devices of both turn-off halves 8 and 2.5
     - 19.93
     - 33.6%
     - 127.6, 164.7
     - 111, 34
     - 76 to 109
   * - O
     - 6, 0.42
     - 5, 0.42
     - NOR nfet 2, NAND pfet 4, release devices 6 and 2
     - 19.37
     - 33.8%
     - 112.1, 143.7
     - 193, 93
     - not measured

All figures are from the power bench at tt (27 C) and the gate_gap bench at
tt. Fifteen trials were run in all. The others (stronger NMOS turn-off with
the first widths, a larger PMOS turn-off pre-driver, turn-on halves of 20 um
without faster release) gave 17.3 dBm to 19.4 dBm and 17.6% to 33.1% at 27 C. Four of
them stopped at 27 C with "timestep too small" at a pad diode node, while
their 85 C runs went through.

At the other corners, trial M gave 21.03 dBm and 33.7% at ff (bridge 172.5 mW
against 208.2 mW without the interlock, drivers 203.8 mW against 165.0 mW),
and at ss the power bench found no whole switch-node edge in the last two
periods, as with the first cut at ss. The ss waveform was not read, so why a
leg stops switching there is not known.

Cause: the interlock puts the whole turn-on of the incoming switch behind the
turn-off of the outgoing one. Read from the gate_gap waveform of cell 0 at tt,
PMOS turn-on of leg A (trial E against the cell without interlock):

.. list-table::
   :header-rows: 1

   * - Event
     - Without interlock (ps)
     - Trial E (ps)
   * - PHA at 0.9 V
     - 1526
     - 1519
   * - gna falls through the NMOS threshold (0.71 V)
     - 1816
     - 1833
   * - gna at 0.3 V
     - 1866
     - 1870
   * - pa_on at 0.9 V
     - 1734
     - 1896
   * - gpa falls through the PMOS threshold (1.01 V)
     - 1814
     - 1967
   * - swa at 0.9 V
     - 1849
     - 1996

Without the interlock both gates cross together, which is the overlap. With
it, the NOR waits for gna to fall to about 0.3 V (37 ps after the NMOS
threshold), takes 26 ps to lift pa_on, and the 10 um turn-on half then needs
71 ps to pull the 160 um PMOS gate and its 50 fF of wiring down to threshold.
Meanwhile the switch node floats. In trial E the coil current lifted swa
from 0.03 V at 1825 ps to only 0.49 V at 1950 ps, about 4 mV/ps, before the
PMOS took it the rest of the way, so the rising edge became a slow ramp and a
late step, and coil power fell with it. Faster turn-on halves shorten the
wait, but with the NOR and NAND that drive them they add 16 mW (trial E) to
54 mW (trial H) to the drivers, against the 25 mW to 40 mW that the bridge
saves without shoot-through.

The interlock was then tried in the final stage instead, in the same way
(trials on the extracted array of commit 560c744, power and gate_gap benches
at tt). Each turn-on half got a series device, an nfet under the PMOS turn-on
half and a pfet over the NMOS turn-on half, driven by a small inverter of the
other switch's gate, and the pre-drivers kept their inverters, so that they
arm the turn-on half early.

.. list-table::
   :header-rows: 1

   * - Trial
     - Turn-on halves and series devices
     - Sense inverters (pfet/nfet)
     - NMOS turn-off
     - Coil (dBm)
     - Efficiency
     - Gate gap (ps)
   * - T1
     - 20 and 19.2, series 20
     - 2/0.42 on gna, 0.42/1.5 on gpa
     - as built
     - 18.78
     - 28.7%
     - 15 to 159
   * - T2
     - 10 and 9.6, series 10
     - as T1
     - as built
     - 18.37
     - 29.4%
     - not measured
   * - T3
     - as T1
     - 4/0.42 on gna
     - half 8, pre-driver pfet 2.5
     - 19.16
     - 30.0%
     - 63 to 144
   * - T4
     - 30 and 19.2, series 30
     - as T3
     - half 12, pre-driver pfet 3.5
     - 19.21
     - 28.8%
     - not measured

The NMOS turn-on behind the PMOS gate came 15 ps to 34 ps after the outgoing
gate in T1, which is what an interlock should give. The PMOS turn-on stayed
127 ps to 159 ps late in every trial. Its sense inverter must switch the
gate of a 20 um series nfet, and with 0.42 um on one side it was still
falling from the previous edge when gna fell again (1.35 V at the start of
the edge, 0.34 V at its lowest, in the T1 waveform), while a stronger pair
would add about 16 mW to the drivers (four inverters a cell switching some
40 fF each). With the faster NMOS turn-off of T3 and T4 the PMOS turn-on then
waits for its own turn-off half to be released from the PHA edge, which is
the phase timing and not the interlock.

Fix: none yet. pa_cell keeps its turn-on inverters, and gate_overlap and
efficiency stay in the pending list. An interlock needs a turn-on path after
the sense of about 40 ps at most, without 20 mW more of drivers. The levers
not yet tried: the final stages beside their switches, which takes most of
the 50 fF of gate wiring off the turn-on half and the sense nets; a
sense that trips while the outgoing gate is still above threshold; and, for
the PMOS turn-on, a PHA path that releases the turn-off half before the NMOS
is off, so that an interlock only has the last step to gate.
