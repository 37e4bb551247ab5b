pa_array: the drawn bridge array
================================

The 31 bridge cells are drawn by one Magic Tcl script, layout/pa_array.tcl,
from the kit's device generators (nfet_01v8, pfet_01v8 and cap_mim_m3_1
through ``magic::gencell``). ``make layout`` writes build/layout/pa_array.gds
in about 3 s. The cells stand in one row at a 60 µm pitch, with a 33 µm feed
corridor between cell 15 and cell 16 (counted from 0), where the phase lines
and the enables enter. The array is 1893 µm by 259 µm (0.491 mm²).

.. image:: pa_array.png

The picture shows cells 15 to 17 and the corridor. layout/plot.py draws it
from the GDS (``make layout-png``).

Floor plan of a cell
--------------------

A cell is stacked across the row, from the OUTP edge to the OUTN edge:

=================  ===========  ======================================================
Band               y (µm)       Contents
=================  ===========  ======================================================
OUTP bus           0 to 12      metal4 and metal5 in parallel, the full array length
Slice A            14 to 29     the two pieces of XCA over the leg A switches
Supply zone A      30 to 32     VDD pad, VSS sheet, switch-node tabs of slice A
Lower block        33 to 111    XCD, XCD, XCDD rows; the leg A drivers from 75.6 up
Phase band         113 to 146   PHA, PHBB, PHB, PHAB on metal3 between five shields
Upper block        148 to 226   XCDD, XCD, XCD rows; the leg B drivers up to 184.0
Supply zone B      228 to 230   as zone A, for leg B
Slice B            231 to 245   the two pieces of XCB over the leg B switches
OUTN bus           247 to 259   as the OUTP bus
=================  ===========  ======================================================

The stack is mirrored about the middle of the phase band, so leg A and leg B
see the same wiring. Each slice's top plate steps straight onto its own bus,
each leg's switches take VDD and VSS from the zone next to them, and each
leg's drivers sit under the XCDD row next to the phase band and reach on
into the middle XCD row. A channel from
x = 26.3 µm to 33.7 µm runs up the middle of the cell with no MIM over it. It
carries the gate lines from the drivers to the switches, the phase and enable
taps, the driver supply vias and a VDDD island on metal3.

The generator draws a MIM of at most 30 µm a side, and its bottom plate
reaches 1.66 µm past the top plate on the right, with a via3 and a metal4
strip there. The slices and the decoupling capacitors are therefore split
into pieces that fit the pitch, with the area of the schematic's device:

=======  ====================  ===========================  ============
Device   Schematic (µm)        Drawn (µm)                   Area (µm²)
=======  ====================  ===========================  ============
XCA      27.7 x 27.7           2 pieces of 26.5 x 14.477    767.3
XCB      27.7 x 27.7           2 pieces of 26.5 x 14.477    767.3
XCD      70.6 x 70.6           8 pieces of 25.0 x 24.922    4984.4
XCDD     49.85 x 49.85         4 pieces of 25.0 x 24.850    2485.0
=======  ====================  ===========================  ============

LVS merges parallel MIMs by area, so the pieces match the single schematic
device. The output slices lie over the switches. The drivers lie under the
XCDD row and the inner half of the middle XCD row, and the outer XCD row of
each block covers bare substrate. In the lower block the 31 enable tracks
run under the middle XCD row, 3.4 µm clear of the lowest driver rail.

Each transistor keeps its generator guard ring as its body tie. The switches
are one generator call each (the pfet 32 fingers of 5 µm, the nfet 16
fingers of 4 µm). Their source
and drain bars run on metal2 onto 2 µm wide spines that reach the supply zone
(VDD through via3 onto the XCD top plates, VSS onto the bottom-plate sheet)
and the slice's bottom plate. The drivers are four chains of three rows each. The row nearest the phase
band holds the gated NAND, the next the two pre-drivers (one for the
turn-off half of the final stage, one for the turn-on half), and the last
the split final stage. Every terminal leaves on a metal1 riser to metal2
tracks on one side of its row, or to the VSS and VDDD rails on the other.
The NAND output and the two pre-driver outputs pass from row to row on
metal1 verticals just past the end of the NAND and pre-driver rows. The
pull-up chains are taller than the pull-down chains (their NAND stack
device and turn-off pre-driver are 6 µm), so the VDDD island and the VSS
crossings in the channel follow the pull-up chains.

