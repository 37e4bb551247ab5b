Behavioural model
=================

The model (wptdrive/model.py) predicts coil power, supply power and
efficiency of the macro from the enable code, the supply and the corner, with
the legs' duty mismatch and the clock jitter as inputs. It gives the code
steps at ss and ff, where the transistor benches run full code only, and the
curves of the datasheet. Its parameters come from short block runs at the
same corner (wptdrive/blockruns.py), which the ``model`` command bench makes
through signoff's header and cell netlist before it evaluates the model. The
``agree`` bench makes the same block runs at tt and then the power bench on
the drawn array at the code of its row.

Equations
---------

With n of the 31 cells switching, the bridge is a differential square wave of
amplitude VDD n/31 behind the source resistance

    Rs(n) = [n (Rn + Rp) + 2 (31 - n) Rn] / 31 + Rwire + Rbench

because a switching cell conducts through its PMOS and NMOS in turn while a
held cell keeps both of its slices on the outputs through its two NMOS. Rn
and Rp are the array's (one cell's over 31). Rwire is the lumped wiring of
pa_core in the bridge's path (ROUTP, ROUTN, RVDD and RVSS, read from
circuits/pa_core.spice) and Rbench the bench's VDD and VSS bondwires. Each
Ron is read from its swept table at its own drain-source drop, the cell's
share of the bridge current times its Ron, iterated eight times. This is the
iteration on the drain-source drop of "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (section 2.5).

The output network is that of wptdrive/network.py (bias feed, pads,
bondwires, Cb, Ca and the coil), with the slices of both sides in series,
31 Cslice / 2. The coil current's fundamental is that network's response to
the square wave, scaled by three factors:

- the edge, sin(x)/x with x = pi t_edge / T, where t_edge is the switch
  node's 20 % to 80 % time over 0.6,
- the jitter, exp(-(2 pi f0 sigma)^2 / 2) for Gaussian edge noise of sigma,
- the duty mismatch, cos(pi dt / (2T)) when the legs' high times differ by
  dt.

The second harmonic of the bridge output against its fundamental is
pi dt / (2T).

The bridge's supply power is the sum of four terms:

- what the square wave puts into the network and Rs, harmonic by harmonic up
  to the 61st, each with its own edge factor,
- the charge passed between the switching and the held slices, n (31 - n) / 31
  slices in series charged to VDD twice a period on each side,
  2 n (31 - n) / 31 Cslice VDD^2 f0, which is zero at full code,
- the switch nodes, 2 n Cnode VDD^2 f0,
- the legs' overlap, n/31 of what the unloaded drive run draws beyond its
  switch-node charge.

The last two are upper bounds, since under load the coil current swings the
switch nodes during the dead time. The drivers and clock generator take
n Cgate VDD^2 f0 plus the clock generator's own power, where Cgate is one
cell's switched capacitance of drivers and switch gates, the form of the
efficiency equation of the same paper (section 2.2).

Block runs
----------

Every block run is a plain deck in benches/, simulated with the corner's
models from signoff's header.

============================  ===============================================
Deck                          What it gives
============================  ===============================================
benches/model_ron.sp          Ron of one cell's PMOS and NMOS swept over a
                              drop of 5 mV to 200 mV (schematic pa_cell)
benches/model_caps.sp         slice capacitance with its bottom-plate wiring,
                              and the switch node's own capacitance, from the
                              charge of a VDD ramp on OUTP with leg A held
                              and with leg A floating (schematic pa_cell)
benches/model_drive.sp        pa_clkgen driving the 31 cells with every
                              enable high and the outputs unloaded: the
                              switch-node edge, VDD, VDDD and clock generator
                              power, and the high-time differences at the
                              clock generator and at the switch nodes, at
                              49.5 % and 50.5 % pin duty (the agree bench
                              runs 50 % alone)
benches/model_noise.sp        noise of the first stage with gain of each
                              clock split path at its threshold, from
                              100 MHz to 100 GHz, over that node's edge slope
