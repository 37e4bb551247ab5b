import math

import numpy as np
import pytest

from wptdrive.network import F0, PERIOD, Network, Stepper, start_state, steady_waveforms


def bare_coil():
    """Slices shorted, no bondwire, pads or Cb: the bridge drives Ca and the coil alone."""
    return Network(rs=1.0, c_series=1.0, c_pad=1e-21, r_feed=1e12, l_bond=1e-21, r_bond=0.0, c_b=1e-21, r_cb=0.0)


def test_series_branch_current_known_answer():
    net = bare_coil()
    w = 2 * math.pi * F0
    z = 1.0 + 0.104 + 1.77 + 1j * (w * 9.3e-9 - 1 / (w * 3.08e-12))
    i_coil, _, v_ca = net.response(F0)
    assert abs(i_coil) == pytest.approx(1 / abs(z), rel=1e-6)
    assert abs(v_ca) == pytest.approx(abs(i_coil) / (w * 3.08e-12), rel=1e-6)


def test_waveform_fundamental_is_four_over_pi():
    net = Network()
    t, i_coil, _, _ = steady_waveforms(net, amplitude=1.0)
    measured = 2 * np.abs(np.mean(i_coil * np.exp(-2j * np.pi * F0 * t)))
    expected = 4 / math.pi * abs(net.response(F0)[0])
    assert measured == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("first_edge", [300e-12, 752e-12])
def test_start_state_reaches_the_steady_edge(first_edge):
    net = Network()
    stepper = Stepper(net, PERIOD / 1010)
    square = lambda t: 1.0 if (t % PERIOD) < PERIOD / 2 else -1.0
    x = np.zeros(6)
    for _ in range(3):
        x = stepper.run(x, square, 1010 * 200)[-1]

    start = start_state(net, first_edge)
    x0 = np.array([start[k] for k in ("v_series", "v_pad", "i_bond", "v_board", "v_ca", "i_coil")])
    x1 = stepper.hold(x0, -1.0, first_edge)

    # the coil current and Ca voltage carry the slow mode; the forced pads move them slightly
    assert x1[5] == pytest.approx(x[5], abs=1e-3 * abs(x).max())
    assert x1[4] == pytest.approx(x[4], abs=5e-3 * abs(x).max())
    # a swapped sign of the hold would put the coil current on the other side
    assert np.sign(x1[5]) == np.sign(x[5])
