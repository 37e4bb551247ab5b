Clock jitter from .noise at the end of the split's chain
=========================================================

Seen: the first noise run of the model's block runs held CLK where the
split's last buffer (clk_comp) sat at VDD/2 and integrated that node's noise
from 1 MHz to 100 GHz. It gave 0.27 V rms, and with the node's edge slope of
53 V/ns an edge jitter of 5.1 ps at tt (model bench, signoff sim at tt on
the commit before 398d9eb). The pass path's buffer gave 0.68 ps.

Cause: at that DC point the three stages of the inverter path are all near
their thresholds, so .noise amplifies the first stage's noise by the product
of three small-signal gains, most of it below the edge's own bandwidth. A
real edge crosses each threshold in tens of picoseconds and sees none of that
gain at low frequency. The figure measured the linearised chain, not the
edge.

Fix: the noise run now biases the first stage with gain of each path
(inv_out, and pass_mid behind the pass gate) at its own threshold, integrates
from 100 MHz, below which the noise moves every edge alike, and divides by
that node's slope. Each path's three stages are then taken to add as much as
the first, which overestimates the later stages since their input edges are
faster. This gives 0.15 ps at tt and 0.21 ps at ss (model bench, signoff sim
of commit 398d9eb), a loss of fundamental under 0.001 dB. The figure remains
an estimate from .noise, and the model's outputs say so.
