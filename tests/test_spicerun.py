import math
import os
import shutil
import stat
import textwrap

import pytest

from wptdrive.spicerun import SpiceError, inline, parse_figures, require, run_deck, subcircuits

LOG = """
Note: No compatibility mode selected!

Circuit: power bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 3008

  Measurements for Transient Analysis

vmax                =  2.544818e-01 at=  4.592800e-07
rise_time           =  1.214481e-07 targ=  3.183602e-07 trig=  1.969121e-07
coil_dbm = 1.83250e+01
supply_mw = -2.41500e+02
power.efficiency_pct = 47.5
code = 31
"""


def test_known_log_gives_known_figures():
    figures = parse_figures(LOG)
    assert figures["vmax"] == 0.2544818
    assert figures["rise_time"] == 1.214481e-07
    assert figures["coil_dbm"] == 18.325
    assert figures["supply_mw"] == -241.5
    assert figures["power.efficiency_pct"] == 47.5
    assert figures["code"] == 31
    assert "TEMP" not in figures
    assert require(figures, ["coil_dbm", "supply_mw"]) == {"coil_dbm": 18.325,
                                                            "supply_mw": -241.5}


def test_last_print_wins():
    assert parse_figures("x = 1.0\nx = 2.0\n") == {"x": 2.0}


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="not printed: coil_dbm"):
        require(parse_figures("supply_mw = 1.0\n"), ["coil_dbm"])


@pytest.mark.parametrize("line", ["coil_dbm = 1.8.3e+01", "coil_dbm = 18dBm",
                                  "coil_dbm = nan", "coil_dbm = -inf",
                                  "coil_dbm = 1.0e+00,  2.0e+00"])
def test_garbled_figure_fails(line):
    with pytest.raises(SpiceError, match="not a finite number: coil_dbm"):
        require(parse_figures(line + "\n"), ["coil_dbm"])


# Runs with a stand-in ngspice

def stand_in(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + textwrap.dedent(script))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.end\n")
    return deck


def test_run_reads_figures_and_keeps_log(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, """\
        echo "vmax = 1.5e+00 at= 2.0e-09"
        echo "ngspice args: $*"
        """)
    figures = run_deck(deck, tmp_path / "run")
    assert figures["vmax"] == 1.5
    log = (tmp_path / "run" / "bench.log").read_text()
    assert f"ngspice args: -b {deck}" in log


@pytest.mark.parametrize("script, message", [
    ("echo 'x = 1'\nexit 3\n", "status 3"),
    ("echo 'x = 1'\necho 'Error: no such vector coil'\n", "no such vector"),
    ("echo 'x = 1'\necho 'Error on line 12 : unknown subckt' >&2\n", "unknown subckt"),
    ("echo 'x = 1'\necho 'Simulation interrupted due to error!'\n", "interrupted"),
    ("echo 'tran simulation(s) aborted'\n", "aborted"),
])
def test_failed_run_raises(tmp_path, monkeypatch, script, message):
    deck = stand_in(tmp_path, monkeypatch, script)
    with pytest.raises(SpiceError, match=message):
        run_deck(deck, tmp_path / "run")


def test_figure_named_error_is_not_a_failure(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, "echo 'error = 0.25'\necho 'abs_error_db = 0.1'\n")
    assert run_deck(deck, tmp_path / "run") == {"error": 0.25, "abs_error_db": 0.1}


def test_timeout_raises(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, "exec sleep 30\n")
    with pytest.raises(SpiceError, match="timed out"):
        run_deck(deck, tmp_path / "run", timeout_s=0.5)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.end\n")
    with pytest.raises(SpiceError, match="ngspice not found"):
        run_deck(deck, tmp_path / "run")


# Run with the real ngspice

def test_real_ngspice_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the signoff benches"
    deck = tmp_path / "divider.sp"
    deck.write_text(textwrap.dedent("""\
        divider check
        v1 in 0 pulse(0 2 0 1n 1n 10n 20n)
        r1 in out 1k
        r2 out 0 3k
        .tran 0.1n 40n
        .meas tran vpeak max v(out)
        .control
        run
        let gain = -v(out)[100] / v(in)[100]
        print gain
        echo "divider.ratio = 0.75"
        .endc
        .end
        """))
    figures = require(run_deck(deck, tmp_path), ["vpeak", "gain", "divider.ratio"])
    assert figures["vpeak"] == pytest.approx(1.5, rel=1e-6)
    assert figures["gain"] == pytest.approx(-0.75, rel=1e-6)
    assert figures["divider.ratio"] == 0.75
    assert (tmp_path / "divider.log").is_file()


def test_real_ngspice_failed_measure(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the signoff benches"
    deck = tmp_path / "broken.sp"
    deck.write_text(textwrap.dedent("""\
        failed measure
        v1 in 0 1
        r1 in 0 1k
        .tran 1n 10n
        .meas tran delay trig v(in) val=5 rise=1 targ v(in) val=6 rise=1
        .end
        """))
    with pytest.raises(SpiceError, match="out of interval"):
        run_deck(deck, tmp_path)


def test_real_ngspice_missing_include(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the signoff benches"
    deck = tmp_path / "broken.sp"
    deck.write_text("missing include\n.include /nonexistent/models.spice\n"
                    "r1 in 0 1k\n.op\n.end\n")
    with pytest.raises(SpiceError, match="status 1"):
        run_deck(deck, tmp_path)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(textwrap.dedent(text))


def test_subcircuits_reads_names_in_any_case():
    text = ".SUBCKT Pa_Cell a b\n.ends\n* .subckt not_this\n.subckt pa_core x\n.ends\n"
    assert subcircuits(text) == {"pa_cell", "pa_core"}


def test_inline_writes_out_nested_includes(tmp_path):
    write(tmp_path / "benches/deck.sp", """\
        deck title
        .include benches/harness.inc
        .end
        """)
    write(tmp_path / "benches/harness.inc", """\
        .include circuits/pa_array.spice
        Vsupply vdd 0 1.8
        """)
    write(tmp_path / "circuits/pa_array.spice", """\
        .subckt pa_array a b
        X0 a b pa_cell
        .ends pa_array
        """)
    text = inline("benches/deck.sp", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "deck title"
    assert ".subckt pa_array a b" in lines
    assert lines.index(".subckt pa_array a b") < lines.index("Vsupply vdd 0 1.8")
    assert not any(line.lower().startswith(".include") for line in lines)


def test_inline_leaves_out_what_the_netlist_provides(tmp_path):
    write(tmp_path / "deck.sp", """\
        deck title
        .include circuits/pa_array.spice
        .include circuits/pa_core.spice
        """)
    write(tmp_path / "circuits/pa_array.spice", ".subckt pa_array a\n.ends\n")
    write(tmp_path / "circuits/pa_core.spice", ".subckt pa_core a\nX1 a pa_array\n.ends\n")
    text = inline("deck.sp", tmp_path, provided=["PA_ARRAY"])
    assert ".subckt pa_array a" not in text
    assert "* circuits/pa_array.spice comes from the netlist" in text
    assert ".subckt pa_core a" in text


def test_inline_keeps_outside_includes_and_fails_on_a_missing_deck(tmp_path):
    write(tmp_path / "deck.sp", "deck title\n.include /opt/none/models.spice\n")
    assert ".include /opt/none/models.spice" in inline("deck.sp", tmp_path)
    with pytest.raises(SpiceError):
        inline("missing.sp", tmp_path)
