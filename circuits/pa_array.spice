* pa_array: 31 unit cells with estimated phase-line and supply wiring

.subckt pa_array PHA PHAB PHB PHBB EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 OUTP OUTN VDD VDDD VSS

* phase lines, 60 um of met3 a cell (3 ohm, 9 fF), fed from the clock generator at cell 16
RPHA_16 PHA pha_16 3
CPHA_16 pha_16 VSS 9f
RPHA_15 pha_16 pha_15 3
CPHA_15 pha_15 VSS 9f
RPHA_14 pha_15 pha_14 3
CPHA_14 pha_14 VSS 9f
RPHA_13 pha_14 pha_13 3
CPHA_13 pha_13 VSS 9f
RPHA_12 pha_13 pha_12 3
CPHA_12 pha_12 VSS 9f
RPHA_11 pha_12 pha_11 3
CPHA_11 pha_11 VSS 9f
RPHA_10 pha_11 pha_10 3
CPHA_10 pha_10 VSS 9f
RPHA_9 pha_10 pha_9 3
CPHA_9 pha_9 VSS 9f
RPHA_8 pha_9 pha_8 3
CPHA_8 pha_8 VSS 9f
RPHA_7 pha_8 pha_7 3
CPHA_7 pha_7 VSS 9f
RPHA_6 pha_7 pha_6 3
CPHA_6 pha_6 VSS 9f
RPHA_5 pha_6 pha_5 3
CPHA_5 pha_5 VSS 9f
RPHA_4 pha_5 pha_4 3
CPHA_4 pha_4 VSS 9f
RPHA_3 pha_4 pha_3 3
CPHA_3 pha_3 VSS 9f
RPHA_2 pha_3 pha_2 3
CPHA_2 pha_2 VSS 9f
RPHA_1 pha_2 pha_1 3
CPHA_1 pha_1 VSS 9f
RPHA_0 pha_1 pha_0 3
CPHA_0 pha_0 VSS 9f
RPHA_17 pha_16 pha_17 3
CPHA_17 pha_17 VSS 9f
RPHA_18 pha_17 pha_18 3
CPHA_18 pha_18 VSS 9f
RPHA_19 pha_18 pha_19 3
CPHA_19 pha_19 VSS 9f
RPHA_20 pha_19 pha_20 3
CPHA_20 pha_20 VSS 9f
RPHA_21 pha_20 pha_21 3
CPHA_21 pha_21 VSS 9f
RPHA_22 pha_21 pha_22 3
CPHA_22 pha_22 VSS 9f
RPHA_23 pha_22 pha_23 3
CPHA_23 pha_23 VSS 9f
RPHA_24 pha_23 pha_24 3
CPHA_24 pha_24 VSS 9f
RPHA_25 pha_24 pha_25 3
CPHA_25 pha_25 VSS 9f
RPHA_26 pha_25 pha_26 3
CPHA_26 pha_26 VSS 9f
RPHA_27 pha_26 pha_27 3
CPHA_27 pha_27 VSS 9f
RPHA_28 pha_27 pha_28 3
CPHA_28 pha_28 VSS 9f
RPHA_29 pha_28 pha_29 3
CPHA_29 pha_29 VSS 9f
RPHA_30 pha_29 pha_30 3
CPHA_30 pha_30 VSS 9f
RPHAB_16 PHAB phab_16 3
CPHAB_16 phab_16 VSS 9f
RPHAB_15 phab_16 phab_15 3
CPHAB_15 phab_15 VSS 9f
RPHAB_14 phab_15 phab_14 3
CPHAB_14 phab_14 VSS 9f
RPHAB_13 phab_14 phab_13 3
CPHAB_13 phab_13 VSS 9f
RPHAB_12 phab_13 phab_12 3
CPHAB_12 phab_12 VSS 9f
RPHAB_11 phab_12 phab_11 3
CPHAB_11 phab_11 VSS 9f
RPHAB_10 phab_11 phab_10 3
CPHAB_10 phab_10 VSS 9f
RPHAB_9 phab_10 phab_9 3
CPHAB_9 phab_9 VSS 9f
RPHAB_8 phab_9 phab_8 3
CPHAB_8 phab_8 VSS 9f
RPHAB_7 phab_8 phab_7 3
CPHAB_7 phab_7 VSS 9f
RPHAB_6 phab_7 phab_6 3
CPHAB_6 phab_6 VSS 9f
RPHAB_5 phab_6 phab_5 3
CPHAB_5 phab_5 VSS 9f
RPHAB_4 phab_5 phab_4 3
CPHAB_4 phab_4 VSS 9f
RPHAB_3 phab_4 phab_3 3
CPHAB_3 phab_3 VSS 9f
RPHAB_2 phab_3 phab_2 3
CPHAB_2 phab_2 VSS 9f
RPHAB_1 phab_2 phab_1 3
CPHAB_1 phab_1 VSS 9f
RPHAB_0 phab_1 phab_0 3
CPHAB_0 phab_0 VSS 9f
RPHAB_17 phab_16 phab_17 3
CPHAB_17 phab_17 VSS 9f
RPHAB_18 phab_17 phab_18 3
CPHAB_18 phab_18 VSS 9f
RPHAB_19 phab_18 phab_19 3
CPHAB_19 phab_19 VSS 9f
RPHAB_20 phab_19 phab_20 3
CPHAB_20 phab_20 VSS 9f
RPHAB_21 phab_20 phab_21 3
CPHAB_21 phab_21 VSS 9f
RPHAB_22 phab_21 phab_22 3
CPHAB_22 phab_22 VSS 9f
RPHAB_23 phab_22 phab_23 3
CPHAB_23 phab_23 VSS 9f
RPHAB_24 phab_23 phab_24 3
CPHAB_24 phab_24 VSS 9f
RPHAB_25 phab_24 phab_25 3
CPHAB_25 phab_25 VSS 9f
RPHAB_26 phab_25 phab_26 3
CPHAB_26 phab_26 VSS 9f
RPHAB_27 phab_26 phab_27 3
CPHAB_27 phab_27 VSS 9f
RPHAB_28 phab_27 phab_28 3
CPHAB_28 phab_28 VSS 9f
RPHAB_29 phab_28 phab_29 3
CPHAB_29 phab_29 VSS 9f
RPHAB_30 phab_29 phab_30 3
CPHAB_30 phab_30 VSS 9f
RPHB_16 PHB phb_16 3
CPHB_16 phb_16 VSS 9f
RPHB_15 phb_16 phb_15 3
CPHB_15 phb_15 VSS 9f
RPHB_14 phb_15 phb_14 3
CPHB_14 phb_14 VSS 9f
RPHB_13 phb_14 phb_13 3
CPHB_13 phb_13 VSS 9f
RPHB_12 phb_13 phb_12 3
CPHB_12 phb_12 VSS 9f
RPHB_11 phb_12 phb_11 3
CPHB_11 phb_11 VSS 9f
RPHB_10 phb_11 phb_10 3
CPHB_10 phb_10 VSS 9f
RPHB_9 phb_10 phb_9 3
CPHB_9 phb_9 VSS 9f
RPHB_8 phb_9 phb_8 3
CPHB_8 phb_8 VSS 9f
RPHB_7 phb_8 phb_7 3
CPHB_7 phb_7 VSS 9f
RPHB_6 phb_7 phb_6 3
CPHB_6 phb_6 VSS 9f
RPHB_5 phb_6 phb_5 3
CPHB_5 phb_5 VSS 9f
RPHB_4 phb_5 phb_4 3
CPHB_4 phb_4 VSS 9f
RPHB_3 phb_4 phb_3 3
CPHB_3 phb_3 VSS 9f
RPHB_2 phb_3 phb_2 3
CPHB_2 phb_2 VSS 9f
RPHB_1 phb_2 phb_1 3
CPHB_1 phb_1 VSS 9f
RPHB_0 phb_1 phb_0 3
CPHB_0 phb_0 VSS 9f
RPHB_17 phb_16 phb_17 3
CPHB_17 phb_17 VSS 9f
RPHB_18 phb_17 phb_18 3
CPHB_18 phb_18 VSS 9f
RPHB_19 phb_18 phb_19 3
CPHB_19 phb_19 VSS 9f
RPHB_20 phb_19 phb_20 3
CPHB_20 phb_20 VSS 9f
RPHB_21 phb_20 phb_21 3
CPHB_21 phb_21 VSS 9f
RPHB_22 phb_21 phb_22 3
CPHB_22 phb_22 VSS 9f
RPHB_23 phb_22 phb_23 3
CPHB_23 phb_23 VSS 9f
RPHB_24 phb_23 phb_24 3
CPHB_24 phb_24 VSS 9f
RPHB_25 phb_24 phb_25 3
CPHB_25 phb_25 VSS 9f
RPHB_26 phb_25 phb_26 3
CPHB_26 phb_26 VSS 9f
RPHB_27 phb_26 phb_27 3
CPHB_27 phb_27 VSS 9f
RPHB_28 phb_27 phb_28 3
CPHB_28 phb_28 VSS 9f
RPHB_29 phb_28 phb_29 3
CPHB_29 phb_29 VSS 9f
RPHB_30 phb_29 phb_30 3
CPHB_30 phb_30 VSS 9f
RPHBB_16 PHBB phbb_16 3
CPHBB_16 phbb_16 VSS 9f
RPHBB_15 phbb_16 phbb_15 3
CPHBB_15 phbb_15 VSS 9f
RPHBB_14 phbb_15 phbb_14 3
CPHBB_14 phbb_14 VSS 9f
RPHBB_13 phbb_14 phbb_13 3
CPHBB_13 phbb_13 VSS 9f
RPHBB_12 phbb_13 phbb_12 3
CPHBB_12 phbb_12 VSS 9f
RPHBB_11 phbb_12 phbb_11 3
CPHBB_11 phbb_11 VSS 9f
RPHBB_10 phbb_11 phbb_10 3
CPHBB_10 phbb_10 VSS 9f
RPHBB_9 phbb_10 phbb_9 3
CPHBB_9 phbb_9 VSS 9f
RPHBB_8 phbb_9 phbb_8 3
CPHBB_8 phbb_8 VSS 9f
RPHBB_7 phbb_8 phbb_7 3
CPHBB_7 phbb_7 VSS 9f
RPHBB_6 phbb_7 phbb_6 3
CPHBB_6 phbb_6 VSS 9f
RPHBB_5 phbb_6 phbb_5 3
CPHBB_5 phbb_5 VSS 9f
RPHBB_4 phbb_5 phbb_4 3
CPHBB_4 phbb_4 VSS 9f
RPHBB_3 phbb_4 phbb_3 3
CPHBB_3 phbb_3 VSS 9f
RPHBB_2 phbb_3 phbb_2 3
CPHBB_2 phbb_2 VSS 9f
RPHBB_1 phbb_2 phbb_1 3
CPHBB_1 phbb_1 VSS 9f
RPHBB_0 phbb_1 phbb_0 3
CPHBB_0 phbb_0 VSS 9f
RPHBB_17 phbb_16 phbb_17 3
CPHBB_17 phbb_17 VSS 9f
RPHBB_18 phbb_17 phbb_18 3
CPHBB_18 phbb_18 VSS 9f
RPHBB_19 phbb_18 phbb_19 3
CPHBB_19 phbb_19 VSS 9f
RPHBB_20 phbb_19 phbb_20 3
CPHBB_20 phbb_20 VSS 9f
RPHBB_21 phbb_20 phbb_21 3
CPHBB_21 phbb_21 VSS 9f
RPHBB_22 phbb_21 phbb_22 3
CPHBB_22 phbb_22 VSS 9f
RPHBB_23 phbb_22 phbb_23 3
CPHBB_23 phbb_23 VSS 9f
RPHBB_24 phbb_23 phbb_24 3
CPHBB_24 phbb_24 VSS 9f
RPHBB_25 phbb_24 phbb_25 3
CPHBB_25 phbb_25 VSS 9f
RPHBB_26 phbb_25 phbb_26 3
CPHBB_26 phbb_26 VSS 9f
RPHBB_27 phbb_26 phbb_27 3
CPHBB_27 phbb_27 VSS 9f
RPHBB_28 phbb_27 phbb_28 3
CPHBB_28 phbb_28 VSS 9f
RPHBB_29 phbb_28 phbb_29 3
CPHBB_29 phbb_29 VSS 9f
RPHBB_30 phbb_29 phbb_30 3
CPHBB_30 phbb_30 VSS 9f

