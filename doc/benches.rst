Benches
=======

Every transistor bench includes ``benches/harness.inc``, which puts the
macro between the models of its surroundings. The benches simulate pa_array
from the extraction of the drawn array (doc/layout.rst, section Extracted
view for the benches), except the harmonic bench, which judges its mismatch
samples on the schematic array through benches/harmonic.py. The surroundings
are:

* the board supply at the corner's vdd with 100 nF, feeding VDD, VDDD and VSS
  through four bondwires each (0.3 nH and 0.03 ohm a wire), and 10 pF from the
  die to the board ground,
* CLK straight at the pin from a 1010 ps pulse behind 50 ohm, with linear
  ramps of 100 ps (60 ps from 20% to 80%, the middle of the pin contract in
  the README) and 50% duty unless the bench sets another,
* each EN from a kit sky130_fd_sc_hd__buf_8, high for cells below the code,
* a 0.5 pF pad on each output with ESD diodes of 200 um2 to VDD and VSS, 1 ohm
  in series with each and the diode currents sensed,
* two bondwires an output (0.7 nH and 0.06 ohm together),
* the L-match with Q 500 (Cb 25.8 pF with 12.5 mohm, Ca 3.08 pF with
  0.104 ohm) and the coil (1.77 ohm and 9.3 nH), its current sensed by VCOIL.
  The coil's resistance and inductance are the parameters ``rcoil`` and
  ``lcoil``, for runs at other loads.

The ESD diodes are bench parts. They use the kit's pw2nd_05v5 and pd2nw_05v5
cards (benches/esd.inc) with one change: the kit's series resistance, which
the area scaling makes a few picohm, is left out. With it, ngspice resolves
the diode current only to about 30 uA, and a pad that only capacitors and the
bias reach gains charge at every edge (doc/failures). Every other parameter,
the corner factors and the temperature terms are the kit's, and the pad bench
prints how closely the two agree.

Coil power is the fundamental of the coil current over one whole period,
taken from a 1 ps resampling of the run, times ``rcoil``. Supply power is the
mean power from the board supply over the same period, so it includes the
bias divider and the bondwire losses.

Steady start
------------

The output network has a coil mode of 6 ns and a bias mode of 210 ns, so a run
from rest needs hundreds of periods. Each bench therefore starts at the state
the network has in steady operation.

At t = 0 the operating point holds the bridge in its B-high state (CLK low),
and the first CLK edge starts at 180 ps. The first bridge edge comes after
pa_clkgen and the cell drivers, about 990 ps after t = 0 at tt. We take the
steady state just before a B-to-A edge from the linear model in
``wptdrive/network.py`` and carry it back over the time that the bridge
holds B-high. The operating point then sets it:

* .ic on OUTP and OUTN, so that the slices between the driven switch nodes and
  the pads carry their voltage,
* .ic on the board nodes and on the node between Ca and its ESR, for the Cb
  and Ca voltages,
* a current source across the coil inductance and a voltage source in each
  output bondwire, both zero after 1 ps (2 ps in the steps bench), which set
  the coil and bondwire currents in the operating point, where the inductors
  are shorts.

The CLK source starts at 180 ps rather than at once, because a start at
20 ps put both pads 0.1 V past the rails at t = 0 and the first time step
failed ("timestep too small" at 43 fs), with kit and bench diodes alike. The
deck knows its corner only by vdd.

The model sees an ideal square wave, and the bridge is not one. So the
square wave that the model is given is fitted to the bridge. For each corner
the power bench's coil current fundamental in its last period
(``coil_cos_ma`` and ``coil_sin_ma``) at codes 31 and 16 fixes the amplitude
of the square wave, against the harness's estimate from the code, and the
time of its first rising edge. Between and below those codes both follow a
straight line in the code. The fit lands within 10 ps of the switch node's
mid-rail crossing (``first_edge_ps``):

======  ====  ==================  ===============  ===========
Corner  Code  Fitted first edge   first_edge_ps    Amplitude
                                                   scale
======  ====  ==================  ===============  ===========
tt      31    989 ps              993 ps           0.963
tt      16    1022 ps             1031 ps          0.952
ss      31    1272 ps             1255 ps          0.954
ss      16    1319 ps             1326 ps          0.931
ff      31    788 ps              798 ps           0.964
ff      16    809 ps              823 ps           0.965
======  ====  ==================  ===============  ===========

The phasors were read from power runs on the extracted array (16 periods,
code 31 with the start fitted once already, code 16 with the start before the
fit). The block of parameters in the harness is written by
``python3 scripts/steady_start.py`` (``make steady``) from that table.

