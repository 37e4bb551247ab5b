import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def find(path, pattern):
    matches = re.findall(pattern, (ROOT / path).read_text(), re.MULTILINE)
    if len(matches) != 1:
        pytest.fail(f"{path}: expected one match of {pattern!r}, found {len(matches)}")
    return matches[0]


def test_clock_and_step_agree():
    sdc_period_ns = float(find("flow/pa_ctrl.sdc", r"^set period ([0-9.]+)$"))
    bench_period_ns = float(find("tb/pa_ctrl_tb.sv", r"localparam real PERIOD = ([0-9.]+);"))
    readme_clk_mhz = float(find("README.md", r"maximum clk of ([0-9.]+) MHz"))

    rtl_step = int(find("rtl/pa_ctrl.sv", r"parameter int STEP_CYCLES = ([0-9]+)"))
    # the bench that leaves pa_ctrl at its own default
    bench_step = int(find("tb/pa_ctrl_tb.sv", r"\.STEP_CYCLES\(([0-9]+)\), \.OVERRIDE_STEP\(1'b0\)"))
    readme_step = int(find("README.md", r"one step every ([0-9]+) clk"))

    assert sdc_period_ns == bench_period_ns == pytest.approx(1000 / readme_clk_mhz)
    assert readme_clk_mhz == 32
    assert rtl_step == bench_step == readme_step == 32
