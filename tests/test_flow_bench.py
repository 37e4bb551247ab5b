import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "flow exited with 1" in captured.err
