"""Tests of the controller bench's logic share on known power reports"""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic_share.py"
CASE = ROOT / "tests" / "cases" / "logic_share"
SLOW = "power_ss_n40C_1v40.rpt"
TYPICAL = "power_tt_025C_1v80.rpt"


@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def run(folder, reports=(SLOW, TYPICAL)):
    command = [sys.executable, str(SCRIPT), "--folder", str(folder)]
    for report in reports:
        command += ["--report", str(folder / report)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def set_total(path, internal, switching, leakage):
    # rewrite the Total row of a report
    lines = path.read_text().splitlines()
    total = internal + switching + leakage
    row = f"Total                {internal:.6e} {switching:.6e} {leakage:.6e} {total:.6e} 100.0%"
    path.write_text("\n".join(row if line.startswith("Total") else line for line in lines) + "\n")


def test_known_reports(folder):
    # 140 nW at 1.40 V is 100 nA; 162 nW at 1.80 V scales to 98 nW at 1.4 V, 70 nA, plus 1 nA of leakage
    values = figures(run(folder))
    assert values["logic_ua"] == pytest.approx(0.1, rel=1e-3)
    assert values["current_ua"] == pytest.approx(0.28, rel=1e-3)
    assert "current_frame_ua" not in values


def test_typical_report_alone_is_scaled_to_vlog(folder):
    values = figures(run(folder, [TYPICAL]))
    assert values["logic_ua"] == pytest.approx(0.071, rel=1e-3)
    assert values["current_ua"] == pytest.approx(0.251, rel=1e-3)


@pytest.mark.parametrize("reports", [(SLOW, TYPICAL), (TYPICAL, SLOW)])
def test_larger_current_in_either_order(folder, reports):
    set_total(folder / TYPICAL, 3.24e-7, 0.0, 3.6e-9)
    values = figures(run(folder, reports))
    assert values["logic_ua"] == pytest.approx(0.142, rel=1e-3)
    set_total(folder / TYPICAL, 0.81e-7, 0.0, 0.0)
    assert figures(run(folder, reports))["logic_ua"] == pytest.approx(0.1, rel=1e-3)


def test_whole_frame_gets_the_logic_too(folder):
    with open(folder / "run.log", "a") as log:
        log.write("analog_frame_ua = 0.2\n")
    values = figures(run(folder))
    assert values["current_frame_ua"] == pytest.approx(0.3, rel=1e-3)


def test_missing_report_fails(folder):
    (folder / TYPICAL).unlink()
    assert run(folder).returncode != 0


def test_missing_run_log_fails(folder):
    (folder / "run.log").unlink()
    assert run(folder).returncode != 0


@pytest.mark.parametrize("text", ["", "analog_ua = \n", "analog_ua = 0.18.0\n", "analog_ua = nan\n",
                                  "analog_ua = 0.18\nanalog_ua = 0.19\n"])
def test_garbled_analog_share_fails(folder, text):
    (folder / "run.log").write_text(text)
    assert run(folder).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("Total                1.000000e-07", "Total                1.0000x0e-07"),
    ("1.400000e-07 100.0%", "1.400000e-07"),
    ("1.400000e-07 100.0%", "2.800000e-07 100.0%"),
    ("Group                    Internal", "Group                    Dynamic"),
    ("liberty sky130_fd_sc_hd__ss_n40C_1v40.lib", "liberty sky130_fd_sc_hd__ss_n40C.lib"),
    ("unannotated     0", "unannotated     12"),
    ("vcd           768", "vcd           0"),
])
def test_garbled_report_fails(folder, old, new):
    path = folder / SLOW
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert run(folder).returncode != 0


def test_truncated_report_fails(folder):
    path = folder / SLOW
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:9]))
    assert run(folder).returncode != 0
