#!/usr/bin/env python3
"""The model against the transistors: the block runs and the model at the corner, then the
power bench at the same code on the drawn array."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wptdrive import blockruns, model, spicerun  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if "SIGNOFF_CODE" not in os.environ:
        raise spicerun.SpiceError("no code: the agree bench runs at the codes of its row")
    value = float(os.environ["SIGNOFF_CODE"])
    if not value.is_integer():
        raise spicerun.SpiceError(f"code {value} is not a whole number")
    code = int(value)

    # coil power needs no duty sweep, so one block run at 50% serves
    params, _ = blockruns.run(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), duties=(0.5,))
    predicted = model.predict(params, code)

    deck = spicerun.deck_for_netlist("benches/power.sp", ROOT, folder, header, netlist,
                                     name=f"agree_code{code}.sp", params={"code": code},
                                     title=f"model agreement at code {code}: ")
    measured = spicerun.require(spicerun.run_deck(deck, folder), ["coil_dbm", "settle_db", "supply_mw"])

    figures = {
        "abs_error_db": abs(predicted.coil_dbm - measured["coil_dbm"]),
        "error_db": predicted.coil_dbm - measured["coil_dbm"],
        "model_dbm": predicted.coil_dbm,
        "transistor_dbm": measured["coil_dbm"],
        "transistor_settle_db": measured["settle_db"],
        "model_supply_mw": predicted.supply_mw,
        "transistor_supply_mw": measured["supply_mw"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
