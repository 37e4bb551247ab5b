#!/usr/bin/env python3
"""Run the pa_ctrl benches in Icarus and print their figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/pa_ctrl.sv"]
TIMEOUT_S = 300

# figure, top module, bench sources
BENCHES = [
    ("failures", "pa_ctrl_tb", ["tb/pa_ctrl_tb.sv"]),
    ("unknown_outputs", "pa_ctrl_reset_tb", ["tb/pa_ctrl_reset_tb.sv"]),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """Return the count printed as 'name = N', which must appear exactly once."""
    pattern = re.compile(r"\s*" + re.escape(name) + r"\s*=(.*)")
    values = []
    for line in text.splitlines():
        match = pattern.fullmatch(line)
        if match:
            values.append(match.group(1).strip())
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"garbled line '{name} = {values[0]}'")
    return int(values[0])


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} timed out after {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n{tail}")
    return result.stdout


def run_bench(figure, top, sources, folder):
    paths = [ROOT / name for name in RTL + sources]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image] + [str(path) for path in paths],
        folder, f"{top}.compile.log")
    output = run(["vvp", "-n", image], folder, f"{top}.log")
    return read_figure(output, figure)


def run_all(folder):
    errors = []
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            errors.append(f"{tool} not found on PATH")
    if errors:
        return {}, errors

    figures = {}
    for figure, top, sources in BENCHES:
        try:
            figures[figure] = run_bench(figure, top, sources, folder)
        except BenchError as error:
            errors.append(f"{top}: {error}")
    return figures, errors


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        Path(signoff_dir).mkdir(parents=True, exist_ok=True)
        figures, errors = run_all(signoff_dir)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as folder:
            figures, errors = run_all(folder)

    # Only figures that were read are printed. Any error fails the run.
    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
