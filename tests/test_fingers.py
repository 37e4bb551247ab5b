import pytest

from wptdrive.fingers import NetlistError, main, merge_netlist, parse_value

MAGIC = """\
* NGSPICE file created from pa_array.ext - technology: sky130A

.subckt pa_array OUTP VDD
+ VSS
X0 x3/swa x3/gpa VDD VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 VDD x3/gpa x3/swa VDD sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.0 as=0.825 ps=5.33 w=5 l=0.15
X2 x3/swa x3/gpa VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=2.0 ps=12 w=5 l=0.15
X3 x3/swa x3/gna VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 OUTP x3/swa sky130_fd_pr__cap_mim_m3_1 l=14.48 w=26.5
C0 x3/swa VSS 38.1f
.ends
"""


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X") and "fet" in line]


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


def test_parallel_fingers_become_one_device_with_the_drawn_totals():
    merged = merge_netlist(MAGIC)
    pfet = [line for line in device_lines(merged) if "pfet" in line]
    assert len(pfet) == 1
    nets, params = fields(pfet[0])
    assert nets[1:5] == ["x3.swa", "x3.gpa", "VDD", "VDD"]
    assert params["m"] == "3"
    # x3.swa collects 0.825 (X0 drain) + 0.825 (X1 source) + 0 (X2 drain)
    assert float(params["ad"]) * 3 == pytest.approx(1.65)
    assert float(params["pd"]) * 3 == pytest.approx(10.66)
    # VDD collects 1.55 + 0.9 + 2.0
    assert float(params["as"]) * 3 == pytest.approx(4.45)
    assert float(params["ps"]) * 3 == pytest.approx(28.62)
    assert params["w"] == "5" and params["l"] == "0.15"


def test_devices_that_differ_stay_apart_and_other_lines_pass():
    merged = merge_netlist(MAGIC)
    nfet = [line for line in device_lines(merged) if "nfet" in line]
    assert len(nfet) == 1 and "m=" not in nfet[0]
    assert "X4 OUTP x3.swa sky130_fd_pr__cap_mim_m3_1 l=14.48 w=26.5" in merged
    assert "C0 x3.swa VSS 38.1f" in merged
    assert ".subckt pa_array OUTP VDD VSS" in merged
    assert "/" not in merged.split("technology")[1]


def test_a_device_merged_already_counts_by_its_m():
    text = MAGIC.replace("w=4 l=0.15", "w=4 l=0.15 M=16")
    text = text.replace(".ends", "X5 VSS x3/gna x3/swa VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15\n.ends")
    nfet = [line for line in device_lines(merge_netlist(text)) if "nfet" in line]
    assert len(nfet) == 1
    _, params = fields(nfet[0])
    assert params["m"] == "17"
    assert float(params["ad"]) * 17 == pytest.approx(0.66 * 17)


def test_scale_suffixes():
    assert parse_value("1.68175k") == pytest.approx(1681.75)
    assert parse_value("38.1f") == pytest.approx(38.1e-15)
    assert parse_value("5") == 5.0
    with pytest.raises(NetlistError):
        parse_value("five")


def test_garbled_input_fails(tmp_path):
    with pytest.raises(NetlistError):
        merge_netlist("X0 a b c d sky130_fd_pr__nfet_01v8 w=4 l=0.15\n")
    with pytest.raises(NetlistError):
        merge_netlist(".subckt t a\nX0 a b c d sky130_fd_pr__nfet_01v8 w=4 junk l=0.15\n.ends\n")
    with pytest.raises(NetlistError):
        merge_netlist(".subckt t a\nX0 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert main([]) == 2
