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
