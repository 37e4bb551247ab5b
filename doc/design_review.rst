Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases by hand and reported only faults they could
show. A second reading of the plan added five cases, and a review of the first
cut and of the plan's revisions added ten more, and a review of the drawn
array and its revisions another twenty. Every set is kept here with the
fix and the test or run that covers each one. "Not run yet" means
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
     - Pass-gate and inverter split, trimmed at the CLK pin contract (first
       trimmed against the kit clock buffer, see the review of the first cut).
     - benches/clkgen.sp prints duty_skew_ps at tt, ss and ff (doc/clkgen.rst);
       row second_harmonic.
   * - 4
     - tt, code 8: disabled cells keep their nfet on, so Rs falls and power
       sits 0.16 dB to 0.26 dB above the fixed-Rs law.
     - Eats half the margin of model_agreement
     - Rs(n) per code in the trim's prediction, in the bench start and in
       the behavioural model (doc/model.rst).
     - Row model_agreement at codes 8, 16 and 31 (agree bench), and a model
       test with a known Rs(n) at codes 8 and 31 (tests/test_model.py). The
       model reads 0.46 dB high at code 8 against 0.26 dB at code 31, because
       the switch-node edges slow at low codes, which Rs(n) does not hold.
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
     - Logic bench checks the ramp down. The misuse_reset bench (outside
       CI, ``make misuse``) gives pads of -1.05 V to 2.17 V and 24.3 mA of
       diode conduction (tt, extracted, commit ba43f03).
   * - 9
     - Code 31, CLK stopped for 1 us and restarted.
     - Breaks the pad rule
     - CLK is stopped only at code 0.
     - The misuse_restart bench (outside CI): -0.96 V to 2.83 V and 4.6 mA
       (tt, extracted, commit ba43f03).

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
     - The startup bench (outside CI): -0.96 V to 2.84 V and 4.3 mA when
       the rule is broken (tt, extracted, commit ba43f03).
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
     - tb/pa_ctrl_tb.sv checks the step spacing. flow/pa_ctrl.sdc times
       pa_ctrl at 32 MHz (rows slack_slow and slack_fast), and
       tests/test_clock_agreement.py checks that the SDC, the testbench and
       the README agree on the clock and the step.
   * - 5
     - Pad clamping is worst at high supply and hot, which no corner covers.
     - Diodes may conduct every cycle
     - A full-code run at ff and 85 C is kept as an own row, now the pad rule
       pad_margin_hot (review of the first cut, finding 10).
     - Row pad_margin_hot.

Review of the first cut
-----------------------

