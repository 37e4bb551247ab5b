Switch sizing
=============

The bridge switches follow the method of "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (section 2.3,
equations 10 to 15, and the iteration of section 2.5). We differ from the
paper in one respect: the PMOS is wider than the NMOS, by about
sqrt(rho_p cg_n / (rho_n cg_p)), which gives the least Ron,n + Ron,p for a
given gate charge.

Block runs
----------

``benches/switch_char.sp`` measures Ron times W of a 10 um device (nf = 10)
against VDS at VGS = VDD, and the gate charge of a step from 0 to VDD with the
drain switching a 1 kohm load. Run with
``signoff sim signoff/libwptdrive.toml switch_char --corner C`` on the
schematic:

======  ========  ========  ========  ========  ==========  ==========
Corner  rho_n     rho_n     rho_p     rho_p     cg_n        cg_p
        100 mV    300 mV    100 mV    300 mV
======  ========  ========  ========  ========  ==========  ==========
tt      877       1035      3801      4257      1.44 fF/um  1.03 fF/um
ss      1332      1599      4849      5481      1.37 fF/um  1.01 fF/um
ff      574       673       3170      3593      1.51 fF/um  1.05 fF/um
======  ========  ========  ========  ========  ==========  ==========

rho is in ohm um. The pfet is at the top of the range that the plan allowed
for (2.5 to 4.5 kohm um).

Optimum width
-------------

``python3 scripts/sizing.py`` first takes a = Ron W per metre of NMOS width
and b = 3 (Cg,n + k Cg,p) (both legs, drivers at 1.5 times the switch gates),
evaluates equation 13 for the optimum width, then recomputes the drops with
equation 1 and repeats:

=========  =======  =======  =====  ==========  =======  =======  =======
Iteration  VDS,n    VDS,p    Wp/Wn  a (mohm m)  Wn (um)  Wp (um)  eta_max
=========  =======  =======  =====  ==========  =======  =======  =======
1          100 mV   300 mV   2.61   2.51        828      2159     57.4%
2          105 mV   196 mV   2.53   2.47        826      2085     57.7%
3          106 mV   192 mV   2.52   2.47        826      2082     57.8%
=========  =======  =======  =====  ==========  =======  =======  =======

It settles in the third pass. The optimum of equation 13 has Ron,n + Ron,p of
3.0 ohm, which is right for a load that may be chosen (equation 15). Our load
is fixed at about 20 ohm by the specification's L-match, and with 3 ohm the
coil would get about 19.3 dBm at tt, so the width is set by the coil power
instead.

Width for the fixed load
------------------------

