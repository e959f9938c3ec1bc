"""Tests of the pump_core layout script's own checks"""
import importlib.util
import pathlib
import sys

import pytest

LAYOUT = pathlib.Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("pump_core_layout", LAYOUT / "pump_core.py")
pump_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump_core)


def test_drawn_pattern_passes():
    pump_core.check_sense_pattern(pump_core.SENSE_PATTERN)


def test_moved_replica_pair_fails():
    pattern = list(pump_core.SENSE_PATTERN)
    row = pattern.index("dsssrssd")
    pattern[row] = "dssssrsd"
    with pytest.raises(AssertionError, match="centroid of kind"):
        pump_core.check_sense_pattern(pattern)


def test_replica_pair_turned_sense_fails():
    pattern = list(pump_core.SENSE_PATTERN)
    row = pattern.index("dsssrssd")
    pattern[row] = "dssssssd"
    with pytest.raises(AssertionError, match="units of kind"):
        pump_core.check_sense_pattern(pattern)


def test_rail_drop_known_answer():
    # 1 mA at 100 um and 1 mA at 200 um on 1 um of 0.1 Ohm/sq: 2 mA over 100 um, then 1 mA over 100 um
    assert pump_core.rail_drop([(100.0, 1.0), (200.0, 1.0)], 0.0, 1.0, 0.1) == pytest.approx(30.0)
    assert pump_core.rail_drop([(200.0, 1.0), (100.0, 1.0)], 0.0, 1.0, 0.1) == pytest.approx(30.0)
    assert pump_core.rail_drop([(100.0, 1.0), (200.0, 1.0)], 0.0, 2.0, 0.1) == pytest.approx(15.0)


def test_pack_shares_a_lane_only_without_overlap():
    lanes = pump_core.pack({"a": (0.0, 10.0), "b": (20.0, 30.0), "c": (5.0, 25.0)})
    assert lanes == [["a", "b"], ["c"]]
