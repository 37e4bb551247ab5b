# libwptdrive

libwptdrive is a 990 MHz class-D power amplifier hard macro on SKY130 for a
wearable charger that powers an implant over a mid-field link. It delivers
20 dBm nominal into the primary coil from one 1.62 V to 1.98 V supply over
-40 °C to 85 °C. The bridge is split into 31 identical switched-capacitor
unit cells, each with its own H-bridge of nfet_01v8 and pfet_01v8, asymmetric
drivers and cap_mim_m3_1 slices, so a thermometer enable code sets the output
amplitude to n/31 of full scale while the load seen by the bridge stays the
same. One cross-coupled NAND clock generator feeds all cells, a res_high_po
divider biases the outputs at VDD/2, and a small SystemVerilog block ramps the
enable code.

## Block diagram

```
          +-----------+ PHA PHAB PHB PHBB +------------------------------+ OUTP                       +-- Ca --- coil --+
 CLK ---->| pa_clkgen |------------------->| pa_array                     |------ pad -- bondwire -----+                 |
          +-----------+                   | 31 x pa_cell: gating, drivers|                            Cb                |
 code --->+-----------+ EN[30:0]          | H-bridge, 2 MIM slices, decap|------ pad -- bondwire -----+-----------------+
 clk  --->| pa_ctrl   |------------------>+------------------------------+ OUTN
 rst_n -->+-----------+                          pa_bias holds OUTP, OUTN at VDD/2 (res_high_po)
```

Everything left of the pads is the IP. The pads, bondwires, Ca, Cb and the
coil are bench models (doc/benches.rst).

| Block | Source | Ports |
|---|---|---|
| pa_clkgen | circuits/pa_clkgen.spice | CLK PHA PHAB PHB PHBB VDDD VSS |
| pa_cell | circuits/pa_cell.spice | PHA PHAB PHB PHBB EN OUTP OUTN VDD VDDD VSS |
| pa_array | circuits/pa_array.spice | PHA PHAB PHB PHBB EN0..EN30 OUTP OUTN VDD VDDD VSS |
| pa_bias | circuits/pa_bias.spice | OUTP OUTN VDD VSS |
| pa_core | circuits/pa_core.spice | CLK EN0..EN30 OUTP OUTN VDD VDDD VSS |
| pa_ctrl | rtl/pa_ctrl.sv | clk rst_n code[4:0] en[30:0] settled |

## CLK pin

The host drives CLK straight into pa_clkgen, whose split is trimmed for a
50 % clock with 60 ps edges at the pin. The pin must see:

| Parameter | Min | Max | Notes |
|---|---|---|---|
| Frequency | 990 MHz | 990 MHz | period 1010 ps |
| Duty cycle | 49.5 % | 50.5 % | at VDD/2 |
| Rise and fall time, 20 % to 80 % | 40 ps | 80 ps | at the pin |
| Low and high level | 0 V | VDD | VDD of the macro (VDDD) |

