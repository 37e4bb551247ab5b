Clock split from an AC-coupled differential pair
================================================

Seen: after the slicer of note "AC-coupled slicer in front of the clock
split", we tried a comparator front, so that both NAND inputs would come
from the same kind of edge of two matched nodes. CLK reached one gate of an
nfet pair through 100 fF of cap_mim_m3_1, with 200 fF from that gate to
VSS, so that the gate swung about 0.6 V. The other gate had 300 fF to VSS.
Both gates were biased through equal res_high_po from one node at about
0.7 VDD (a res_high_po divider with 400 fF of decoupling), which keeps the
tail out of triode without the headroom trouble of note "Clock split
thresholds drift with temperature and supply". Each output then went through
50 fF into a self-biased slicer (biased from one shared replica) and on to
the present buffers.

All runs were copies of the clkgen deck as signoff writes it for tt, run
with ngspice and signoff's start-up file, with each phase line lumped as
12.2 ohm and 0.9 pF (schematic). None was run at another corner.

==================================================  ==========  ==================
Variant                                             PHA - PHB   VDDD power
==================================================  ==========  ==================
present split, same lumped bench                    -1.0 ps     16.51 mW
one pair (4 um nfet, 16 um tail at L = 1 um,        81.3 ps     17.15 mW
3.5 kohm loads), 10 kohm bias resistors
a second pair behind the first, full bias           20.5 ps     17.68 mW
resistors (125 kohm, 200 kohm at the slicers)
as above, tails of 16 um at L = 1 um, bias at       15.5 ps     17.83 mW
0.75 VDD, 4 kohm loads in the second pair,
slicers of 2 um and 4 um
first pair (as above), then two mirror-load         12.0 ps     17.38 mW
stages with swapped inputs
==================================================  ==========  ==================

Cause: with the gate bias resistors cut to 10 kohm, the output of the driven
side fell 9.0 ps after CLK crossed VDD/2 on its rising edge, but the output
of the side at the fixed gate fell 32.7 ps after the falling edge. That side
turns on only as the common source comes down, and the common source must
discharge through the tail each time. With the full bias resistors and a
second pair (20.5 ps variant), the differential crossings (gate against
gate, then output against output in each pair) followed the two CLK edges
within 1.2 ps of each other, so the pairs themselves were nearly symmetric.
In the 15.5 ps variant the second pair's crossings differed by 4.1 ps. The
rest came from the conversion to CMOS levels. The pair draws a slightly
different tail current in its two states, because the common source sits
0.2 V to 0.3 V higher with the driven side on, so the two outputs differ in
level (means of 1.48 V and 1.52 V in the 15.5 ps variant) and in the shape
of their edges. Each slicer cuts its own output at its own mean, and the two
halves reached the NAND pair 10.6 ps and 7.7 ps apart in the two variants.

Fix: none in the circuit. pa_clkgen keeps the present split. One run tried
the second of the two ways named below on the first pair alone (bias
resistors at full size): the pair's outputs went through 50 fF each to two
gates biased at 0.55 VDD, which fed two identical mirror-load stages (2 um
nfet pair, 4 um pfet mirror, tail from the same mirror) with their inputs
swapped. It gave 12.0 ps at tt for 17.38 mW. The two stage outputs crossed
VDD/2 3.7 ps apart, but about 220 ps after CLK, and their slow edges grew
that to 6.5 ps at the NAND inputs. The comparator is closer to the goal than
the slicer (its first pair is symmetric to about 1 ps at tt), and the
conversion to CMOS levels must compare the two outputs with each other, not
each with its own mean. Two ways remain to be carried through: mirror-load
stages with swapped inputs made fast enough, or a second pair whose loads
swing far enough to drive the buffers directly, fed through coupling
capacitors so that it can sit low enough. Either must then be run at the
five cases and over mismatch, and must stay within the 10% power margin (the
15.5 ps variant took 1.3 mW more than the present split).
