#!/usr/bin/env python3
"""The switches of the array at full code: the model's switch and slice runs, and each Ron
at its own drain-source drop."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wptdrive import blockruns, model  # noqa: E402


def main():
    switches, _ = blockruns.switch_runs(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                        os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    ron_n_cell, ron_p_cell = model.switch_resistance(switches, model.CELLS)
    ron_n, ron_p = ron_n_cell / model.CELLS, ron_p_cell / model.CELLS
    figures = {"ron_n_ohm": ron_n, "ron_p_ohm": ron_p, "ron_sum_ohm": ron_n + ron_p, "ron_max_ohm": max(ron_n, ron_p)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