* cell taps on the supply and output trunks, 0.3 ohm of stacked metal each (31 in parallel: 10 mohm)
RVDD_0 VDD vdd_0 0.3
RVSS_0 VSS vss_0 0.3
ROUTP_0 OUTP outp_0 0.3
ROUTN_0 OUTN outn_0 0.3
RVDD_1 VDD vdd_1 0.3
RVSS_1 VSS vss_1 0.3
ROUTP_1 OUTP outp_1 0.3
ROUTN_1 OUTN outn_1 0.3
RVDD_2 VDD vdd_2 0.3
RVSS_2 VSS vss_2 0.3
ROUTP_2 OUTP outp_2 0.3
ROUTN_2 OUTN outn_2 0.3
RVDD_3 VDD vdd_3 0.3
RVSS_3 VSS vss_3 0.3
ROUTP_3 OUTP outp_3 0.3
ROUTN_3 OUTN outn_3 0.3
RVDD_4 VDD vdd_4 0.3
RVSS_4 VSS vss_4 0.3
ROUTP_4 OUTP outp_4 0.3
ROUTN_4 OUTN outn_4 0.3
RVDD_5 VDD vdd_5 0.3
RVSS_5 VSS vss_5 0.3
ROUTP_5 OUTP outp_5 0.3
ROUTN_5 OUTN outn_5 0.3
RVDD_6 VDD vdd_6 0.3
RVSS_6 VSS vss_6 0.3
ROUTP_6 OUTP outp_6 0.3
ROUTN_6 OUTN outn_6 0.3
RVDD_7 VDD vdd_7 0.3
RVSS_7 VSS vss_7 0.3
ROUTP_7 OUTP outp_7 0.3
ROUTN_7 OUTN outn_7 0.3
RVDD_8 VDD vdd_8 0.3
RVSS_8 VSS vss_8 0.3
ROUTP_8 OUTP outp_8 0.3
ROUTN_8 OUTN outn_8 0.3
RVDD_9 VDD vdd_9 0.3
RVSS_9 VSS vss_9 0.3
ROUTP_9 OUTP outp_9 0.3
ROUTN_9 OUTN outn_9 0.3
RVDD_10 VDD vdd_10 0.3
RVSS_10 VSS vss_10 0.3
ROUTP_10 OUTP outp_10 0.3
ROUTN_10 OUTN outn_10 0.3
RVDD_11 VDD vdd_11 0.3
RVSS_11 VSS vss_11 0.3
ROUTP_11 OUTP outp_11 0.3
ROUTN_11 OUTN outn_11 0.3
RVDD_12 VDD vdd_12 0.3
RVSS_12 VSS vss_12 0.3
ROUTP_12 OUTP outp_12 0.3
ROUTN_12 OUTN outn_12 0.3
RVDD_13 VDD vdd_13 0.3
RVSS_13 VSS vss_13 0.3
ROUTP_13 OUTP outp_13 0.3
ROUTN_13 OUTN outn_13 0.3
RVDD_14 VDD vdd_14 0.3
RVSS_14 VSS vss_14 0.3
ROUTP_14 OUTP outp_14 0.3
ROUTN_14 OUTN outn_14 0.3
RVDD_15 VDD vdd_15 0.3
RVSS_15 VSS vss_15 0.3
ROUTP_15 OUTP outp_15 0.3
ROUTN_15 OUTN outn_15 0.3
RVDD_16 VDD vdd_16 0.3
RVSS_16 VSS vss_16 0.3
ROUTP_16 OUTP outp_16 0.3
ROUTN_16 OUTN outn_16 0.3
RVDD_17 VDD vdd_17 0.3
RVSS_17 VSS vss_17 0.3
ROUTP_17 OUTP outp_17 0.3
ROUTN_17 OUTN outn_17 0.3
RVDD_18 VDD vdd_18 0.3
RVSS_18 VSS vss_18 0.3
ROUTP_18 OUTP outp_18 0.3
ROUTN_18 OUTN outn_18 0.3
RVDD_19 VDD vdd_19 0.3
RVSS_19 VSS vss_19 0.3
ROUTP_19 OUTP outp_19 0.3
ROUTN_19 OUTN outn_19 0.3
RVDD_20 VDD vdd_20 0.3
RVSS_20 VSS vss_20 0.3
ROUTP_20 OUTP outp_20 0.3
ROUTN_20 OUTN outn_20 0.3
RVDD_21 VDD vdd_21 0.3
RVSS_21 VSS vss_21 0.3
ROUTP_21 OUTP outp_21 0.3
ROUTN_21 OUTN outn_21 0.3
RVDD_22 VDD vdd_22 0.3
RVSS_22 VSS vss_22 0.3
ROUTP_22 OUTP outp_22 0.3
ROUTN_22 OUTN outn_22 0.3
RVDD_23 VDD vdd_23 0.3
RVSS_23 VSS vss_23 0.3
ROUTP_23 OUTP outp_23 0.3
ROUTN_23 OUTN outn_23 0.3
RVDD_24 VDD vdd_24 0.3
RVSS_24 VSS vss_24 0.3
ROUTP_24 OUTP outp_24 0.3
ROUTN_24 OUTN outn_24 0.3
RVDD_25 VDD vdd_25 0.3
RVSS_25 VSS vss_25 0.3
ROUTP_25 OUTP outp_25 0.3
ROUTN_25 OUTN outn_25 0.3
RVDD_26 VDD vdd_26 0.3
RVSS_26 VSS vss_26 0.3
ROUTP_26 OUTP outp_26 0.3
ROUTN_26 OUTN outn_26 0.3
RVDD_27 VDD vdd_27 0.3
RVSS_27 VSS vss_27 0.3
ROUTP_27 OUTP outp_27 0.3
ROUTN_27 OUTN outn_27 0.3
RVDD_28 VDD vdd_28 0.3
RVSS_28 VSS vss_28 0.3
ROUTP_28 OUTP outp_28 0.3
ROUTN_28 OUTN outn_28 0.3
RVDD_29 VDD vdd_29 0.3
RVSS_29 VSS vss_29 0.3
ROUTP_29 OUTP outp_29 0.3
ROUTN_29 OUTN outn_29 0.3
RVDD_30 VDD vdd_30 0.3
RVSS_30 VSS vss_30 0.3
ROUTP_30 OUTP outp_30 0.3
ROUTN_30 OUTN outn_30 0.3

