NMOS gates short of the rail at ss on the extracted array
=========================================================

Seen: with the chains scaled to about 0.7 (doc/sizing.rst), the power bench
on the extracted array at ss gave 13.1 dBm and 14.3% efficiency, and its
switch-edge measures found fewer than 15 rising edges. The same design on the
schematic had given 18.77 dBm at ss. In a copy of that run the NMOS gates of
cell 0 peaked at 0.93 V to 1.35 V (gna) and 0.10 V (gnb) in the seventh and
eighth periods, against a VDDD of 1.62 V, so the NMOS of leg B never turned on.

Cause: the pull-down chain turns its NMOS on through the NAND's phase pfet
(1.25 um), the turn-on pre-driver's nfet (1 um) and the turn-on half. The
extraction puts 19 fF of wire on the NAND output and 12 fF on the pre-driver
output, which the schematic of that design did not carry. At ss the NMOS gate
was still rising when the next phase edge pulled it down again.

Fix: the pull-down chains get a stronger turn-on path, in the schematic and
the drawn chain table. Their first sizes (a 2.5 um phase pfet in the NAND
and a 1.5 um nfet in the turn-on pre-driver) gave 18.86 dBm at ss but let
the NMOS overlap the PMOS at tt and ff (167 mW and 244 mW in the bridge).
The built chains have a 2 um phase pfet, as the pull-up NAND's, so that the
phase lines stay matched, and a 1.25 um nfet. The .ci/run of commit 42bb42b
gave 18.99 dBm and 38.1% at ss on the extracted array. The schematic now also
carries the driver wiring as estimated wire loads, so a schematic run would
have shown this.