The second part of the script repeats the iteration of section 2.5 with the
load fixed: for each width it settles the drops at the peak bridge current
(44 mV and 79 mV at the chosen width, far below the optimum's), takes Ron
from the block runs at those drops, and scales the coil power of a measured
power run by the change of the bridge's series resistance. The reference run
is the tt power run of this commit at 64 um and 160 um per cell (20.16 dBm,
schematic with the drawn wire loads). Switch-gate power is scaled with the
width from the 74 mW of the loss budget below, which overstates the saving a
little because the gate wiring stays.

=======  =======  ===============  ==========  ==============  ============
Wn (um)  Wp (um)  Ron,n + Ron,p    Coil power  Over 20.15 dBm  Switch gates
=======  =======  ===============  ==========  ==============  ============
56       140      1.36 ohm         20.09 dBm   -0.06 dB        65 mW
60       150      1.27 ohm         20.13 dBm   -0.02 dB        69 mW
64       160      1.18 ohm         20.16 dBm   0.01 dB         74 mW
68       170      1.11 ohm         20.19 dBm   0.04 dB         79 mW
75       188      1.01 ohm         20.23 dBm   0.08 dB         87 mW
=======  =======  ===============  ==========  ==============  ============

A power run of the first-cut chains at 60 um and 150 um (variant w60 below)
gave 0.04 dB less coil power and 4.8 mW less supply than at 64 um and 160 um,
close to the scaling. The width stays at 64 um and 160 um, because the
narrower switches would take the coil below 20.15 dBm, which keeps 0.15 dB
over the 20 dBm of function_typical for extraction. Each 4 um of NMOS moves
the efficiency by only about 0.35 points, against 1.5 to 2.7 points for the
chain sizes below.

Drivers
-------

Each switch gate has its own chain: a NAND of its phase and EN, then two
pre-drivers, then a final stage split into a turn-off half and a turn-on half
with separate gates. The pre-driver of the turn-on half is skewed so that its
output moves last when the switch turns on and first when it turns off, so the
two halves never conduct together. Widths in um, with fingers in parentheses:

===============================  ====================  ====================
Stage                            Pull-up chain         Pull-down chain
                                 (PMOS gate)           (NMOS gate)
===============================  ====================  ====================
NAND, phase input                nfet 2, pfet 2        nfet 2, pfet 2
NAND, EN input                   nfet 4.25, pfet 4     nfet 7 (2), pfet 1
Pre-driver of the turn-off half  nfet 2.8, pfet 4.25   nfet 1, pfet 1
Pre-driver of the turn-on half   nfet 1, pfet 1.5      nfet 1.25, pfet 2.5
Turn-off half                    pfet 24 (6)           nfet 4 (2)
Turn-on half                     nfet 10 (4)           pfet 9.6 (3)
Switch                           pfet 160 (32)         nfet 64 (16)
===============================  ====================  ====================

The chains are about 0.7 of the first split design, with three changes of
timing. A run at full code shows why (waveforms of cell 0 in the sensed power
bench, tt): both edges of the switch node are hard-switched, because the
load current at the edges (about 2 mA a cell) moves a switch node, about
0.35 pF, by only 0.4 V in the dead time. The switches therefore gain nothing from
a long dead time, while every picosecond in which neither switch conducts
costs coil power. What we found, one change at a time:

- Scaling every chain device by 0.7 saved 14 mW and cost 0.07 dB of coil
  power, and by 0.5 saved 28 mW for 0.18 dB (variants e1 and e2). The limit
  is the gap at the falling edge at ff, where the PMOS must be off before the
  NMOS turns on. On that path the nfet of the turn-off pre-driver and the
  turn-off half are kept at 0.8.
- A late NMOS turn-off raises the coil power for little supply. It shortens
  the time after the NMOS lets go in which the switch node waits for the
  PMOS. The pull-down chain's turn-off pre-driver is a 1 um pfet and its
  turn-off half 4 um, with the pull-down NAND's EN nfet at 7 um so that a
  rising EN still turns the NMOS off before the PMOS turns on.
- A faster PMOS turn-on (stronger turn-on pre-driver, variant b3) added
  5 mW of switching loss and almost no coil power. A slower one (b5) saved
  supply but lost more coil power than it saved. The turn-on paths therefore
  stay as they were relative to the switch.

The pull-down NAND's EN nfet has two fingers of 3.5 um, because one finger
of 7 um would make its row taller. The row is one finger longer and still
ends 2 um short of the joins between the rows.

A disabled cell holds both legs low exactly as before: EN low forces every
NAND high, which turns both PMOS off and both NMOS on. The off bench gives
-146 dBm, -137 dBm and -92 dBm in the coil at code 0 at tt, ss and ff with
this cell, and 0.87 dBm at tt in a copy with the planted fault that ties the
leg A pull-up NAND's EN inputs to VDDD.

Phase edges get the dead time of pa_clkgen (40 ps at tt). Enable edges get
none, because EN reaches both chains of a leg at the same instant, so the
gap at a rising EN comes only from the chains: the pull-down NAND trips
early (7 um nfet against a 1 um pfet on EN) and the pull-up NAND late (4 um
pfet against 4.25 um of nfet). The pull-up NAND's EN nfet must not be smaller.
When EN falls at the instant PHA rises, as it does at ss in the gate gap
bench, a weaker stack leaves the PMOS gate with a runt that never reaches
its threshold, and the bench's enable measure then finds no edge and fails
(failure note Enable edge inside a phase edge).

``benches/gate_gap.sp`` runs the whole array for 6 ns with a 19 ohm load in
place of the L-match (its impedance at 990 MHz), which settles in two periods.
It prints the time from the outgoing switch gate crossing its threshold to
the incoming one crossing its own, at the phase edges of cells 0 and 16 and at
four enable edges of cell 30. The thresholds come from the kit model at the
corner (vth of one 5 um finger at 50 mV). The own row gate_overlap holds the
least gap to zero or more. Gaps on the schematic, with the pa_cell of this
commit (``signoff sim signoff/libwptdrive.toml gate_gap --corner C``), the
least of legs A and B (cells 0 and 16 give the same figures):

======  ================  ================  ================  ================
Corner  Phase, PMOS off   Phase, NMOS off   EN on (NMOS off,  EN off (PMOS off,
        to NMOS on        to PMOS on        PMOS on)          NMOS on)
======  ================  ================  ================  ================
tt      22 ps             37 ps             15 ps             114 ps
ss      53 ps             62 ps             23 ps             188 ps
ff      6.7 ps            26 ps             6.7 ps            129 ps
======  ================  ================  ================  ================

The first split design had 31 ps, 86 ps, 24 ps and 111 ps at tt and 14 ps,
71 ps, 24 ps and 99 ps at ff with the first-cut wire estimates, and a least
gap of 24.7 ps, 31.3 ps and 11.1 ps at tt, ss and ff with the drawn ones. The
shorter gaps are the point of the new sizes. At ff only 6.7 ps is left, so
extraction of the driver wiring must be checked against this bench first.

Variants
--------

Each variant changed only the chain devices of pa_cell (switches at 64 um
and 160 um unless noted) and was run at tt in the deck that
``signoff sim signoff/libwptdrive.toml power --corner tt`` writes, run
directly in ngspice with 0 V sources added to sense the sub-blocks (they
change no figure), and in the gate gap deck at ff. Schematic with the drawn
wire loads, 16 periods. Efficiency and supply are those of the power bench.

=======  ============================================  =====  ==========  ======  =====  ==========
Variant  Change against the first split design         Coil   Efficiency  Supply  VDDD   Least gap
                                                       (dBm)  (%)         (mW)    (mW)   at ff (ps)
=======  ============================================  =====  ==========  ======  =====  ==========
base     first split design (commit f7c9325)           20.09  38.04       268.4   129.3  11.1
v1       turn-on halves 7 um                           19.83  38.02       253.1   122.1
b1       turn-on halves 20 um and 14.7 um              20.08  37.08       274.5   135.6
b3       pull-up turn-on pre-driver pfet 4 um          20.10  37.08       276.2   131.7
b5       pull-up turn-on pre-driver pfet 1.4 um        20.00  37.88       263.8   128.8
c1       NAND gates about 0.6                          20.05  38.13       265.2   127.4  fails (1)
c2       turn-off pre-drivers about 0.7                20.14  38.30       269.9   127.7  8.2
c4       turn-off halves 24 um and 8 um                20.10  38.30       267.1   126.7  2.0
w60      switches 60 um and 150 um                     20.05  38.40       263.6   125.9
d3       pull-down turn-off path weaker                20.14  38.28       269.8   128.0  6.4
e1       every chain device 0.7                        20.02  39.58       254.1   115.9  0.1
e2       every chain device 0.5                        19.91  40.72       240.6   106.0  fails (2)
g1       e1, pull-up turn-off path 0.8, late NMOS off  20.10  40.10       255.2   115.9  11.6
h4       g1, smaller NANDs, later NMOS off             20.14  40.43       255.7   113.0  7.0 (3)
vd       as built, NMOS off later still                20.19  39.86       261.9   115.2  3.2
built    as built                                      20.16  39.97       259.4   115.3  6.7
=======  ============================================  =====  ==========  ======  =====  ==========

(1) The bench's enable-off measure found no edge. (2) The PMOS turned off
after the NMOS turned on, by 14 ps. (3) At ss the enable-off measure found no
edge (the runt case above), so h4 was not kept although it was the most
efficient variant that met the gaps at ff.

Scaling the chains is worth 1.5 to 2.7 points, and every other change is
worth a few tenths at most, each bought with coil power or with gap margin.
The built design is the most efficient that keeps 20.15 dBm at tt, a
measurable gap at every corner and every enable edge, and rows that fit.
It misses the 42% we aimed for at tt by 2 points (failure note Efficiency of
the chain sizes below 42%).

Supply decoupling
-----------------

Each cell keeps its 10 pF VDD and 5 pF VDDD slices of cap_mim_m3_1, 310 pF and
155 pF in the array. Against 150 pH of supply loop they resonate at 740 MHz
and 1.04 GHz, next to the carrier, and each edge draws about 19 pC of gate
charge from VDDD, which alone moves it by some 120 mV. The power bench shows
the result as supply_excursion_mv (table below), far over the 90 mV we aimed
for.

We tried thin-oxide MOS capacitors of nfet_01v8 with 4 um gates under the
slices, 23 pF on VDD (750 um of gate width, 3000 um2) and 19 pF on VDDD
(600 um) per cell, which brings the array to about 1 nF and 0.7 nF and the
resonance down to 400 MHz to 500 MHz. These are tt runs of the sensed copy of
the power bench described under the loss budget (schematic, 16 periods), with
the split drivers. In the two trial runs their final stages differed from the
built ones by under 0.5 um.

==========================================  =========  =========  ==========  ===========
Decoupling                                  VDD        VDDD       Supply      Efficiency
==========================================  =========  =========  ==========  ===========
MIM slices only (as built)                  212 mV     247 mV     244 mW      42.7%
MOS capacitors added directly on the rails  83 mV      81 mV      224 mW      46.9%
MOS capacitors behind 4.8 ohm each          73 mV      76 mV      237 mW      44.3%
==========================================  =========  =========  ==========  ===========

With the capacitors directly on the rails the supply power was 23 mW below the
sum of the sub-block powers of the same run. The undamped ring lasted through
the whole run and moved energy in and out of the rails within the one period
over which the bench averages, so that efficiency is not real. Behind 4.8 ohm
of res_generic_po (a Q of 2 to 3) the parts added up to within 1 mW. The
drivers then took 107 mW instead of 120 mW, because a quiet VDDD no longer
slows the edges.

The damped version is not in this commit. Its ss power run was still running
after the 30 minutes that signoff allows a run on this shared machine, and
its ff run stopped at 8.8 ns with "timestep too small" on the branch of an
output bondwire (a variant with 15 um fingers in the capacitors did not finish
either). The MOS capacitors made each run three to four times slower, which CI
cannot afford as it stands (doc/failures, supply ring).

Loss budget
-----------

One tt power run at full code on the schematic with the drawn wire loads,
16 periods, with the figures of its last period. Each line was measured in
the sensed copy of the power bench described under Variants: 0 V sources in
cell 0 sense the supply of its NAND gates, of its pre-drivers and of its
final stages, the current into each switch gate and each switch drain, and
the line is 31 times that of cell 0 (all cells switch alike at full code).

================================  ===========  =========  ================================================
Line (mW)                         First split  As built   How it was obtained
================================  ===========  =========  ================================================
Coil power, fundamental           102.1        103.7      Fourier component of the coil current
Switch gates                      75.2         74.3       positive charge into the 124 switch gates, times VDD f
Final driver stages, own          7.8          5.4        final-stage supply power minus the switch gates
NAND gates                        8.6          5.7        their supply power
Pre-drivers                       21.4         14.6       their supply power
Clock generator and phase lines   16.3         15.4       VDDD power less that of the 31 cells
Switch-node charge and overlap    18.1         19.3       switch dissipation while abs(VDS) > 0.25 V
Conduction                        6.9          7.3        switch dissipation while abs(VDS) <= 0.25 V
Network and bias                  12.0         13.7       the rest (bondwires, L-match, pads, bias, taps)
Supply                            268.4        259.4      board supply power
Efficiency                        38.0%        40.0%
================================  ===========  =========  ================================================

The first column is the first split design of commit f7c9325 in the same
bench. As a check, 74 mW of switch gates is C VDD^2 f with C = 23 pF, or
187 fF a gate, against 165 fF and 92 fF of PMOS and NMOS gate
from the characterisation plus 50 fF and 35 fF of wiring. The clock line
checks too: four phase lines of 0.68 pF to 0.74 pF and 31 NAND inputs of
about 4 fF each are 3.4 pF, or 11 mW, and pa_clkgen's own stages the rest.

The chains (NAND, pre-drivers, final stages) take 26 mW, against 38 mW
before, and the switch gates and the phase lines, which no chain size
changes, take 90 mW. That is why 42% is out of reach with chain sizes alone
at the present width: it would need the supply at 246 mW with the coil at
103.5 mW, 13 mW below the built design.

As built
--------

Each cell has 64 um of nfet (16 fingers of 4 um) and 160 um of pfet
(32 fingers of 5 um) per leg, so the array has 1984 um and 4960 um per leg and
Ron,n + Ron,p = 1.18 ohm at tt. Figures of the power bench at full code, on the
schematic with the drawn wire loads
(``signoff sim signoff/libwptdrive.toml power --corner C``, the run at 85 C
left out):

=====================  =========  =========  =========
Figure                 tt         ss         ff
=====================  =========  =========  =========
coil_dbm               20.16      18.77      21.16
efficiency_pct         39.97      39.39      40.06
supply_mw              259.4      191.3      326.4
driver_mw              115.3      90.6       142.3
bridge_mw              144.1      100.7      184.1
supply_excursion_mv    332        336        247
first_edge_ps          892        1057       727
settle_db              0.0004     0.0143     0.0032
=====================  =========  =========  =========

The first split design gave 20.09 dBm, 18.62 dBm and 21.17 dBm and 38.0%,
36.4% and 38.4% in the same runs (.ci/run of commit f7c9325). The first
bridge edge moved by +8 ps, +46 ps and +16 ps against the steady start's
numbers, so the one at ss was moved to 1049 ps in the steady-start script
(``make steady``), which left 7.5 ps. At ss the run has not settled to
0.01 dB in 16 periods, as before (power_settled stands in signoff/pending).
Its efficiency moved from 39.9% to 39.5% and 39.4% as the start was moved
twice, so the ss figure is uncertain by a few tenths. The same
variant with turn-on halves of 9.8 um and 9.45 um stopped at ss at 14.3 ns
with "timestep too small" at a pad diode node; 10 um and 9.6 um run through.
No run with extracted wiring was made, and the runs at 85 C were not repeated.

Layout
------

The chain rows of the array's layout script carry the sizes above (``make
layout``). Every row keeps its finger count except the pull-down NAND row,
which gains the second finger of its EN nfet, and no row is taller than
before. ``signoff run signoff/pa_array.toml --only lvs`` and ``--only drc``
pass on the drawn array of this commit (105 s and 169 s).