Phase lines and enables
-----------------------

The four phase lines are 2.0 µm of metal3, 8 µm apart. A 1.0 µm metal3
shield tied to VDDD runs 2.5 µm from each side of every line, and metal4 is
left open above the lines. Every line runs the full array length and is fed
at the corridor, so the far taps are about 950 µm and 890 µm of line from
the feed. The order from the OUTP side is PHA, PHBB, PHB, PHAB. The leg A
drivers (PHA and PHBB) take their taps down and the leg B drivers (PHB and
PHAB) up. As the stack is mirrored, PHA and PHAB have taps of the same length
and shape, and so have PHB and PHBB. The chains on PHA and PHAB sit left of
the channel and the chains on PHB and PHBB right of it, so each line and its
complement feed mirrored chains of the other kind (a pull-up chain on PHA
against a pull-down chain on PHAB).

In the corridor the four feeds come down on metal1 from the OUTN edge, 2 µm
clear of the enable feeds. A feed to a lower line is longer, so it is wider
in proportion, and the four feeds have the same resistance (12.2 Ω). The
feeds stand 2.4 µm apart, so the split of a line into its left and right
parts differs between lines by up to 7.2 µm (0.17 Ω).

The 31 enable lines run on metal2 under the second row of the lower block,
below the VSS plates, in 16 tracks at 0.6 µm pitch. EN0 to EN15 leave the
corridor to the left and EN16 to EN30 to the right, on the same tracks. Each
cell reaches its own track with the two enable verticals in its channel.

Supplies and buses
------------------

================  ==========================================================
Net               Drawn
================  ==========================================================
OUTP, OUTN        12 µm of metal4 under 12 µm of metal5, via4 every 6 µm
VDD               metal5 over each decoupling block (78 µm wide), joined
                  across the corridor; the XCD top plates on metal4
VSS               the metal3 bottom plates of all decoupling pieces, joined
                  across the channel above and below the driver rows, and
                  between the two blocks by a metal2 strap in every cell;
                  the supply-zone sheets; the substrate through every nfet
                  guard ring
VDDD              metal5 over the phase band (35.8 µm, split at the
                  corridor), metal4 on both sides of the band, the metal3
                  shields
================  ==========================================================

Every strap runs the whole array length and can be fed from the pads at any
point along it. Each is labelled once, at cell 15.

Ports
-----

==========  =====================  ==============================================
Port        Labelled on            Place
==========  =====================  ==============================================
OUTP        metal5                 OUTP bus, over the corridor
OUTN        metal5                 OUTN bus, over the corridor
PHA..PHBB   metal1                 top of each corridor feed, at the OUTN edge
EN0..EN30   metal1                 top of each corridor feed, at the OUTN edge
VDD         metal5                 lower VDD strap, cell 15
VDDD        metal4                 VDDD band below the phase band, cell 15
VSS         metal3                 supply zone A sheet, cell 15
==========  =====================  ==============================================

Checks
------

All figures below come from the extracted layout, in the run of ``signoff
run signoff/pa_array.toml`` within the .ci/run of commit 42bb42b (DRC in the
kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen,
capacitance extraction, the own rows at tt, ss and ff, and the planted
fault). It ended SIGNOFF PASS.

==========================  ==============================================
Check                       Result
==========================  ==============================================
DRC, both decks             0 errors, 167 s
LVS                         match, 108 s, 1364 transistors and 124 MIMs
                            after merging (4898 transistor fingers and
                            496 MIM pieces as drawn)
Extraction (pex)            107 s
Own rows (phase-load        3 corners in 167 s
bench)
Planted fault               caught by LVS, 92 s
==========================  ==============================================

