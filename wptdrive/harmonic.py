"""Second harmonic of the bridge output from ngspice wrdata records."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

F0_HZ = 990e6
MIN_SAMPLES_PER_PERIOD = 64
RECORDS = {"lo": "harmonic_lo.txt", "hi": "harmonic_hi.txt"}


class HarmonicError(ValueError):
    pass


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise HarmonicError(f"{path}: file not found")

    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise HarmonicError(f"{path}:{number}: expected two numbers "
                                    f"(time value), got {line.strip()!r}") from None
    if not rows:
        raise HarmonicError(f"{path}: no data")

    t, v = np.array(rows).T
    _check_record(t, v, str(path))
    return t, v


def _check_record(t, v, name):
    if t.ndim != 1 or t.shape != v.shape:
        raise HarmonicError(f"{name}: time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise HarmonicError(f"{name}: record contains non-finite values")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0)) + 1
        raise HarmonicError(f"{name}: time does not increase at sample {index} "
                            f"(t = {t[index]:.6e})")


def fourier_coefficient(t, v, frequency):
    """Complex Fourier coefficient of the piecewise-linear record at `frequency`.

    Each segment is integrated exactly against the complex exponential, which
    keeps the result accurate on the long steps that ngspice takes on the flat
    parts of a square wave.
    """
    omega = 2 * math.pi * frequency
    phasor = np.exp(-1j * omega * t)
    slope = np.diff(v) / np.diff(t)
    integral = (np.sum(np.diff(v * phasor)) / (-1j * omega)
                + np.sum(slope * np.diff(phasor)) / omega**2)
    return 2 * integral / (t[-1] - t[0])


def h2_dbc(t, v, f0=F0_HZ, periods=4):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if int(periods) != periods or periods < 1:
        raise HarmonicError(f"periods must be a positive whole number, got {periods!r}")
    if len(t) < 2:
        raise HarmonicError("record has fewer than two samples")
    _check_record(t, v, "record")

    # Window of whole periods at the end
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise HarmonicError(f"record covers {(t[-1] - t[0]) * f0:.2f} periods, "
                            f"{periods} are needed")
    inside = t > start
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise HarmonicError(f"record has {np.count_nonzero(inside) / periods:.1f} "
                            f"samples a period, at least {MIN_SAMPLES_PER_PERIOD} "
                            "are needed")
    window_t = np.concatenate(([start], t[inside]))
    window_v = np.concatenate(([np.interp(start, t, v)], v[inside]))

    first = abs(fourier_coefficient(window_t, window_v, f0))
    second = abs(fourier_coefficient(window_t, window_v, 2 * f0))
    if not first > 1e-12 * np.max(np.abs(window_v)):
        raise HarmonicError("record has no fundamental at f0")
    return 20 * math.log10(max(second / first, 1e-15))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wptdrive.harmonic",
        description="Worse second harmonic of the 49.5 % and 50.5 % duty runs.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding harmonic_lo.txt and harmonic_hi.txt "
                             "(default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("harmonic: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    results = {}
    try:
        for run, name in RECORDS.items():
            t, v = read_wrdata(Path(args.folder) / name)
            results[run] = h2_dbc(t, v)
    except HarmonicError as error:
        print(f"harmonic: {error}", file=sys.stderr)
        return 1

    for run, value in results.items():
        print(f"h2_{run}_dbc = {value:.3f}")
    print(f"h2_dbc = {max(results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