Findings 1 to 6 come from runs of the first cut, findings 10 to 13 from the
review of the plan's revisions after it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, full code: efficiency 40.3%, 39.6% at 85 C. The drivers draw
       125 mW against 143 mW for the bridge, and extraction adds wire
       capacitance to every gate and switch node.
     - Breaks efficiency once extracted
     - Split final stages driven apart, skewed pre-drivers, switches
       narrowed to 64 um and 160 um (doc/sizing.rst, with the loss budget
       of one tt run). With the first cut's wire estimates this gave 42.9%
       at tt. With the estimates taken from the drawn array (switch node
       171 fF, gates 50 fF and 35 fF, phase lines 0.7 pF) it gives 38.0%
       at tt, 36.4% at ss and 38.4% at ff (.ci/run of commit 71bc6a0).
       Chains scaled to about 0.7 gave 40.0% at tt on the schematic, and
       on the extracted array, which adds the drivers' own wiring, 38.2%
       at tt, 38.4% at ss and 35.6% at ff (doc/sizing.rst, section On the
       extracted array), so the row is not met.
     - Row efficiency (power bench on the extracted array), in
       signoff/pending. The loss budget in doc/sizing.rst.
   * - 2
     - tt, 16 periods: every ESD diode's mean current is within 0.1 mA of
       zero while its peaks reach 13 mA, and the pad mean walks up 15 mV to
       20 mV a period with the kit diodes only.
     - The pad row measured displacement current; the pads were moved by
       the diode model
     - The kit diode cards carry a series resistance of a few picohm that
       leaves the diode current resolved to about 30 uA and does not
       conserve charge. The bench diodes are those cards without it
       (benches/esd.inc). The pad rule is judged from the AC swing against
       a kit diode drop at the corner's temperature.
     - benches/pad.sp (one pad, kit against bench diodes); own rows
       pad_margin and pad_margin_hot; pad_drift_mv in every power run;
       150-period runs outside CI (doc/benches.rst).
   * - 3
     - pa_clkgen trimmed against the kit clkbuf_4 that stands for the host;
       its mismatch sets the second harmonic (-17.9 dBc worst).
     - The IP is trimmed against a bench part
     - CLK pin contract in the README; every bench drives CLK from a pulse
       source with 60 ps edges through 50 ohm; the split retrimmed at that
       input. The buffer alone spreads by sigma 12.6 ps (benches/clkbuf.sp,
       outside CI).
     - clkgen bench and row clkgen_duty_skew; row second_harmonic, still
       missed (figures in the README), in signoff/pending. The harmonic
       bench runs on the schematic array, the other benches on the
       extracted one.
   * - 4
     - The code-26 steps run stops at 4.82 ns; a 40-period tt power run
       slows to sub-picosecond steps after 34 ns.
     - Rows without a value
     - Both came from the kit diodes (finding 2). With the bench diodes and
       signoff's default tolerances the code-26 and code-27 runs and a
       40-period power run go through.
     - Row code_steps, met at all 23 codes (0.27 dB to 1.14 dB); doc/failures
       on the timestep. The steps bench ramps its start sources off over
       2 ps, because the start at code 21 failed with 1 ps.
   * - 5
     - Die rails move 266 mV at tt and 403 mV at ss; 310 pF against 150 pH
       resonates near 740 MHz.
     - Supply ripple moves the edges and the figures
     - Partly. Most of the excursion came from the bench's start, in which
       the supply bondwires carried no current. With a supply start the die
       rails move by 64 mV at tt, 100 mV at ss and 103 mV at ff (failure note
       "Coil power still moving at the end of the benches"). Damped MOS
       capacitors under the slices brought tt to 76 mV in an earlier trial,
       but the ss run then outlasted 30 minutes and the ff run stopped
       (failure note on the supply ring).
     - supply_excursion_mv of the power bench; supply_decoupling in
       signoff/pending.
   * - 6
     - .ci/run stops when iverilog or ngspice is missing.
     - CI fails on a new machine
     - .ci/run installs ngspice, iverilog, netgen and KLayout with apt-get
       where they are missing, and pins the pip packages.
     - .ci/run on a clean clone.
   * - 10
     - The pad DC level moves only through the bias (210 ns at tt), so a
       16-period run never shows it settled, and a mean-current rule can
       never exceed (VDD/2)/3 kohm.
     - The pad rule passes a pad past the rail
     - As finding 2: the rule is VDD/2 plus and minus half the measured
       peak-to-peak against each rail less a diode drop.
     - Rows pad_margin (tt, ss, ff) and pad_margin_hot (ff at 85 C); one
       150-period run per corner outside CI (doc/benches.rst).
   * - 11
     - A final stage tapered by 6 cannot cut the switch off within the
       dead time, and enable edges have no NAND dead time.
     - Overlap costs about 20 mW per 10 ps
     - Large turn-off half and small turn-on half from separate
       pre-drivers; the EN pfet of the pull-down NAND is 1 um, so enable
       edges get their own dead time.
     - benches/gate_gap.sp and own row gate_overlap at every corner.
   * - 12
     - A step needs 8 to 15 periods to ring out to 0.01 dB, so two steady
       starts a step cost 32 periods.
     - CI time
     - First one start a step (code-1 for twelve periods, then one more
       cell enabled and eight periods more), which still moved by 0.015 dB
       to 0.054 dB a period at its end (extracted, .ci/run of commit
       bdd452a), as the step itself rings for longer. Now two starts of six
       periods, at code-1 and at code, and the step is the difference in
       their sixth period: both carry the same start transient, and the
       difference agrees within 0.01 dB with that of two 14-period runs
       (code 8 to 9, tt), so 12 periods a step suffice.
     - Row steps_settled, in signoff/pending; CPU minutes in the README.
   * - 13
     - The whole CI run passes 150 CPU minutes once the harmonic bench runs
       both duties and the array is drawn.
     - Breaks the CI budget
     - Every check counted in the README. A 16-period power run of the
       extracted array did not finish in 30 CPU minutes (the extraction
       splits every finger into a device of its own), so the benches keep
       the schematic with the drawn array's wire estimates.
     - CPU minutes and seconds per period in the README.

The stuck-enable case of the first review (finding 6) is not planted as a
fault, because a fault reruns its row, and code_steps is 23 runs. A stuck
enable would show in the steps bench as a rise under 0.05 dB at its code,
since its two runs differ by exactly one enabled cell. What is not
covered is a start error that hides such a step, which steps_settled
(pending) would bound.