Every bench drives CLK from a pulse source with 60 ps edges (20 % to 80 %)
behind 50 ohm, straight at the pin, and the harmonic bench runs each sample at
49.5 % and at 50.5 % duty. A duty error at the pin goes one for one into the
phases, so 0.5 % already uses about a third of the second-harmonic budget.
Over the edges allowed, the split's own skew stays within 3.5 ps at tt, ss
and ff. At ss and -40 C it reaches 19.6 ps, and at ff, 1.62 V and 85 C
11.6 ps, so those two cases stand open in the pending list ("pa_clkgen: the
two-phase clock generator", clkgen bench on the schematic).

## EN pins

Each EN pin carries its enable line along the array, 0.1 pF to 0.25 pF of wire
(EN0 and EN30 the most, from the extraction), and the pin's driver must bring
it from rail to rail within a quarter period. A kit sky130_fd_sc_hd__buf_2
takes about 1 ns into that load, so pa_ctrl's outputs need the strength of a
sky130_fd_sc_hd__buf_8, which is what the benches drive the pins with.

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of
commit ba02a44, whose circuits, benches and configurations this commit keeps
(the harmonic deck now builds its sum in a loop, with the same result). The
runs of commits aa95d41, a44c9e8 and 0f81e12 gave the same figures to four
digits.
The benches simulate pa_array from the extraction of the drawn array
(doc/layout.rst, section Extracted view for the benches), with pa_clkgen and
pa_bias as schematics and the wiring resistance lumped in pa_core. The
harmonic bench alone runs the schematic array, because it judges mismatch
samples. signoff's table calls every run "on the schematic", since two of the
blocks are schematics. Corners: tt (1.8 V, 27 °C), ss (1.62 V, 85 °C, high R
and C), ff (1.98 V, -40 °C, low R and C).

| Row | View | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| coil_power, function_typical (power bench) | extracted | ≥ 18 dBm, ≥ 20 dBm at tt | 20.14 dBm | 18.96 dBm | 21.06 dBm | met |
| efficiency (power bench) | extracted | ≥ 40 % | 36.2 % | 37.0 % | 34.2 % | pending |
| efficiency_typical (stretch) | extracted | ≥ 50 % | 36.2 % | | | missed, gates nothing |
| supply_power (power bench) | extracted | ≤ 300 mW at tt | 285 mW | 212 mW | 373 mW | met |
| function_off (off bench, code 0) | extracted | ≤ -30 dBm | -103.5 dBm | -106.0 dBm | -90.5 dBm | met |
| trimmed_power (trim command) | extracted | 15.5 to 16.5 dBm | 15.84 dBm (code 19) | 15.88 dBm (code 22) | 15.83 dBm (code 17) | met |
| code_steps (steps bench, codes 9 to 31) | extracted | ≥ 0.05 dB | 0.285 dB (code 31) to 1.035 dB (code 9) | | | met |
| second_harmonic (harmonic bench, 16 samples) | schematic | ≤ -26 dBc | -22.37 dBc worst, -27.34 dBc best, 13 of 16 over | | | pending |
| logic_bench, logic_reset (Icarus) | RTL | 0 | 0, 0 | | | met |
| model_code_steps (model bench, codes 8 to 31) | model | ≥ 0.05 dB at ss, ff | | 0.279 dB (least, code 31) | 0.280 dB (least, code 31) | met |
| model_agreement (agree bench, codes 31, 16, 8) | model and extracted | ≤ 0.5 dB | 0.26 dB, 0.40 dB, 0.46 dB | | | met |
| switch_ron (own row, switch bench) | schematic cell | ≤ 1.4 Ω at tt | 1.09 Ω | | | met |
| switch_ron_ss (own row, switch bench) | schematic cell | ≤ 3 Ω at ss | | 0.89 Ω | | met |
| flow_violations, slack_slow, slack_fast (flow command, doc/flow.rst) | routed layout | 0, ≥ 0 ns | 0 violations, 0.181 ns at the slow Liberty corner, 0.259 ns at the fast one | | | met |
| clkgen_duty_skew (own row, clkgen bench) | schematic | ≤ 2 ps | 1.23 ps | 0.19 ps | 0.08 ps | met |
| clkgen_skew_cold, clkgen_skew_hot_low (own rows, clkgen bench at the crossings) | schematic | ≤ 2 ps | | 19.6 ps (-40 °C) | 11.6 ps (1.62 V, 85 °C) | pending |
| gate_overlap (own row, gate_gap bench) | extracted | ≥ 0 ps | -47 ps | no value | -52 ps | pending |
| power_settled (own row) | extracted | ≤ 0.01 dB | 0.0023 dB | 0.0011 dB | 0.0109 dB | pending |
| steps_settled (own row, codes 9 to 31) | extracted | ≤ 0.01 dB | 0.035 dB (code 19) to 0.052 dB (code 9), 23 codes over | | | pending |
| trim_settled (own row) | extracted | ≤ 0.01 dB | 0.0027 dB | 0.0021 dB | 0.0109 dB | pending |
| pad_margin (own row, power bench) | extracted | ≥ 0 V | 0.410 V | 0.428 V | 0.413 V | met |
| pad_margin_hot (own row, ff at 85 °C) | extracted | ≥ 0 V | | | 0.264 V | met |
| DRC, LVS, extraction, phase-line load, area (pa_array, drawn) | extracted | | 0.491 mm² | | | met, SIGNOFF PASS |

The drivers and the clock generator take 133 mW at tt, against 103 mW in the
coil and 153 mW for the bridge. The extraction added about 14 mW of driver
wiring, and its extra delay closed the dead time, so the switches of a leg
overlap at phase edges (doc/sizing.rst, section On the extracted array). The
loss budget of the schematic is in doc/sizing.rst.

Further figures from the same power runs at full code
(extracted):

| Figure | tt | ss | ff | ff at 85 °C |
|---|---|---|---|---|
| Supply power from VDD (bridge) | 153 mW | 110 mW | 208 mW | 198 mW |
| Supply power from VDDD (drivers, clock generator) | 133 mW | 102 mW | 165 mW | 174 mW |
| Pad voltage, lowest and highest | -0.38 V, 2.19 V | -0.30 V, 1.92 V | -0.40 V, 2.42 V | -0.36 V, 2.41 V |
| Kit diode drop at 1 mA, bottom and top | 0.722 V, 0.850 V | 0.640 V, 0.704 V | 0.807 V, 0.979 V | 0.640 V, 0.704 V |
| Peak pad ESD diode current (junction displacement) | 9.1 mA | 7.1 mA | 10.7 mA | 10.1 mA |
| Worst slice voltage (cells 0 and 30, all enabled) | 0.42 V | 0.35 V | 0.46 V | 0.46 V |
| Worst switch VDS (cell 0, from the pins) | 1.80 V | 1.60 V | 2.01 V | 2.01 V |
| Switch-node rise and fall, 20 % to 80 % | 35 ps, 33 ps | 53 ps, 48 ps | 25 ps, 24 ps | 30 ps, 27 ps |
| Worst supply excursion after the first period | 64 mV | 100 mV | 103 mV | 113 mV |

The switch-node edges are the first whole rise and fall in the last two periods. The kit's
MIM model is valid up to 5.0 V across a slice, and its 1.8 V transistor
models up to 1.95 V, which cell 0 exceeds by 0.06 V at ff and full code; at
partial codes the off PMOS of a disabled cell sees VDD plus the undershoot of
its switch node, and exceeds 1.95 V at tt as well. The slice
voltage above is at full code, where no cell is disabled. A disabled slice
carries the output's DC level plus the pad swing, and reaches 2.30 V at ff,
1.98 V, -40 °C and code 30 (datasheet sweeps, doc/datasheet.rst, section
Voltages against ratings).

## Start-up and mode changes

The host must follow this sequence, because the slices hold charge that only
the bias restores, with a time constant of 210 ns at tt (the bias mode of the
steady start, doc/benches.rst, section Steady start), longer at ss, where
res_high_po and the slices are both at their high end:

1. Power up with rst_n asserted (or the code at 0), and keep it so until CLK
   runs steadily. A cell enabled before CLK starts steps its pad 1.0 V past
   the rail at the first edge.
2. Release rst_n and write the code. pa_ctrl ramps one step every 32 clk
   cycles, which is 1 µs at its maximum clk of 32 MHz.
3. Before asserting rst_n or stopping CLK, write code 0 and wait for
   settled. settled is low in the same cycle as a code write.

The mode-change benches (`make misuse` on commit ba43f03, outside CI, tt,
extracted array) show what happens when the sequence is broken. Each starts
from a steady state and watches the pads for ten periods after the event.
Diode conduction is the ESD diode current averaged over a period, which
cancels the junctions' displacement current. After 1 µs of stopped CLK the
bias has brought the pads back to 0.896 V and 0.904 V, so the restart looks
like a start with the code applied before CLK. The three runs took 46 CPU
minutes, most of it the restart's microsecond of stopped clock.

| Case | Bench | Pad range | Past the rail | Diode conduction, worst period |
|---|---|---|---|---|
| rst_n asserted at full code (all enables fall at once) | misuse_reset | -1.05 V to 2.17 V | 1.07 V below VSS | 24.3 mA |
| Full code applied before CLK runs, then CLK starts | startup | -0.96 V to 2.84 V | 1.02 V above VDD | 4.3 mA |
| CLK stopped for 1 µs at full code and restarted | misuse_restart | -0.96 V to 2.83 V | 1.02 V above VDD | 4.6 mA |

## Sign-off

The project's sign-off is the `signoff` command, which this repository needs
installed on the machine; we never write or change the checks it makes. Only
a run whose last line is SIGNOFF PASS is signed off. Until then its last line
is SIGNOFF OPEN, and everything that is not met or not built yet stands in
signoff/pending with a plain reason.

Set-up, from a clone, on a machine with `signoff`, Magic and
OpenROAD-flow-scripts (in $FLOW_HOME) installed:

    python3 -m pip install pytest==9.2.0 numpy==2.4.6
    make check

`.ci/run` installs ngspice, Icarus Verilog, netgen and KLayout from Debian
where they are missing, installs the pip packages and runs `make check`.
`make check` runs the unit tests, draws and extracts the array (`make extract`), and runs
`signoff run` on signoff/pa_array.toml (DRC, LVS and extraction of the drawn
array, and its planted fault) and on signoff/libwptdrive.toml (every
specification row). `make` alone runs the full-code power bench at typical on
the extracted array, and draws and extracts the array first when it is missing
or a circuit or layout source is newer. Like `signoff sim`, it exits non-zero while a
row of that bench misses, which today is efficiency.
`make misuse` runs the mode-change benches at typical, outside CI.
`make flow` runs pa_ctrl through OpenROAD-flow-scripts into build/flow.
`make datasheet-runs` runs the power sweeps for the datasheet outside CI
(code, supply and temperature, coil load, disabled slice) into
doc/datasheet_runs.csv and draws doc/datasheet_code.png and
doc/datasheet_supply.png from it (scripts/datasheet_runs.py and
scripts/datasheet_plots.py, with matplotlib).

The last whole run of `.ci/run`, on a clean clone of commit 6766371 beside the
project with an empty HOME, took 31 minutes on 8 cores and 150.5 CPU minutes
(147.3 user, 3.2 system), just over the ceiling of 150 (row ci_cpu in
signoff/pending). A run of commit d42876e earlier the same evening, in a
clone away from the project, took 160.0. Their benches and circuits are those
of commit 0f81e12 (the commits after it change a comment in pa_bias and the
documents), and every figure in their reports matches the rows above to the
digits they give; the two reports differ from each other only below those
digits. The run of 0f81e12 took 28 minutes and 138.3 CPU minutes, and the run
of ba02a44, whose benches and circuits differ only in the harmonic deck's
loop (the same sum), 176.2, so the machine's speed on the day decides whether
the run stays under 150. In the run of 0f81e12 the steps bench (23 codes, each two runs of 6 periods) took 32
minutes, the harmonic bench (16 samples of two 6-period runs) 22, the trim
15, the agree bench (block runs and a 16-period power run at three codes) 12,
the power bench 11, the model bench (block runs at ss and ff) 10, the clkgen
bench 6, the gate_gap bench 4, the off bench 3, the flow 1 and the switch
bench a few seconds, each the sum of its runs' spans, which are
single-threaded. The drawn array's checks (DRC in both decks, LVS,
extraction, the phase-load rows and the layout fault), the planted faults
and `make
extract` take most of the rest. In the run of commit fbbb736 the whole circuit
cost about 8 CPU seconds per simulated period in the steps bench and 12 s in
the power bench, each run's
operating point included. A 16-period power run costs the same on the extracted
array as on the schematic.

## Documents

- doc/sizing.rst: switch characterisation and the width iteration
- doc/benches.rst: the bench harness and the steady start
- doc/clkgen.rst: the clock generator
- doc/layout.rst: the drawn array, its checks and its wiring resistance
- doc/flow.rst: the control logic through the stock flow
- doc/model.rst: the behavioural model, its block runs and its agreement with the transistors
- doc/datasheet.rst: the datasheet
- doc/crossings.rst: the crossings of the supply and temperature ranges, run once outside CI
- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures/: design failures met, with cause and fix

The reference design is described in "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (F. L. Cabrera,
F. Rangel de Sousa, SBCCI 2015).
