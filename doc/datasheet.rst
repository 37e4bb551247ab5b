libwptdrive datasheet
=====================

libwptdrive is a 990 MHz class-D power amplifier hard macro on SKY130. It
drives the primary coil of an implant's mid-field power link from one supply
of 1.62 V to 1.98 V over -40 °C to 85 °C, 20 dBm nominal at full code. The
bridge is a differential H-bridge of nfet_01v8 and pfet_01v8 switches, split
into 31 switched-capacitor unit cells, each with its own cap_mim_m3_1 slices
of the series capacitor and its own asymmetric drivers. A thermometer enable
code sets the output amplitude to n/31 of full scale, while a disabled cell
holds both of its slices low, so the load seen by the bridge stays the same.
One cross-coupled NAND clock generator (pa_clkgen) feeds every cell, a
res_high_po divider (pa_bias) holds the outputs at VDD/2, and a small
synthesisable block (pa_ctrl) ramps the enable code one step at a time.

Every figure here names the run that made it and its view: the extracted
layout of the drawn array (pa_array, with pa_clkgen and pa_bias as
schematics), the schematic, or the behavioural model. "CI" means the
``.ci/run`` of commit aa95d41 on a clean clone. Corners are tt (1.8 V,
27 °C), ss (1.62 V, 85 °C, high R and C) and ff (1.98 V, -40 °C, low R and
C).

Pins
----

The macro (pa_core) and its control block:

==========  =========  =====================================================
Pin         Direction  Function
==========  =========  =====================================================
CLK         in         990 MHz clock from the host, into pa_clkgen
EN0..EN30   in         cell enables, a thermometer code from pa_ctrl
OUTP, OUTN  out        bridge outputs, to the pads and the L-match
VDD         supply     bridge switches and bias, 1.62 V to 1.98 V
VDDD        supply     drivers and clock generator, the same voltage as VDD
VSS         supply     ground of both
==========  =========  =====================================================

==========  =========  =====================================================
pa_ctrl     Direction  Function
==========  =========  =====================================================
clk         in         control clock, 32 MHz at most
rst_n       in         asynchronous reset, low clears every enable
code[4:0]   in         target code, 0 to 31
en[30:0]    out        to EN0..EN30, one buf_12 each after the stock flow
settled     out        high while code, target and applied code agree
==========  =========  =====================================================

Operating conditions
--------------------

==================================  =============  =============  ==========
Parameter                           Min            Max            Note
==================================  =============  =============  ==========
VDD = VDDD                          1.62 V         1.98 V         1
Temperature                         -40 °C         85 °C
CLK frequency                       990 MHz        990 MHz        period 1010 ps
CLK duty cycle at VDD/2             49.5 %         50.5 %
CLK rise and fall, 20 % to 80 %     40 ps          80 ps          at the pin
CLK levels                          0 V            VDDD
EN transition into its line         -              quarter period 2
pa_ctrl clk                         -              32 MHz         3
==================================  =============  =============  ==========

1. The kit's 1.8 V transistor models are valid up to 1.95 V. At partial
   codes the off PMOS of a disabled cell exceeds 1.95 V at every supply, and
   at 1.98 V every switch does (section Voltages against ratings).
2. Each EN line is 0.1 pF to 0.25 pF of wire along the array. The benches
   drive it with a sky130_fd_sc_hd__buf_8. The stock flow puts a buf_12 on
   every pa_ctrl port, and its EN transition is 0.44 ns at most at the slow
   corner (doc/flow.rst).
3. pa_ctrl moves the applied code one step every STEP_CYCLES = 32 clk
   cycles, 1 µs at 32 MHz, the time the bias needs to absorb the 29 mV step
   of the output common mode. The flow's constraint, the logic bench and
   this table use the same clk and STEP_CYCLES, which a unit test checks.

Start-up and mode changes
-------------------------

The slices hold charge that only the bias restores, with a time constant of
210 ns at tt (the bias mode of the steady start), longer at ss, where
res_high_po and the slices are both at their high end, so the host must
follow this sequence:

