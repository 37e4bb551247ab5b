Benches ran one code low
========================

Seen: the off bench (code 0) gave -15.5 dBm of coil power at every corner,
against the -30 dBm of function_off.

Cause: the harness derives the applied code as code - 1 + step, so that the
steps bench can run code-1 and then code. The default was step=0, so every
bench but the steps bench ran one code low: the power bench at 30 cells, and
the off bench at code -1, whose negative start amplitude set the coil ringing.

Fix: the default is step=1, and the steps bench sets step=0 for its first run.
The off bench then gave -87 dBm and the power bench 20.34 dBm at tt.
