"""Tests of the drawn blocks' rail check and of their port labels"""
import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import comparator  # noqa: E402
import primitives  # noqa: E402
import sensor  # noqa: E402


def test_known_drop(capsys):
    # 1 mA through 100 um of 0.5 um met2 is 200 squares of 0.125 Ohm, so 25 mV
    channels = [({}, {"VSS": (0.0, 60.0)}), ({}, {"VSS": (10.0, 50.0)})]
    primitives.rail_drops("block", {"VSS": (1e-3, 0.5, 0.026)}, channels)
    assert "IR 25.00 mV" in capsys.readouterr().out
    with pytest.raises(AssertionError):
        primitives.rail_drops("block", {"VSS": (1e-3, 0.5, 0.024)}, channels)


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_narrower_rail_fails_in_either_order(widths):
    channels = [({}, {"VSS": (0.0, 100.0), "VBUF": (0.0, 100.0)})]
    rails = {"VSS": (1e-3, widths[0], 0.007), "VBUF": (1e-3, widths[1], 0.007)}
    with pytest.raises(AssertionError, match="drops 12.5 mV"):
        primitives.rail_drops("block", rails, channels)


def test_missing_rail_fails():
    with pytest.raises(KeyError):
        primitives.rail_drops("block", {"VSS": (1e-3, 1.0, 0.01)}, [({}, {"VBUF": (0.0, 10.0)})])


@pytest.mark.parametrize("block", [sensor, comparator])
def test_every_port_is_labelled(tmp_path, block):
    path = tmp_path / "block.gds"
    block.build(str(path))
    library = gdstk.read_gds(str(path))
    texts = sorted(text.text for text in library.top_level()[0].labels)
    assert texts == sorted(block.PORTS)