The supplies need a start of their own. While the bridge is held, the network
current flows through one leg into the die rails for about a period, and the
supply bondwires would start with no current. Without a supply start the die
rails rang by 300 mV for ten periods (the old figure of the supply_decoupling
item), and the ring moved coil power by up to 1 dB. So each die rail is held
to the board rail through 10 mohm until 50 ps before the first edge, and a
current source across each supply bondwire gives it the steady mean supply
current of the corner and code until the same moment (the mean supply
currents at codes 0, 16 and 31 of the same runs, as a quadratic in the code).
The hold is a bench part, like the start sources, and carries no current after
the release. In a 40-period power run at tt with this supply start (extracted
array), coil power settled at 20.135 dBm and efficiency at 36.08% by the 25th
period, and the die rails then moved by 22 mV (VDD) and 44 mV (VDDD) within a
period.

The start is still not exact. At tt the coil power of the first periods lies
within 0.4 dB of its final value, and the error decays with the 6 ns coil
mode. Every power bench therefore runs 16 periods and prints ``settle_db``,
the change between its last two periods, which the own rows hold to 0.01 dB.

The steps bench does not wait for the start to settle. It runs code-1 and
code for six periods each, from their own starts, and takes the step as the
difference of their coil power in the sixth period. In 14-period runs of a
deck that printed every period (not kept; tt, extracted array, commit fa5fcf8,
codes 8, 9, 16, 24 and 31), coil power dips 0.1 dB to 0.2 dB below its final
value in the fourth period and climbs back by the twelfth, by nearly the same
amount at neighbouring codes. The step from code 8 to code 9
reads 1.035 dB in the sixth period and 1.026 dB in the fourteenth, so the
difference holds within 0.01 dB long before either run has settled, against
a least step of 0.28 dB and a row of 0.05 dB. The steps bench's settle_db is
therefore the settling of its two runs, and not of the step. As a hand check,
a bridge whose amplitude follows n/31 gives steps of 20 log10(n/(n-1)), which
is 0.285 dB at code 31 and 1.023 dB at code 9, against 0.285 dB and 1.035 dB
in the .ci/run of commit fbbb736.
A start at a zero of the coil current, as first planned, cannot set the Ca
voltage, because the operating point shorts the coil inductance
("Design review", first table).

Run lengths
-----------

=========  ===========  =============================================
Bench      Periods      Figures
=========  ===========  =============================================
power      16           coil_dbm, efficiency_pct, supply_mw, settle_db,
                        bridge_mw, driver_mw, pads, slices, VDS, edges,
                        supply excursion, diode current, pad_margin_v,
                        pad_drift_mv, first_edge_ps
off        5            coil_dbm at code 0
steps      2 x 6        step_db from code-1 to code, settle_db; a run at
                        code-1 and a run at code, each from its own start
harmonic   2 x 6        h2_dbc, the worse of 49.5% and 50.5% CLK duty,
                        schematic array (command, benches/harmonic.py)
trim       3 x 16       trimmed_dbm (command, wptdrive/trim.py)
clkgen     8            duty_skew_ps and the block's timing
pad        40           one pad's mean drift, kit against bench diodes
gate_gap   6.4          gap_min_ps, phase and enable edges; CLK at the
                        pin, EN30 from a buf_8, each enable window
                        900 ps from the buffer's input edge
model      2 x 6        the model's block runs (unloaded drive run at
                        49.5% and 50.5% CLK duty, plus short switch,
                        slice and noise runs), then min_step_db and the
                        model's figures (command, doc/model.rst)
agree      6 + 16       the block runs with the drive run at 50% alone,
                        then the power deck at the row's code
switch     -            the model's switch and slice runs, Ron of the
                        array at its drop (command)
=========  ===========  =============================================

The power bench's length is the parameter ``periods`` (16 unless set), which
the datasheet sweeps raise with ``--at``. It measures the switch-node edges of
cell 0 from the first crossing of 20 % (rising) or 80 % (falling) in the last
two periods, each target after its own trigger, so the measure holds wherever
the edges fall at any code. Only the power bench takes the coil
power from ``rcoil``. The off and steps benches still multiply by 1.77 ohm,
so they hold at the nominal coil alone.

Pads
----

A pad's DC level moves only through the bias, with a time constant of 210 ns
at tt (section Steady start), longer at ss, where res_high_po and the slices
are both at their high end, so a 16-period run cannot show it settled. The
pad rule is therefore judged from the AC swing, which settles within a few
periods. The power bench takes the peak-to-peak of each pad over the last
period, and requires that
VDD/2 plus and minus half of it stays within a diode drop of each rail. The
drop is the forward voltage of a kit diode at 1 mA, from a separate kit
pw2nd and pd2nw diode in the same deck, so it follows the corner's
temperature. ``pad_margin_v`` is the smallest of the four margins (two pads,
two rails) and is positive when the rule is met.