* cells
X0 pha_0 phab_0 phb_0 phbb_0 EN0 outp_0 outn_0 vdd_0 VDDD vss_0 pa_cell
X1 pha_1 phab_1 phb_1 phbb_1 EN1 outp_1 outn_1 vdd_1 VDDD vss_1 pa_cell
X2 pha_2 phab_2 phb_2 phbb_2 EN2 outp_2 outn_2 vdd_2 VDDD vss_2 pa_cell
X3 pha_3 phab_3 phb_3 phbb_3 EN3 outp_3 outn_3 vdd_3 VDDD vss_3 pa_cell
X4 pha_4 phab_4 phb_4 phbb_4 EN4 outp_4 outn_4 vdd_4 VDDD vss_4 pa_cell
X5 pha_5 phab_5 phb_5 phbb_5 EN5 outp_5 outn_5 vdd_5 VDDD vss_5 pa_cell
X6 pha_6 phab_6 phb_6 phbb_6 EN6 outp_6 outn_6 vdd_6 VDDD vss_6 pa_cell
X7 pha_7 phab_7 phb_7 phbb_7 EN7 outp_7 outn_7 vdd_7 VDDD vss_7 pa_cell
X8 pha_8 phab_8 phb_8 phbb_8 EN8 outp_8 outn_8 vdd_8 VDDD vss_8 pa_cell
X9 pha_9 phab_9 phb_9 phbb_9 EN9 outp_9 outn_9 vdd_9 VDDD vss_9 pa_cell
X10 pha_10 phab_10 phb_10 phbb_10 EN10 outp_10 outn_10 vdd_10 VDDD vss_10 pa_cell
X11 pha_11 phab_11 phb_11 phbb_11 EN11 outp_11 outn_11 vdd_11 VDDD vss_11 pa_cell
X12 pha_12 phab_12 phb_12 phbb_12 EN12 outp_12 outn_12 vdd_12 VDDD vss_12 pa_cell
X13 pha_13 phab_13 phb_13 phbb_13 EN13 outp_13 outn_13 vdd_13 VDDD vss_13 pa_cell
X14 pha_14 phab_14 phb_14 phbb_14 EN14 outp_14 outn_14 vdd_14 VDDD vss_14 pa_cell
X15 pha_15 phab_15 phb_15 phbb_15 EN15 outp_15 outn_15 vdd_15 VDDD vss_15 pa_cell
X16 pha_16 phab_16 phb_16 phbb_16 EN16 outp_16 outn_16 vdd_16 VDDD vss_16 pa_cell
X17 pha_17 phab_17 phb_17 phbb_17 EN17 outp_17 outn_17 vdd_17 VDDD vss_17 pa_cell
X18 pha_18 phab_18 phb_18 phbb_18 EN18 outp_18 outn_18 vdd_18 VDDD vss_18 pa_cell
X19 pha_19 phab_19 phb_19 phbb_19 EN19 outp_19 outn_19 vdd_19 VDDD vss_19 pa_cell
X20 pha_20 phab_20 phb_20 phbb_20 EN20 outp_20 outn_20 vdd_20 VDDD vss_20 pa_cell
X21 pha_21 phab_21 phb_21 phbb_21 EN21 outp_21 outn_21 vdd_21 VDDD vss_21 pa_cell
X22 pha_22 phab_22 phb_22 phbb_22 EN22 outp_22 outn_22 vdd_22 VDDD vss_22 pa_cell
X23 pha_23 phab_23 phb_23 phbb_23 EN23 outp_23 outn_23 vdd_23 VDDD vss_23 pa_cell
X24 pha_24 phab_24 phb_24 phbb_24 EN24 outp_24 outn_24 vdd_24 VDDD vss_24 pa_cell
X25 pha_25 phab_25 phb_25 phbb_25 EN25 outp_25 outn_25 vdd_25 VDDD vss_25 pa_cell
X26 pha_26 phab_26 phb_26 phbb_26 EN26 outp_26 outn_26 vdd_26 VDDD vss_26 pa_cell
X27 pha_27 phab_27 phb_27 phbb_27 EN27 outp_27 outn_27 vdd_27 VDDD vss_27 pa_cell
X28 pha_28 phab_28 phb_28 phbb_28 EN28 outp_28 outn_28 vdd_28 VDDD vss_28 pa_cell
X29 pha_29 phab_29 phb_29 phbb_29 EN29 outp_29 outn_29 vdd_29 VDDD vss_29 pa_cell
X30 pha_30 phab_30 phb_30 phbb_30 EN30 outp_30 outn_30 vdd_30 VDDD vss_30 pa_cell

.ends pa_array
