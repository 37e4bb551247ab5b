Pads clamp on the ESD diodes at full code
=========================================

Seen: at full code the pads swung from -0.21 V to 2.32 V at tt and from
-0.34 V to 2.60 V at ff (power bench, schematic, kit diodes), with 13 mA to
15 mA of peak diode current. The own row pad_diode_hot (peak diode current at
ff and 85 C) failed.

Cause: this note first blamed a pad swing centred 0.16 V above VDD/2 by the
switch-node average. That was wrong. The switch-node means sit at 0.894 V and
0.915 V at tt, and the pad swing is about +-1.26 V as planned. The centre
moved because the kit diode model adds charge to the pad at every edge
(failure note "Pad mean climbs with the kit ESD diodes"), so the pad mean climbed until the top diodes
clamped. The peak diode current was never conduction either. It is the
displacement current of the junctions, and the mean of every diode current
over a period stayed within 0.1 mA of zero.

Fix: the bench diodes conserve charge (benches/esd.inc), and the pad rule is
judged from the AC swing, which settles in a few periods: VDD/2 plus and minus
half of each pad's peak-to-peak must stay within a kit diode drop (1 mA, at
the corner's temperature) of each rail. The own rows pad_margin (tt, ss, ff)
and pad_margin_hot (ff at 85 C) replace pad_diode_hot. From the power bench
at full code, 16 periods, schematic:

==========  ===============  ==========  ==========  ==========  ==========
Corner      Pad range        Half swing  Drop, top   Drop,       Margin
                                                     bottom
==========  ===============  ==========  ==========  ==========  ==========
tt, 27 C    -0.35 to 2.17 V  1.256 V     0.850 V     0.722 V     0.366 V
ss, 85 C    -0.37 to 1.98 V  1.061 V     0.703 V     0.640 V     0.388 V
ff, -40 C   -0.45 to 2.51 V  1.456 V     0.979 V     0.807 V     0.341 V
ff, 85 C    -0.43 to 2.48 V  1.431 V     0.704 V     0.640 V     0.200 V
==========  ===============  ==========  ==========  ==========  ==========

The bottom diode sets the margin everywhere, because its drop is the smaller.
As a check at tt: 0.9 V + 0.722 V - 1.256 V = 0.366 V.
