"""Tests of the model bench's measurements on known inputs"""
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_measure as measure  # noqa: E402

CORE = """* cells
.subckt pump_core VIN REP SGATE CLK EN OV STOP SER1 SER2 SER3 SNS PH1 PH2 VBUF
+ VSS
X0 t3 b3 sky130_fd_pr__cap_mim_m3_1 l=29.45 w=29.45 m=100
X1 t1 b1 sky130_fd_pr__cap_mim_m3_1 l=29.45
+ w=29.45 m=100
X2 t2 b2 sky130_fd_pr__cap_mim_m3_1 l=29.45 w=29.45 m=100
X10 t4 b4 sky130_fd_pr__cap_mim_m3_1 l=29.45 w=29.45 m=100
X329 VIN VSS sky130_fd_pr__cap_mim_m3_1 l=29.6 w=29.6 m=12
X3 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt l=2 w=2 m=400
C0 b1 t1 8.4e-13
C1 t1 b1 0.1e-13
C2 b2 VSS 1.2e-12
C3 t4 b4 8.5e-13
.ends pump_core
.subckt sensor REP VINT VSS
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
.ends
"""


def core_lines():
    return measure.subcircuit(CORE, "pump_core")


def test_subcircuit_joins_continuations():
    lines = core_lines()
    assert lines[0].split()[-1] == "VSS"
    assert lines[-1].startswith(".ends")
    assert any("w=29.45 m=100" in line and line.startswith("X1") for line in lines)


def test_missing_subcircuit_fails():
    with pytest.raises(measure.MeasureError):
        measure.subcircuit(CORE, "ldo")


def test_flying_capacitors_by_plate():
    found = measure.flying_capacitors(core_lines())
    assert sorted(found) == [1, 2, 3, 4]
    assert found[1] == [{"w": 29.45, "l": 29.45, "m": 100.0}]


def test_missing_flying_capacitor_fails():
    lines = [line for line in core_lines() if not line.startswith("X2 ")]
    with pytest.raises(measure.MeasureError):
        measure.flying_capacitors(lines)


def test_integrator_found():
    assert measure.mim_devices(measure.subcircuit(CORE, "sensor"), "VINT", "VSS") == [{"w": 38.7, "l": 38.7, "m": 1.0}]
    with pytest.raises(measure.MeasureError):
        measure.mim_devices(measure.subcircuit(CORE, "sensor"), "VSS", "VINT")


def test_plate_couplings_sum_both_orders():
    coupling = measure.plate_couplings(core_lines())
    assert coupling[1] == pytest.approx(8.5e-13)
    assert coupling[2] == 0
    assert coupling[4] == pytest.approx(8.5e-13)


def test_probe_netlist_brings_out_the_plates():
    text = measure.probe_netlist(core_lines())
    assert text.splitlines()[0].endswith("VSS t1 t2 t3 t4 b1 b2 b3 b4")
    assert "X0 " not in text and "X10 " not in text
    assert "X329 VIN VSS" in text
    assert text.rstrip().endswith(".ends pump_core_probe")


def test_read_named(tmp_path):
    path = tmp_path / "values.dat"
    path.write_text("c_vin 2.1E-11\n\nc_t1 1.8e-13\n")
    assert measure.read_named(path) == {"c_vin": 2.1e-11, "c_t1": 1.8e-13}


