#!/usr/bin/env python3
"""Behavioural model at one corner: the block runs, then the model over codes 8 to 31."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wptdrive import blockruns, model  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    params, printed = blockruns.run(folder, os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    full = model.predict(params, model.CELLS)
    steps = model.code_steps_db(params)
    worst_code = min(steps, key=steps.get)
    duty, h2 = model.worst_second_harmonic(params)

    figures = {
        "min_step_db": steps[worst_code],
        "min_step_code": worst_code,
        "coil_dbm": full.coil_dbm,
        "supply_mw": full.supply_mw,
        "efficiency_pct": full.efficiency_pct,
        "ron_n_ohm": full.ron_n_ohm,
        "ron_p_ohm": full.ron_p_ohm,
        "ron_sum_ohm": full.ron_n_ohm + full.ron_p_ohm,
        "ron_max_ohm": max(full.ron_n_ohm, full.ron_p_ohm),
        "source_ohm": full.source_ohm,
        "code8_dbm": model.predict(params, 8).coil_dbm,
        "code16_dbm": model.predict(params, 16).coil_dbm,
        # from .noise at the split's threshold and the edge slope: an estimate
        "jitter_estimate_ps": params.jitter_ps,
        "gate_pf": params.gate_pf,
        "overlap_mw": params.overlap_mw,
        "h2_dbc": h2,
        "h2_duty_pct": duty * 100,
    }
    figures.update(printed)

    # the curve against code, for the datasheet's plots
    with open(folder / "model_curve.csv", "w") as out:
        out.write("code,coil_dbm,supply_mw,efficiency_pct\n")
        for code in range(1, model.CELLS + 1):
            point = model.predict(params, code)
            out.write(f"{code},{point.coil_dbm:.4f},{point.supply_mw:.2f},{point.efficiency_pct:.2f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
