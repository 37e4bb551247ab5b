* pa_bias: output common mode at VDD/2

.subckt pa_bias OUTP OUTN VDD VSS

* divider
XRT VDD mid VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm, 0.8 mW in the pair, 1 kohm Thevenin
XRB mid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

* feed resistors
XRP mid OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm; 31 slices of 1.62 pF with wiring at tt are 50 pF a side: 100 ns differential, 200 ns common mode (4 kohm: the 2 kohm feed plus twice the 1 kohm Thevenin)
XRN mid OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

.ends pa_bias
