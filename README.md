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

The host drives CLK straight into pa_clkgen, whose split is trimmed for an
ideal clock at the pin. The pin must see:

| Parameter | Min | Max | Notes |
|---|---|---|---|
| Frequency | 990 MHz | 990 MHz | period 1010 ps |
| Duty cycle | 49.5 % | 50.5 % | at VDD/2 |
| Rise and fall time, 20 % to 80 % | 40 ps | 80 ps | at the pin |
| Swing | 0 V | VDD | from the macro's own supply level |

Every bench drives CLK from a pulse source with 60 ps edges (20 % to 80 %)
behind 50 ohm, straight at the pin, and the harmonic bench runs each sample at
49.5 % and at 50.5 % duty. A duty error at the pin goes one for one into the
bridge, so 0.5 % already uses about a third of the second-harmonic budget.

## Results

All figures come from the schematic (no layout is drawn yet) and from one
run of `.ci/run` on a clean clone, with the circuits, benches and configuration
of this commit (`signoff run signoff/libwptdrive.toml`, which ended SIGNOFF
OPEN). Corners: tt (1.8 V,
27 °C), ss (1.62 V, 85 °C, high R and C), ff (1.98 V, -40 °C, low R and C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| coil_power, function_typical (power bench) | ≥ 18 dBm, ≥ 20 dBm at tt | 20.34 dBm | 19.19 dBm | 21.38 dBm | met |
| efficiency (power bench) | ≥ 40 % | 40.3 % | 41.4 % | 41.2 % | met |
| efficiency_typical (stretch) | ≥ 50 % | 40.3 % | | | missed, gates nothing |
| supply_power (power bench) | ≤ 300 mW at tt | 268 mW | 200 mW | 334 mW | met |
| function_off (off bench, code 0) | ≤ -30 dBm | -86.9 dBm | -87.0 dBm | -86.9 dBm | met |
| trimmed_power (trim command) | 15.5 to 16.5 dBm | 16.14 dBm (code 19) | 15.81 dBm (code 21) | 15.79 dBm (code 16) | met |
| code_steps (steps bench, codes 9 to 31) | ≥ 0.05 dB | 0.27 dB to 1.01 dB | | | pending: no value at codes 26 and 27 (solver stall) |
| second_harmonic (harmonic bench, 16 samples) | ≤ -26 dBc | -17.9 dBc worst, -28.2 dBc best | | | pending |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| model_code_steps, model_agreement | | | | | pending: model not built |
| flow_violations, slack_slow, slack_fast | | | | | pending: flow not built |
| clkgen_duty_skew (own row, clkgen bench) | ≤ 2 ps | 0.44 ps | 0.08 ps | 0.34 ps | met |
| power_settled (own row) | ≤ 0.01 dB | 0.0009 dB | 0.0145 dB | 0.0066 dB | pending at ss |
| steps_settled (own row, codes 9 to 31) | ≤ 0.01 dB | up to 0.029 dB | | | pending |
| trim_settled (own row) | ≤ 0.01 dB | 0.011 dB | 0.034 dB | 0.041 dB | pending |
| pad_diode_hot (own row, ff at 85 °C) | ≤ 1 mA | | | 13.95 mA | pending |

Figures that the datasheet will need, from the same power runs at full code:

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply power from VDD (bridge) | 143 mW | 101 mW | 179 mW |
| Supply power from VDDD (drivers, clock generator) | 125 mW | 99 mW | 154 mW |
| Pad voltage, lowest and highest | -0.10 V, 2.42 V | -0.18 V, 2.18 V | -0.26 V, 2.66 V |
| Peak pad ESD diode current | 12.4 mA | 10.4 mA | 14.2 mA |
| Worst slice voltage (cells 0 and 30, all enabled) | 0.64 V | 0.61 V | 0.68 V |
| Worst switch VDS (cell 0, from the pins) | 1.88 V | 1.63 V | 2.07 V |
| Switch-node rise and fall, 20 % to 80 % | 51 ps, 22 ps | 100 ps, 32 ps | 26 ps, 17 ps |
| Worst supply excursion after the first period | 266 mV | 403 mV | 213 mV |

The kit's MIM model is valid up to 5.0 V across a slice, and its 1.8 V
transistor models up to 1.95 V, which the worst VDS at ff exceeds by 0.12 V.
The slice voltage above is at full code, where no cell is disabled. A disabled
slice sits at -VDD/2 plus the pad swing, so it reaches about 2.5 V; no bench
prints it yet.

## Start-up and mode changes

The host must follow this sequence, because the slices hold charge that only
the bias restores, with a time constant of about 150 ns:

1. Power up with rst_n asserted (or the code at 0), and keep it so until CLK
   runs steadily. A cell enabled before CLK starts steps its pad 0.9 V past
   the rail at the first edge.
2. Release rst_n and write the code. pa_ctrl ramps one step every 32 clk
   cycles, which is 1 µs at its maximum clk of 32 MHz.
3. Before asserting rst_n or stopping CLK, write code 0 and wait for
   settled. settled is low in the same cycle as a code write.

## Sign-off

The project's sign-off is the `signoff` command, which this repository needs
installed on the machine; we never write or change the checks it makes. Only
a run whose last line is SIGNOFF PASS is signed off. Until then its last line
is SIGNOFF OPEN, and everything that is not met or not built yet stands in
signoff/pending with a plain reason.

Set-up, from a clone:

    python3 -m pip install pytest numpy
    make check

`make` alone runs the full-code power bench at typical and prints its figures.
`make check` runs the unit tests and `signoff run` on signoff/libwptdrive.toml.
`.ci/run` does both set-up steps.

One whole run of `.ci/run` took 25 minutes on 8 cores (168 CPU minutes).
It simulates about 1,120 periods of the whole circuit in 56 ngspice sessions,
so about 9 CPU seconds per simulated period, each session's model set-up
included. The steps bench (23 codes, two runs of 16 periods each) simulates
two thirds of those periods.

## Documents

- doc/sizing.rst: switch characterisation and the width iteration
- doc/benches.rst: the bench harness and the steady start
- doc/clkgen.rst: the clock generator
- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures/: design failures met, with cause and fix

The reference design is described in "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (F. L. Cabrera,
F. Rangel de Sousa, SBCCI 2015).
