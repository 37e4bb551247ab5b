"""Power runs for the datasheet on the extracted array, outside CI, and their CSV."""

import argparse
import csv
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/outside.toml"
BENCH = "datasheet_power"
OUT = ROOT / "build" / "datasheet"
CSV = ROOT / "doc" / "datasheet_runs.csv"
JOBS = 4

# Every sweep is one signoff sim call; --at takes every combination of its values.
SWEEPS = {
    "code": {"corners": ["tt"], "at": {"code": [8, 12, 16, 20, 24, 28, 31], "periods": [24]}},
    "supply": {"corners": ["tt"], "at": {"vdd": [1.62, 1.8, 1.98], "temp": [-40, 27, 85], "periods": [24]}},
    "load": {
        "corners": ["ss", "ff"],
        "at": {"lcoil": ["8.37n", "10.23n"], "rcoil": [1.416, 2.655], "periods": [32]},
    },
    # the ratings hold over a narrower inductance range than the first guess of 10%
    "load_narrow": {
        "corners": ["ss", "ff"],
        "at": {"lcoil": ["9.114n", "9.486n"], "rcoil": [1.416, 2.655], "periods": [32]},
    },
    "load_resistance": {
        "corners": ["ss", "ff"],
        "at": {"rcoil": [1.416, 2.655], "periods": [32]},
    },
    "load_typical": {
        "corners": ["tt"],
        "at": {"lcoil": ["8.37n", "10.23n"], "rcoil": [1.416, 2.655], "periods": [32]},
    },
    "disabled": {"corners": ["ff"], "at": {"code": [16, 30], "periods": [24]}},
}

FIGURES = [
    "coil_dbm", "settle_db", "supply_mw", "efficiency_pct", "bridge_mw", "driver_mw",
    "pad_max_v", "pad_min_v", "pad_margin_v", "pad_half_swing_v", "pad_mean_v", "pad_drift_mv",
    "slice_max_v", "vds_max_v", "diode_ma", "supply_excursion_mv", "first_edge_ps", "drop_top_v",
    "drop_bottom_v",
]
COLUMNS = ["sweep", "run", "process", "vdd", "temp", "code", "periods", "rcoil", "lcoil_nh", "status"] + FIGURES

# deck defaults, for a run that leaves a parameter alone
DEFAULTS = {"code": "31", "periods": "16", "rcoil": "1.77", "lcoil": "9.3n"}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def commit_of_tree():
    # the runs must come from a committed state, so that the CSV can name it
    changed = git("status", "--porcelain", "--", "benches", "circuits", "layout", "signoff", "wptdrive")
    if changed:
        sys.exit("datasheet runs: uncommitted changes in the circuits or benches:\n" + changed)
    return git("rev-parse", "--short", "HEAD")


def run_sweep(name):
    sweep = SWEEPS[name]
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(sweep["corners"]),
               "--out", str(folder), "-j", str(JOBS)]
    for key, values in sweep["at"].items():
        command += ["--at", f"{key}=" + ",".join(str(v) for v in values)]
    commit = commit_of_tree()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "datasheet.txt").write_text(
        f"commit {commit}\ncpu_s {cpu:.0f}\nexit {result.returncode}\ncommand {' '.join(command)}\n"
    )
    # a sweep with a failed run goes on; the collector marks the run and fails at the end
    print(f"{name}: {cpu / 60:.1f} CPU minutes, exit {result.returncode}")


def deck_settings(deck):
    # the last definition of a parameter is the one ngspice takes
    text = deck.read_text()
    settings = dict(DEFAULTS)
    for key in ["code", "periods", "rcoil", "lcoil", "vdd"]:
        found = re.findall(rf"^\.param {key}=(\S+)\s*$", text, re.M)
        if found:
            settings[key] = found[-1]
    temp = re.findall(r"^\.temp (\S+)", text, re.M)
    process = re.match(r"\* run at (\w+),", text)
    if not temp or not process or "vdd" not in settings:
        sys.exit(f"datasheet runs: cannot read the corner of {deck}")
    settings["temp"] = temp[-1]
    settings["process"] = process.group(1)
    return settings


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_run(sweep, folder):
    settings = deck_settings(folder / "run.sp")
    log = (folder / "run.log").read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    missing = [name for name in FIGURES if name not in figures]
    errors = re.findall(r"^(?:doAnalyses: )?(?:Error|TRAN): *(.*)$", log, re.M)
    row = {
        "sweep": sweep,
        "run": folder.name,
        "process": settings["process"],
        "vdd": f"{float(settings['vdd']):g}",
        "temp": f"{float(settings['temp']):g}",
        "code": f"{float(settings['code']):g}",
        "periods": f"{float(settings['periods']):g}",
        "rcoil": f"{spice_number(settings['rcoil']):g}",
        "lcoil_nh": f"{spice_number(settings['lcoil']) * 1e9:g}",
    }
    if missing or errors:
        # the run stays in the CSV, marked, with no figures
        first = errors[0] if errors else "lacks " + ", ".join(missing)
        row["status"] = "failed: " + re.sub(r"\s+", " ", first).strip()
        return row
    row["status"] = "ok"
    for name in FIGURES:
        float(figures[name])
        row[name] = figures[name]
    return row


def collect():
    rows = []
    commits = set()
    cpu = {}
    for name in SWEEPS:
        folder = OUT / name
        record = folder / "datasheet.txt"
        if not record.exists():
            sys.exit(f"datasheet runs: {name} has not been run ({record} missing)")
        fields = dict(line.split(" ", 1) for line in record.read_text().splitlines())
        commits.add(fields["commit"])
        cpu[name] = float(fields["cpu_s"])
        runs = sorted(p.parent for p in (folder / "spec" / BENCH).glob("*/run.log"))
        if not runs:
            sys.exit(f"datasheet runs: no runs in {folder}")
        sweep_rows = [read_run(name, run) for run in runs]
        sweep_rows.sort(key=lambda r: [r["process"]] + [float(r[k]) for k in ("vdd", "temp", "code", "lcoil_nh", "rcoil")])
        if fields["exit"] != "0" and all(row["status"] == "ok" for row in sweep_rows):
            sys.exit(f"datasheet runs: {name} exited {fields['exit']} with no failed run found")
        rows += sweep_rows
    if len(commits) != 1:
        sys.exit(f"datasheet runs: sweeps come from different commits: {sorted(commits)}")
    commit = commits.pop()

    total = sum(cpu.values()) / 60
    with open(CSV, "w", newline="") as handle:
        handle.write(
            f"# generated by scripts/datasheet_runs.py (make datasheet-runs) from power runs on the "
            f"extracted array, commit {commit}, {total:.0f} CPU minutes; do not edit\n"
        )
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    for name, seconds in cpu.items():
        print(f"{name}: {seconds / 60:.1f} CPU minutes")
    print(f"{len(rows)} runs into {CSV.relative_to(ROOT)}, {total:.1f} CPU minutes")
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"failed run {row['sweep']}/{row['run']}: {row['status']}")
    return not failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs="*", choices=list(SWEEPS), metavar="SWEEP",
                        help="run these sweeps (all when none is named) before collecting")
    parser.add_argument("--no-collect", action="store_true", help="run only")
    args = parser.parse_args()
    if args.run is not None:
        for name in args.run or SWEEPS:
            run_sweep(name)
    if not args.no_collect and not collect():
        sys.exit("datasheet runs: some runs failed; they stand in the CSV without figures")


if __name__ == "__main__":
    main()
