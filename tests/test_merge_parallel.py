"""Tests of the parallel-device merge on a small extracted netlist"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "merge_parallel.py"

NETLIST = """* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=2.58 as=0.58 ps=2.58 w=2 l=2
X1 B G A VDD sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=3.0 as=0.2 ps=1.0 w=2 l=2
X2 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=2.58 as=0.58 ps=2.58 w=1 l=2
X3 A B sky130_fd_pr__cap_mim_m3_1 l=29.45 w=29.45
X4 A B sky130_fd_pr__cap_mim_m3_1 l=29.45 w=29.45
C0 A VSS 2f
C1 A B 0.5f
C2 A G 3f
.ends cell
"""


def run(tmp_path, *options):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), *options],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line.split() for line in target.read_text().splitlines()]


def device(lines, name):
    fields = next(f for f in lines if f and f[0] == name)
    return fields, dict(f.split("=") for f in fields if "=" in f)


def test_equal_parallel_units_become_one_with_m(tmp_path):
    lines = run(tmp_path)
    fields, params = device(lines, "X0")
    assert params["m"] == "2"
    assert not any(f and f[0] == "X1" for f in lines)


def test_merged_units_keep_their_own_mismatch_spread(tmp_path):
    _, params = device(run(tmp_path), "X0")
    assert params["mult"] == "2"
    _, single = device(run(tmp_path), "X2")
    assert "mult" not in single


def test_device_already_multiplied_is_left_alone(tmp_path):
    source = tmp_path / "cell.spice"
    target = tmp_path / "merged.spice"
    source.write_text(NETLIST.replace("w=1 l=2", "w=1 l=2 mult=3 m=3"))
    subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], check=True)
    _, params = device([line.split() for line in target.read_text().splitlines()], "X2")
    assert params["mult"] == "3" and params["m"] == "3"


def test_swapped_unit_keeps_its_areas_on_the_right_side(tmp_path):
    _, params = device(run(tmp_path), "X0")
    assert float(params["ad"]) == pytest.approx((0.58 + 0.2) / 2)
    assert float(params["as"]) == pytest.approx((0.58 + 1.0) / 2)


def test_other_size_stays_apart(tmp_path):
    _, params = device(run(tmp_path), "X2")
    assert "m" not in params


def test_mim_units_merge(tmp_path):
    _, params = device(run(tmp_path), "X3")
    assert params["m"] == "2" and params["mult"] == "2"


def test_small_coupling_goes_to_ground(tmp_path):
    lines = run(tmp_path, "--ground", "VSS", "--ground-below", "1f")
    caps = {(f[1], f[2]): f[3] for f in lines if f and f[0].startswith("C")}
    assert ("A", "B") not in caps
    assert float(caps[("A", "VSS")]) == pytest.approx(2.5e-15)
    assert float(caps[("B", "VSS")]) == pytest.approx(0.5e-15)
    assert caps[("A", "G")] == "3f"


def test_kept_net_keeps_its_small_couplings(tmp_path):
    lines = run(tmp_path, "--ground", "VSS", "--ground-below", "1f", "--keep", "B,G")
    caps = {(f[1], f[2]): f[3] for f in lines if f and f[0].startswith("C")}
    assert caps[("A", "B")] == "0.5f"
    assert float(caps[("A", "VSS")]) == pytest.approx(2e-15)
    assert ("B", "VSS") not in caps