On the extracted array
----------------------

The benches now simulate the drawn array from its extraction (doc/layout.rst),
which adds the wiring of the drivers' own nets: 19 fF to 22 fF on each NAND
output, 12 fF to 18 fF on each pre-driver output and 6 fF on each NAND stack
node. On it the design above gave 13.1 dBm at ss, because the NMOS gates
never reached the rail (doc/failures, NMOS gates short of the rail at ss).
The pull-down chains' turn-on path is therefore stronger than in the table's
first version: a 2 um phase pfet in the NAND (was 1.25 um), the same as the
pull-up NAND's so that each phase line and its complement carry the same
gates (phase_pair_a of the drawn array missed its 2% at 1.75 um), and a
1.25 um nfet in the turn-on pre-driver (was 1 um). Back at 2.5 um and 1.5 um, the
first split design's sizes, the ss run gave 18.86 dBm, but the NMOS turned
on early enough at tt and ff to overlap the PMOS, and the bridge took
167 mW at tt and 244 mW at ff. The schematic now carries the drivers'
wiring as estimated wire loads, and the table above has the built sizes.

Power bench at full code on the extracted array, from the .ci/run of commit
42bb42b on a clean clone:

=====================  =========  =========  =========
Figure                 tt         ss         ff
=====================  =========  =========  =========
coil_dbm               20.19      18.99      21.17
efficiency_pct         37.74      38.10      35.11
supply_mw              276.7      207.8      373.0
driver_mw              129.4      100.7      165.9
bridge_mw              147.3      107.1      207.1
supply_excursion_mv    337        306        266
settle_db              0.0183     0.0118     0.0312
=====================  =========  =========  =========

