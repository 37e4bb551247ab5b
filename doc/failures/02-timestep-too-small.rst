Transient stops with "timestep too small"
=========================================

Seen: the power bench stopped near 1.3 ns with "timestep too small", naming
different nodes from run to run (a supply bondwire, an ESD diode branch, an
enable source).

Cause: two things together. The pads swung past the rails in the start-up
transient and drove the kit ESD diodes, which were modelled without any series
resistance, deep into conduction. And the default trapezoidal integration
kept the bondwires ringing against the switch nodes.

Fix: 1 ohm of diffusion and contact resistance in series with each pad diode
in the bench, and `method=gear` for every run in the [spice] options of the
configuration. The same 3 ns then ran through with gear (105 s) and with the
default method plus looser abstol (102 s); we kept gear.

One steps run (code 26, tt) still stopped at 4.8 ns on the VSS pin, where the
10 pF from the die to the board ground had no resistance. With 1 ohm of
substrate and die-attach resistance in series it ran through, as did gear
with maxord=2 and reltol=2e-3; we kept the resistor, which is the better model.
In the 16-period steps run the same code still stops, at 4.82 ns on OUTN, and
it is not mended. On that one deck maxord=2 stopped at 6.3 ns instead, while
rshunt=1e12 and gmin=1e-11 each carried it through. With rshunt=1e12 on every
run, though, the whole sign-off run stalled in three other places (the ss
power run, the ss trim and the steps at code 27), so we went back to gear
alone. The stall at code 26 stands in signoff/pending under code_steps and
steps_settled.
