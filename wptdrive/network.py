"""Linear model of the output network, driven by the bridge's differential square wave."""
import math
from dataclasses import dataclass

import numpy as np

F0 = 990e6
PERIOD = 1 / F0


@dataclass
class Network:
    """Differential values: the bridge sees Rs in series with the slices of both sides."""
    rs: float = 1.2             # switch Ron,n + Ron,p, grid and supply bondwires
    c_series: float = 24.0e-12   # 31 slices of 1.55 pF a side, two sides in series
    c_pad: float = 0.25e-12      # 0.5 pF a pad, two in series
    r_feed: float = 4.0e3        # bias feed resistors of both sides
    l_bond: float = 1.4e-9
    r_bond: float = 0.12
    c_b: float = 25.8e-12
    r_cb: float = 0.0125
    c_a: float = 3.08e-12
    r_ca: float = 0.104
    r_coil: float = 1.77
    l_coil: float = 9.3e-9

    def response(self, freq):
        """Phasors per volt of bridge source: coil current, board voltage, Ca voltage."""
        w = 2 * math.pi * freq
        z_branch = self.r_ca + 1 / (1j * w * self.c_a) + self.r_coil + 1j * w * self.l_coil
        z_cb = self.r_cb + 1 / (1j * w * self.c_b)
        z_board = 1 / (1 / z_branch + 1 / z_cb)
        z_wire = self.r_bond + 1j * w * self.l_bond + z_board
        y_pad = 1j * w * self.c_pad + 1 / self.r_feed
        z_pad = 1 / (y_pad + 1 / z_wire)
        z_total = self.rs + 1 / (1j * w * self.c_series) + z_pad
        v_pad = z_pad / z_total
        v_board = v_pad * z_board / z_wire
        i_coil = v_board / z_branch
        v_ca = i_coil / (1j * w * self.c_a)
        return i_coil, v_board, v_ca

    def response_current(self, freq):
        """Bridge current per volt of source."""
        w = 2 * math.pi * freq
        i_coil, v_board, _ = self.response(freq)
        z_branch = self.r_ca + 1 / (1j * w * self.c_a) + self.r_coil + 1j * w * self.l_coil
        z_cb = self.r_cb + 1 / (1j * w * self.c_b)
        i_board = v_board / z_branch + v_board / z_cb
        y_pad = 1j * w * self.c_pad + 1 / self.r_feed
        v_pad = v_board + i_board * (self.r_bond + 1j * w * self.l_bond)
        return i_board + v_pad * y_pad


def steady_waveforms(net, amplitude=1.0, harmonics=61, points=2020):
    """Steady state over one period for a square wave of +-amplitude that rises at t = 0."""
    t = np.arange(points) * PERIOD / points
    i_coil = np.zeros(points)
    v_board = np.zeros(points)
    v_ca = np.zeros(points)
    for k in range(1, harmonics + 1, 2):
        weight = 4 * amplitude / (math.pi * k)
        i_k, vb_k, vca_k = net.response(k * F0)
        phase = 2 * math.pi * k * F0 * t
        # sin(kwt) drive: the response is Im(H e^{jkwt})
        i_coil += weight * np.imag(i_k * np.exp(1j * phase))
        v_board += weight * np.imag(vb_k * np.exp(1j * phase))
        v_ca += weight * np.imag(vca_k * np.exp(1j * phase))
    return t, i_coil, v_board, v_ca


def coil_power_dbm(net, amplitude):
    i_coil, _, _ = net.response(F0)
    current = abs(i_coil) * 4 * amplitude / math.pi
    return 10 * math.log10(current**2 * net.r_coil / 2 / 1e-3)


def _state_matrices(net):
    def derivs(x, source):
        v_cs, v_pad, i_bond, v_cb, v_ca, i_coil = x
        i1 = (source - v_cs - v_pad) / net.rs
        i_cb = i_bond - i_coil
        v_board = v_cb + net.r_cb * i_cb
        return np.array([
            i1 / net.c_series,
            (i1 - i_bond - v_pad / net.r_feed) / net.c_pad,
            (v_pad - net.r_bond * i_bond - v_board) / net.l_bond,
            i_cb / net.c_b,
            i_coil / net.c_a,
            (v_board - v_ca - (net.r_ca + net.r_coil) * i_coil) / net.l_coil,
        ])
    a = np.column_stack([derivs(np.eye(6)[j], 0.0) for j in range(6)])
    b = derivs(np.zeros(6), 1.0)
    return a, b


def time_constants(net):
    """Decay times and frequencies of the network's natural modes, bridge shorted."""
    a, _ = _state_matrices(net)
    poles = np.linalg.eigvals(a)
    return sorted(((-1 / p.real, abs(p.imag) / (2 * math.pi)) for p in poles), reverse=True)


class Stepper:
    """Exact discrete steps of the linear network for a piecewise constant source."""

    def __init__(self, net, dt):
        a, b = _state_matrices(net)
        self.eigenvalues, self.vectors = np.linalg.eig(a)
        self.inverse = np.linalg.inv(self.vectors)
        self.dt = dt
        self.phi = self.transition(dt)
        self.gamma = self.forced(dt, b)
        self.b = b

    def transition(self, time):
        return (self.vectors @ np.diag(np.exp(self.eigenvalues * time)) @ self.inverse).real

    def forced(self, time, b):
        growth = (np.exp(self.eigenvalues * time) - 1) / self.eigenvalues
        return (self.vectors @ np.diag(growth) @ self.inverse @ b).real

    def hold(self, x, source, time):
        return self.transition(time) @ x + self.forced(time, self.b) * source

    def run(self, x, source, steps):
        states = np.empty((steps, 6))
        for k in range(steps):
            x = self.phi @ x + self.gamma * source(k * self.dt + self.dt / 2)
            states[k] = x
        return states


def start_state(net, first_edge, points=1010):
    """Network state at t = 0, per volt of bridge amplitude, for a bench whose bridge
    holds its B-high polarity (-1) until `first_edge` and then switches every half period.

    The state is the steady one just before an edge into +1, propagated back over the
    time that the bridge holds -1. It may lie off the steady orbit, because the clock
    path takes longer than half a period to reach the bridge.
    """
    stepper = Stepper(net, PERIOD / points)
    square = lambda t: 1.0 if (t % PERIOD) < PERIOD / 2 else -1.0
    x = np.zeros(6)
    for _ in range(3):
        x = stepper.run(x, square, points * 200)[-1]
    # back in modal terms; the sub-picosecond pad mode is left to the operating point
    modes = stepper.inverse @ (x + stepper.forced(first_edge, stepper.b))
    slow = -1 / stepper.eigenvalues.real > 10e-12
    modes = np.where(slow, modes * np.exp(-np.where(slow, stepper.eigenvalues, 0) * first_edge), 0)
    x0 = (stepper.vectors @ modes).real
    # The operating point puts the slices between the driven rails and the pads, so the
    # pads are forced to what gives the slices their voltage. The pad node itself
    # follows within a picosecond.
    x0[1] = -1.0 - x0[0]
    names = ("v_series", "v_pad", "i_bond", "v_board", "v_ca", "i_coil")
    return dict(zip(names, (float(v) for v in x0)))
