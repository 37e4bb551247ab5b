VDDD droop in the first full-circuit run
========================================

Seen: in the first run of the whole circuit at tt (schematic), VDDD inside the
macro swung between 1.61 V and 2.03 V at every edge.

Cause: each cell had 0.46 pF of VDDD decoupling, 14 pF in all, while one edge
of the drivers moves about 17 pC into the switch gates. The four VDDD
bondwires (75 pH) cannot supply that within an edge.

Fix: 5 pF of VDDD and 10 pF of VDD decoupling per cell (155 pF and 310 pF in
the array). The VDD slice is sized for the supply ripple at twice the carrier,
about 45 mA at 1.98 GHz.
