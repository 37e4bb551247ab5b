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
In the 16-period steps run the same code still stopped, at 4.82 ns on OUTN,
and a 40-period power run at tt slowed to sub-picosecond steps after 34 ns,
where the pads began to clamp. Wider tolerances (rshunt=1e12, gmin=1e-11)
carried one deck through and stalled others.

Cause of the remaining stalls: the kit ESD diodes. Their series resistance of
a few picohm sits on an internal node that leaves the diode current resolved
to only about 30 uA, so Newton cannot settle the pad nodes once the junction
currents are large, and the same error pumps charge onto the pads until they
clamp (failure note "Pad mean climbs with the kit ESD diodes"). On its own a kit diode already fails: its
operating point is singular at 1 uA, and a ramp into it stops with "timestep
too small".

Fix: the bench diodes without that resistance (benches/esd.inc), with
signoff's default tolerances and gear as before. With CLK at the pin, on the
schematic at tt, the same decks were run with each kind of diode:

=======================  =================================  ========================
Run                      Kit diodes                         Bench diodes
=======================  =================================  ========================
steps, code 26,          first run done, second not done    both done in about
2 x 16 periods           after 15 CPU minutes, stopped      3.5 minutes, 0.337 dB
power, 40 periods        not run again                      done in about 4.5
                                                            minutes, no clamping,
                                                            pad mean 0.901 V
=======================  =================================  ========================

A start that put both pads 0.1 V past the rails at t = 0 also failed at the
first time step (43 fs), with either kind of diode. The benches now start the
CLK source at 180 ps, which moves the start away from the pads' extremes
(doc/benches.rst).

With the new cell and the drawn array's wire estimates, the steps run at
code 22 (start at code 21, pads 0.12 V past the rails at t = 0) stopped at
1.5 ps, on the die VDD node, just after the start sources ramp off in 1 ps.
With a 2 ps ramp it goes through, but the same change made the ss power run
stop at 1.19 ns on the same node. The steps bench therefore ramps its start
sources off over 2 ps and every other bench over 1 ps. Why the start is this
sensitive is not known. The undamped ring of the die rails (failure note
"Supply excursion and ringing of the decoupling") is a candidate that no run
has tested.
