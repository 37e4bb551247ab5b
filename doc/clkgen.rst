pa_clkgen: the two-phase clock generator
========================================

pa_clkgen turns the 990 MHz clock (period 1010 ps) into the four phase lines
of the cell array: PHA and PHB, two phases that are never high together, and
their complements PHAB and PHBB. PHA high drives leg A of the bridge high and
leg B low, and PHB does the opposite. The block is 44 transistors
(nfet_01v8 and pfet_01v8) with no other devices.

======  =========  ==================================================
Port    Direction  Use
======  =========  ==================================================
CLK     in         host clock at the pin (README, section CLK pin)
PHA     out        phase A line, high while leg A is high
PHAB    out        complement of PHA
PHB     out        phase B line, high while leg B is high
PHBB    out        complement of PHB
VDDD    supply     1.8 V driver supply, also the pfet bulk
VSS     supply     ground, also the nfet bulk
======  =========  ==================================================

Split
-----

CLK is split into a true half, through an always-on pass gate, and a
complement half, through an inverter. Each half then goes through two
identical inverters into one input of the NAND pair. The NAND pair only
listens to falling inputs: when a clock input falls, that NAND output rises,
which ends its phase and, one NAND delay later, starts the other. So PHA's
high time starts on the rising clock through the inverter and ends on the
falling clock through the pass gate, and PHB's the other way round. The
difference of the two high times is twice the difference of the two trigger
delays, plus the clock's own high time minus its low time. As an example, a
pass gate that is 5 ps slower than the inverter makes PHA 10 ps longer than
PHB, which is 1% of the period.

Both halves hand a falling edge to the same kind of buffer (the pass gate
passes the falling clock, the inverter falls on the rising clock), so the
buffers see the same kind of edge, driven by an nfet in both halves.

The split is trimmed for the clock that the host must deliver at the pin: 50%
duty at VDD/2 and 60 ps edges from 20% to 80%, the middle of the 40 ps to
80 ps that the pin allows. The pass gate's nfet sets the delay of the falling
path against the inverter (0.01 um on it moves the skew by about 1 ps at tt
and 1.5 ps at ss), and the narrow inverter nfet (1.2 um against 4.8 um of
pfet) sets how much the skew moves with the edge rate.

Why the split drifts at the crossings
-------------------------------------

The split holds the skew within 2 ps at tt, ss and ff, but not at ss and
-40 C or at ff, 1.62 V and 85 C (table below). The cause is where each half
sees the clock edge. The rising clock is seen at the threshold of the split
inverter and the falling clock at the threshold of the buffer behind the pass
gate. With the bench's linear 100 ps ramps (60 ps from 20% to 80%), a
threshold at k times VDD in place of VDD/2 moves the detected high time by
(1 - 2k) x 100 ps. Each of the two thresholds therefore moves the skew by
about 2 ps for every 1% of VDD that it drifts, and one threshold seen by both
edges would move it by 4 ps per 1%.

A DC sweep of single inverters at the five corner cases (run with ngspice on
the decks that signoff writes for the clkgen bench, the bench replaced by the
inverters) shows how far a threshold drifts. For an inverter of 2 um nfet
and 4 um pfet, L = 0.15 um, the threshold is:

=============================  ============
Case                           Threshold
=============================  ============
tt (1.8 V, 27 C)               0.474 VDD
ss (1.62 V, 85 C)              0.491 VDD
ff (1.98 V, -40 C)             0.458 VDD
ss at -40 C                    0.447 VDD
ff at 1.62 V and 85 C          0.507 VDD
=============================  ============

