"""Behavioural model of the bridge: coil power, supply power and efficiency against code."""

import math
from dataclasses import dataclass, field
from typing import Dict

import numpy as np

from wptdrive.network import F0, PERIOD, Network

CELLS = 31
HARMONICS = 61

# VDD and VSS bondwires of the bench, in the bridge's differential path
BENCH_SUPPLY_OHM = 2 * 7.5e-3


class ModelError(ValueError):
    pass


@dataclass
class BlockParameters:
    """What the block runs give at one corner. Cell values are one cell's; the array is 31 in
    parallel."""
    vdd: float
    drop_v: np.ndarray
    ron_n_cell: np.ndarray
    ron_p_cell: np.ndarray
    slice_pf: float
    node_pf: float
    switch_edge_ps: float
    wire_ohm: float
    gate_pf: float
    clkgen_mw: float
    overlap_mw: float
    switch_skew_ps: Dict[float, float] = field(default_factory=dict)
    jitter_ps: float = 0.0

    def check(self):
        scalars = {name: getattr(self, name) for name in
                   ("vdd", "slice_pf", "node_pf", "switch_edge_ps", "wire_ohm",
                    "gate_pf", "clkgen_mw", "overlap_mw", "jitter_ps")}
        for name, value in scalars.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{name} is not a finite number: {value!r}")
            if value < 0 or (value == 0 and name not in ("jitter_ps", "wire_ohm", "overlap_mw")):
                raise ModelError(f"{name} must be positive, got {value}")
        tables = (self.drop_v, self.ron_n_cell, self.ron_p_cell)
        if len({len(table) for table in tables}) != 1 or len(self.drop_v) < 2:
            raise ModelError("the Ron tables need two or more points of equal length")
        for table in tables:
            if not np.all(np.isfinite(table)) or np.any(np.asarray(table) <= 0):
                raise ModelError("an Ron table holds a value that is not a positive number")
        if np.any(np.diff(self.drop_v) <= 0):
            raise ModelError("the drain-source drops must increase")
        for duty, skew in self.switch_skew_ps.items():
            if not math.isfinite(skew):
                raise ModelError(f"switch skew at duty {duty} is not a finite number")
        return self


@dataclass
class Prediction:
    code: int
    ron_n_ohm: float
    ron_p_ohm: float
    source_ohm: float
    coil_dbm: float
    coil_mw: float
    bridge_mw: float
    driver_mw: float
    supply_mw: float
    efficiency_pct: float


def source_ohm(code, ron_n, ron_p, wire_ohm):
    """Rs(n) of the array: a switching cell conducts through its PMOS and NMOS in turn, a held
    cell keeps both slices on the outputs through its two NMOS."""
    return (code * (ron_n + ron_p) + 2 * (CELLS - code) * ron_n) / CELLS + wire_ohm + BENCH_SUPPLY_OHM


def edge_factor(harmonic, edge_ps):
    """Amplitude of a trapezoid's harmonic against the square wave's; the full edge is the
    20% to 80% time over 0.6."""
    x = math.pi * harmonic * edge_ps * 1e-12 / 0.6 / PERIOD
    return math.sin(x) / x if x else 1.0


def jitter_factor(jitter_ps):
    """Mean fundamental of edges with Gaussian timing noise of sigma jitter_ps."""
    return math.exp(-(2 * math.pi * F0 * jitter_ps * 1e-12) ** 2 / 2)


def duty_factor(skew_ps):
    """Fundamental of the legs' difference when their high times differ by skew_ps."""
    return math.cos(math.pi * skew_ps * 1e-12 / (2 * PERIOD))


def second_harmonic_dbc(skew_ps):
    """Second harmonic of the bridge output against its fundamental, pi*dt/(2T)."""
    ratio = math.pi * abs(skew_ps) * 1e-12 / (2 * PERIOD)
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def charge_mw(capacitance_pf, vdd):
    """Power of a capacitance charged to vdd and discharged once a period."""
    return capacitance_pf * 1e-12 * vdd ** 2 * F0 * 1e3


def shared_charge_mw(code, slice_pf, vdd):
    """Charge passed between switching and held slices: at each edge the switching group of
    n slices and the held group of 31 - n meet in series, n(31 - n)/31 slices' worth, twice a
    period and on both sides."""
    return 2 * charge_mw(code * (CELLS - code) / CELLS * slice_pf, vdd)


