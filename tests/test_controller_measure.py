"""Tests of the controller bench's frame sums on signals with known answers"""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "controller_measure.sp"
PERIOD = 1 / 60e3
FRAME = 1024 * PERIOD
PULSE_UA = 0.1
LOAD_UA = 0.1


def measure(tmp_path, i_search, i_hold, t_search=0.88e-3, t_end=3.0e-3, sns_node="sns", probe="vload_probe", case=CASE):
    fields = dict(SNS_NODE=sns_node, PROBE=probe, T_SEARCH=f"{t_search}", T_END=f"{t_end}", I_SEARCH=f"{i_search}u",
                  I_HOLD=f"{i_hold}u", MEASURE=str(ROOT / "benches" / "controller_measure.inc"))
    text = case.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    print(f"running the controller measure: search {i_search} uA, hold {i_hold} uA")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = run.stdout + run.stderr
    print(output[-2000:])
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return figures, output


def expected(i_search, i_hold, t_search=0.88e-3, t_end=3.0e-3):
    span = t_end - t_search
    return (i_search * span + i_hold * (FRAME - span)) / FRAME + PULSE_UA


def test_frame_sum_search_higher(tmp_path):
    figures, _ = measure(tmp_path, 0.6, 0.25)
    assert figures["analog_ua"] == pytest.approx(expected(0.6, 0.25), rel=0.01)
    assert figures["estimated_load_ua"] == pytest.approx(LOAD_UA, rel=0.01)
    assert figures["analog_hold_ua"] == pytest.approx(0.25 + PULSE_UA, rel=0.01)
    assert "current_ua" not in figures


def test_frame_sum_hold_higher(tmp_path):
    figures, _ = measure(tmp_path, 0.25, 0.6)
    assert figures["analog_ua"] == pytest.approx(expected(0.25, 0.6), rel=0.01)
    assert figures["analog_ua"] > expected(0.6, 0.25) * 1.5


def test_whole_frame_average_leaves_out_the_load(tmp_path):
    text = CASE.read_text()
    whole = tmp_path / "whole.sp"
    whole.write_text(text.replace(".param t_run={t_from+256*period}", ".param t_run={t_from+t_frame+period}"))
    figures, _ = measure(tmp_path, 0.6, 0.25, case=whole)
    # the stand-in has no second search, so the direct average sees only the search after t_from
    search = 3.0e-3 - 1.1e-3
    direct = (0.6 * search + 0.25 * (FRAME - search)) / FRAME + PULSE_UA
    assert figures["analog_frame_ua"] == pytest.approx(direct, rel=0.01)
    assert figures["analog_ua"] == pytest.approx(expected(0.6, 0.25), rel=0.01)


def test_missing_load_probe_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, probe="vother")
    assert "analog_ua" not in figures
    assert re.search(r"(?i)error", output)


def test_search_ending_in_the_hold_window_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, t_end=4.9e-3)
    assert "analog_ua" not in figures
    assert "error" in output


def test_search_starting_after_the_frame_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, t_search=1.2e-3)
    assert "analog_ua" not in figures
    assert "error" in output


def test_short_run_fails(tmp_path):
    text = CASE.read_text()
    short = tmp_path / "short.sp"
    short.write_text(text.replace(".tran 0.5u {t_run}", ".tran 0.5u {t_run - 20*period}"))
    figures, output = measure(tmp_path, 0.6, 0.25, case=short)
    assert "analog_ua" not in figures
    assert "error" in output


def test_missing_sns_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, sns_node="other")
    assert "analog_ua" not in figures
    assert re.search(r"(?i)error", output)