1. Power up with rst_n low, or the code at 0, until CLK runs steadily.
2. Release rst_n and write the code. pa_ctrl ramps to it one step at a time.
3. Before asserting rst_n or stopping CLK, write code 0 and wait for
   settled. settled falls in the same clk cycle as a code write.

Performance
-----------

Full code unless stated. "Row" names the specification row that judges the
figure in CI, where it is judged.

=============================  ==========  ===========  ===========  ===========  ==========
Figure (row)                   View        tt           ss           ff           Limit
=============================  ==========  ===========  ===========  ===========  ==========
Coil power (coil_power,        extracted   20.14 dBm    18.96 dBm    21.06 dBm    ≥ 18 dBm,
function_typical)                                                                 ≥ 20 at tt
Efficiency (efficiency)        extracted   36.2 %       37.0 %       34.2 %       ≥ 40 %,
                                                                                  not met
Supply power (supply_power)    extracted   285 mW       212 mW       373 mW       ≤ 300 mW
                                                                                  at tt
Power at code 0                extracted   -103.5 dBm   -106.0 dBm   -90.5 dBm    ≤ -30 dBm
(function_off)
Trimmed power, code picked     extracted   15.84 dBm    15.88 dBm    15.83 dBm    15.5 to
(trimmed_power)                            (19)         (22)         (17)         16.5 dBm
Code steps 9 to 31             extracted   0.285 dB to  -            -            ≥ 0.05 dB
(code_steps)                               1.035 dB
Model code steps 8 to 31       model       0.280 dB     0.279 dB     0.280 dB     ≥ 0.05 dB
(model_code_steps)                         least        least        least        at ss, ff
Model against power bench at   model and   0.26, 0.40,  -            -            ≤ 0.5 dB
codes 31, 16, 8                extracted   0.46 dB
(model_agreement)
Second harmonic, worst of 16   schematic   -22.4 dBc    -            -            ≤ -26 dBc,
mismatch samples                                                                  not met
(second_harmonic)
Clock split skew               schematic   1.23 ps      0.19 ps      0.08 ps      ≤ 2 ps
(clkgen_duty_skew)
Switch gate overlap            extracted   -47 ps       no value     -52 ps       ≥ 0 ps,
(gate_overlap)                                                                    not met
Pad rule margin (pad_margin)   extracted   0.410 V      0.428 V      0.413 V      ≥ 0 V
Array Ron,n + Ron,p at its     schematic   1.09 Ω       1.46 Ω       0.82 Ω       ≤ 1.4 Ω
drop (switch_ron)              cell                                               at tt
Larger Ron at ss               schematic   -            0.89 Ω       -            ≤ 3 Ω
(switch_ron_ss)                cell
=============================  ==========  ===========  ===========  ===========  ==========

The efficiency and second-harmonic rows of the specification are not met,
and the switches of a leg overlap at phase edges on the extracted array.
These stand in the project's pending list with their records
(doc/failures). At ss the gate_gap bench finds no enable edge in its window.

Supply split
------------

=====================================  =========  =========  =========
Power at full code (extracted, CI)     tt         ss         ff
=====================================  =========  =========  =========
VDD: bridge switches and bias          153 mW     110 mW     208 mW
VDDD: drivers and clock generator      133 mW     102 mW     165 mW
Coil                                   103 mW     79 mW      128 mW
=====================================  =========  =========  =========

The model's block runs split VDDD further at tt: the clock generator takes
15 mW and each enabled cell's drivers 3.7 mW (model bench, CI).

Curves
------

.. image:: datasheet_code.png

Coil power and efficiency against code. The transistor curve is the power
bench on the extracted array at tt, the others the model at ss and ff.

.. image:: datasheet_supply.png

Coil power and efficiency against supply at three temperatures, tt process,
extracted.

.. image:: pa_array.png

The drawn array (doc/layout.rst).

Voltages against ratings
------------------------