The phase-load bench (benches/array_phase_load.sp) disables every cell,
raises each phase line once from a 25 Ω source and integrates the charge it
takes, wiring and NAND inputs together:

=======  ========  ========  ========  ========  ================  ================
Corner   PHA       PHAB      PHB       PHBB      PHA against PHAB  PHB against PHBB
=======  ========  ========  ========  ========  ================  ================
tt       0.820 pF  0.813 pF  0.757 pF  0.761 pF  0.87 %            0.46 %
ss       0.821 pF  0.814 pF  0.758 pF  0.762 pF  0.82 %            0.52 %
ff       0.817 pF  0.810 pF  0.755 pF  0.759 pF  0.87 %            0.45 %
=======  ========  ========  ========  ========  ================  ================

The own rows phase_pair_a and phase_pair_b hold each pair within 2 % of its
mean, and array_area holds the drawn area under 0.5 mm².

Extracted wiring capacitance, total of each net to every other net:

==========================  =====================  =========================
Net                         Extracted              Schematic estimate
==========================  =====================  =========================
PHA, PHAB                   745 fF, 732 fF         279 fF (9 fF a cell)
PHB, PHBB                   680 fF, 674 fF         279 fF
OUTP, OUTN                  2757 fF, 2758 fF       none
switch node (each cell)     162 fF                 42 fF
pull-up gate (each cell)    48 fF (gpa), 41 fF     8 fF
pull-down gate (each cell)  30 fF (gna), 36 fF     4 fF
EN0 (longest), EN15         287 fF, 94 fF          none
==========================  =====================  =========================

The schematic estimates are the wire loads that the driver sizing assumed,
which the LVS copy of pa_cell leaves out. The gate figures vary by less than
1 fF from cell to cell. The switch node's 162 fF (cell 15) splits into
72 fF to its own output bus (in parallel with the slice, which is 1.53 pF),
41 fF to VDD and 36 fF to VSS (the switches' supply bars and spines under
the bottom plate), and 13 fF to the gates. So 77 fF of each switch node is
charged from the supply every cycle, 1.8 times the schematic's estimate.
The gate loads are five to nine times the estimates, mostly to VSS and
VDD.

Each phase line carries 0.82 pF to 0.89 pF in all, 1.6 to 1.8 times the
500 fF that pa_clkgen's output stages were sized for ("pa_clkgen: the two-phase clock
generator", section Drivers and phase lines). Of the wiring, 312 fF to
345 fF is to VDDD (the shields and the metal5 above) and 235 fF to 256 fF
to VSS. With 22.4 Ω of line to the farthest tap and about
0.43 pF on each half, the far cells lag the corridor by about 0.5 RC = 5 ps,
a hand estimate from these figures that no simulation has checked yet.

Wiring resistance for pa_core
-----------------------------

Extraction is capacitance only, so the resistance of the buses and straps is
computed from the drawn geometry with the kit's typical sheet resistances
(Magic extraction rules: metal1 and metal2 125 mΩ/sq, metal3 and metal4
47 mΩ/sq, metal5 29 mΩ/sq). A strap of end-to-end resistance R that collects
current evenly along its length dissipates as a lumped R/3 when fed from one
end, R/12 when fed at the middle, and R/48 when fed at the two quarter
points. These are estimates from the geometry, not from an extraction.

=====  =======================================  ===========  ===========  ===========
Net    Geometry along the row (1893 µm)         R end to     Fed at the   Fed at the
                                                end          middle       quarters
=====  =======================================  ===========  ===========  ===========
OUTP   metal4 12 µm ∥ metal5 12 µm              2.83 Ω       0.236 Ω      0.059 Ω
OUTN   as OUTP                                  2.83 Ω       0.236 Ω      0.059 Ω
VDD    2 x metal5 78.2 µm                       0.35 Ω       0.029 Ω      0.007 Ω
VSS    metal3, 111 µm without a break           0.80 Ω       0.067 Ω      0.017 Ω
VDDD   metal5 35.8 µm ∥ metal4 5 µm ∥           1.29 Ω       0.107 Ω      0.027 Ω
       metal3 shields 5 µm
