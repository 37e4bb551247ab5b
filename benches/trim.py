#!/usr/bin/env python3
"""Production trim against the transistors: runs the power bench at the codes that
wptdrive.trim asks for and prints the power at the code it picks."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wptdrive import spicerun  # noqa: E402
from wptdrive.trim import trim  # noqa: E402

SETTLE_LIMIT_DB = 0.01


def power_deck(code, header, netlist):
    provided = spicerun.subcircuits(pathlib.Path(netlist).read_text())
    body = spicerun.inline("benches/power.sp", ROOT, provided).splitlines()
    title, rest = body[0], body[1:]
    rest = [f".param code={code}" if re.match(r"^\.param code=", line) else line for line in rest]
    return "\n".join([f"trim run at code {code}: " + title, f'.include "{header}"', f'.include "{netlist}"', *rest]) + "\n"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    worst_settle = 0.0

    def measure(code):
        nonlocal worst_settle
        deck = folder / f"trim_code{code}.sp"
        deck.write_text(power_deck(code, header, netlist))
        figures = spicerun.run_deck(deck, folder)
        spicerun.require(figures, ["coil_dbm", "settle_db"])
        worst_settle = max(worst_settle, figures["settle_db"])
        print(f"code {code}: {figures['coil_dbm']:.3f} dBm, settled to {figures['settle_db']:.4f} dB", file=sys.stderr)
        return figures["coil_dbm"]

    result = trim(measure)
    print(f"trimmed_dbm = {result.power_dbm:.4f}")
    print(f"trimmed_code = {result.code}")
    print(f"runs = {len(result.measurements)}")
    print(f"settle_db = {worst_settle:.5f}")


if __name__ == "__main__":
    main()
