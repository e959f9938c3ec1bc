"""Icarus runs of the real-number model"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_measure as measure  # noqa: E402

SOURCES = [ROOT / "model" / "model_parameters.sv", ROOT / "rtl" / "mppt.sv", ROOT / "model" / "foyerpump_model.sv",
           ROOT / "model" / "model_run.sv"]
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
TYPICAL = ROOT / "tests" / "cases" / "model_params_tt.txt"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    print("compiling the model")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path)] + [str(source) for source in SOURCES], check=True)
    return path


def run(image, parameters, *plusargs):
    print(f"running the model with {parameters.name}")
    return subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", "+settle=60", *plusargs],
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("voc, expected, best", [
    ("2.0", (5.49e-6, 4.18e-6, 3.04e-6, 2.37e-6), 1),
    ("1.2", (1.50e-6, 1.79e-6, 1.47e-6, 1.21e-6), 2),
])
def test_ideal_ladder_gives_the_periodic_steady_state(image, voc, expected, best):
    result = run(image, IDEAL, f"+voc={voc}")
    assert result.returncode == 0, result.stdout
    figures = measure.model_figures(result.stdout)
    for stages, current in zip((1, 2, 3, 4), expected):
        assert figures[f"forced_iout_m{stages}"] == pytest.approx(current, rel=0.01)
    assert figures["search_m"] == best
    assert figures["search_stop"] == 0


def test_buffer_override_lowers_the_output(image):
    low = measure.model_figures(run(image, IDEAL, "+voc=2.0", "+vbuf=1.6").stdout)
    high = measure.model_figures(run(image, IDEAL, "+voc=2.0").stdout)
    assert low["vbuf"] == pytest.approx(1.6)
    assert low["forced_iout_m4"] > high["forced_iout_m4"]


def test_typical_parameters_run(image):
    result = run(image, TYPICAL, "+voc=2.0")
    assert result.returncode == 0, result.stdout
    figures = measure.model_figures(result.stdout)
    assert figures["forced_iout_m1"] > figures["forced_iout_m2"] > figures["forced_iout_m3"] > figures["forced_iout_m4"]


def test_missing_file_fails(image, tmp_path):
    result = run(image, tmp_path / "absent.txt", "+voc=2.0")
    assert result.returncode != 0
    assert "cannot open" in result.stdout


def test_missing_parameter_fails(image, tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(line + "\n" for line in IDEAL.read_text().splitlines() if not line.startswith("c_int")))
    result = run(image, path, "+voc=2.0")
    assert result.returncode != 0
    assert "no value for c_int" in result.stdout


@pytest.mark.parametrize("line", ["c_int 3.0e-12x", "c_int three", "c_int", "c_int 1 2"])
def test_garbled_parameter_fails(image, tmp_path, line):
    path = tmp_path / "garbled.txt"
    path.write_text(IDEAL.read_text().replace("c_int 3.0e-12", line))
    result = run(image, path, "+voc=2.0")
    assert result.returncode != 0


def test_repeated_parameter_fails(image, tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(IDEAL.read_text() + "c_int 4e-12\n")
    assert run(image, path, "+voc=2.0").returncode != 0


def with_changes(tmp_path, **values):
    path = tmp_path / "changed.txt"
    lines = [line for line in IDEAL.read_text().splitlines() if line.split()[:1] != [] and line.split()[0] not in values]
    path.write_text("\n".join(lines + [f"{name} {value}" for name, value in values.items()]) + "\n")
    return path


def test_below_the_window_sleeps_and_wakes_by_the_divider(image):
    result = run(image, IDEAL, "+voc=0.5")
    assert result.returncode == 0, result.stdout
    figures = measure.model_figures(result.stdout)
    assert (figures["sleeps"], figures["wake_cause"], figures["sleeps_again"]) == (1, 2, 1)
    assert figures["asleep_cycles"] == 65535
    assert figures["hold_iout"] == 0
    assert figures["hold_control"] == pytest.approx(60e-9, rel=1e-3)
    # entry cycle, the READY delay, the reset synchroniser and the woken search of 192 cycles
    assert 65535 + 32 + 192 <= figures["period_cycles"] <= 65535 + 32 + 192 + 8


def test_voc_above_v_wake_wakes_by_vin_and_sleeps_again(image, tmp_path):
    result = run(image, with_changes(tmp_path, v_wake=0.4), "+voc=0.5")
    assert result.returncode == 0, result.stdout
    figures = measure.model_figures(result.stdout)
    assert (figures["sleeps"], figures["wake_cause"], figures["sleeps_again"]) == (1, 1, 1)
    assert figures["asleep_cycles"] < 4
    assert figures["period_cycles"] < 300


def test_in_the_window_the_model_stays_awake(image):
    figures = measure.model_figures(run(image, IDEAL, "+voc=1.2").stdout)
    assert (figures["sleeps"], figures["wake_cause"], figures["period_cycles"]) == (0, 0, 1024)


@pytest.mark.parametrize("name", ["v_wake", "i_sleep", "wake_delay_cycles"])
def test_missing_wake_parameter_fails(image, tmp_path, name):
    path = tmp_path / "short.txt"
    path.write_text("".join(line + "\n" for line in IDEAL.read_text().splitlines() if not line.startswith(name)))
    result = run(image, path, "+voc=2.0")
    assert result.returncode != 0
    assert f"no value for {name}" in result.stdout


@pytest.mark.parametrize("cycles", ["32.5", "0"])
def test_wake_delay_must_be_whole_cycles(image, tmp_path, cycles):
    result = run(image, with_changes(tmp_path, wake_delay_cycles=cycles), "+voc=2.0")
    assert result.returncode != 0
    assert "wake_delay_cycles" in result.stdout
