"""Block runs that give the behavioural model its parameters at one corner."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wptdrive import harmonic, spicerun
from wptdrive.model import CELLS, BlockParameters, ModelError, charge_mw

ROOT = Path(__file__).resolve().parents[1]
DUTIES = (0.495, 0.505)

# Stages of each split path before the NAND pair. The noise run gives the first stage's
# jitter, and each later stage is taken to add as much, which its faster input edge makes
# an overestimate.
STAGES = 3

# lumped wiring of the drawn array in the bridge's differential path
WIRE_RESISTORS = ("ROUTP", "ROUTN", "RVDD", "RVSS")


def wire_ohm(core_text):
    values = {}
    for line in core_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].upper() in WIRE_RESISTORS:
            try:
                values[fields[0].upper()] = float(fields[3])
            except ValueError:
                raise ModelError(f"pa_core: unreadable value in {line.strip()!r}") from None
    missing = [name for name in WIRE_RESISTORS if name not in values]
    if missing:
        raise ModelError("pa_core: no resistor " + ", ".join(missing))
    return sum(values.values())


def read_table(path):
    """Sweep value and result from an ngspice wrdata file of one vector."""
    try:
        sweep, values = harmonic.read_wrdata(path)
    except harmonic.HarmonicError as error:
        raise ModelError(str(error)) from None
    if len(sweep) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    return sweep, values


def write_deck(source, folder, header, netlist, name=None, params=None):
    return spicerun.deck_for_netlist(source, ROOT, folder, header, netlist, name=name, params=params)


@dataclass
class Switches:
    vdd: float
    drop_v: np.ndarray
    ron_n_cell: np.ndarray
    ron_p_cell: np.ndarray
    slice_pf: float
    wire_ohm: float


def switch_runs(folder, header, netlist, vdd):
    """The switch and slice runs alone, which are enough for Ron at its drop; returns them
    and the figures that the slice run printed."""
    folder = Path(folder)
    spicerun.run_deck(write_deck("benches/model_ron.sp", folder, header, netlist), folder)
    drop_p, ron_p = read_table(folder / "model_ron_p.txt")
    drop_n, ron_n = read_table(folder / "model_ron_n.txt")
    if not np.allclose(drop_p, drop_n):
        raise ModelError("the NMOS and PMOS sweeps have different drops")
    caps = spicerun.run_deck(write_deck("benches/model_caps.sp", folder, header, netlist), folder)
    caps = spicerun.require(caps, ["slice_pf", "series_pf", "node_pf", "node_swing_v"])
    switches = Switches(vdd=vdd, drop_v=drop_p, ron_n_cell=ron_n, ron_p_cell=ron_p, slice_pf=caps["slice_pf"],
                        wire_ohm=wire_ohm((ROOT / "circuits/pa_core.spice").read_text()))
    return switches, caps


def run(folder, header, netlist, vdd, duties=DUTIES):
    """Every block run at the corner of the header; returns the model's parameters and the
    figures each run printed."""
    folder = Path(folder)
    printed = {}

    switches, caps = switch_runs(folder, header, netlist, vdd)
    printed.update(caps)

    noise = spicerun.run_deck(write_deck("benches/model_noise.sp", folder, header, netlist), folder)
    printed.update(spicerun.require(noise, ["jitter_ps_inv_out", "jitter_ps_pass_mid"]))

    drive_names = ["clock_skew_ps", "switch_skew_ps", "switch_edge_ps", "bridge_mw", "driver_mw", "clkgen_mw"]
    drive = {}
    for duty in duties:
        deck = write_deck("benches/model_drive.sp", folder, header, netlist,
                          name=f"model_drive_{duty * 1000:.0f}.sp", params={"duty": duty})
        drive[duty] = spicerun.require(spicerun.run_deck(deck, folder), drive_names)
    mean = {name: sum(drive[duty][name] for duty in duties) / len(duties) for name in drive_names}

    params = BlockParameters(
        vdd=vdd, drop_v=switches.drop_v, ron_n_cell=switches.ron_n_cell, ron_p_cell=switches.ron_p_cell,
        slice_pf=switches.slice_pf, node_pf=printed["node_pf"],
        switch_edge_ps=mean["switch_edge_ps"], wire_ohm=switches.wire_ohm,
        gate_pf=mean["driver_mw"] / CELLS / charge_mw(1.0, vdd), clkgen_mw=mean["clkgen_mw"],
        overlap_mw=max(0.0, mean["bridge_mw"] - 2 * CELLS * charge_mw(printed["node_pf"], vdd)),
        switch_skew_ps={duty: drive[duty]["switch_skew_ps"] for duty in duties},
        jitter_ps=STAGES ** 0.5 * max(printed["jitter_ps_inv_out"], printed["jitter_ps_pass_mid"]))
    for duty in duties:
        for name in ("clock_skew_ps", "switch_skew_ps"):
            printed[name.replace("_ps", f"_{duty * 1000:.0f}_ps")] = drive[duty][name]
    for name in ("switch_edge_ps", "bridge_mw", "driver_mw", "clkgen_mw"):
        printed["drive_" + name] = mean[name]
    return params.check(), printed
