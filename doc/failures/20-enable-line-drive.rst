Enable edges of 1 ns on the drawn enable lines
==============================================

Seen: on the extracted array the gate_gap bench found no switch transition
of cell 30 within 400 ps of its enable edges. EN30 at the pin rose from 0 V
to 0.95 V over 1 ns behind the kit sky130_fd_sc_hd__buf_2 that the benches
used for every EN pin.

Cause: each enable line runs along the array to its cell, and the
extraction gives 0.08 pF to 0.24 pF of wire on it (223 fF on EN30, 83 fF of
it to EN29), ten times the eight gates it feeds. A DC run of the extracted
array showed no leakage on EN30, and the same line behind 1 kohm charged
with a time constant of about 260 ps, so the load is the wire and buf_2 is
too weak for it.

Fix: the benches drive every EN pin from a sky130_fd_sc_hd__buf_8, and the
README states that pa_ctrl's outputs need that strength (section EN pins).
EN30 then crosses half the supply about 280 ps after the buffer's input at
tt and 400 ps at ss, the switches of cell 30 follow within 750 ps of it at
ss, and the gate_gap bench places its enable edges and windows for that
(benches/gate_gap.sp).
