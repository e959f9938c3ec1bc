"""Tests of the project's own measurement code on signals with known answers"""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(tmp_path, template, **fields):
    text = (CASES / template).read_text()
    fields.setdefault("MEASURE", str(ROOT / "benches" / "tracking_measure.inc"))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = run.stdout + run.stderr
    print(output[-3000:])
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output) if _number(value)}
    return figures, output


def _number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


PERIOD = 1 / 60e3


def trials(trips):
    """RST and CMP for four trials released 0.6 ms apart from 1 ms, CMP rising the given cycles after each release"""
    rst, cmp = ["0 1.4"], ["0 0"]
    for index, trip in enumerate(trips):
        release = 1e-3 + 0.6e-3 * index
        rst += [f"{release - 1e-7:.7g} 1.4", f"{release:.7g} 0", f"{release + 0.5e-3:.7g} 0",
                f"{release + 0.5e-3 + 1e-7:.7g} 1.4"]
        if trip is not None:
            rise = release + trip * PERIOD
            cmp += [f"{rise - 1e-7:.7g} 0", f"{rise:.7g} 1.8", f"{release + 0.55e-3:.7g} 1.8",
                    f"{release + 0.55e-3 + 1e-7:.7g} 0"]
    return {"RST": "pwl(" + " ".join(rst) + ")", "CMP": "pwl(" + " ".join(cmp) + ")"}


def search(end):
    """SNS high from the first trial's start to the search's end"""
    return f"pwl(0 0 0.95m 0 0.9501m 1.4 {end:.7g} 1.4 {end + 1e-7:.7g} 0)"


def tracking(tmp_path, hold, fixed, ser=(0, 1.4, 0), tst=0, trips=(5.5, 7.25, None, 9.0), sns=None):
    currents = dict(IHOLD=f"{hold}u", I1=f"{fixed[0]}u", I2=f"{fixed[1]}u", I3=f"{fixed[2]}u", I4=f"{fixed[3]}u")
    return run_deck(tmp_path, "tracking_measure.sp", SER1=ser[0], SER2=ser[1], SER3=ser[2], TST=tst, **currents,
                    SNS=sns or search(3.4e-3), **trials(trips))


def test_trial_timing_from_release_to_trip(tmp_path):
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3))
    assert figures["trial_cycles_m1"] == pytest.approx(5.5, abs=0.05)
    assert figures["trial_cycles_m2"] == pytest.approx(7.25, abs=0.05)
    assert figures["trial_cycles_m3"] == -1
    assert figures["trial_cycles_m4"] == pytest.approx(9.0, abs=0.05)


def test_trial_timing_without_releases(tmp_path):
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3), trips=())
    assert [figures[f"trial_cycles_m{trial}"] for trial in (1, 2, 3, 4)] == [-1, -1, -1, -1]


def test_power_ratio_best_last(tmp_path):
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3))
    assert figures["power_pct"] == pytest.approx(100 * 3.0 / 3.3, abs=0.2)
    assert figures["p_uw_m4"] == pytest.approx(1.8 * 3.3, rel=0.01)
    assert figures["p_hold_uw"] == pytest.approx(1.8 * 3.0, rel=0.01)


def test_power_ratio_best_first(tmp_path):
    figures, _ = tracking(tmp_path, 3.0, (3.3, 2.5, 1.0, 2.0))
    assert figures["power_pct"] == pytest.approx(100 * 3.0 / 3.3, abs=0.2)


def test_power_ratio_does_not_invert(tmp_path):
    figures, _ = tracking(tmp_path, 1.5, (3.0, 1.0, 1.0, 1.0))
    assert figures["power_pct"] == pytest.approx(50.0, abs=0.2)


def test_settled_stage_count(tmp_path):
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3), ser=(1.4, 0, 1.4))
    assert figures["m_settled"] == 3
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3), ser=(0, 1.4, 0))
    assert figures["m_settled"] == 2


def test_unknown_output_is_counted(tmp_path):
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3))
    assert figures["unknown_outputs"] == 0
    figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3), tst=0.7)
    assert figures["unknown_outputs"] == 1


def test_missing_signal_fails(tmp_path):
    text = (CASES / "tracking_measure.sp").read_text().replace("vrun run 0", "vrun other 0")
    (tmp_path / "broken.sp").write_text(text)
    figures, output = run_deck(tmp_path, "tracking_measure.sp", SER1="0", SER2="1.4", SER3="0", TST="0", SNS=search(3.4e-3),
                               IHOLD="3u", I1="2u", I2="2u", I3="2u", I4="2u", **trials((5.5, 7.25, None, 9.0)),
                               MEASURE=str(ROOT / "benches" / "tracking_measure.inc"))
    assert "power_pct" in figures
    broken = tmp_path / "broken_case.sp"
    filled = (tmp_path / "case.sp").read_text().replace("vrun run 0", "vrun other 0")
    broken.write_text(filled)
    run = subprocess.run(["ngspice", "-b", str(broken)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert re.search(r"(?i)error", run.stdout + run.stderr)


def test_search_margin_from_search_end_to_hold(tmp_path):
    # the hold window starts 24 cycles before t_test = 288.25 cycles, at 4.404 ms
    hold_start = 288.25 * PERIOD - 0.4e-3
    for end in (3.4e-3, 4.0e-3):
        figures, _ = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3), sns=search(end))
        assert figures["search_margin_cycles"] == pytest.approx((hold_start - end) / PERIOD, abs=0.05)


def test_search_margin_needs_the_search_end(tmp_path):
    figures, output = tracking(tmp_path, 3.0, (2.0, 2.5, 1.0, 3.3), sns="0")
    assert "search_margin_cycles" not in figures
    assert re.search(r"meas tran t_searched .* failed", output)