The threshold falls when cold and rises when hot, by 6% of VDD over the
five cases, which is 24 ps of skew for one threshold. Among 220 inverters of
the kit's 1.8 V devices (nfet_01v8 and its lvt flavour, pfet_01v8 and its hvt
and lvt flavours, L from 0.15 um to 1 um, pfet from 1 um to 10 um against
2 um of nfet), the flattest drifts by 1.2% of VDD, with its threshold near
0.30 VDD. A split with one threshold for each edge sets its skew by the sum of
the two, and over the five cases that sum moves by at least 1.8% of VDD for
any pair of these inverters, and by at least 5.7% for the pairs whose sum is
near VDD. A split that sees the clock through inverter thresholds therefore
cannot hold 2 ps over the crossings with this pin clock, whether its two
paths are matched or not. The trim at tt, ss and ff hides the drift at those
three points only. A split that holds the rows needs to compare CLK against a
reference at VDD/2 (failure note "Clock split thresholds drift with
temperature and supply").

Splits tried against the drift
------------------------------

Two fronts were tried in place of the pass gate and inverter, each in
copies of the clkgen deck as signoff writes it, with every phase line lumped
as 12.2 ohm and 0.9 pF (schematic). Neither is in the block, because both
miss clkgen_duty_skew at a locked corner that the present split meets.

The first is an AC-coupled slicer: CLK reaches an inverter through 100 fF of
cap_mim_m3_1, and a res_high_po biases its gate. Fed from the inverter's own
output, the bias sits at the output's mean, which is VDD times the output's
duty, so the threshold still reaches the skew almost one for one (-16.8 ps
at ss, 9.2 ps at ss and -40 C). Fed from a replica inverter with its input
tied to its output, the slicer does cut CLK at its mean, and the threshold
drops out. The pass gate and inverter behind it still drift, though, because
the two halves differ in kind. Of 40 random size sets, the one with the
smallest worst case gave -1.7 ps, -9.7 ps and -0.7 ps at tt, ss and ff, and
-4.7 ps and 1.7 ps at the crossings (failure note "AC-coupled slicer in
front of the clock split").

The second is an nfet pair with CLK coupled to one gate and the other gate
held at the same bias, so that both NAND inputs come from the same kind of
edge. Its first pair switches within about 1 ps of symmetry at tt, but the
slicers that bring each output to CMOS levels see outputs of slightly
different level and shape, and the best variant gave 12.0 ps at tt (failure
note "Clock split from an AC-coupled differential pair"). The conversion to
CMOS levels must compare the two outputs with each other, and that stage is
the next step.

NAND pair and non-overlap
-------------------------

Two NAND2 gates are cross-coupled, each taking one clock half and the other
gate's output. The clock input is at the bottom of each nfet stack, so the
other phase's edge, which arrives last, switches the top device. The
non-overlap is about one NAND fall delay plus the small difference between
the rising and falling paths of the drivers. At the cells it is the dead time
that the cell drivers are sized around, about 44 ps at tt (table below).

Complements
-----------

Each NAND output is split once more: an inverter feeds the PHA driver and a
pass gate feeds the PHAB driver, so that PHAB is the complement of PHA with
the same number of stages behind it. The output split is sized so that PHAB
rises a few ps before PHA falls and falls a few ps after PHA rises.
compl_skew_ps in the table below is the worst of these four offsets. Like the
input split, it grows at ss and -40 C.

Drivers and phase lines
-----------------------

The drawn array ("pa_array: the drawn bridge array", section Phase lines and
enables) gives each line 0.82 pF to 0.89 pF in all, fed through 12.2 ohm at
the corridor between cells 15 and 16, with 1.41 ohm of metal3 per 60 um cell
pitch, 16 cells on one side and 15 on the other. The wiring itself is 745 fF (PHA), 732 fF (PHAB), 680 fF
(PHB) and 674 fF (PHBB). The rest is the NAND phase inputs of the cells: PHA
and PHB each feed the 31 pull-up chains of one leg (nfet 3 um, pfet 3 um),
PHAB and PHBB the pull-down chains (nfet 4 um, pfet 2.5 um).

The last two stages of each driver taper by about 4.6, and every line has its
own driver:

=============  ======================  ======================
Stage          nfet                    pfet
=============  ======================  ======================
first          W = 10 um, nf = 2       W = 18 um, nf = 4
last (line)    W = 40 um, nf = 8       W = 92 um, nf = 18
=============  ======================  ======================

All devices have L = 0.15 um. With the drivers of the first cut (8 um and
14.5 um, 30 um and 70 um, sized for 500 fF a line) the 20% to 80% rise at
the far cell was 130 ps at tt on the drawn line. The new drivers make it
101 ps for 0.9 mW more. A pair of 45 um and 105 um gave 90 ps for 1.5 mW
more and was not kept. The cells' phase inputs took the same power with the
first-cut and the present drivers (36.2 mW and 36.3 mW in the bench), so a
faster edge buys no power back in the cells.

Testbench
---------

benches/clkgen.sp drives CLK at the pin from a pulse source with 60 ps edges
(20% to 80%) behind 50 ohm, and feeds VDDD and VSS each through a quarter of
the bondwire model. Each line is modelled as drawn: the 12.2 ohm feed, then a
1.41 ohm segment per cell pitch with the cell's share of the extracted wiring
and the cell's own NAND input (EN high), whose output drives the two
pre-drivers of the chain. The cells have their own supply, so that
clkgen_mw holds the block alone and taps_mw the cells' phase inputs.

The bench prints the skew at the block's pins (duty_skew_ps, PHA high time
minus PHB high time) and at cell 0, the farthest cell (duty_skew_far_ps), and
the dead time between PHA and PHB at cell 0 and cell 15 (deadtime_far_ps,
deadtime_near_ps), each the mean of both edges over three periods.

Measured figures
----------------

The figures below come from the schematic with the clkgen bench, run as::

    signoff sim signoff/libwptdrive.toml clkgen --corner tt

with ``--corner ss`` and ``--corner ff``, and for the crossings
``--corner ss --at temp=-40`` and ``--corner ff --at vdd=1.62 --at temp=85``.

==================  ========  ========  ========  ============  ==================
Figure              tt        ss        ff        ss at -40 C   ff, 1.62 V, 85 C
==================  ========  ========  ========  ============  ==================
duty_skew_ps        -1.23     -0.19     0.08      19.58         -11.61
duty_skew_far_ps    -1.34     -0.26     -0.07     19.51         -11.71
nonoverlap_ab_ps    40.6      61.8      25.8      70.4          50.4
nonoverlap_ba_ps    45.8      68.5      29.4      78.2          55.9
deadtime_far_ps     43.9      65.6      29.0      74.7          53.4
deadtime_near_ps    43.8      65.6      28.8      74.8          53.4
compl_skew_ps       4.7       6.5       5.5       27.5          6.5
delay_ps            427       582       310       598           454
clkgen_mw           17.39     14.02     20.96     13.64         14.33
taps_mw             36.3      29.6      43.4      29.0          29.6
edge_ps             100.8     125.4     85.0      138.8         103.7
pin_edge_ps         60.2      60.2      60.2      60.0          60.3
==================  ========  ========  ========  ============  ==================

The same bench at 40 ps and 80 ps edges (``--at tedge=67p,133p``) gives a
skew of -1.27 ps and -0.21 ps at tt, 1.68 ps and -0.57 ps at ss, and -1.31 ps
and 3.11 ps at ff, so the skew stays within 3.2 ps over the edges that the pin
allows at those three corners. At ss and -40 C it is 19.4 ps and 20.8 ps.

The own rows hold duty_skew_abs_ps within 2 ps: clkgen_duty_skew at tt, ss
and ff is met, and clkgen_skew_cold and clkgen_skew_hot_low are not.

Mismatch
--------

Mismatch was run once at tt outside CI: the bench's deck as signoff writes it
for tt, with the kit's mismatch switch on for seeds 1 to 16, run with ngspice.
duty_skew_ps then ranges from -8.5 ps to +13.6 ps (mean 0.4 ps, sigma
6.4 ps), and the dead time at the far cell from 42.3 ps to 45.7 ps. The split
is the same as before the line drivers changed, and so is its spread. Its
narrow pass gate and inverter nfet give slow edges at the split outputs, so
the thresholds of the small buffers behind them turn their mismatch into
skew. A sigma of 6.4 ps is about 0.6% of the period in the difference of the
two high times.

Larger split and buffers
~~~~~~~~~~~~~~~~~~~~~~~~

More area in the split and its four buffers was tried on copies of the
project at commit 62b471b (clkgen bench at tt, ss and ff, schematic). Widths
were scaled at l = 0.15 um, with the finger count raised to keep fingers
under 5 um.

=====================================  ======  ======  ======
Scale (split, buffers)                 tt      ss      ff
=====================================  ======  ======  ======
1, 1 (as built)                        -1.23   -0.19   0.08
2, 2                                   -0.17   1.43    1.01
2, 4                                   4.67    13.70   2.37
3, 4                                   1.97    6.29    3.90
3, 4, pass nfet 2.34 um (retrimmed)    -1.72   0.32    1.36
4, 4                                   3.14    7.04    13.43
=====================================  ======  ======  ======

All figures are duty_skew_ps in ps. Doubling every device keeps the trim at
all three corners without touching it. At four times, the ff corner moves by
13 ps, and the pass gate's two devices do not pull ff back without
moving ss and tt the other way: 0.1 um more on the pass nfet takes 2.0 ps off
at tt, 3.2 ps at ss and 1.4 ps at ff, and 1 um more on the pass pfet about
0.6 ps off at every corner. The split's own scale is what moves ff (four
times the split and its first buffers with the last buffers as built gave
10.8 ps at ff), so the CLK pin's 50 ohm against the larger split input is the
likely cause, which was not checked further.

