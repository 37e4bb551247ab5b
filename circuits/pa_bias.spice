* pa_bias: output common mode at VDD/2

.subckt pa_bias OUTP OUTN VDD VSS

* divider
XRT VDD mid VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm, 0.8 mW in the pair, 1 kohm Thevenin
XRB mid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

* feed resistors
XRP mid OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm with 37 pF of slices per side: 74 ns differential, 150 ns common mode
XRN mid OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

.ends pa_bias
