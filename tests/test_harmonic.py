import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wptdrive.harmonic import HarmonicError, h2_dbc, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0 = 990e6
PERIOD = 1 / F0
EDGE = 20e-12


def square_wave(duty, periods=6.37, seed=1):
    """Bridge-like square wave of +-1 V around 0.1 V on a non-uniform grid."""
    rng = np.random.default_rng(seed)
    shift = 0.23 * PERIOD

    def phase(t):
        return np.mod(t - shift + PERIOD / 4, PERIOD) - PERIOD / 4

    times = [0.0]
    while times[-1] < periods * PERIOD:
        p = phase(times[-1])
        near_edge = abs(p) < 30e-12 or abs(p - duty * PERIOD) < 30e-12
        times.append(times[-1] + (2e-12 if near_edge else rng.uniform(8e-12, 16e-12)))
    t = np.array(times)
    p = phase(t)
    high = (np.clip(p / EDGE + 0.5, 0, 1)
            - np.clip((p - duty * PERIOD) / EDGE + 0.5, 0, 1))
    return t, 2 * high - 1 + 0.1


def sine_wave(periods=5.5, points_per_period=200, seed=2):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(periods * points_per_period)) * PERIOD / points_per_period
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t, 0.7 * np.sin(2 * math.pi * F0 * t + 0.3) + 0.2


def write_wrdata(path, t, v):
    with open(path, "w") as stream:
        for time, value in zip(t, v):
            stream.write(f" {time:.8e} {value:.8e} \n")


# Measurement

def test_duty_error_of_one_percent_gives_minus_30_dbc():
    expected = 20 * math.log10(math.pi * 0.01)
    assert h2_dbc(*square_wave(0.51)) == pytest.approx(expected, abs=0.3)


def test_sign_of_duty_error_does_not_matter():
    expected = 20 * math.log10(math.pi * 0.01)
    assert h2_dbc(*square_wave(0.49)) == pytest.approx(expected, abs=0.3)
    assert h2_dbc(*square_wave(0.49)) == pytest.approx(h2_dbc(*square_wave(0.51)), abs=0.1)


def test_larger_duty_error_scales_as_expected():
    assert h2_dbc(*square_wave(0.52)) - h2_dbc(*square_wave(0.51)) == pytest.approx(6.0, abs=0.2)


def test_pure_sine_has_no_second_harmonic():
    assert h2_dbc(*sine_wave()) < -80


def test_short_record_fails():
    t, v = square_wave(0.51, periods=3.5)
    with pytest.raises(HarmonicError, match="periods"):
        h2_dbc(t, v, periods=4)


def test_sparse_record_fails():
    t, v = sine_wave(points_per_period=40)
    with pytest.raises(HarmonicError, match="samples a period"):
        h2_dbc(t, v)


def test_bad_records_fail():
    t, v = sine_wave()
    bad = v.copy()
    bad[-10] = np.nan
    with pytest.raises(HarmonicError, match="non-finite"):
        h2_dbc(t, bad)
    backwards = t.copy()
    backwards[-10] = backwards[-11]
    with pytest.raises(HarmonicError, match="does not increase"):
        h2_dbc(backwards, v)
    with pytest.raises(HarmonicError, match="no fundamental"):
        h2_dbc(t, np.zeros_like(t))


# Reading wrdata

def test_read_wrdata_round_trip(tmp_path):
    t, v = square_wave(0.51)
    write_wrdata(tmp_path / "wave.txt", t, v)
    read_t, read_v = read_wrdata(tmp_path / "wave.txt")
    assert np.allclose(read_t, t, rtol=1e-7) and np.allclose(read_v, v, atol=1e-7)


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" 0.0 1.0\n 1.0e-12 abc\n", "two numbers"),
    (" 0.0 1.0\n 1.0e-12 2.0 3.0\n", "two numbers"),
    (" 0.0 1.0\n 2.0e-12 2.0\n 1.0e-12 3.0\n", "does not increase"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, message):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(HarmonicError, match=message):
        read_wrdata(tmp_path / "wave.txt")


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(HarmonicError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


# Command line

def run_cli(folder, env=None):
    return subprocess.run([sys.executable, "-m", "wptdrive.harmonic", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


@pytest.mark.parametrize("lo_duty, hi_duty", [(0.48, 0.505), (0.495, 0.52)])
def test_cli_reports_worse_run(tmp_path, lo_duty, hi_duty):
    write_wrdata(tmp_path / "harmonic_lo.txt", *square_wave(lo_duty))
    write_wrdata(tmp_path / "harmonic_hi.txt", *square_wave(hi_duty))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    worse = 20 * math.log10(math.pi * 0.02)
    assert found["h2_dbc"] == pytest.approx(worse, abs=0.3)
    assert found["h2_dbc"] == max(found["h2_lo_dbc"], found["h2_hi_dbc"])
    assert min(found["h2_lo_dbc"], found["h2_hi_dbc"]) < worse - 5


def test_cli_reads_signoff_dir(tmp_path):
    write_wrdata(tmp_path / "harmonic_lo.txt", *square_wave(0.495))
    write_wrdata(tmp_path / "harmonic_hi.txt", *square_wave(0.505))
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "wptdrive.harmonic"],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert "h2_dbc = " in result.stdout


def test_cli_fails_on_missing_file(tmp_path):
    write_wrdata(tmp_path / "harmonic_lo.txt", *square_wave(0.495))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "h2_dbc" not in result.stdout
    assert "harmonic_hi.txt" in result.stderr


def test_cli_fails_on_garbled_file(tmp_path):
    write_wrdata(tmp_path / "harmonic_lo.txt", *square_wave(0.495))
    write_wrdata(tmp_path / "harmonic_hi.txt", *square_wave(0.505))
    with open(tmp_path / "harmonic_hi.txt", "a") as stream:
        stream.write(" 1.0e-08 nan?\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "h2_dbc" not in result.stdout


def test_cli_fails_without_folder():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "wptdrive.harmonic"],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "h2_dbc" not in result.stdout
