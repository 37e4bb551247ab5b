Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand and reported only faults they could
show. A second reading of the plan added five cases. Both sets are kept here
with the fix and the test or run that covers each one. "Not run yet" means
that no test covers the case today.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, full code, with the first-estimate switches: pfet_01v8 has 2.5 to
       4.5 kohm um, not 1.5, so Ron,n + Ron,p is 2.2 to 3.2 ohm and the coil
       gets 19.5 to 19.9 dBm.
     - Breaks function_typical
     - Switches sized from measured rho_n and rho_p (0.88 and 4.0 kohm um at
       tt). The array is 2325 um of nfet and 5890 um of pfet per leg,
       Ron,n + Ron,p = 1.07 ohm at tt.
     - benches/switch_char.sp and scripts/sizing.py, recorded in
       doc/sizing.rst; rows function_typical and coil_power.
   * - 2
     - tt, full code: no budget for finite edges.
     - Eats the margin of function_typical
     - Edge loss kept in the power estimate.
     - Row function_typical; the power bench prints sw_rise_ps and
       sw_fall_ps.
   * - 3
     - tt: CLK split by a plain inverter gives 2% duty error and -24 dBc.
     - Breaks second_harmonic
     - Pass-gate and inverter split, trimmed against the kit clock buffer.
     - benches/clkgen.sp prints duty_skew_ps at tt, ss and ff (doc/clkgen.rst);
       row second_harmonic.
   * - 4
     - tt, code 8: disabled cells keep their nfet on, so Rs falls and power
       sits 0.16 dB to 0.26 dB above the fixed-Rs law.
     - Eats half the margin of model_agreement
     - Rs(n) per code in the trim's prediction and in the bench start.
     - Not run yet for the model (the model is not built). The trim's tests
       use the per-code correction.
   * - 5
     - Any bench: forcing switch nodes to mid-rail shorts the bridge through
       the operating point.
     - Convergence hazard
     - The operating point leaves the switch nodes at their driven rails.
     - The power bench prints supply_excursion_mv.
   * - 6
     - Code 31, one enable stuck, from a coil at rest: 25 periods leave
       0.055 dB of error, more than the step resolution.
     - Wrong measurement on code_steps
     - Steady start of every power bench (see doc/benches.rst); each prints
       settle_db, held by the own rows power_settled, steps_settled and
       trim_settled.
     - Those rows. The planted stuck-enable case is not built yet.
   * - 7
     - CI time on the plan's numbers.
     - CI time
     - Steady start, 8 periods a run, trim predicted from one full-code run.
     - CPU seconds per period and CI minutes in the README.
   * - 8
     - Code 31, rst_n asserted: the output common mode falls 0.9 V while the
       coil rings.
     - Breaks the pad rule in a mode change
     - Ramp down by one step at a time; host waits for settled before rst_n.
     - Logic bench checks the ramp down. The misuse bench is not run yet.
   * - 9
     - Code 31, CLK stopped for 1 us and restarted.
     - Breaks the pad rule
     - CLK is stopped only at code 0.
     - Not run yet (misuse bench not built).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Normal power-up enables all cells before CLK runs, and CLK's first
       edge steps a pad 0.9 V past VDD.
     - Breaks the pad rule in a permitted sequence
     - The host keeps rst_n asserted, or the code at 0, until CLK runs
       steadily. This is the first rule of the start-up sequence in the
       README.
     - Not run yet: the start-up sequence bench is listed in signoff/pending.
   * - 2
     - settled stays high from the old code when the host samples it right
       after a code write.
     - Pad overdrive through a stale status
     - settled compares the code input combinationally with the target
       register and the applied code.
     - tb/pa_ctrl_tb.sv samples settled after every write, before the next
       clk edge (row logic_bench).
   * - 3
     - The harmonic bench does not apply the clock duty error that the pin
       allows.
     - second_harmonic can pass wrongly
     - Every harmonic sample runs at 49.5% and at 50.5% duty at the CLK
       source and reports the worse.
     - benches/harmonic.sp with wptdrive/harmonic.py (row second_harmonic).
   * - 4
     - The 1 us step limit has no clk frequency behind it.
     - Pads clamp with a fast host clock
     - pa_ctrl steps once every STEP_CYCLES = 32 clk cycles, and clk is
       32 MHz at most.
     - tb/pa_ctrl_tb.sv checks the step spacing. The flow constraint is not
       built yet.
   * - 5
     - Pad clamping is worst at high supply and hot, which no corner covers.
     - Diodes may conduct every cycle
     - A full-code run at ff and 85 C is kept as the own row pad_diode_hot
       (peak diode current at most 1 mA).
     - Row pad_diode_hot. It fails today, see signoff/pending.

Found while building
--------------------

The plan starts the benches at a zero of the coil current. The operating
point treats the coil inductance as a short, so at that instant it forces the
Ca voltage to equal the Cb voltage, which the steady state does not. The
benches instead start from an operating point that holds every reactive
state of the output network at its steady value, with two start sources that
are zero after 1 ps (doc/benches.rst).

The plan budgets 0.5% of duty error to the clock at the pin, but the kit
clkbuf_4 that models the host's buffer spreads by about +-35 ps (3.5%) under
mismatch on its own. The harmonic bench therefore fails second_harmonic in 13
of 16 samples (doc/failures), and the row stands in signoff/pending.

The plan's settling test (0.01 dB between the last two periods) can pass at a
turning point of the slow envelope. The coil mode rings at 946 MHz against
the 990 MHz drive, so a start error beats with a 23 ns period while it decays
with 6.7 ns. We keep the test, and make the start exact enough that the
envelope error is small from the first period.
