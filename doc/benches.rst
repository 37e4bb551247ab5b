Benches
=======

Every transistor bench includes ``benches/harness.inc``, which puts the
macro between the models of its surroundings:

* the board supply at the corner's vdd with 100 nF, feeding VDD, VDDD and VSS
  through four bondwires each (0.3 nH and 0.03 ohm a wire), and 10 pF from the
  die to the board ground,
* CLK from a 1010 ps pulse with 30 ps edges behind 50 ohm, through a kit
  sky130_fd_sc_hd__clkbuf_4 at the pin, powered from a separate host supply,
* each EN from a kit sky130_fd_sc_hd__buf_2, high for cells below the code,
* a 0.5 pF pad on each output with ESD diodes (kit pw2nd and pd2nw diodes of
  200 um2, 1 ohm in series) to VDD and VSS, the diode currents sensed,
* two bondwires an output (0.7 nH and 0.06 ohm together),
* the L-match with Q 500 (Cb 25.8 pF with 12.5 mohm, Ca 3.08 pF with
  0.104 ohm) and the coil (1.77 ohm and 9.3 nH), its current sensed by VCOIL.

Coil power is the fundamental of the coil current over one whole period,
taken from a 1 ps resampling of the run, times 1.77 ohm. Supply power is the
mean power from the board supply over the same period, so it includes the
bias divider and the bondwire losses.

Steady start
------------

The output network has a coil mode of 6 ns and a bias mode of 210 ns, so a run
from rest needs hundreds of periods. Each bench therefore starts at the state
the network has in steady operation.

At t = 0 the operating point holds the bridge in its B-high state (CLK low),
and the first bridge edge comes after the clock buffer, pa_clkgen and the cell
drivers, 752 ps later at tt. We take the steady state just before a B-to-A
edge from the linear model in ``wptdrive/network.py`` and carry it back over
the 752 ps that the bridge holds B-high. The operating point then sets it:

* .ic on OUTP and OUTN, so that the slices between the driven switch nodes and
  the pads carry their voltage,
* .ic on the board nodes and on the node between Ca and its ESR, for the Cb
  and Ca voltages,
* a current source across the coil inductance and a voltage source in each
  output bondwire, both zero after 1 ps, which set the coil and bondwire
  currents in the operating point, where the inductors are shorts.

The block of parameters in the harness is written by
``python3 scripts/steady_start.py`` (``make steady``), with the first-edge
time and source resistance of each corner. The deck knows its corner only by
vdd. The amplitude scales with the code and the corner's vdd, and with the
source resistance Rs(n) of the code.

Below full code the switch nodes slew with less load current, so the first
edge comes later (801 ps at code 10 against 752 ps at code 31, tt). The
generator fits each state as a quadratic in that delay, and the deck moves
the delay by 2.33 ps for each disabled cell.

The start is not exact, because the bridge is not the ideal square-wave source
of the model. At tt the coil power of the first periods lies within 0.4 dB of
its final value at full code and within 0.5 dB at code 10, and the error
decays with the 6 ns coil mode. Every power bench therefore runs 16 periods
and prints
``settle_db``, the change between its last two periods, which the own rows
hold to 0.01 dB. A start at a zero of the coil current, as first planned,
cannot set the Ca voltage, because the operating point shorts the coil
inductance (doc/design_review.rst).

Run lengths
-----------

=========  ===========  =============================================
Bench      Periods      Figures
=========  ===========  =============================================
power      16           coil_dbm, efficiency_pct, supply_mw, settle_db,
                        bridge_mw, driver_mw, pads, slices, VDS, edges,
                        supply excursion, diode current
off        5            coil_dbm at code 0
steps      2 x 16       step_db from code-1 to code, settle_db
harmonic   2 x 6        h2_dbc, the worse of 49.5% and 50.5% CLK duty
trim       3 x 16       trimmed_dbm (command, wptdrive/trim.py)
clkgen     8            duty_skew_ps and the block's timing
=========  ===========  =============================================
