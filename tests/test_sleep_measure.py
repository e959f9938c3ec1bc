"""Tests of the sleep measurement on signals with known answers"""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 60e3
STEP = 340 * PERIOD


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def edges(level, times):
    """a signal that toggles between 0 and level at each time, starting low"""
    points, high = [(0, 0)], False
    for time in times:
        points += [(time - 1e-7, level if high else 0), (time, 0 if high else level)]
        high = not high
    return pwl(points)


def run_case(tmp_path, entry=4e-3, wakes=(), drawn=0.05, tst=0, release=STEP + 35 * PERIOD, slp=None):
    times = [entry] + [t for pair in wakes for t in pair] + [STEP + 3 * PERIOD]
    fields = {
        "SLP": slp if slp is not None else edges(1.8, times),
        "RUNL": edges(1.8, [0.8e-3, entry, release]),
        "CELL": pwl([(0, 2e-6), (entry, 2e-6), (entry + 1e-7, -drawn * 1e-6), (STEP, -drawn * 1e-6),
                     (STEP + 1e-7, 2e-6), (1, 2e-6)]),
        "TST": tst,
        "CURRENT": ROOT / "benches" / "sleep_current.inc",
        "WAKE": ROOT / "benches" / "sleep_wake.inc",
    }
    return run_deck(tmp_path, "sleep_measure.sp", fields)


def run_deck(tmp_path, template, fields):
    """Fill a case deck, run it and return its numeric figures and its output"""
    text = (CASES / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    deck = tmp_path / template
    deck.write_text(text)
    print(f"running {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = run.stdout + run.stderr
    print(output[-2000:])
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, output


def test_sleep_current_is_drawn_current(tmp_path):
    figures, _ = run_case(tmp_path, drawn=0.05)
    assert figures["sleep_current_ua"] == pytest.approx(0.05, rel=0.01)
    figures, _ = run_case(tmp_path, drawn=0.1)
    assert figures["sleep_current_ua"] == pytest.approx(0.1, rel=0.01)


def test_late_entry_prints_no_current(tmp_path):
    figures, _ = run_case(tmp_path, entry=STEP - 40 * PERIOD)
    assert figures["sleep_room_cycles"] < 0
    assert "sleep_current_ua" not in figures


def test_wakes_are_counted(tmp_path):
    # signoff takes a measure that finds nothing as a failed run, so none may fail on the way
    for wakes, count in (((), 0), ([(4.5e-3, 4.6e-3)], 1), ([(4.5e-3, 4.6e-3), (5.0e-3, 5.1e-3)], 2)):
        figures, output = run_case(tmp_path, wakes=wakes)
        assert figures["sleep_wakes"] == count
        assert "failed" not in output


def test_wake_and_release_timing(tmp_path):
    figures, _ = run_case(tmp_path, release=STEP + 35 * PERIOD)
    assert figures["wake_cycles"] == pytest.approx(3, abs=0.05)
    assert figures["wake_release_cycles"] == pytest.approx(35, abs=0.05)
    figures, _ = run_case(tmp_path, release=STEP + 50 * PERIOD)
    assert figures["wake_release_cycles"] == pytest.approx(50, abs=0.05)


def test_unknown_output_after_wake_is_counted(tmp_path):
    figures, _ = run_case(tmp_path)
    assert figures["unknown_outputs_woken"] == 0
    figures, _ = run_case(tmp_path, tst=0.7)
    assert figures["unknown_outputs_woken"] == 1


def test_missing_entry_fails(tmp_path):
    figures, output = run_case(tmp_path, slp="0 0 1 0")
    assert "sleep_current_ua" not in figures
    assert "wake_release_cycles" not in figures
    assert re.search(r"(?i)error|failed", output)


def run_ov_case(tmp_path, slp="0 0 1 0", ov="0 0 0.9m 0 0.901m 1.9", searched=4.0e-3, stop=0):
    fields = {"SLP": slp, "OV": ov, "SEARCHED": searched, "SEARCHED_END": searched + 1e-6, "STOP": stop,
              "MEASURE": ROOT / "benches" / "ov_hold_measure.inc"}
    figures, _ = run_deck(tmp_path, "ov_hold_measure.sp", fields)
    return figures


def test_entry_above_ov_is_counted(tmp_path):
    assert run_ov_case(tmp_path)["sleep_entries"] == 0
    figures = run_ov_case(tmp_path, slp="0 0 4.1m 0 4.101m 1.9")
    assert figures["sleep_entries"] == 1


def test_stop_above_ov_is_read(tmp_path):
    assert run_ov_case(tmp_path)["stopped"] == 0
    assert run_ov_case(tmp_path, stop=1.4)["stopped"] == 1


def test_case_without_ov_prints_no_entries(tmp_path):
    figures = run_ov_case(tmp_path, ov="0 0 1 0")
    assert "sleep_entries" not in figures
    figures = run_ov_case(tmp_path, ov="0 0 0.9m 0 0.901m 1.9 2m 1.9 2.001m 0")
    assert "sleep_entries" not in figures


def test_fast_ov_edge_still_counts_as_held(tmp_path):
    # OV rises in 10 ps and then stays up, so the case holds and its entries are printed; the edge's
    # first sample lies within the rounding of the crossing time that the measure passes on
    figures = run_ov_case(tmp_path, ov="0 0 0.9m 0 0.90000001m 1.9")
    assert figures["sleep_entries"] == 0
    figures = run_ov_case(tmp_path, ov="0 0 0.9m 0 0.90000001m 1.9", slp="0 0 4.1m 0 4.101m 1.9")
    assert figures["sleep_entries"] == 1


def test_search_past_the_run_prints_no_entries(tmp_path):
    figures = run_ov_case(tmp_path, searched=5.5e-3)
    assert "sleep_entries" not in figures