Review of the drawn array
-------------------------

Findings 14 to 19 come from a review of the plan's revisions after the drawn
array, findings 20 to 23 from a review of gate-charge sharing, and findings
24 to 34 from runs of the drawn array that followed them. Figures are from the
extracted array unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - tt, full code, first PHA half after EN rises: the NMOS gate follows
       the pull-down NAND without inversion, so a third NAND input could
       only add reasons to turn the NMOS on. Sensed one way the bridge gives
       no output, sensed the other way a leg oscillates with both switches
       on.
     - Breaks every power row
     - Interlock in the turn-on pre-drivers instead: NMOS turn-on
       NAND(na_nand, gpa), PMOS turn-on NOR(pa_nand, gna), turn-off paths
       unchanged.
     - Built and run as trials on the extracted array, not kept (finding
       24). gate_overlap stays in signoff/pending.
   * - 15
     - tt, 49.5% pin duty: the harmonic budget assumed a gain of one on the
       pin's duty error and no skew of the bridge's own. Mismatch off, the
       circuit gives -25.5 dBc, with a gain of about 2 while the die rails
       move.
     - second_harmonic stays 2 dB to 3 dB over
     - Make the timing insensitive to the die rails and halve pa_clkgen's
       spread.
     - The timing chain table of failure note "Second harmonic from the
       phase skew, the bridge and the die supply", extended to the NAND
       outputs and to each rail alone (schematic, mismatch off). Row
       second_harmonic, in signoff/pending. No fix built yet.
   * - 16
     - pa_clkgen's 6.4 ps spread lies mostly in the buffers behind the
       split, so enlarging the split alone leaves -26.4 dBc at best.
     - Leaves second_harmonic 0.4 dB from its limit
     - Four times the area in the split and its buffers.
     - Tried, not kept ("pa_clkgen: the two-phase clock generator", section
       Larger split and buffers): twice the area keeps the trim and spreads
       by a sigma of 3.7 ps instead of 6.4 ps, with -23.13 dBc in the worst
       sample, which now sits near the -24.5 dBc of the circuit without
       mismatch; four times moves the ff trim by 13 ps.
       Adopting the doubled block waits for a new steady start.
   * - 17
     - tt, width for 20.05 dBm: the earlier budget took the gate wiring out,
       but the gate bars and any sense inputs stay.
     - Leaves 0 to 2 points over the efficiency row
     - Budget recomputed with the bars kept.
     - Loss budget of the extracted array in doc/sizing.rst (.ci/run of
       commit ba02a44): 286.2 mW and 36.1% at tt, 213.0 mW and 37.0% at ss.
       Row efficiency, in signoff/pending.
   * - 18
     - A power run that changes by 0.01 dB in its last period can still be
       0.045 dB from settled, so a 0.05 dB width margin sits inside the
       reading.
     - function_typical could fail from settling
     - Judge the width on a run whose last-period change is under
       0.003 dB.
     - Not run yet: the width is unchanged. The tt power run of the .ci/run
       of commit ba02a44 changed by 0.0023 dB, at 20.14 dBm.
   * - 19
     - ss and ff power runs with damped MOS decoupling outlast the run limit
       or stop with "timestep too small".
     - A check that cannot run fails
     - Decoupling kept out of the budget until its runs finish.
     - Not run yet; supply_decoupling in signoff/pending.
   * - 20
     - ss: sharing charge between gnb and gpa turns the NMOS off 65 ps to
       100 ps earlier, which at ss becomes switch-node float.
     - Efficiency at ss falls by 3 to 14 points
     - Gate-charge sharing dropped.
     - Not built. The ss runs of the stronger turn-off pre-drivers in
       doc/sizing.rst show the same float.
   * - 21
     - tt: the turn-off halves keep driving while the gates share, so they
       meet near 1 V and move 60% to 73% of the ideal charge.
     - 9 mW to 11 mW gross, not 16 mW
     - Gate-charge sharing dropped.
     - Not built.
   * - 22
     - The transmission gates, their windows and 200 um of net per pair
       cost about as much as the sharing returns.
     - Nets about zero
     - Gate-charge sharing dropped.
     - Not built.
   * - 23
     - The second pair (gna with gpb) would turn both incoming switches on
       from behind the interlock.
     - Shoot-through outside the interlock
     - Gate-charge sharing dropped.
     - Not built.
   * - 24
     - tt, every phase edge, with the interlock of finding 14: the incoming
       switch waits for the outgoing gate to pass the NOR or NAND trip, then
       for the turn-on pre-driver and the turn-on half, 76 ps to 217 ps in
       all, while the switch node floats. No reviewer had checked this delay.
     - Coil power under 20 dBm at tt, efficiency 2.6 to 10 points lower
     - None yet. Fifteen sizings gave at best 19.93 dBm and 33.6% at tt and
       no whole switch-node edge at ss, and four trials of an interlock in
       the final stage 18.4 dBm to 19.2 dBm and 28.7% to 30.0% at tt, so
       neither was kept.
     - Failure note "Turn-on interlock that serialises the switch edges",
       with the trials and the chain of one edge.
   * - 25
     - The gate wiring between each split final stage and its switch's gate
       bars loads the turn-on and turn-off halves.
     - Part of the efficiency gap
     - Final stages beside their switches, the bars kept.
     - Not run yet.
   * - 26
     - The clock generator and phase lines take 14.9 mW at tt.
     - Part of the efficiency gap
     - Phase-line drivers sized for the drawn line only; least NAND phase
       input that keeps the chains' timing.
     - Not run yet. The figure is the loss budget's (finding 17).
   * - 27
     - With the bench's supply loops at 1 pH, efficiency moves by only 0.3,
       0.0 and 0.8 points at tt, ss and ff.
     - Decoupling is no efficiency lever
     - Decoupling serves the second harmonic.
     - The timing chain table with each rail alone (finding 15).
   * - 28
     - The harmonic deck wrote out the 62-term sum of the switch nodes twice.
     - A later edit could change one copy only
     - The deck builds the sum in a loop.
     - The harmonic bench with mismatch off at tt gave -24.528 dBc at 49.5%
       and -40.322 dBc at 50.5% before and after the change.
   * - 29
     - ``make`` on a fresh clone stopped because build/lvs/pa_array.spice
       did not exist.
     - The README's first command fails
     - The targets that simulate the drawn array depend on its extraction,
       which make rebuilds when a circuit or layout source is newer.
     - ``make`` on a fresh clone (see the README).
   * - 30
     - The power bench took each switch-node edge's trigger and target after
       the same time, so a window that began inside an edge gave about
       -980 ps.
     - A wrong figure, and a void agree run at code 8
     - Each target is taken after its own trigger, in the last two periods.
     - Failure note "Switch-node edge measure that depended on where the
       window opened"; the power bench of commit 117480a on.
   * - 31
     - power_settled and trim_settled miss by 0.0009 dB at ff,
       steps_settled by up to 0.042 dB.
     - Own rows open
     - None in this round.
     - Rows in signoff/pending with their attempts.
   * - 32
     - The rails' share of the second harmonic is not the same for every
       stage: each supply loop alone at 1 pH leaves most of the gain.
     - Decides which fix serves the row
     - None yet.
     - The extended timing chain table (finding 15).
   * - 33
     - The switch-node transitions add about 9 ps to 10 ps of high-time
       difference between the legs at both duties, with quiet rails or not.
     - Sets a floor under the second harmonic
     - None yet.
     - The extended timing chain table (finding 15).
   * - 34
     - Documents: 1.95 V exceeded only by cell 0 at ff; bias time constant
       150 ns.
     - Misleads a user
     - A disabled cell's off PMOS exceeds it at tt too; 210 ns at tt, longer
       at ss.
     - No bench; text only.

Found while building
--------------------

The plan starts the benches at a zero of the coil current. The operating
point treats the coil inductance as a short, so at that instant it forces the
Ca voltage to equal the Cb voltage, which the steady state does not. The
benches instead start from an operating point that holds every reactive
state of the output network at its steady value, with two start sources that
ramp to zero over 1 ps (doc/benches.rst).

The plan budgets 0.5% of duty error to the clock at the pin, but in the first
cut the kit clkbuf_4 that modelled the host's buffer spread by about +-35 ps
(3.5%) under mismatch on its own, and the harmonic bench failed
second_harmonic in 13 of 16 samples (doc/failures). The benches now drive the
pin directly (review of the first cut, finding 3).

The plan's settling test (0.01 dB between the last two periods) can pass at a
turning point of the slow envelope. The coil mode rings at 946 MHz against
the 990 MHz drive, so a start error beats with a 23 ns period while it decays
with 6.7 ns. We keep the test, and make the start exact enough that the
envelope error is small from the first period.
