import math

import numpy as np
import pytest

from wptdrive import blockruns, model
from wptdrive.network import Network, coil_power_dbm


def flat_params(**changes):
    """Flat Ron tables of 0.4 and 0.7 ohm across the array, and no wiring, edges or jitter
    worth counting."""
    values = dict(
        vdd=1.8, drop_v=np.array([0.01, 0.2]),
        ron_n_cell=np.array([0.4, 0.4]) * 31, ron_p_cell=np.array([0.7, 0.7]) * 31,
        slice_pf=24.0 / 31 * 2, node_pf=0.2, switch_edge_ps=1e-6, wire_ohm=0.0,
        gate_pf=1.2, clkgen_mw=16.0, overlap_mw=10.0,
        switch_skew_ps={0.495: -20.0, 0.505: -3.0}, jitter_ps=0.0)
    values.update(changes)
    return model.BlockParameters(**values).check()


def test_source_resistance_known_answer():
    assert model.source_ohm(31, 0.4, 0.7, 0.1) == pytest.approx(1.1 + 0.1 + 0.015)
    # code 8: (8 x 1.1 + 2 x 23 x 0.4)/31 + wiring
    assert model.source_ohm(8, 0.4, 0.7, 0.1) == pytest.approx(27.2 / 31 + 0.115)


def test_full_code_matches_network_with_the_same_rs():
    predicted = model.predict(flat_params(), 31)
    expected = coil_power_dbm(Network(rs=1.1 + 0.015, c_series=24.0e-12), 1.8)
    assert predicted.coil_dbm == pytest.approx(expected, abs=0.01)
    assert predicted.ron_n_ohm == pytest.approx(0.4)
    assert predicted.ron_p_ohm == pytest.approx(0.7)


def test_power_falls_as_the_square_of_code():
    params = flat_params()
    step = model.predict(params, 31).coil_dbm - model.predict(params, 30).coil_dbm
    # 20 log10(31/30) = 0.285 dB, a little less as Rs falls with the code
    assert 0.25 < step < 0.285
    assert model.predict(params, 8).coil_dbm < model.predict(params, 9).coil_dbm


def test_code_steps_are_keyed_by_the_higher_code():
    steps = model.code_steps_db(flat_params())
    assert sorted(steps) == list(range(9, 32))
    assert min(steps, key=steps.get) == 31
    assert all(value > 0 for value in steps.values())


def test_ron_follows_its_drop():
    # Ron rises with the drop; the model must read it at the drop its own current gives
    rising = flat_params(ron_p_cell=np.array([0.7, 1.4]) * 31)
    flat = flat_params()
    assert model.predict(rising, 31).ron_p_ohm > model.predict(flat, 31).ron_p_ohm
    assert model.predict(rising, 31).coil_dbm < model.predict(flat, 31).coil_dbm


def test_second_harmonic_known_answer():
    # 19 ps between the legs' high times: pi x 19 / 2020 = 0.0295, -30.6 dBc
    assert model.second_harmonic_dbc(19.0) == pytest.approx(-30.59, abs=0.02)
    assert model.second_harmonic_dbc(-19.0) == model.second_harmonic_dbc(19.0)


@pytest.mark.parametrize("skews", [{0.495: -20.0, 0.505: -3.0}, {0.495: -3.0, 0.505: -20.0}])
def test_worst_second_harmonic_in_both_orders(skews):
    duty, h2 = model.worst_second_harmonic(flat_params(switch_skew_ps=skews))
    assert h2 == pytest.approx(model.second_harmonic_dbc(20.0))
    assert skews[duty] == -20.0


def test_edge_and_jitter_factors():
    # 60 ps from 20% to 80% is a 100 ps edge: sin(x)/x with x = pi x 100/1010
    x = math.pi * 100e-12 * 990e6
    assert model.edge_factor(1, 60.0) == pytest.approx(math.sin(x) / x)
    assert model.jitter_factor(1.0) == pytest.approx(math.exp(-(2 * math.pi * 0.99e-3) ** 2 / 2))
    assert model.jitter_factor(0.0) == 1.0


def test_shared_charge_known_answer():
    # code 16: 2 x 16 x 15/31 x 1.55 pF x 1.8^2 x 990 MHz = 77.0 mW
    assert model.shared_charge_mw(16, 1.55, 1.8) == pytest.approx(77.0, abs=0.1)
    assert model.shared_charge_mw(31, 1.55, 1.8) == 0.0


def test_supply_power_adds_its_terms():
    params = flat_params()
    full = model.predict(params, 31)
    # 31 cells of 1.2 pF at 1.8 V and 990 MHz: 119.3 mW, and the clock generator
    assert full.driver_mw == pytest.approx(16.0 + 119.3, abs=0.1)
    assert full.supply_mw == pytest.approx(full.bridge_mw + full.driver_mw)
    # 62 switch nodes of 0.2 pF: 39.7 mW, and the overlap
    assert full.bridge_mw > full.coil_mw + 39.7 + 10.0
    assert full.efficiency_pct == pytest.approx(100 * full.coil_mw / full.supply_mw)


@pytest.mark.parametrize("changes", [
    {"slice_pf": float("nan")},
    {"node_pf": -0.1},
    {"ron_n_cell": np.array([12.0])},
    {"drop_v": np.array([0.2, 0.01])},
    {"ron_p_cell": np.array([20.0, 0.0])},
    {"switch_skew_ps": {0.495: float("inf")}},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        flat_params(**changes)


@pytest.mark.parametrize("code", [0, 32, 16.0])
def test_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError):
        model.predict(flat_params(), code)


def test_wire_resistance_from_the_core(tmp_path):
    core = "ROUTP OUTP array_outp 0.059\nROUTN OUTN array_outn 0.059\nRVDD VDD array_vdd 0.007\nRVSS VSS array_vss 0.017\n"
    assert blockruns.wire_ohm(core) == pytest.approx(0.142)
    with pytest.raises(model.ModelError):
        blockruns.wire_ohm(core.replace("ROUTN", "RX"))
    with pytest.raises(model.ModelError):
        blockruns.wire_ohm(core.replace("0.007", "7m"))


def test_table_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 5.0e-03  2.07e+01 \n 1.0e-02  2.08e+01 \n")
    drops, values = blockruns.read_table(good)
    assert list(drops) == [0.005, 0.01] and list(values) == [20.7, 20.8]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 5.0e-03  2.07e+01 \n 1.0e-02  nonsense \n")
    with pytest.raises(model.ModelError):
        blockruns.read_table(garbled)
    with pytest.raises(model.ModelError):
        blockruns.read_table(tmp_path / "missing.txt")