The pad rule holds each output within a kit diode drop (at 1 mA) of the
rails: VDD/2 plus and minus half of each pad's peak-to-peak swing must stay
inside. Figures at full code are from the power bench on the extracted array
(CI); the partial-code figures from the datasheet sweeps (``make
datasheet-runs`` on commit 0d07b74, extracted, doc/datasheet_runs.csv).

==========================================  ==============  ==============  ==============  ==========
Figure                                      tt              ss              ff              Rating
==========================================  ==============  ==============  ==============  ==========
Pad voltage, lowest and highest             -0.38, 2.19 V   -0.30, 1.92 V   -0.40, 2.42 V
Kit diode drop at 1 mA, bottom and top      0.722, 0.850 V  0.640, 0.704 V  0.807, 0.979 V
Pad rule margin                             0.410 V         0.428 V         0.413 V         ≥ 0 V
Pad ESD diode peak (junction displacement)  9.1 mA          7.1 mA          10.7 mA
Slice voltage, all cells enabled            0.42 V          0.35 V          0.46 V          5.0 V
Switch VDS, cell 0 at full code             1.80 V          1.60 V          2.01 V          1.95 V
==========================================  ==============  ==============  ==============  ==========

At ff and 85 °C the pad rule margin is 0.264 V, the least of the locked
corners (row pad_margin_hot, CI).

A disabled cell holds its slices on the outputs through its NMOS, so its
slice carries the output's DC level plus the pad swing. That is the worst
capacitor voltage. At ff, 1.98 V and -40 °C the disabled slice of cell 30
reaches 2.30 V at code 30 and 1.67 V at code 16, against a hand estimate of
the pad's mean plus half its swing of 2.31 V and 1.68 V. At tt it rises with
the code to 1.82 V at code 28. The kit's MIM model is valid up to 5.0 V
across a slice (SKY130 PDK documentation, Device Details, MiM capacitors),
so the worst slice stays at less than half the rating.

In the same ff run at code 30, the disabled cell's switch node is not held at
ground: it swings from -0.51 V to +0.71 V, because the held NMOS carries the
slice current of the pad swing. The negative half forward-biases the NMOS
drain junction by up to 0.5 V. No bench judges this yet.

The kit's 1.8 V transistor models are valid up to 1.95 V across any two
terminals (SKY130 PDK documentation, Device Details, 1.8V NMOS FET). At ff
the switches of cell 0 see 2.01 V from drain to source at full code and
2.02 V at code 16, so the enabled cells exceed the range by 0.07 V at ff. The
off PMOS of a disabled cell sees VDD plus the undershoot of its switch node
(the -0.51 V above), so at the higher partial codes it exceeds 1.95 V at tt
too. At 1.98 V the supply itself is 30 mV above it.

Load range
----------

A mid-field link detunes the primary coil as the implant and the body move.
The bench coil is 1.77 Ω in series with 9.3 nH, behind a fixed L-match, so a
change of inductance moves the resonance of the whole network. Power runs at
the ends of each range were made at full code on the extracted array (datasheet
sweeps, commit 0d07b74, 32 periods a run, doc/datasheet_runs.csv).

The ratings hold over coil inductance from 9.11 nH to 9.30 nH (-2 % to the
nominal) and coil resistance from 1.42 Ω to 2.66 Ω (-20 % to +50 %):

==================  =========  =========  ===========  ==========  =========
Corner, L, R        Coil       Eff.       Pad margin   Switch VDS  Slice
==================  =========  =========  ===========  ==========  =========
ss, 9.11 nH, 1.42   18.81 dBm  37.9 %     0.313 V      1.64 V      0.42 V
ss, 9.11 nH, 2.66   20.77 dBm  46.5 %     0.269 V      1.59 V      0.52 V
ss, 9.30 nH, 1.42   18.18 dBm  33.1 %     0.449 V      1.61 V      0.31 V
ss, 9.30 nH, 2.66   20.24 dBm  42.3 %     0.380 V      1.58 V      0.44 V
ff, 9.11 nH, 1.42   21.48 dBm  37.3 %     0.233 V      1.98 V      0.60 V
ff, 9.11 nH, 2.66   23.43 dBm  46.5 %     0.080 V      1.96 V      0.78 V
ff, 9.30 nH, 1.42   20.29 dBm  30.6 %     0.459 V      2.01 V      0.39 V
ff, 9.30 nH, 2.66   22.43 dBm  40.6 %     0.296 V      2.02 V      0.62 V
==================  =========  =========  ===========  ==========  =========

