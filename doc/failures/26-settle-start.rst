Coil power still moving at the end of the benches
=================================================

Seen: in the .ci/run of commit 42bb42b on the extracted array, the power
bench's coil power changed by 0.018 dB at tt, 0.012 dB at ss and 0.031 dB at
ff between its last two of 16 periods, and the steps bench by 0.048 dB to
0.066 dB, against 0.01 dB. A tt power run that printed every period showed
coil power falling from 20.0 dBm to 19.2 dBm in the fourth period and
climbing back, while the die rails swung by 300 mV around their mean in the
first ten periods and the VDD current alternated between -186 mA and 191 mA
in the first two.

Cause: two starts that the steady start did not set. First, the supplies. The
operating point holds the bridge in one state for about a period before its
first edge, and the network current flows through one leg into the die rails
all that time, while the supply bondwires start with no current at all. The
die rails then ring with the decoupling for ten periods, which moves the
coil power by up to 1 dB. Second, the network start was computed for an
ideal square wave whose amplitude was estimated from the code and whose first
edge was put at the switch node's mid-rail crossing. The bridge's real
fundamental is 3% to 7% weaker, and its phase matches an edge up to 20 ps off
that crossing.

Fix: the harness holds each die rail at the board rail until 50 ps before the
first bridge edge and starts each supply bondwire with the steady mean supply
current of the corner and code, and the square wave of the network start is
fitted to the coil current fundamental that the power bench prints (section
Steady start of "Benches"). With both, the power bench changes by 0.0023 dB at
tt, 0.0011 dB at ss and 0.0109 dB at ff between its last two periods
(extracted, .ci/run of commit bdd452a). At ff coil power rises from 20.68 dBm
in the second period to 21.29 dBm in the seventh before it falls back, so the
fit does not reach the network's slow mode there. In a 40-period tt run with
the supply start alone, coil power settled at 20.135 dBm, 0.007 dB below the
16-period figure of the .ci/run. The power bench's supply_excursion_mv, which
counts from the second period, fell from 337 mV to 64 mV at tt.

Not fixed: the steps bench. With the same start, the 23 codes at tt change by
0.015 dB (code 31) to 0.054 dB (code 9) in their worse window (same run).
Before the enable (periods 10 and 11 of the start at code 15, in a
single-corner run that printed every period) coil power still climbs by 0.011
dB a period, and after the enable of one more cell it climbs 0.64 dB over
seven periods and still moves by 0.03 dB a period in the last. That second
part is the network's own response to a step of one cell, which a start cannot
remove.

The steps bench now measures each code from its own start, with no step within
a run: six periods at code-1 and six at code (section Steady start of
"Benches"). That removes the step response and cuts the bench's CPU time by
a third, but each run still carries the start transient. In the .ci/run of
commit 86ce6d6 (tt, extracted) the 23 codes change by 0.035 dB (code 19) to
0.052 dB (code 9) between the fifth and sixth periods of their worse run,
while the step from code 8 to code 9 agrees within 0.01 dB with that between
two 14-period runs.

What the start transient is not (single-corner runs of commit fa5fcf8 with a
deck that printed every period, not kept): at code 31 and tt, coil power in
the first two periods lies within 0.001 dB of its final value, dips to 0.12 dB
below it in the fourth period and is back by the twelfth. Scaling the start's
square wave by 1% up or down moved the first two periods by 0.07 dB but left
the dip at the same 20.027 dBm, and the means of the die rails and of the pads
stay within 5 mV of their final values in every period after the first. The
ramp of the start sources does move it: with the 2 ps ramp of the steps bench
the dip is 0.2 dB deep. Setting the Ca and Cb start voltages apart by the
charge that the coil start source's ramp would move (its current times half
the ramp) made the first periods several dB worse with either sign, so that
charge is not what the start misses. Shifting the start's first edge by 4 ps
either way ended both runs with "timestep too small" within six periods. The
next attempt should take the network state from a long transistor run instead
of from the linear model.