The bench also prints ``pad_drift_mv``, the change of the worse pad's mean
per period from period 4 to the last. It includes the start's own error,
which moves charge between Ca, Cb and the slices in the first periods, so it
is a check on the start as much as on the pads.

The pad bench (``benches/pad.sp``) holds two copies of one pad, 0.5 pF and
pa_bias, driven through 48 pF by a 990 MHz sine from -0.35 V to 2.15 V at tt,
one with the kit diodes and one with the bench diodes. It prints the drift of
each pad mean over 40 periods, and the match of the bench diodes to the kit's
in capacitance (-2 V to 0.3 V) and in forward voltage at 1 mA:

======  ================  ================  ==========  ==========
Corner  Kit pad mean,     Bench pad mean,   C-V         Forward
        drift             drift             difference  voltage
                                                        difference
======  ================  ================  ==========  ==========
tt      0.945 V, +0.39    0.899 V, +0.010   0.69%       0.89 mV
ss      0.775 V, -0.28    0.810 V, +0.013   0.94%       0.39 mV
ff      0.985 V, -0.09    0.989 V, +0.014   0.59%       0.48 mV
======  ================  ================  ==========  ==========

Drifts are in mV a period. The bias sets VDD/2, which the bench copy holds
at every corner.

The mean current of a diode over a period is what it conducts. Its peaks, 11
to 16 mA in the power runs, are the displacement current of the junction,
which the sensed current includes, so ``diode_ma`` is a figure for the
datasheet and not a sign of conduction.

Long runs
---------

One long power run per corner was made outside CI, at full code from the
steady start, to see where the pads settle. Each is the power bench's deck as
signoff writes it for that corner, run by ngspice with the transient
lengthened to 150 periods (151.5 ns, about three quarters of the 210 ns
bias time constant at tt):

======  ==========  ==========  ===========  ==========  =============
Corner  Coil power  Efficiency  Pad mean,    Pad range   Pad margin,
                                last period              last period
======  ==========  ==========  ===========  ==========  =============
tt      20.32 dBm   40.58%      0.901 V      -0.34 V to  0.368 V
                                             2.17 V
ss      19.11 dBm   39.97%      0.823 V      -0.33 V to  0.392 V
                                             1.92 V
ff      21.31 dBm   40.40%      0.984 V      -0.43 V to  0.345 V
                                             2.50 V
======  ==========  ==========  ===========  ==========  =============

The pads settle near VDD/2 at every corner (0.90 V, 0.81 V and 0.99 V), and
at ss the mean is still 13 mV high and falling by 0.56 mV a period on
average. At tt the mean drift from period 4 to 150 is -0.31 mV a period, so
the -3.8 mV a period that the 16-period run prints (-9.0 mV at ss, -1.2 mV at
ff) is the start settling, not a pad that walks. The pad margins of the
16-period runs (0.366 V, 0.388 V and 0.341 V) hold within 5 mV.

The supply power, and with it the efficiency, has not settled after 16
periods. At tt the efficiency is 0.7% above the 16-period figure (270 mW of
supply then, 265 mW from 40 periods on), at ss 0.18% below it (40.15% then),
and at ff 0.19% above it. No run slowed down or stopped with the bench diodes.

These long runs were made with the first-cut cell, before the split drivers
and the drawn array's wire estimates, and have not been repeated since.

Mode-change benches
-------------------

Three benches outside CI (benches/outside.toml, ``make misuse``) break the
host's start-up and mode sequence of the README on purpose, for the
datasheet. They share the harness: ``late`` and ``tlate`` drop or add enables
during the run, and ``tstop`` and ``tgo`` hold the host's CLK low between two
instants at which the pulse is low.

================  ==============================================================
Bench             Event
================  ==============================================================
misuse_reset      steady at full code, then all 31 enables fall together after
                  four periods, as rst_n does
misuse_restart    steady at full code, then CLK held low for 1 µs and restarted
startup           every enable high from t = 0 with CLK held low, so the cells
                  rest in their B-high state with the pads at VDD/2, and CLK
                  starting at 2.2 ns
================  ==============================================================

Each prints the pad range over the ten periods after the event, how far a
pad goes past VDD or below VSS, and the worst per-period mean of the ESD
diode currents. The results stand in the README.
