#!/usr/bin/env python3
"""Production trim against the transistors: runs the power bench at the codes that
wptdrive.trim asks for and prints the power at the code it picks."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wptdrive import spicerun  # noqa: E402
from wptdrive.trim import trim  # noqa: E402

SETTLE_LIMIT_DB = 0.01


def power_deck(code, folder, header, netlist):
    return spicerun.deck_for_netlist("benches/power.sp", ROOT, folder, header, netlist,
                                     name=f"trim_code{code}.sp", params={"code": code},
                                     title=f"trim run at code {code}: ")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    worst_settle = 0.0

    def measure(code):
        nonlocal worst_settle
        deck = power_deck(code, folder, header, netlist)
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
