Pad mean climbs with the kit ESD diodes
=======================================

Seen: in a 40-period power run at tt (schematic) the mean of each pad over a
period rose by 15 mV to 20 mV a period, from 0.93 V to 1.53 V, until the top
diodes clamped. No branch carried that charge. The mean current of every
diode over each period stayed within 0.1 mA of zero, the switch-node means
held at 0.894 V and 0.915 V, and with the four kit diodes left out the pad
mean held at 0.904 V within 0.02 V.

The pad bench (benches/pad.sp) checks one pad alone: 0.5 pF, pa_bias, and
the kit diodes with the bench's 1 ohm each, driven through 48 pF by a 990 MHz
sine that swings the pad from -0.35 V to 2.15 V, short of conduction. A second
copy of the pad has the bench diodes described below. Run at tt for
40 periods (``signoff sim signoff/libwptdrive.toml pad --corner tt``):

======================  ===========  ============
Figure                  Kit diodes   Bench diodes
======================  ===========  ============
Pad mean, last period   0.945 V      0.899 V
Drift of the mean       0.39 mV      0.010 mV
(per period, 2 to 40)
Mean diode current      0.07 uA      0.14 uA
======================  ===========  ============

The mean of the kit copy moves 45 mV in 40 ns, although the bias would pull
it back and the diode currents carry about 0.1 uA, which moves 48 pF by a few
microvolts. Without diodes, or with plain diodes of the same junction
capacitance, the mean holds at 0.899 V. So the kit diode, as
ngspice evaluates it, does not conserve charge.

Cause: the kit cards give the diode a series resistance of 981e-12 (pw2nd) and
600e-12 (pd2nw), which the area scaling turns into a few picohm on an internal
node. A conductance of about 2e11 S next to node voltages near 1 V leaves the
diode current resolved only to about 30 uA (2^-15 A in a DC sweep of the kit
diode, which steps from 0 to 30.5 uA to 519 uA). The junction's displacement
current, several mA at the edges, is therefore in error by up to that much at
every time step, and the error accumulates on the pad, which only capacitors
and the bias reach. The same conditioning makes the kit diode's operating
point fail behind a voltage source and at 1 uA (singular matrix), and makes a
ramp into it stop with "timestep too small". Dropping only the series
resistance from the kit card restores the charge balance, and so does raising
it to about 5 milliohm.

Fix: the bench ESD diodes (bench parts, not IP) are the kit's pw2nd_05v5 and
pd2nw_05v5 cards with the series resistance left out, in benches/esd.inc.
They keep the kit's corner factors and temperature terms. The pad bench prints
their match to the kit at each corner. At tt the capacitance agrees within
0.7% from -2 V to 0.3 V, and the forward voltage at 1 mA within 0.9 mV, which
is the solver's tolerance at that voltage. The 1 ohm in series with each diode
stays as the diffusion and contact resistance.
