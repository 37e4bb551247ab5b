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
Over the edges allowed, the split's own skew stays within 3.5 ps at every
corner (doc/clkgen.rst).

## Results

All figures come from the schematic (no layout is drawn yet). Corners: tt
(1.8 V, 27 °C), ss (1.62 V, 85 °C, high R and C), ff (1.98 V, -40 °C, low R
and C). The rows of the power, off, trim, clkgen and harmonic benches, and codes 26
and 27 of the steps bench, come from single runs of each bench with this commit
(`signoff sim signoff/libwptdrive.toml BENCH --corner C`), with CLK at the pin
and the bench ESD diodes. The other steps and the logic rows come from one
earlier run of `.ci/run` on a clean clone, with the kit clock buffer in front
of CLK and the kit ESD diodes, and were not run again.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| coil_power, function_typical (power bench) | ≥ 18 dBm, ≥ 20 dBm at tt | 20.33 dBm | 19.13 dBm | 21.33 dBm | met |
| efficiency (power bench) | ≥ 40 % | 39.90 % | 40.15 % | 40.21 % | pending: 40.58 % at tt and 39.97 % at ss after 150 periods |
| efficiency_typical (stretch) | ≥ 50 % | 39.90 % | | | missed, gates nothing |
| supply_power (power bench) | ≤ 300 mW at tt | 270 mW | 204 mW | 338 mW | met |
| function_off (off bench, code 0) | ≤ -30 dBm | -149 dBm | -140 dBm | -91 dBm | met |
| trimmed_power (trim command) | 15.5 to 16.5 dBm | 16.14 dBm (code 19) | 16.20 dBm (code 22) | 16.20 dBm (code 17) | met |
| code_steps (steps bench, codes 9 to 31) | ≥ 0.05 dB | 0.27 dB to 1.01 dB (earlier run), 0.337 dB and 0.322 dB at codes 26 and 27 | | | pending: the other codes not run again |
| second_harmonic (harmonic bench, 16 samples) | ≤ -26 dBc | -21.5 dBc worst, -27.3 dBc best, 12 of 16 over | | | pending |
| logic_bench, logic_reset (Icarus, earlier run) | 0 | 0, 0 | | | met |
| model_code_steps, model_agreement | | | | | pending: model not built |
| flow_violations, slack_slow, slack_fast | | | | | pending: flow not built |
| clkgen_duty_skew (own row, clkgen bench) | ≤ 2 ps | 0.85 ps | 0.80 ps | 0.43 ps | met |
| power_settled (own row) | ≤ 0.01 dB | 0.0026 dB | 0.0081 dB | 0.0011 dB | met |
| steps_settled (own row, codes 9 to 31) | ≤ 0.01 dB | up to 0.029 dB (earlier run), 0.0146 dB and 0.0129 dB at codes 26 and 27 | | | pending |
| trim_settled (own row) | ≤ 0.01 dB | 0.026 dB | 0.0094 dB | 0.024 dB | pending at tt and ff |
| pad_margin (own row, power bench) | ≥ 0 V | 0.366 V | 0.388 V | 0.341 V | met |
| pad_margin_hot (own row, ff at 85 °C) | ≥ 0 V | | | 0.200 V | met |

Figures that the datasheet will need, from the same power runs at full code:

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply power from VDD (bridge) | 145 mW | 105 mW | 184 mW |
| Supply power from VDDD (drivers, clock generator) | 125 mW | 99 mW | 153 mW |
| Pad voltage, lowest and highest | -0.35 V, 2.17 V | -0.37 V, 1.98 V | -0.45 V, 2.51 V |
| Kit diode drop at 1 mA, bottom and top | 0.722 V, 0.850 V | 0.640 V, 0.703 V | 0.807 V, 0.979 V |
| Peak pad ESD diode current (junction displacement) | 14.2 mA | 11.1 mA | 15.5 mA |
| Worst slice voltage (cells 0 and 30, all enabled) | 0.39 V | 0.41 V | 0.55 V |
| Worst switch VDS (cell 0, from the pins) | 1.89 V | 1.62 V | 2.08 V |
| Switch-node rise and fall, 20 % to 80 % | 56 ps, 23 ps | 94 ps, 34 ps | 25 ps, 17 ps |
| Worst supply excursion after the first period | 329 mV | 366 mV | 268 mV |

Note that the supply power has not settled after the 16 periods of the power
bench, although the coil power has to 0.01 dB. A 40-period run at tt gave
265 mW and 40.58 % against 270 mW and 39.90 % after 16 periods, and a
150-period run at ss gave 39.97 % against 40.15 % (doc/benches.rst, long
runs).

The kit's MIM model is valid up to 5.0 V across a slice, and its 1.8 V
transistor models up to 1.95 V, which the worst VDS at ff exceeds by 0.13 V.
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

Set-up, from a clone, on a machine with `signoff` and Magic installed:

    python3 -m pip install pytest==9.2.0 numpy==2.4.6
    make check

`.ci/run` installs ngspice, Icarus Verilog, netgen and KLayout from Debian
where they are missing, installs the pip packages and runs `make check`.
`make check` runs the unit tests, draws the array (`make layout`), and runs
`signoff run` on signoff/pa_array.toml (DRC, LVS and extraction of the drawn
array, and its planted fault) and on signoff/libwptdrive.toml (every
specification row). `make` alone runs the full-code power bench at typical.
`make misuse` runs the mode-change benches at typical, outside CI.

CPU_PLACEHOLDER

## Documents

- doc/sizing.rst: switch characterisation and the width iteration
- doc/benches.rst: the bench harness and the steady start
- doc/clkgen.rst: the clock generator
- doc/layout.rst: the drawn array, its checks and its wiring resistance
- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures/: design failures met, with cause and fix

The reference design is described in "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (F. L. Cabrera,
F. Rangel de Sousa, SBCCI 2015).
