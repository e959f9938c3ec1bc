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


def measure(tmp_path, i_search, i_hold, t_search=0.88e-3, t_end=3.0e-3, sns_node="sns", case=CASE):
    fields = dict(SNS_NODE=sns_node, T_SEARCH=f"{t_search}", T_END=f"{t_end}", I_SEARCH=f"{i_search}u",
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
    assert figures["current_ua"] == pytest.approx(expected(0.6, 0.25), rel=0.01)
    assert figures["hold_ua"] == pytest.approx(0.25 + PULSE_UA, rel=0.01)


def test_frame_sum_hold_higher(tmp_path):
    figures, _ = measure(tmp_path, 0.25, 0.6)
    assert figures["current_ua"] == pytest.approx(expected(0.25, 0.6), rel=0.01)
    assert figures["current_ua"] > expected(0.6, 0.25) * 1.5


def test_search_ending_in_the_hold_window_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, t_end=4.9e-3)
    assert "current_ua" not in figures
    assert "error" in output


def test_search_starting_after_the_frame_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, t_search=1.2e-3)
    assert "current_ua" not in figures
    assert "error" in output


def test_short_run_fails(tmp_path):
    text = CASE.read_text()
    short = tmp_path / "short.sp"
    short.write_text(text.replace(".tran 0.5u {t_run}", ".tran 0.5u {t_run - 20*period}"))
    figures, output = measure(tmp_path, 0.6, 0.25, case=short)
    assert "current_ua" not in figures
    assert "error" in output


def test_missing_sns_fails(tmp_path):
    figures, output = measure(tmp_path, 0.6, 0.25, sns_node="other")
    assert "current_ua" not in figures
    assert re.search(r"(?i)error", output)
