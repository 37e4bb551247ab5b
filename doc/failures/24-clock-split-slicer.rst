AC-coupled slicer in front of the clock split
============================================

Seen: we put a self-biased slicer in front of the split, so that the
threshold drift of note "Clock split thresholds drift with temperature and
supply" could no longer reach the skew. CLK reached the gate of an inverter
through 100 fF of cap_mim_m3_1, and a res_high_po biased that gate. Behind
the slicer came a pass gate against an inverter, then the present buffers,
NAND pair and drivers. We ran two ways of biasing the gate:

- through the resistor from the slicer's own output (the usual self-biased
  inverter),
- through the resistor from a replica of the slicer with its input tied to
  its output, which sits at the slicer's own threshold.

PHA minus PHB high time, from copies of the clkgen deck as signoff writes it
for each case, run with ngspice and signoff's start-up file (schematic, each
phase line lumped as 12.2 ohm and 0.9 pF). The bias resistor was cut to
about 9.5 kohm (tau about 1.1 ns) so that the gate's mean settles within the
13 periods run, and the last two periods were measured:

======================  =======  =======  =======  ============  ================
Bias of the gate        tt       ss       ff       ss at -40 C   ff, 1.62 V, 85 C
======================  =======  =======  =======  ============  ================
slicer output           -0.4 ps  -16.8    6.1      9.2           -12.5
replica                 -1.7 ps  -9.7     -0.7     -4.7          1.7
present split (bench)   -1.2 ps  -0.2     0.1      19.6          -11.6
======================  =======  =======  =======  ============  ================

The last row is the clkgen bench with the drawn lines ("pa_clkgen: the
two-phase clock generator", section Measured figures). The two slicer rows
use a slicer of 3 um nfet and 8 um pfet (nf = 2), a split inverter of 3 um
and 4.5 um, a pass gate of 2 um nfet and 1 um pfet, and the present buffers.
These sizes had the smallest worst case among 40 random size sets of slicer,
split inverter, pass gate and first buffer (replica bias), whose spread over
the five cases ranged from 9.0 ps to 133 ps. With the full resistor
(240 kohm, tau about 27 ns) an 80-period run at tt, started with CLK held at
VDD/2 for the operating point, gave -2.7 ps, within about 1 ps of the short
one.

Cause: the slicer fed from its own output does not slice at the mean of CLK.
No DC flows in its resistor only when the gate's mean equals the output's
mean, which is VDD times the output's duty. A threshold away from VDD/2
therefore moves the duty until the two means agree, and with 100 ps ramps
that leaves about as much of the threshold in the skew as a plain inverter
would (about 4 ps per 1% of VDD). Its spread of 26 ps is the threshold drift
of the note above.

The replica bias does slice at the mean, and removes that drift. What is left
comes from the split behind it. The two halves still differ in kind: the
complement half passes the slicer's falling edge through a pass gate into
the first buffer, while the true half makes its edge in an inverter. Measured
stage by stage at the five cases (replica bias, a slicer of 2 um and 6 um,
split inverter 1.5 um and 3 um, pass gate 1 um and 2 um), the inverter stage
was 1.6 ps to 7.8 ps slower than the pass gate, the buffer behind the pass
gate 4.2 ps to 12.4 ps slower than the one behind the inverter (its input
edge is 38 ps to 54 ps against 21 ps to 30 ps), and the slicer's rise and
fall differed by -2.0 ps to +2.2 ps. Each of these moves by several ps over
the cases, most at ss, and twice their sum is the skew.

Fix: none in the circuit. pa_clkgen keeps the present split, because both
slicer variants miss clkgen_duty_skew at ss, which the present split meets.
A split that holds 2 ps over the five cases must hand both NAND inputs the
same kind of edge from two matched nodes, so that every stage's drift moves
both halves alike. The comparator of note "Clock split from an AC-coupled
differential pair" was the next try.