============================  ===============================================

The drive run takes the array that the bench's netlist holds. Both benches
list pa_array, so that is the drawn array, while the switch and slice runs
read the schematic cell. The jitter is an estimate from .noise, because
ngspice has no periodic noise analysis and its devices are silent in
transient. Each split path has three stages before the NAND pair, and each is
taken to add the first stage's jitter, which overestimates the later stages.
The NAND pair's noise is left out (failure note Clock jitter from .noise at
the end of the split's chain).

Results
-------

Figures from the model and agree benches in the .ci/run of commit aa95d41
(the model's figures come from the model, the transistor figures from the
power bench on the extracted array). The same benches run by hand with
``signoff sim signoff/libwptdrive.toml model --corner C`` gave the same
figures to the printed digit.

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
Rn, array at its drop              0.397 Ω   0.569 Ω   0.259 Ω
Rp, array at its drop              0.697 Ω   0.891 Ω   0.563 Ω
Rs(31) with wiring                 1.251 Ω   1.617 Ω   0.978 Ω
Slice with wiring                  1.624 pF  1.812 pF  1.444 pF
Switch node                        0.182 pF  0.189 pF  0.175 pF
Switch-node edge, unloaded         31.6 ps   39.0 ps   24.4 ps
Jitter estimate                    0.15 ps   0.21 ps   0.09 ps
Coil power, code 31                20.40 dBm 19.29 dBm 21.38 dBm
Coil power, code 16                14.73 dBm 13.62 dBm 15.70 dBm
Coil power, code 8                 8.74 dBm  7.64 dBm  9.71 dBm
Least code step, 8 to 31           0.280 dB  0.279 dB  0.280 dB
Supply power, code 31              310 mW    253 mW    397 mW
Efficiency, code 31                35.4 %    33.6 %    34.5 %
Second harmonic, worse pin duty    -31.8 dBc -30.6 dBc -29.0 dBc
=================================  ========  ========  ========

The least step is always the last, from code 30 to 31, which is
20 log10(31/30) = 0.285 dB less a little, since Rs falls with the code.

Against the transistors at tt:

=====  ===========  ==================  ===========  ====================
Code   Model        Power bench         Difference   Supply, model/bench
=====  ===========  ==================  ===========  ====================
31     20.40 dBm    20.14 dBm           0.26 dB      310 mW / 285 mW
16     14.73 dBm    14.33 dBm           0.40 dB      216 mW / 208 mW
8      8.74 dBm     8.28 dBm            0.46 dB      129 mW / 127 mW
=====  ===========  ==================  ===========  ====================

The model reads high at every code, and by more as the code falls. The
power bench shows why: cell 0's switch node rises in 35 ps at full code and
in 83 ps at code 8, because at a low code the coil current must swing the
switching cells' nodes through their slices against the held slices as well,
so the edges slow down. The model takes its edge from the unloaded drive run
at every code. Its supply power, with the shared-charge term, is within 2 %
of the bench at codes 8 and 16. At full code it counts the switch-node
charge as hard-switched and reads 9 % high.

The second harmonic comes from an unloaded bridge with its own rails and no
mismatch, so it reads 5 dB to 6 dB better than the harmonic bench's nominal
run at 49.5 % (about -25.5 dBc). It is a lower bound, not a prediction of
the mismatch row.

Planted fault
-------------

tests/faults/cell_pfet_halved.patch gives both PMOS switches of the schematic
cell half their width. The model's switch run reads Rp of 1.46 Ω at tt,
Rn + Rp of 1.86 Ω against the 1.4 Ω of row switch_ron, and the model's coil
power falls from 20.40 dBm to 20.09 dBm (signoff sim of the model bench at tt
on a patched copy of commit 398d9eb). In the .ci/run of commit aa95d41 the
planted fault is caught by row switch_ron, then judged on the model bench's
figure; the switch bench now serves that row with the same switch run and the
same figure (signoff sim of the switch bench at tt on a patched copy:
1.856 Ω).
