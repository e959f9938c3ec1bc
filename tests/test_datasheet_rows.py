"""Tests of the datasheet's results table on known values"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_rows  # noqa: E402

CONFIG = """[[spec]]
name = "gain"
figure = "pump_eff.efficiency_pct"
min = 55
unit = "%"

[[spec]]
name = "trip"
figure = "startup.enable_v"
min = 0.75
max = 1.05
unit = "V"
"""


def write(tmp_path, values):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    return config, table


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_the_limit_in_either_order(tmp_path, order):
    values = ["gain,tt,92.2,%,configured", "gain,ss_cold,60.5,%,configured", "gain,ff_hot,91.0,%,configured",
              "trip,tt,0.90,V,schematic", "trip,ss_cold,1.00,V,schematic", "trip,ff_hot,0.78,V,schematic"]
    config, table = write(tmp_path, values[::order])
    lines = datasheet_rows.table(config, table).splitlines()
    gain = next(line for line in lines if line.startswith("| gain"))
    trip = next(line for line in lines if line.startswith("| trip"))
    assert "| 60.5 | ss_cold |" in gain and "| 92.2 |" in gain
    assert "extracted pump_core" in gain
    assert "| 0.78 | ff_hot |" in trip
    assert "schematic blocks, extracted pump_core, sensor and comparator" in trip


def test_row_without_values_reads_not_measured(tmp_path):
    config, table = write(tmp_path, ["gain,tt,92.2,%,configured"])
    assert "| trip | ≥ 0.75, ≤ 1.05 | V | not measured |" in datasheet_rows.table(config, table)


def test_garbled_value_fails(tmp_path):
    config, table = write(tmp_path, ["gain,tt,abc,%,configured"])
    with pytest.raises(SystemExit):
        datasheet_rows.table(config, table)


def test_missing_values_file_fails(tmp_path):
    config, _ = write(tmp_path, [])
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_rows.py"), str(config),
                             str(tmp_path / "none.csv")], capture_output=True, text=True)
    assert result.returncode != 0
