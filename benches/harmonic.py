#!/usr/bin/env python3
"""Second harmonic on the schematic array: runs benches/harmonic.sp with the schematic
pa_cell from the netlist and the schematic pa_array written in, then the post script."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wptdrive import harmonic, spicerun  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The mismatch row is judged on the schematic, where every finger group of a switch
    # has its own draw; the merged extraction gives a whole switch one draw.
    provided = spicerun.subcircuits(pathlib.Path(netlist).read_text())
    if "pa_array" in provided:
        raise spicerun.SpiceError("the netlist holds pa_array; this bench needs the schematic")
    body = spicerun.inline("benches/harmonic.sp", ROOT, provided).splitlines()
    deck = folder / "harmonic_run.sp"
    deck.write_text("\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', *body[1:]]) + "\n")
    spicerun.run_deck(deck, folder)
    return harmonic.main([str(folder)])


if __name__ == "__main__":
    sys.exit(main())
