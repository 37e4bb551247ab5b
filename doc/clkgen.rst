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
CLK     in         host clock at the pin (README, CLK pin)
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

Both halves are arranged to hand a falling edge to the same buffer (the pass
gate passes the falling clock, the inverter falls on the rising clock). The
buffers then see the same kind of edge, driven by an nfet in both halves, and
the skew stays flat over the corners. When the pass gate drove the NAND input
directly, the NAND's pfet answered the slow pass-gate edge much later than
the sharp inverter edge, and the best sizing we found still left 18 ps of skew
between ss and ff.

The split is trimmed for the clock that the host must deliver at the pin: 50%
duty at VDD/2 and 60 ps edges from 20% to 80%, the middle of the 40 ps to
80 ps that the pin allows. Nothing else sits between the host and the split,
so the trim holds for any host that meets the pin contract.

Two things set the trim. The pass gate's nfet sets the delay of the falling
path against the inverter, and 0.01 um on it moves the skew by about 1 ps at
tt and 1.5 ps at ss. The inverter's threshold sets how much the skew moves
with the edge rate, because the rising clock triggers the inverter at its
threshold and the falling clock the pass-gate buffer at its own. A narrow
inverter nfet (1.2 um against 4.8 um of pfet) puts the threshold where the
skew moves by under 1 ps from 40 ps to 80 ps edges at tt. The pass gate's
pfet sets ss against ff.

The first cut was trimmed against a kit sky130_fd_sc_hd__clkbuf_4 at the pin,
whose output is high 7 to 12 ps longer than low. With the pin clock above that
trim gave -22.8 ps at tt, so the split was trimmed again.

NAND pair and non-overlap
-------------------------

Two NAND2 gates are cross-coupled, each taking one clock half and the other
gate's output. The clock input is at the bottom of each nfet stack, so the
other phase's edge, which arrives last, switches the top device. The
non-overlap is about one NAND fall delay plus the small difference between
the rising and falling paths of the drivers, which is 40 ps at tt, 59 ps at
ss and 25 ps at ff, measured at the block's pins. The cells' own drivers add
more dead time after that.

Complements
-----------

Each NAND output is split once more: an inverter feeds the PHA driver and a
pass gate feeds the PHAB driver, so that PHAB is the complement of PHA with
the same number of stages behind it. The two paths carry opposite edges, so
their match moves somewhat with the corner. The output split is sized so that
PHAB always rises a few ps before PHA falls and falls a few ps after PHA rises:

======  ==========================  ==========================
Corner  PHAB rise minus PHA fall    PHAB fall minus PHA rise
======  ==========================  ==========================
tt      -6.2 ps                     +4.7 ps
ss      -4.3 ps                     +9.1 ps
ff      -6.4 ps                     +1.3 ps
======  ==========================  ==========================

PHB and PHBB are built and aligned the same way.

Drivers and phase lines
-----------------------

Each phase line carries about 500 fF: 31 NAND2 inputs of about 7 fF and 280 fF
of met3. The last two stages of each driver taper by about 4, and every line
has its own driver:

=============  ======================  ======================
Stage          nfet                    pfet
=============  ======================  ======================
first          W = 8 um, nf = 2        W = 14.5 um, nf = 4
last (line)    W = 30 um, nf = 6       W = 70 um, nf = 14
=============  ======================  ======================

All devices have L = 0.15 um. The block feeds each line at its middle (cell
16 of 31), and the array must be wired the same way. The 20 to 80% rise time
at the far cell is then 56 ps at tt. Fed from one end, it would be 65 ps.

Measured figures
----------------

The figures below come from the schematic with the block's bench, which
drives CLK at the pin from a pulse source with 60 ps edges (20% to 80%)
behind 50 ohm and loads each line with 31 RC segments and NAND2 gates. Each
corner was run as::

    signoff sim signoff/libwptdrive.toml clkgen --corner tt

with ``--corner ss`` and ``--corner ff`` for the other two.

==================  ========  ========  ========
Figure              tt        ss        ff
==================  ========  ========  ========
duty_skew_ps        -0.85     0.80      0.43
nonoverlap_ab_ps    39.5      59.7      25.0
nonoverlap_ba_ps    39.5      59.8      25.0
compl_skew_ps       5.4       8.5       5.3
delay_ps            406       553       296
clkgen_mw           11.87     9.57      14.35
edge_ps             76.2      94.8      66.7
pin_edge_ps         60.2      60.2      60.2
==================  ========  ========  ========

The same bench at 40 ps and 80 ps edges (``--at tedge=67p,133p``) gives a
skew of -0.82 ps and -0.04 ps at tt, 2.49 ps and 0.42 ps at ss, and -0.97 ps
and 3.48 ps at ff, so the skew stays within 3.5 ps over the edges that the pin
allows.

The slower pin edge costs power and edge rate further down. With the kit
clock buffer in front, which gave CLK sharp edges, the block took 9.75 mW at
tt and the far line edge was 56.5 ps. The split and its first buffers now
carry crowbar current through each 100 ps ramp.

Mismatch was run once at tt outside CI, with the bench's deck as signoff
writes it and the kit's mismatch switch on for seeds 1 to 16. duty_skew_ps
then ranges from -8.2 to +13.6 ps (sigma 6.4 ps). The first cut's split, with
an ideal clock, spread by a sigma of 2.3 ps. The narrow pass gate and inverter
nfet that balance the split for the pin clock give slow edges at the split
outputs, so the thresholds of the small buffers behind them turn their
mismatch into skew. A skew of 6 ps is 0.3% of duty at the bridge, and the
second-harmonic row needs the split to spread less (doc/failures).

Power
-----

The block takes 11.9 mW at tt, including the charging of the four lines. The
lines alone take about 6.4 mW (4 x 0.5 pF x 1.8 V squared x 0.99 GHz), so the
6 mW target for the block cannot be met with this line load. The rest is the
taper, the short-circuit current of the drivers, and that of the split through
the 100 ps ramps of the pin clock.