Coil power stays at 18 dBm or more, the pad rule holds, and the switch VDS
stays within 6 mV of its value at the nominal load (2.010 V at ff). Only the
corners of this range were run, at ss and ff, and not at tt.

Outside it the ratings break quickly. At +2 % inductance (9.49 nH) coil power
falls to 17.63 dBm at ss with 1.42 Ω, and the switch VDS reaches 2.07 V at
ff. At -10 % (8.37 nH) the pads swing past the ESD diodes at every corner
(pad rule margin -0.30 V to -0.70 V, 100 mA to 475 mA of diode current),
and at +10 % (10.23 nH) coil power falls to 15.5 dBm to 18.4 dBm with up to
2.24 V across the switches. A charger that must track a wider detuning needs
the L-match retuned, which is outside the macro.

Misuse
------

The mode-change benches (``make misuse`` on commit ba43f03, outside CI, tt,
extracted) start from a steady state and watch the pads for ten periods
after the event. Diode conduction is the pad ESD diode current averaged over
a period, which cancels the junctions' displacement current.

===========================================  =================  ================  ================
Case                                         Pad range          Past the rail     Diode conduction
===========================================  =================  ================  ================
rst_n asserted at full code                  -1.05 V to 2.17 V  1.07 V below VSS  24.3 mA
Full code applied before CLK, then CLK       -0.96 V to 2.84 V  1.02 V above VDD  4.3 mA
CLK stopped 1 µs at full code, restarted     -0.96 V to 2.83 V  1.02 V above VDD  4.6 mA
===========================================  =================  ================  ================

Behavioural model
-----------------

wptdrive/model.py predicts coil power, supply power and efficiency from the
code, the supply and the corner, with the legs' duty mismatch and the clock
jitter, from block runs at the same corner (doc/model.rst). At tt it reads
0.26 dB, 0.40 dB and 0.46 dB above the power bench at codes 31, 16 and 8
(row model_agreement, CI), and its supply power is within 2 % of the bench
at codes 8 and 16. The clock jitter it uses is an estimate from .noise,
0.15 ps at tt, and costs under 0.001 dB of coil power.

Control logic
-------------

pa_ctrl runs through the stock OpenROAD-flow-scripts on sky130hd with clk at
32 MHz and a 5 % derate (doc/flow.rst). The routed block has no routing or
antenna violation, and its worst slack is 0.181 ns at the slow corner
(ss, 100 °C, 1.60 V) and 0.259 ns at the fast corner (ff, -40 °C, 1.95 V)
(rows flow_violations, slack_slow and slack_fast, CI).

Area
----

=======================  ======================================  ==========
Block                    Size                                    Source
=======================  ======================================  ==========
pa_array, drawn          1893 µm by 259 µm, 0.491 mm²            doc/layout.rst
pa_ctrl, stock flow      74.6 µm by 74.6 µm, 215 cells           doc/flow.rst
pa_clkgen, pa_bias       not drawn
=======================  ======================================  ==========

Not covered
-----------

- pa_clkgen and pa_bias are not drawn; the benches simulate them as
  schematics, with the phase-line wiring lumped in pa_core.
- Wiring resistance inside the array is estimated from the drawn geometry and
  lumped in pa_core, since the extraction is of capacitance only.
- The clock split's skew at ss and -40 °C (19.6 ps) and at ff, 1.62 V and
  85 °C (11.6 ps) exceeds its own 2 ps row (crossings, run outside CI,
  doc/crossings.rst).
- The pads, bondwires, L-match and coil are bench models, and the board and
  package are taken as ideal beyond the bondwires.
- Clock jitter is an estimate from .noise (doc/model.rst); ngspice has no
  periodic noise analysis.
- No electromigration, self-heating or ageing check has been made.
