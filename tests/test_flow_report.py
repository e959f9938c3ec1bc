"""Tests of the flow bench's report reader"""
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "flow_report.py"
CASE = ROOT / "tests" / "cases" / "flow"
STAGE = pathlib.Path("sky130hd") / "mppt" / "base"


@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASE, copy)
    return copy


def run(folder):
    print(f"reading the flow's reports in {folder}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


WIRING = {"slow": "max", "fast": "min"}


def write_slack(folder, corner, lines, wiring=None):
    rules = f"parasitics rules.openrcx.sky130A.{wiring or WIRING[corner]}.calibre"
    (folder / f"slack_{corner}.rpt").write_text("".join(line + "\n" for line in [*lines, rules]))


def test_routed_design_reads_its_hold_slacks(folder):
    values = figures(run(folder))
    assert values == {"route_violations": 0, "slack_slow_ns": pytest.approx(1.7405), "slack_fast_ns": pytest.approx(0.2096)}


def test_negative_setup_is_kept_with_its_sign(folder):
    write_slack(folder, "fast", ["corner fast", "setup_slack_ns -0.2500", "hold_slack_ns 0.8000"])
    values = figures(run(folder))
    assert values["slack_fast_ns"] == pytest.approx(-0.25)
    assert values["slack_slow_ns"] == pytest.approx(1.7405)


@pytest.mark.parametrize("setup, hold, worst", [(0.3, 2.0, 0.3), (2.0, 0.3, 0.3), (-0.4, -1.2, -1.2), (-1.2, -0.4, -1.2)])
def test_worse_of_setup_and_hold(folder, setup, hold, worst):
    write_slack(folder, "slow", ["corner slow", f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"])
    write_slack(folder, "fast", ["corner fast", f"hold_slack_ns {hold}", f"setup_slack_ns {setup}"])
    values = figures(run(folder))
    assert values["slack_slow_ns"] == pytest.approx(worst)
    assert values["slack_fast_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("corner, wiring", [("slow", "min"), ("slow", "nom"), ("fast", "max"), ("fast", "nom")])
def test_wrong_parasitics_fail(folder, corner, wiring):
    write_slack(folder, corner, [f"corner {corner}", "setup_slack_ns 1.0", "hold_slack_ns 0.5"], wiring)
    assert run(folder).returncode != 0


def test_missing_parasitics_line_fails(folder):
    (folder / "slack_fast.rpt").write_text("corner fast\nsetup_slack_ns 1.0\nhold_slack_ns 0.5\n")
    assert run(folder).returncode != 0


def test_listed_violations_are_counted(folder):
    shutil.copy(ROOT / "tests" / "cases" / "flow_route_drc.rpt", folder / "reports" / STAGE / "5_route_drc.rpt")
    assert figures(run(folder))["route_violations"] == 3


def test_metric_count_is_taken_where_larger(folder):
    metrics_path = folder / "logs" / STAGE / "5_2_route.json"
    metrics = json.loads(metrics_path.read_text())
    metrics["detailedroute__route__drc_errors"] = 7
    metrics_path.write_text(json.dumps(metrics))
    assert figures(run(folder))["route_violations"] == 7


@pytest.mark.parametrize("missing", ["slack_slow.rpt", "slack_fast.rpt", "logs/sky130hd/mppt/base/5_2_route.json",
                                     "reports/sky130hd/mppt/base/5_route_drc.rpt"])
def test_missing_report_fails(folder, missing):
    (folder / missing).unlink()
    assert run(folder).returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent").returncode != 0


@pytest.mark.parametrize("lines", [
    ["corner fast", "setup_slack_ns 9998.4803"],
    ["corner fast", "setup_slack_ns 9998.4803", "hold_slack_ns 0.1.023"],
    ["corner fast", "setup_slack_ns 9998.4803", "hold_slack_ns nan"],
    ["corner fast", "setup_slack_ns 9998.4803", "hold_slack_ns"],
    ["corner slow", "setup_slack_ns 9998.4803", "hold_slack_ns 0.1023"],
    ["corner fast", "setup_slack_ns 1.0", "hold_slack_ns 0.5", "hold_slack_ns 0.1"],
])
def test_garbled_slack_report_fails(folder, lines):
    write_slack(folder, "fast", lines)
    assert run(folder).returncode != 0


@pytest.mark.parametrize("text", ["{", '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__wirelength": 3778}', "[]"])
def test_garbled_route_metric_fails(folder, text):
    (folder / "logs" / STAGE / "5_2_route.json").write_text(text)
    assert run(folder).returncode != 0


def test_garbled_violation_report_fails(folder):
    (folder / "reports" / STAGE / "5_route_drc.rpt").write_text("route aborted\n")
    assert run(folder).returncode != 0