With both doubled, the clkgen bench's 16 mismatch samples at tt
(``signoff sim signoff/libwptdrive.toml clkgen --corner tt --samples 16``)
give duty_skew_ps from -4.5 ps to 9.1 ps (sigma 3.7 ps), against the sigma of
6.4 ps above. The block takes 17.7 mW in that bench against 17.4 mW, and the
CLK pin takes 50 fF of charge (as capacitance, each edge behind 50 ohm, phase
lines loaded with 0.7 pF, a small ngspice deck at tt) instead of 25 fF. In the harmonic bench at tt (16 samples, schematic) the worst sample
moved from -22.37 dBc to -23.13 dBc and the best from -27.34 dBc to
-27.05 dBc, with 14 of the 16 over the -26 dBc limit instead of 13. The
samples now gather around the -24.5 dBc that the circuit gives without
mismatch (harmonic bench with mismatch off), so the spread is no longer what
sets the worst sample. The three-times split with four-times buffers, retrimmed,
gave -23.0 dBc in its worst sample of 14, and the other two samples stopped
with "timestep too small" at a pad diode node.

The doubled block is not in this commit. It moves pa_clkgen's delay by
-12 ps at tt, and with it the first bridge edge of the power bench by -11 ps,
away from the steady start of the bench harness: the tt power run on the
extracted array then changed by 0.0085 dB in its last period instead of
0.0023 dB (20.156 dBm, 36.4%), and its 85 C run stopped with "timestep too
small" at a pad diode node. Adopting it therefore needs the steady start
taken again at every corner (``make steady`` with new coil currents) and a
whole CI run, which are the next step.

