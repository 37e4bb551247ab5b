import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_known_line():
    text = "short: 12.0 ns: en differs from the model\nfailures = 17\nsim.sv:9: $finish called\n"
    assert logic.read_figure(text, "failures") == 17
    assert logic.read_figure("  unknown_outputs =3  \n", "unknown_outputs") == 3


def test_missing_line():
    with pytest.raises(logic.BenchError, match="no 'failures = N' line"):
        logic.read_figure("unknown_outputs = 0\nshort_failures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5",
                                  "failures =", "failures = 3 4"])
def test_garbled_line(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.read_figure(line + "\n", "failures")


def test_repeated_line():
    with pytest.raises(logic.BenchError, match="printed 2 times"):
        logic.read_figure("failures = 0\nfailures = 5\n", "failures")


def fake_tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out


# A crashed bench must fail the run and print no figure, while the other bench still reports.
def test_crash_prints_only_figures_read(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_tool(tools, "iverilog", "exit 0\n")
    fake_tool(tools, "vvp", 'case "$2" in\n'
                            '  *reset*) echo "unknown_outputs = 0"; echo "Segmentation fault"; exit 139 ;;\n'
                            '  *) echo "failures = 2" ;;\n'
                            'esac\n')
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    captured = capsys.readouterr()
    assert captured.out == "failures = 2\n"
    assert "exited with 139" in captured.err
