Clock split thresholds drift with temperature and supply
=========================================================

Seen: with the phase lines modelled as drawn, the clkgen bench gives
19.6 ps of difference between the PHA and PHB high times at ss and
-40 C and -11.6 ps at ff, 1.62 V and 85 C, against at most 2 ps
(clkgen_skew_cold and clkgen_skew_hot_low). At tt, ss and ff the skew stays
within 2 ps.

Cause: the split sees the rising clock at the threshold of one inverter and
the falling clock at the threshold of another, and with 100 ps ramps at the
pin each 1% of VDD that a threshold moves is 2 ps of skew. A DC sweep of
single inverters at the five cases ("pa_clkgen: the two-phase clock
generator", section Why the split drifts at the crossings) found the threshold of a 2 um and 4 um inverter at 0.447 VDD
at ss and -40 C and at 0.507 VDD at ff, 1.62 V and 85 C. No inverter of the
kit's 1.8 V devices, and no pair of them, held its threshold within the
0.5% of VDD that 2 ps allows. The trim at tt, ss and ff balances the two
thresholds against the path delays at those points only, which is why the
note "Clock split out of balance at the temperature crossings" found the
balance gone there.

Tried: a differential pair of nfet_01v8_lvt (16 um) against VDDD/2 from a
res_high_po divider, with res_high_po loads and two identical inverter
chains behind it, in place of the pass gate and inverter. In the clkgen bench
at tt the two outputs did not swing alike. With the CLK side on, the pair's
common source moved from 0.13 V up to 0.53 V, and the tail device, in triode
at the low end, passed more current with CLK high than with CLK low. The
CLK-side output fell to 0.28 V while the reference side only reached 0.75 V, and the two halves reached the NAND pair 144 ps apart
(duty_skew_ps of 291 ps). With nfet_01v8 in the pair the tail sat at 0.07 V.
The comparator was not pursued further, and pa_clkgen keeps the pass gate
and inverter split.

Fix: none yet. The rows stay in signoff/pending. A comparator needs its tail
kept in saturation at VDD/2 minus one gate-source drop at 1.62 V and -40 C
(a low-Vt pair of about 40 um, or a PMOS pair), and loads that keep the
off side's device off when CLK is at either rail.