=====  =======================================  ===========  ===========  ===========

For example, OUTP at 0.236 Ω against the 10 Ω that each side of the
differential load presents costs about 2 % of the coil power if the bus is
tied to its pads at the middle only, and 0.6 % with two taps.

Inside each cell the switch spines add, per leg, 0.52 Ω (VDD spine, 8.4 µm
of 2 µm metal2) plus 0.57 Ω (switch-node spine) to the pull-up path, and
0.66 Ω plus 0.43 Ω to the pull-down path. A conducting pair of one pull-up
and one pull-down therefore gains about 2.2 Ω per cell, 0.07 Ω for the
array, against the 1.18 Ω of the switches themselves. The phase lines are
1.41 Ω per cell pitch (2 µm of metal3).

Planted fault
-------------

tests/faults/slice_off_bus.patch stops the metal4 link from the top plates
of slice B 1 µm short of the OUTN bus, so every slice B floats. The
configuration's fault entry rebuilds the layout with ``make layout`` and
expects LVS to fail, which it does.

Extracted view for the benches
------------------------------

The models configuration simulates pa_array from the layout. ``make extract``
draws the array, extracts it in Magic (layout/extract.tcl) with wiring
capacitance down to the smallest coupling, finger by finger, and then merges
the parallel fingers with ``python3 -m wptdrive.fingers``. The result,
build/extracted/pa_array.spice, is named to signoff by the ``extracted`` key
of pa_array, and signoff checks that it matches the schematic and carries at
least half of Magic's own capacitance before any bench uses it.

Three details make this netlist usable:

* Magic extracts the hierarchy as drawn and writes it flat. A copy flattened
  inside Magic first lost the vias under the VDD metal5, and VDD fell apart
  into four nets.
* The script renames the 31 cell instances x0 to x30 from their place in the
  row and labels the switch nodes and switch gates of the unit cell, only in
  its own copy, so the GDS that DRC and LVS read is unchanged. wptdrive.fingers
  turns x0/swa into x0.swa, and the benches probe v(xcore.xarray.x0.swa) in
  both views.
* Magic's own merge (``ext2spice merge aggressive``) writes the whole
  diffusion area of a net on one merged device and lets its M= multiply it
  again. On the switch nodes that made the drain junctions 32 times too
  large, and a tt power run gave 315 mW in the bridge. wptdrive.fingers
  instead gives every terminal of a merged device the mean of its fingers'
  areas, so the net keeps its drawn total.

The merged netlist has 1364 transistors (merged from 4898 fingers), 496 MIM
pieces and 5736 coupling capacitors. A 16-period power run of it took
1 min 53 s of CPU at tt, against 1 min 50 s for the same deck on the
schematic, both run with ngspice directly on this machine while other runs
shared it.

The schematic keeps its wire estimates for the benches that still simulate
it: pa_cell has the extracted switch-node and gate loads between the marks
``begin estimated wire loads`` and ``end estimated wire loads``, and pa_array
the capacitance of each whole phase line between the same marks. ``make
layout`` strips both blocks from the copies that LVS reads (build/lvs/).
pa_core keeps the resistance estimates of the next section, which the
extracted view needs as well, because its extraction is capacitance only.

The harmonic bench stays on the schematic array (benches/harmonic.py), because
the second harmonic is judged over mismatch samples and a merged device draws
one mismatch value for all its fingers.

Not done
--------

- The OUTN bus runs along the far edge of the array, not beside OUTP along
  the pad side, because the cell is mirrored about the phase band. Its pads
  must reach it round the array ends or through the top level.
- The enable lines carry 0.08 pF to 0.24 pF each, so the pins need the
  drive of a sky130_fd_sc_hd__buf_8 (README, section EN pins).
- The extraction is capacitance only. The buses, straps and phase feeds keep
  their lumped resistance in pa_core, and the switch spines inside the cells
  (0.21 Ω for the array, from the resistance extraction) are in neither view.
- Antenna rules and density are not checked. ``make check`` runs
  ``make extract``, which draws the array first, before ``signoff run
  signoff/pa_array.toml``.