The drivers take 14 mW more at tt than on the schematic without the driver
wiring, and efficiency falls by 2.2 points at tt and 5 points at ff. The
extra delay of the driver wiring also closes the dead time that the late
NMOS turn-off left: the gate_gap bench of the same run finds the incoming
switch of a leg crossing its threshold before the outgoing one by up to
39 ps at tt and 50 ps at ff at phase edges, and by up to 52 ps at enable
edges, and at ss it finds no enable-on edge in its PHB window. That
overlap is most of the bridge's 207 mW at ff.

Two stronger turn-off pre-driver pfets in the pull-down chains were run on
the extracted array (power and gate_gap benches, ``signoff sim`` at each
corner):

=======  ======================  ======================  ======================
pfet     tt                      ss                      ff
=======  ======================  ======================  ======================
1 um     20.19 dBm, 37.7 %,      18.99 dBm, 38.1 %,      21.17 dBm, 35.1 %,
(built)  gap -47 ps              gap -4 ps, enable       gap -52 ps
                                 window empty
2 um     20.08 dBm, 38.0 %,      18.46 dBm, 35.3 %,      21.15 dBm, 36.7 %,
         gap -11 ps              enable window empty     gap -23 ps
3.5 um   19.78 dBm, 36.2 %,      16.58 dBm, 24.4 %,      21.03 dBm, 36.5 %,
         gap +23 ps              enable window empty     gap +6.5 ps
