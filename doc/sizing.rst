Switch sizing
=============

The bridge switches follow the method of "A 25-dBm 1-GHz Power Amplifier
Integrated in CMOS 180nm for Wireless Power Transferring" (section 2.3,
equations 10 to 15, and the iteration of section 2.5). We differ from the
paper in one respect: the PMOS is wider than the NMOS, by about
sqrt(rho_p cg_n / (rho_n cg_p)), which gives the least Ron,n + Ron,p for a
given gate charge.

Block runs
----------

``benches/switch_char.sp`` measures Ron times W of a 10 um device (nf = 10)
against VDS at VGS = VDD, and the gate charge of a step from 0 to VDD with the
drain switching a 1 kohm load. Run with
``signoff sim signoff/libwptdrive.toml switch_char --corner C`` on the
schematic:

======  ========  ========  ========  ========  ==========  ==========
Corner  rho_n     rho_n     rho_p     rho_p     cg_n        cg_p
        100 mV    300 mV    100 mV    300 mV
======  ========  ========  ========  ========  ==========  ==========
tt      877       1035      3801      4257      1.44 fF/um  1.03 fF/um
ss      1332      1599      4849      5481      1.37 fF/um  1.01 fF/um
ff      574       673       3170      3593      1.51 fF/um  1.05 fF/um
======  ========  ========  ========  ========  ==========  ==========

rho is in ohm um. The pfet is at the top of the range that the plan allowed
for (2.5 to 4.5 kohm um).

Iteration
---------

``python3 scripts/sizing.py`` takes a = Ron W per metre of NMOS width and
b = 3 (Cg,n + k Cg,p) (both legs, drivers at 1.5 times the switch gates),
evaluates equation 13 for the optimum width, then recomputes the drops with
equation 1 and repeats:

=========  =======  =======  =====  ==========  =======  =======  =======
Iteration  VDS,n    VDS,p    Wp/Wn  a (mohm m)  Wn (um)  Wp (um)  eta_max
=========  =======  =======  =====  ==========  =======  =======  =======
1          100 mV   300 mV   2.61   2.51        828      2159     57.4%
2          105 mV   196 mV   2.53   2.47        826      2085     57.7%
3          106 mV   192 mV   2.52   2.47        826      2082     57.8%
=========  =======  =======  =====  ==========  =======  =======  =======

It settles in the third pass. The optimum of equation 13 has Ron,n + Ron,p of
3.0 ohm, which is right for a load that may be chosen (equation 15), but our
load is fixed at about 20 ohm by the specification's L-match. With 3 ohm the
coil would get about 19.3 dBm at tt, so the width is set by function_typical
instead, at 2.8 times the optimum.

As built
--------

Each cell has 75 um of nfet (15 fingers of 5 um) and 190 um of pfet
(38 fingers of 5 um) per leg, so the array has 2325 um and 5890 um per leg and
Ron,n + Ron,p = 1.07 ohm at tt. A first cut with 60 um and 150 um per cell
gave 19.97 dBm at tt after 16 periods (schematic, with only 30 cells enabled
by a bench slip), short of the 20 dBm of function_typical, so the switches
were widened by 25% (doc/failures).

The drivers are the largest loss. At tt and full code the power bench
measures 125 mW from VDDD (drivers and clock generator) against 143 mW from
VDD (bridge), where equation 8 with the factor 1.5 predicts 72 mW. The
final driver stages have a fanout of only 5 into the switch gates, because
they must turn a switch off in under 30 ps, and they draw crowbar current
while their input slews.