In the whole circuit
--------------------

The harmonic bench runs the whole circuit for six periods and takes the second
harmonic over the last four. To see what sets it, copies of its deck as
signoff writes it for tt (mismatch off) were run with ngspice, with the phase
lines at the block's pins, the switch gates of cells 0, 15 and 30 and the die
rails saved. They ran for the bench's six periods or for twenty, as listed,
and one twenty-period run had pa_clkgen alone fed from an ideal 1.8 V source
against the board ground. The high times are at VDD/2, averaged over three of
the last four periods, and the second harmonic is taken as the bench's post
script takes it, from the mean differential switch-node voltage over the
last four periods:

==========================  ========  ===========  =============  =============  =========
Run                         CLK duty  Periods      PHA - PHB at   Leg A - leg B  Second
                                      measured     the pins       at the switch  harmonic
                                                                  nodes
==========================  ========  ===========  =============  =============  =========
six periods                 49.5%     3 to 6       -34.1 ps       -59.8 ps       -26.0 dBc
six periods                 50.5%     3 to 6       -14.1 ps       -17.7 ps       -34.0 dBc
twenty periods              49.5%     17 to 20     -17.1 ps       -43.3 ps       -22.6 dBc
twenty periods              50%       17 to 20     -6.3 ps        -23.0 ps       -28.5 dBc
twenty periods, pa_clkgen   50%       17 to 20     -1.0 ps        -12.6 ps       -34.6 dBc
on an ideal supply
==========================  ========  ===========  =============  =============  =========

