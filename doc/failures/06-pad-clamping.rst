Pads clamp on the ESD diodes at full code
=========================================

Seen: at full code the pads swing from -0.21 V to 2.32 V at tt and from
-0.34 V to 2.60 V at ff (power bench, schematic), so the ESD diodes conduct
13 mA to 15 mA at the peaks. The own row pad_diode_hot (ff at 85 C) fails.

Cause: the swing itself is about +-1.26 V at tt, as planned, but its centre
sits about 0.16 V above VDD/2. The switch nodes overshoot the rails at the
edges (up to 0.12 V above VDD at tt), so their average is not VDD/2, and the
slices carry that offset to the pads. The plan's margin of 0.1 V to 0.3 V is
smaller than this offset.

Fix: none yet. Shorter dead time at the switches, and a bias that holds the
pad centre against the switch-node average, are the candidates.