def test_read_named_with_comments(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# generated\nvbuf 1.8  # cell\n")
    assert measure.read_named(path, comments=True) == {"vbuf": 1.8}
    with pytest.raises(measure.MeasureError):
        measure.read_named(path)


@pytest.mark.parametrize("text", ["c_vin\n", "c_vin 2e-11 x\n", "c_vin abc\n", "c_vin nan\n"])
def test_garbled_named_fails(tmp_path, text):
    path = tmp_path / "values.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_named(path)


def test_missing_named_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_named(tmp_path / "absent.dat")


def test_need_reports_missing_names():
    with pytest.raises(measure.MeasureError):
        measure.need({"a": 1.0}, ["a", "b"], "test")


def test_read_table(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" 2e-06 0.9005\n 4e-06 0.9010\n")
    assert measure.read_table(path, 2).shape == (2, 2)
    path.write_text(" 2e-06 0.9005\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)
    path.write_text(" 2e-06 0.9005\n 4e-06 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


def test_slope_known_resistance():
    currents = [2e-6, 4e-6, 6e-6, 8e-6]
    assert measure.slope(currents, [0.9 + 250 * i for i in currents]) == pytest.approx(250)
    assert measure.slope(currents, [0.9 - 250 * i for i in currents]) == pytest.approx(-250)


def test_slope_needs_two_currents():
    with pytest.raises(measure.MeasureError):
        measure.slope([2e-6, 2e-6], [0.9, 0.91])


def test_log_fit_known_law():
    currents = [0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6]
    offset, gradient = measure.log_fit(currents, [0.08 + 0.034 * math.log(i / 1e-6) for i in currents])
    assert offset == pytest.approx(0.08)
    assert gradient == pytest.approx(0.034)


def test_log_fit_rejects_zero_current():
    with pytest.raises(measure.MeasureError):
        measure.log_fit([0, 1e-6], [0.05, 0.08])


def test_power_error_known_value():
    transistor = {1: 9.0e-6, 2: 7.0e-6, 3: 5.0e-6, 4: 4.0e-6}
    model = {1: 9.9e-6, 2: 7.0e-6, 3: 5.0e-6, 4: 4.0e-6}
    assert measure.power_error(model, transistor) == (pytest.approx(10.0), 1)


@pytest.mark.parametrize("low_first", [True, False])
def test_power_error_takes_the_worst_in_either_order(low_first):
    transistor = {1: 9.0e-6, 2: 7.0e-6, 3: 5.0e-6, 4: 4.0e-6}
    model = dict(transistor)
    model[2] = 7.0e-6 * (0.95 if low_first else 1.03)
    model[4] = 4.0e-6 * (1.03 if low_first else 0.95)
    error, where = measure.power_error(model, transistor)
    assert error == pytest.approx(5.0)
    assert where == (2 if low_first else 4)


def test_power_error_needs_every_m():
    with pytest.raises(measure.MeasureError):
        measure.power_error({1: 1e-6, 2: 1e-6, 3: 1e-6}, {1: 1e-6, 2: 1e-6, 3: 1e-6, 4: 1e-6})
    with pytest.raises(measure.MeasureError):
        measure.power_error({1: 1e-6, 2: 1e-6, 3: 1e-6, 4: 1e-6}, {1: 1e-6, 2: 0.0, 3: 1e-6, 4: 1e-6})


def test_copy_agreement_known_value():
    transistor = {(1.0, 2): 10e-9, (2.0, 1): 50e-9}
    model = {(1.0, 2): 9e-9, (2.0, 1): 50e-9}
    assert measure.copy_agreement(model, transistor) == (pytest.approx(10.0), (1.0, 2))


@pytest.mark.parametrize("low_first", [True, False])
def test_copy_agreement_takes_the_worst_in_either_order(low_first):
    transistor = {(1.0, 1): 2e-9, (1.0, 4): 7e-9, (2.0, 1): 50e-9, (2.0, 4): 22e-9}
    model = dict(transistor)
    model[1.0, 4] = 7e-9 * (0.94 if low_first else 1.02)
    model[2.0, 1] = 50e-9 * (1.02 if low_first else 0.94)
    error, where = measure.copy_agreement(model, transistor)
    assert error == pytest.approx(6.0)
    assert where == ((1.0, 4) if low_first else (2.0, 1))


def test_copy_agreement_needs_matching_positive_copies():
    with pytest.raises(measure.MeasureError):
        measure.copy_agreement({(1.0, 1): 1e-9}, {(1.0, 1): 1e-9, (2.0, 1): 1e-9})
    with pytest.raises(measure.MeasureError):
        measure.copy_agreement({(1.0, 1): 1e-9}, {(1.0, 1): -1e-9})
    with pytest.raises(measure.MeasureError):
        measure.copy_agreement({}, {})


def sweep_figures(**changes):
    figures = {"forced_iout_m1": 1e-6, "forced_iout_m2": 2e-6, "forced_iout_m3": 1.5e-6, "forced_iout_m4": 1e-6,
               "trial_cycles_m1": -1, "trial_cycles_m2": 24.5, "trial_cycles_m3": 26.0, "trial_cycles_m4": 31.0,
               "search_m": 2, "search_stop": 0, "search_cycles": 180, "frame_iout": 1.8e-6, "frame_control": 0.3e-6,
               "hold_iout": 1.9e-6, "vbuf": 1.8, "sleeps": 0, "wake_cause": 0, "sleeps_again": 0,
               "period_cycles": 1024}
    figures.update(changes)
    return figures


def test_sweep_row_known_values():
    row = measure.sweep_row(1.0, sweep_figures(), 100e3)
    assert row["best_m"] == 2
    assert float(row["hold_pct_of_best"]) == pytest.approx(95.0)
    assert float(row["p_m2_uw"]) == pytest.approx(3.6)
    assert float(row["net_pct_of_available"]) == pytest.approx(100 * 1.8 * 1.5e-6 / 2.5e-6, rel=1e-3)
    assert row["trial_cycles_m1"] == "-1.00"
    assert float(row["p_net_uw"]) == pytest.approx(2.7)
    assert (row["sleeps"], row["wake"], row["period_cycles"]) == (0, "-", 1024)
    assert list(row) == measure.SWEEP_COLUMNS


def asleep_figures(**changes):
    """A run below the window: forced M drain the cell, the model sleeps and wakes by the divider"""
    figures = sweep_figures(forced_iout_m1=-2.4e-6, forced_iout_m2=-0.7e-6, forced_iout_m3=-0.3e-6,
                            forced_iout_m4=-0.2e-6, trial_cycles_m2=-1, trial_cycles_m3=-1, trial_cycles_m4=-1,
                            search_m=0, search_cycles=192, frame_iout=-3e-9, frame_control=61e-9, hold_iout=0.0,
                            sleeps=1, wake_cause=2, sleeps_again=1, period_cycles=65763)
    figures.update(changes)
    return figures


def test_sweep_row_asleep_known_values():
    row = measure.sweep_row(0.5, asleep_figures(), 100e3)
    assert (row["sleeps"], row["wake"], row["sleeps_again"], row["period_cycles"]) == (1, "periodic", 1, 65763)
    assert row["hold_pct_of_best"] == "" and row["frame_pct_of_best"] == ""
    assert float(row["p_net_uw"]) == pytest.approx(-1.8 * 64e-3, abs=1e-4)
    assert float(row["net_pct_of_available"]) == pytest.approx(-100 * 1.8 * 64e-9 / 0.625e-6, abs=0.01)


def test_sweep_row_names_the_wake():
    assert measure.sweep_row(0.5, asleep_figures(wake_cause=1), 100e3)["wake"] == "vin"
    assert measure.sweep_row(0.5, asleep_figures(wake_cause=2), 100e3)["wake"] == "periodic"


@pytest.mark.parametrize("changes", [{"wake_cause": 3}, {"wake_cause": 0}, {"sleeps": 2}, {"sleeps": 0}])
def test_sweep_row_rejects_a_garbled_sleep(changes):
    with pytest.raises(measure.MeasureError):
        measure.sweep_row(0.5, asleep_figures(**changes), 100e3)


def test_sweep_row_needs_the_sleep_figures():
    figures = asleep_figures()
    del figures["period_cycles"]
    with pytest.raises(measure.MeasureError):
        measure.sweep_row(0.5, figures, 100e3)


SLEEP_LOG = ROOT / "tests" / "cases" / "model_sleep.log"


def test_sleep_parameters_known_answer():
    found = measure.sleep_parameters(SLEEP_LOG.read_text())
    assert found == {"v_wake": pytest.approx(1.09342), "i_sleep": pytest.approx(54.123e-9)}


@pytest.mark.parametrize("name", ["v_wake", "i_sleep"])
def test_sleep_parameters_missing_figure_fails(name):
    text = "".join(line + "\n" for line in SLEEP_LOG.read_text().splitlines() if not line.startswith(name))
    with pytest.raises(measure.MeasureError, match=name):
        measure.sleep_parameters(text)


@pytest.mark.parametrize("old, new", [
    ("5.412300e-08", "failed"),
    ("5.412300e-08", "5.4123e-08x"),
    ("1.093420e+00", "nan"),
    ("5.412300e-08", "54.123"),
    ("1.093420e+00", "1093.42"),
    ("5.412300e-08", "-5.4123e-08"),
])
def test_sleep_parameters_garbled_or_wrong_unit_fails(old, new):
    with pytest.raises(measure.MeasureError):
        measure.sleep_parameters(SLEEP_LOG.read_text().replace(old, new))


def test_sleep_parameters_printed_twice_fails():
    with pytest.raises(measure.MeasureError, match="more than once"):
        measure.sleep_parameters(SLEEP_LOG.read_text() + "v_wake = 1.15\n")


def test_sleep_deck_missing_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    with pytest.raises(measure.MeasureError, match="sleep deck"):
        model_bench.sleep_deck(tmp_path)
    (tmp_path / "sleep.sp").write_text("* wake block\n")
    assert model_bench.sleep_deck(tmp_path) == "* wake block\n"


def test_sweep_row_fails_on_a_missing_or_dead_run():
    figures = sweep_figures()
    del figures["trial_cycles_m3"]
    with pytest.raises(measure.MeasureError):
        measure.sweep_row(1.0, figures, 100e3)
    dead = sweep_figures(forced_iout_m1=-1e-7, forced_iout_m2=-1e-7, forced_iout_m3=-1e-7, forced_iout_m4=-1e-7)
    with pytest.raises(measure.MeasureError, match="stays awake"):
        measure.sweep_row(0.5, dead, 100e3)


def test_net_power_known_value():
    assert measure.available_power(2.0, 100e3) == pytest.approx(10e-6)
    assert measure.net_power_pct(5e-6, 0.5e-6, 2.0, 100e3) == pytest.approx(45.0)


def test_model_figures():
    text = "model_run: Voc 2.000 V\nforced_iout_m1 = 5.07e-06\nsearch_m = 1\n"
    assert measure.model_figures(text) == {"forced_iout_m1": 5.07e-6, "search_m": 1.0}
    with pytest.raises(measure.MeasureError):
        measure.model_figures("forced_iout_m1 = 5.07e-06x\n")


def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"), "--report", "power.rpt"],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


VT = 0.0258


def trial_rows(copy=0.0099, offset=0.08, gradient=0.034):
    """Rows from the weak-inversion law with its triode factor, at drops from 1.5 to 5 Vt"""
    rows = []
    for drop in (0.04, 0.06, 0.08, 0.10, 0.13):
        current = 1e-6 * math.exp((drop - offset) / gradient) * (1 - math.exp(-drop / VT))
        rows.append([current, 0.9 + drop, 0.9, copy * current, -150e-9])
    return rows


def test_thermal_voltage():
    assert measure.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert measure.thermal_voltage(0) < measure.thermal_voltage(70)


def test_trial_known_answer():
    parameters, spread = measure.trial_parameters(trial_rows(), VT)
    assert parameters["drop_1ua"] == pytest.approx(0.08)
    assert parameters["drop_slope"] == pytest.approx(0.034)
    assert parameters["v_thermal"] == VT
    assert parameters["copy_ratio"] == pytest.approx(0.0099)
    assert parameters["i_sensor_on"] == pytest.approx(150e-9)
    assert spread == (pytest.approx(0.0099), pytest.approx(0.0099))


def test_trial_needs_the_triode_factor():
    wrong, _ = measure.trial_parameters(trial_rows(), 0.0151)
    assert abs(wrong["drop_slope"] - 0.034) > 0.001


def test_trial_reversed_copy_fails():
    with pytest.raises(measure.MeasureError):
        measure.trial_parameters(trial_rows(copy=-0.0099), VT)


def test_trial_short_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.trial_parameters(trial_rows()[:1], VT)


def test_trial_rejects_no_drop_or_a_garbled_temperature():
    rows = trial_rows()
    rows[0][1] = 0.9
    with pytest.raises(measure.MeasureError):
        measure.trial_parameters(rows, VT)
    with pytest.raises(measure.MeasureError):
        measure.trial_parameters(trial_rows(), 25.865)


def controller_values(**changes):
    values = {"i_bias": 27e-9, "i_ldo": 190e-9, "i_comparator": 25e-9, "i_startup": 42e-9, "i_shift": 1e-10,
              "i_sensor": 3e-11, "t_comparator": 1.3e-6, "vlog": 1.41}
    values.update(changes)
    return values


def test_controller_known_answer():
    parameters = measure.controller_parameters(controller_values())
    assert parameters["i_controller"] == pytest.approx(284.1e-9)
    assert parameters["i_sensor_idle"] == pytest.approx(3e-11)


def test_controller_accepts_a_small_negative_delay():
    assert measure.controller_parameters(controller_values(t_comparator=-6e-9))["t_comparator"] == -6e-9


@pytest.mark.parametrize("changes", [{"i_ldo": -1e-9}, {"vlog": 0.9}, {"t_comparator": 20e-6}])
def test_controller_rejects_a_run_not_as_in_operation(changes):
    with pytest.raises(measure.MeasureError):
        measure.controller_parameters(controller_values(**changes))


def test_controller_missing_value_fails():
    values = controller_values()
    del values["i_startup"]
    with pytest.raises(measure.MeasureError):
        measure.controller_parameters(values)
