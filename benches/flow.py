#!/usr/bin/env python3
"""Run pa_ctrl through the stock flow and print its routing violations and worst slacks."""

import os
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wptdrive import flowreport  # noqa: E402

TIMEOUT_S = 1800


def run_flow(folder):
    log = folder / "flow.log"
    with log.open("w") as out:
        # The flow runs in its own process group, so a time-out ends make and its tools too.
        process = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT,
                                   stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise flowreport.ReportError(f"flow timed out after {TIMEOUT_S} s (log {log})")
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise flowreport.ReportError(f"flow exited with {code} (log {log})\n{tail}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder)
        figures = flowreport.read_figures(folder)
    except (flowreport.ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"slow_slack_ns = {figures['slow_slack_ns']:.4f}")
    print(f"fast_slack_ns = {figures['fast_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
