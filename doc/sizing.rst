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
is the tt power run of this commit at 64 um and 160 um per cell (20.19 dBm,
schematic). Switch-gate power scales with the width from the 58 mW of the
loss budget below.

=======  =======  ===============  ==========  ==============  ============
Wn (um)  Wp (um)  Ron,n + Ron,p    Coil power  Over 20.15 dBm  Switch gates
=======  =======  ===============  ==========  ==============  ============
56       140      1.36 ohm         20.12 dBm   -0.03 dB        51 mW
60       150      1.27 ohm         20.16 dBm   0.01 dB         54 mW
64       160      1.18 ohm         20.19 dBm   0.04 dB         58 mW
68       170      1.11 ohm         20.22 dBm   0.07 dB         62 mW
75       188      1.01 ohm         20.26 dBm   0.11 dB         68 mW
=======  =======  ===============  ==========  ==============  ============

The scaling agrees with a run of the same drivers at 75 um and 190 um, which
gave 20.27 dBm. The power changes by only 0.03 dB for each 4 um of NMOS, while
the switch gates change by 4 mW, so we built 64 um and 160 um per cell and
leg, the narrowest width that keeps the 0.15 dB of spare over the 20 dBm of
function_typical. That leaves only 0.04 dB for extraction, which we accept
because efficiency is the tighter row. The wiring resistance of the grid and
the bondwires is already in the schematic, so extraction mainly adds
capacitance, which slows the edges and costs efficiency more than power. If
the extracted array misses 20.15 dBm, 68 um and 170 um buys 0.03 dB for 4 mW
of gate power and about 2 mW in the chains.

Drivers
-------

Each switch gate has its own chain: a NAND of its phase and EN, then two
pre-drivers, then a final stage split into a turn-off half and a turn-on half
with separate gates. The turn-off half is large, so a switch is cut off fast
(a 30 um pfet for the 160 um PMOS, a 10 um nfet for the 64 um NMOS), and the
turn-on half has about half its drive. The pre-driver of the turn-on half is
skewed so that its output moves last when the switch turns on and first when
it turns off, so the two halves never conduct together. The loss budget below
measures their common current at under 0.1 mW for the whole array. Widths in
um, with fingers in parentheses:

==============================  ====================  ====================
Stage                           Pull-up chain         Pull-down chain
                                (PMOS gate)           (NMOS gate)
==============================  ====================  ====================
NAND, phase input               nfet 3, pfet 3        nfet 4, pfet 2.5
NAND, EN input                  nfet 6, pfet 3        nfet 4, pfet 1
Pre-driver of the turn-off half nfet 3.5, pfet 6      nfet 1.5, pfet 3.5
Pre-driver of the turn-on half  nfet 1.5, pfet 2      nfet 1.5, pfet 3.5
Turn-off half                   pfet 30 (6)           nfet 10 (2)
Turn-on half                    nfet 14 (4)           pfet 13.5 (3)
Switch                          pfet 160 (32)         nfet 64 (16)
==============================  ====================  ====================

The pre-drivers are a third of the final stage, not a sixth. A first try with
smaller pre-drivers (about a fifth) and 10 um turn-on halves turned the
switches on so late that the gaps below grew to 110 ps to 160 ps at tt and the
coil got only 19.5 dBm, because the switch nodes stalled halfway through
their edges.

A disabled cell holds both legs low exactly as before: EN low forces every
NAND high, which turns both PMOS off and both NMOS on.

Phase edges get the dead time of pa_clkgen (40 ps at tt). Enable edges get
none, because EN reaches both chains of a leg at the same instant. The
pull-down chain's NAND therefore has a 1 um EN pfet against a 2.5 um phase
pfet, so a falling EN turns the nfet on late without slowing the phase edges
(doc/failures, switch overlap at enable edges).

``benches/gate_gap.sp`` runs the whole array for 6 ns with a 19 ohm load in
place of the L-match (its impedance at 990 MHz), which settles in two periods.
It prints the time from the outgoing switch gate crossing its threshold to
the incoming one crossing its own, at the phase edges of cells 0 and 16 and at
four enable edges of cell 30. The thresholds come from the kit model at the
corner (vth of one 5 um finger at 50 mV). The own row gate_overlap holds the
least gap to zero or more. Gaps on the schematic, with the pa_cell of this
commit
(``signoff sim signoff/libwptdrive.toml gate_gap --corner C``), the least of
cells 0 and 16 and of legs A and B:

