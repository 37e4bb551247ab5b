Switch-node edge measure that depended on where the window opened
===================================================================

Seen: the power bench took sw_rise_ps and sw_fall_ps with the trigger and the
target each at their first crossing after the start of the last period. At tt
and 85 °C it printed a rise time of -973.8 ps (.ci/run of commit fbbb736), and
at code 8 the agree bench's power run stopped with "trig out of interval",
which voided the run (signoff sim of the agree bench at code 8 on commit
398d9eb).

Cause: when the last period starts inside a rising edge, the trigger (20 %)
is found on the next period's edge while the target (80 %) is found on this
one, so the difference is about minus a period. At code 8 the switch node's
rising edge lies late in the period, the next one falls after the end of the
run, and the trigger finds nothing at all.

Fix: each edge is now looked for from two periods before the end of the run,
and each target after its own trigger's crossing, with every measure checked.
The power bench at tt prints 34.96 ps and 32.67 ps as before, and 37.13 ps
and 32.56 ps at 85 °C (signoff sim on commit c6f3f55). The agree bench's run
at code 8 gives 82.9 ps and 80.4 ps (signoff sim with the same measure at a
fixed start of 14.14 ns, before commit 117480a made the start follow the end
of the run).