Resistance extraction
---------------------

``make rextract`` draws the array, extracts its wiring resistance in Magic
(layout/rextract.tcl) and reduces the resistor network to the figures that
pa_core lumps (layout/rextract.py). It is not part of ``make check``. One run
on the layout of this commit took 4 min 16 s of wall time on one core, about
3 min of it in Magic (1 GB of memory) and about 1 min in the reduction, which
makes 64 DC solves and 4 grid solves in ngspice. Every extracted figure in
this section is from that run, on the extracted layout, with the typical
sheet resistances of Magic's extraction rules.

Magic reads the GDS with the cells flattened on input (``gds flatglob``) and
then runs ``extract``, ``ext2sim``, ``extresist all`` with simplification off,
and ``ext2spice extresist on``. The network is written to
build/rext/pa_array.res.ext and the netlist to build/rext/pa_array_rext.spice.
Two details matter. If the cells are flattened after reading instead, the
metal5 of VDD loses its link to the metal4 below it and VDD falls apart into
separate nets. And extresist starts a net only from a driving transistor or
a port, so every label is made a port first, otherwise OUTP, OUTN, the phase
lines and the enables are skipped.

Each figure is one DC solve of one net. Every cell draws the same current,
the feed points are held at 0 V, and the figure is the resistance that
dissipates the same power, the sum of V times I over the taps divided by the
square of the total current. A bus or strap is fed across its width at the
two cell columns nearest its quarter points (x = 467 µm and 1426 µm), as
pa_core assumes. The bus taps are the slices' top plates, and a strap takes
each cell's current across its width at x = 13 µm and 47 µm of the cell.
Magic models a transistor's diffusion and contacts from a single point at
the gate edge, up to 370 Ω for an end finger, so the reduction cuts every
resistor of 9.2 Ω or more (Magic's mcon is 9.3 Ω a cut) and keeps the metal.
A switch's current then enters the metal where those cuts land, in
proportion to their conductance. For example, the pull-up figure of a leg is
the resistance from the pfet's metal1 stripes, through its via1s, its metal2
bar and its spine, to the strap of the decoupling block next to it.

Estimates from section "Wiring resistance for pa_core" against the extraction:

=======================================  ==========  ===========  ==========
Figure                                   Estimate    Extracted    Change
=======================================  ==========  ===========  ==========
OUTP bus, fed at the quarters            0.059 Ω     0.0417 Ω     -29 %
OUTN bus, fed at the quarters            0.059 Ω     0.0418 Ω     -29 %
OUTP bus, fed at the middle              0.236 Ω     0.178 Ω      -24 %
OUTP bus per cell pitch                  0.090 Ω     0.0645 Ω     -28 %
VDD strap, fed at the quarters           0.007 Ω     0.0066 Ω     -6 %
VSS strap, fed at the quarters           0.017 Ω     0.0103 Ω     -39 %
VDDD strap, fed at the quarters          0.027 Ω     0.0203 Ω     -25 %
Pull-up, VDD side                        0.52 Ω      1.44 Ω       x 2.8
Pull-up, switch-node side                0.57 Ω      1.95 Ω       x 3.4
Pull-down, VSS side                      0.66 Ω      1.33 Ω       x 2.0
Pull-down, switch-node side              0.43 Ω      1.77 Ω       x 4.1
Conducting pair, each cell               2.2 Ω       6.5 Ω        x 3.0
Conducting pair, the array               0.07 Ω      0.21 Ω       x 3.0
Phase-line corridor feed                 12.2 Ω      20.3 Ω       +67 %
Phase line per cell pitch                1.41 Ω      1.41 Ω       0 %
=======================================  ==========  ===========  ==========

After this run the corridor feeds got cut arrays the width of the feed where
they land on their lines (feed_tap in layout/pa_array.tcl). A second run of
``make rextract`` on that layout gave 14.0 Ω (PHA), 14.2 Ω (PHBB), 14.1 Ω
(PHB) and 14.7 Ω (PHAB) for the feeds, within 20 % of the 12.2 Ω that
pa_core keeps, and the buses, straps and switch paths as in the table.

The switch figures are for cell 16 (leg A pull-up, leg B pull-down). Cells
15 to 17 give 1.33 Ω to 1.50 Ω for the VDD and VSS sides, and within 1 % of
the figures above for the switch-node sides. The estimates of these four
rows are the spines alone. The pair is 6.48 Ω with leg A pulling up and
6.53 Ω with leg B. The switch-node side runs to Magic's bottom-plate
terminal of each slice piece. The four phase lines agree within 0.06 Ω.

Three figures have no estimate. With the current entering at the switches'
own contacts instead of across the strap, VDD is 0.059 Ω and VSS 0.065 Ω
fed at the quarters. About three quarters of each is the VDD-side or
VSS-side figure above, divided among the 31 cells. VDDD from the driver
transistors' contacts is 0.076 Ω, of which about 0.056 Ω is the drivers' own
rails and risers.

The figures were checked against the drawn geometry as follows.

- Phase feed. The PHA feed is 141.6 µm of metal1, 1.44 µm wide (12.29 Ω),
  and lands on the line through one via1 cut (4.5 Ω) and one via2 cut
  (3.41 Ω), which makes 20.2 Ω against 20.36 Ω extracted. The estimate left
  out the two cuts. The line itself is 0.047 Ω/sq over 60 µm of 2 µm, 1.41 Ω
  a pitch, as extracted.
- Spines. The pull-up VDD side is the 0.52 Ω spine, plus the supply
  zone's via2 and via3 (16 cuts each, 0.21 Ω each), plus about a third of the
  1.07 Ω of the metal2 bar that collects the 17 source stripes, about 1.4 Ω
  in all. The switch-node side adds to its 0.57 Ω spine the via2 of the slice
  tab, which is 1.6 µm by 0.4 µm with 4 cuts (0.85 Ω), and its bar, about
  1.9 Ω. The extraction gives 1.44 Ω and 1.95 Ω.
- Output bus. The bus metal4 joins the metal4 over each slice's top plate,
  which covers 52 µm of every 60 µm pitch up to y = 28.4 µm. Magic's network
  counts that metal4 as if the whole height carried current along the row,
  0.116 Ω of metal4 a pitch against 0.235 Ω for the 12 µm bus. A grid of
  0.25 µm squares of the same metal4 over whole pitches, in
  layout/rextract.py, gives 0.175 Ω, and with the metal5 in parallel
  (0.145 Ω) 0.0793 Ω a pitch. That is 0.052 Ω fed at the quarters, 12 %
  below the estimate. So the extraction is about 20 % low here and the
  estimate holds within 20 %.
- VSS strap. The metal3 is 163.3 µm high over 54.3 µm of a pitch and 89.5 µm
  high where it crosses the channel (5.7 µm). Even with each cross-section at
  one potential, which can only lower the resistance, that is 0.0186 Ω a
  pitch, above the extracted 0.0160 Ω. Magic's figure is therefore low, as
  on the bus. The same bound gives at least 0.0122 Ω fed at the quarters,
  28 % below the estimate.

The VDD and VDDD straps were not checked on a grid. Their metal4 joins the
metal4 over the decoupling MIMs in the same way, so the extracted 0.0066 Ω
and 0.0203 Ω are likely low as well.

The bus and strap estimates in pa_core therefore stand within about 20 % or
on the high side. The spines are about three times their estimates and the
phase feeds 67 % above theirs, because both left out via cuts (the slice tab
and the supply zones, and the single cuts where each feed lands on its
line). pa_core has the feeds at 12.2 Ω and no spines, and its values are
unchanged.

Not extracted or not reduced:

- Capacitance. This run extracts resistance only. The capacitances above come
  from signoff's extraction.
- The transistors' diffusion, contacts and poly, which Magic models from one
  point per finger. The gate resistance of the switches is not covered.
- The enable lines, the drivers' internal nets and the gate lines from the
  drivers to the switches.
- Corners. Only the typical sheet resistances were used.
- No bench has simulated the extracted resistor network.