======  ================  ================  ================  ================
Corner  Phase, PMOS off   Phase, NMOS off   EN on (NMOS off,  EN off (PMOS off,
        to NMOS on        to PMOS on        PMOS on)          NMOS on)
======  ================  ================  ================  ================
tt      31 ps             86 ps             24 ps             111 ps
ss      60 ps             120 ps            30 ps             142 ps
ff      14 ps             71 ps             24 ps             99 ps
======  ================  ================  ================  ================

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

One tt power run at full code on the schematic, 16 periods, with the figures
of its last period. Each line was measured in a copy of the power bench in
which 0 V sources sense the currents of the sub-blocks: every final driver
stage draws its supply through its own source (one for the pull-ups and one
for the pull-downs of each of the four chains, summed over the 31 cells),
the NAND gates and pre-drivers through another, pa_clkgen through a third,
and every switch has a source in series with its gate and one with its drain.

================================  =========  =========  ================================================
Line (mW)                         First cut  As built   How it was obtained
================================  =========  =========  ================================================
Coil power, fundamental           108.1      104.5      Fourier component of the coil current
Switch gates                      69.0       58.0       positive charge into the 124 switch gates, times VDD f
Final driver stages, own          8.6        9.5        final-stage supply power minus the switch gates
Crowbar of the final stages       0.0        0.1        smaller of the pull-up and pull-down currents
NAND gates and pre-drivers        34.8       30.7       their supply power
Clock generator and phase lines   12.1       11.2       pa_clkgen supply power
Switch-node charge and overlap    16.4       11.5       switch dissipation while abs(VDS) > 0.25 V
Conduction                        5.7        6.5        switch dissipation while abs(VDS) <= 0.25 V
Network and bias                  13.3       12.5       the rest (bondwires, L-match, pads, bias, taps)
Supply                            268.9      244.4      board supply power
Efficiency                        40.2%      42.7%
================================  =========  =========  ================================================

Both columns carry the undamped supply ring of the MIM-only decoupling, so
the last line of each is uncertain by a few mW. The sensed runs agree with
the plain power bench to within 1 mW of supply power. The output network alone
(bondwires, L-match and coil harmonics, from the power leaving the pads)
takes 7.7 mW and 7.5 mW. VDDD powers add up to the measured VDDD supply within
0.9 mW and 0.3 mW.

The chains' own loss was mostly not crowbar. The final stages of the first
cut conducted through for under 0.1 mW, and most of the 43 mW that the chains
spent went into charging the gates and drains of the final stages, whose size
is set by the speed at which they must turn a switch off. Splitting the final
stage and tapering the stages before it, together with the narrower switches,
saved 3 mW in the chains and 11 mW of switch gate charge. The longer dead time
saved 5 mW of switch-node charge: the load current carries the switch nodes
further before the incoming switch turns on, as the waveforms of the gate gap
bench show.

The 47% we aimed for at tt is not reached. With the switch gates fixed by the
coil power, the 50 mW of chains and clock is what is left, and it is
dominated by the gate charge of final stages that must stay large. The damped
MOS decoupling would add about 1.4 points (44.3% in the run above).

As built
--------

Each cell has 64 um of nfet (16 fingers of 4 um) and 160 um of pfet
(32 fingers of 5 um) per leg, so the array has 1984 um and 4960 um per leg and
Ron,n + Ron,p = 1.18 ohm at tt. Figures of the power bench at full code, on the
schematic (``signoff sim signoff/libwptdrive.toml power --corner C``):

=====================  =========  =========  =========
Figure                 tt         ss         ff
=====================  =========  =========  =========
coil_dbm               20.19      18.78      21.26
efficiency_pct         42.9       41.7       43.5
supply_mw              243.4      181.3      307.2
driver_mw              109.6      87.7       136.9
bridge_mw              133.8      93.6       170.4
supply_excursion_mv    247        387        187
first_edge_ps          736        951        567
settle_db              0.0064     0.0077     0.0002
=====================  =========  =========  =========

The first cut gave 20.34 dBm, 19.19 dBm and 21.38 dBm and 40.3%, 41.4% and
41.2% in the same runs. The narrower switches and the longer dead time cost
0.15 dB at tt and 0.41 dB at ss, where the gaps are longest. The first bridge
edge moved by -16 ps, +8 ps and -3 ps against the steady start's numbers,
which we left as they were, because settle_db stays under 0.01 dB at every
corner. The same bench at 85 C (``--at temp=85``) gave 20.13 dBm and 41.9% at
tt, where the first cut gave 39.6%, and 21.08 dBm, 41.6% and 14.2 mA of peak
pad diode current at ff. No run with extracted wiring was made.