def network_for(slice_pf, rs):
    # all 31 slices stay on the outputs at every code; the two sides are in series
    return Network(rs=rs, c_series=CELLS * slice_pf * 1e-12 / 2)


def switch_resistance(switches, code):
    """One cell's Ron,n and Ron,p at their own drop, the cell's share of the bridge current
    times its Ron, iterated. `switches` needs vdd, the Ron tables, slice_pf and wire_ohm."""
    amplitude = switches.vdd * code / CELLS
    drops, ron_n_table, ron_p_table = switches.drop_v, switches.ron_n_cell, switches.ron_p_cell
    ron_n_cell, ron_p_cell = ron_n_table[0], ron_p_table[0]
    for _ in range(8):
        rs = source_ohm(code, ron_n_cell / CELLS, ron_p_cell / CELLS, switches.wire_ohm)
        net = network_for(switches.slice_pf, rs)
        cell_current = abs(net.response_current(F0)) * 4 * amplitude / math.pi / CELLS
        ron_n_cell = float(np.interp(cell_current * ron_n_cell, drops, ron_n_table))
        ron_p_cell = float(np.interp(cell_current * ron_p_cell, drops, ron_p_table))
    return ron_n_cell, ron_p_cell


def predict(params, code, skew_ps=0.0):
    """Coil power, supply power and efficiency at `code`, the legs' high times differing by
    skew_ps at the switch nodes."""
    if not (isinstance(code, int) and 1 <= code <= CELLS):
        raise ModelError(f"code must be an integer from 1 to {CELLS}, got {code!r}")
    amplitude = params.vdd * code / CELLS
    ron_n_cell, ron_p_cell = switch_resistance(params, code)
    rs = source_ohm(code, ron_n_cell / CELLS, ron_p_cell / CELLS, params.wire_ohm)
    net = network_for(params.slice_pf, rs)

    scale = jitter_factor(params.jitter_ps) * duty_factor(skew_ps)
    coil_current = abs(net.response(F0)[0]) * 4 * amplitude / math.pi * edge_factor(1, params.switch_edge_ps) * scale
    coil_mw = coil_current ** 2 * net.r_coil / 2 * 1e3

    # what the square wave puts into the network and Rs, harmonic by harmonic
    network_mw = 0.0
    for k in range(1, HARMONICS + 1, 2):
        weight = 4 * amplitude / (math.pi * k) * edge_factor(k, params.switch_edge_ps) * scale
        network_mw += weight ** 2 / 2 * net.response_current(k * F0).real * 1e3

    shared_mw = shared_charge_mw(code, params.slice_pf, params.vdd)
    # Two switch nodes a cell, charged hard, and the legs' overlap from the unloaded drive
    # run. Both are upper bounds, because the load current swings the switch nodes during
    # the dead time.
    nodes_mw = 2 * code * charge_mw(params.node_pf, params.vdd)
    overlap_mw = params.overlap_mw * code / CELLS
    bridge_mw = network_mw + shared_mw + nodes_mw + overlap_mw
    # the drivers' switched capacitance, switch gates included, and the clock generator
    driver_mw = params.clkgen_mw + code * charge_mw(params.gate_pf, params.vdd)
    supply_mw = bridge_mw + driver_mw
    return Prediction(code=code, ron_n_ohm=ron_n_cell / CELLS, ron_p_ohm=ron_p_cell / CELLS,
                      source_ohm=rs, coil_dbm=10 * math.log10(coil_mw), coil_mw=coil_mw,
                      bridge_mw=bridge_mw, driver_mw=driver_mw, supply_mw=supply_mw,
                      efficiency_pct=100 * coil_mw / supply_mw)


def code_steps_db(params, first=8, last=CELLS):
    """Rise of coil power from each code to the next, keyed by the higher code."""
    powers = {code: predict(params, code).coil_dbm for code in range(first, last + 1)}
    return {code: powers[code] - powers[code - 1] for code in range(first + 1, last + 1)}


def worst_second_harmonic(params):
    """Pin duty and second harmonic of the worse of the block runs' duties."""
    if not params.switch_skew_ps:
        raise ModelError("no switch skew from the block runs")
    return max(((duty, second_harmonic_dbc(skew)) for duty, skew in params.switch_skew_ps.items()),
               key=lambda item: item[1])
