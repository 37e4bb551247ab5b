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

## Results

RESULTS_TABLE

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

SPEED_AND_CI

## Documents

- doc/sizing.rst: switch characterisation and the width iteration
- doc/benches.rst: the bench harness and the steady start
- doc/clkgen.rst: the clock generator
- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures/: design failures met, with cause and fix

The reference design is described in "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (F. L. Cabrera,
F. Rangel de Sousa, SBCCI 2015).