=======  ======================  ======================  ======================

The gap is the least of the phase and enable edges, and the 2 um and 3.5 um
rows were run with the steady start of the built design. A faster NMOS
turn-off removes the overlap at tt and ff but lengthens the dead time at
ss, where the switch nodes then stall and the coil power drops below the
18 dBm of coil_power. So the 1 um pfet was kept, and gate_overlap stands
in signoff/pending. An enable edge needs dead time of its own, for example
a later EN at the pull-up NANDs, and the phase edges a turn-off that tracks
the corner, rather than one fixed strength for every corner.

An enable latch in each leg, open only in the leg's own low half, was drawn
and run on the extracted array as a further attempt at the enable-edge
overlap. It moved each enable edge onto a phase edge but left the overlap of
that phase edge (-61.4 ps at tt and -57.2 ps at ff after an enable rise), lost
the second leg at ss, and cost about 1.4 points of efficiency at tt, so it was
not kept (failure note "Enable latches without the overlap they were meant to
remove").

Loss budget of the extracted array
----------------------------------

The same lines as the loss budget above, now on the extracted array at tt and
ss, from a sensed copy of the power bench deck of the .ci/run of commit
ba02a44 (16 periods, last period). The 0 V sources sit in every cell, and
each line is the sum over the 31 cells. The sources moved coil power by
0.003 dB and the supply by 0.9 mW at tt against the unsensed run, so the
lines below add up to the sensed run's own supply. Every cell's switches
dissipate within 1% of the others, except the two end cells (0 and 30),
which take 5% and 1% more.

================================  =========  =========  ==========================
Line (mW)                         tt         ss         Schematic at tt (above)
================================  =========  =========  ==========================
Coil power, fundamental           103.4      78.8       103.7
Switch gates                      72.1       55.0       74.3
Final driver stages, own          5.7        4.4        5.4
NAND gates                        15.0       11.7       5.7
Pre-drivers                       25.0       19.1       14.6
Clock generator and phase lines   14.9       11.9       15.4
Switch-node charge and overlap    33.2       18.5       19.3
Conduction                        7.1        7.4        7.3
Network and bias                  9.8        6.2        13.7
Supply                            286.2      213.0      259.4
Efficiency                        36.1%      37.0%      40.0%
================================  =========  =========  ==========================

Against the schematic, extraction moves three lines. The switch-node line
nearly doubles at tt, which is the overlap of the gate_gap bench, and stays
at the schematic's figure at ss, where the legs overlap by 3.5 ps at most at
phase edges.
The NAND gates and pre-drivers take 20 mW more at tt. Their power is the same
in every cell (the sum over the cells is 31 times that of cell 0 within
0.3%), so the slow phase edges at the far end of the lines do not cause it.
Their own wiring (19 fF to 22 fF on each NAND output, 12 fF to 18 fF on each
pre-driver output), as far as the schematic run above lacked it, is the
candidate left, and these runs do not separate it. The switch gates, the clock generator
and the phase lines, which no chain size changes, take 87 mW at tt.

For 40% at tt the supply must fall to 258 mW at this coil power, 28 mW below
today. Removing the overlap alone is worth up to about 14 mW at tt (the
switch-node line back to the schematic's 19.3 mW), and the chains' 20 mW
above the schematic is the next largest term. The interlock that should have removed the overlap cost more
than it saved (failure note "Turn-on interlock that serialises the switch
edges"), so there is no "after" column yet.