Three things follow. First, six periods are not a steady state. In the six
periods the die rails still ring (VSS from -78 mV to +148 mV against the
board, VDDD minus VSS from 1.50 V to 1.95 V at 49.5%), and PHA's high time
moves from 373 ps to 509 ps from one period to the next. It settles within
about 2 ps from the thirteenth period on. The settled second harmonic at
49.5% is -22.6 dBc, 3.4 dB worse than the six-period figure of the same
circuit.

Second, once settled, the legs' high times at the switch nodes differ by
about 1.9 times the skew at the block's pins, plus about 11 ps of the
bridge's own (leg A shorter). The second harmonic follows that difference as
pi/2 times its share of the period (-23.4 dBc for 43.3 ps, against -22.6 dBc
measured). With pa_clkgen on an ideal supply the on-times of the two legs'
switch gates differ by only 1.0 ps (pfets) and 2.3 ps (nfets), yet the switch
nodes still differ by 12.6 ps, so that part arises in the switch-node transitions themselves and
not in the clock generator or the cell drivers. At 49.5% the pin clock's own
-10 ps alone takes the switch nodes to about -30 ps, which is -26.6 dBc
before any mismatch.

Third, pa_clkgen gives -6.3 ps at 50% in the whole circuit, against -1.2 ps
in its own bench and -1.0 ps on an ideal supply, so the die supply moves its
thresholds and delays by about 5 ps (failure note "Second harmonic from the
phase skew, the bridge and the die supply").

With the present pa_clkgen the harmonic bench itself (``signoff sim
signoff/libwptdrive.toml harmonic --corner tt --samples 16 -j 2``) gives
-23.3 dBc in its worst sample (seed 5) and -28.5 dBc in its best, with 10 of
the 16 over -26 dBc. The 49.5% run is the worse one in 15 samples.

Power
-----

The block takes 17.4 mW at tt. Charging the four drawn lines, the cells' NAND
inputs included, takes about 11 mW of that (3.42 pF in all at 1.8 V and
0.99 GHz). The rest is the taper, the short-circuit current of the drivers,
and that of the split through the 100 ps ramps of the pin clock.

=================================  ========  ========  ========  ============  ==================
clkgen_mw                          tt        ss        ff        ss at -40 C   ff, 1.62 V, 85 C
=================================  ========  ========  ========  ============  ==================
first-cut drivers, 500 fF lines    11.87     9.57      14.35     9.21          9.84
first-cut drivers, drawn lines     16.50     13.19     19.94     12.81         13.55
present drivers, drawn lines       17.39     14.02     20.96     13.64         14.33
=================================  ========  ========  ========  ============  ==================

The first row is the bench of commit f7c9325 with its old line model. The
other two are the present bench. The drawn lines cost about 4.6 mW at tt and
the larger drivers 0.9 mW more. taps_mw is the power of the cells' NAND inputs
and pre-drivers in the bench, with the final-stage gates of the chains as
capacitors. It belongs to the cells and does not move with the line edge.

What was not run
----------------

The matched-inverter split was not built, because the threshold drift alone
exceeds the 2 ps that the rows allow. The first comparator split (a
DC-coupled lvt pair) and the AC-coupled pair were run at tt only, and the
slicer fronts at the five cases on the lumped lines only, none of them in
the clkgen bench itself. Mismatch was not run at ss or ff, and the harmonic
investigation ran at tt with mismatch off only.
