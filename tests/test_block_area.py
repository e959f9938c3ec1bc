"""Tests of the schematic blocks' area estimate on known devices"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import block_area  # noqa: E402


def test_known_devices():
    assert block_area.device_area("xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20 m=2") == ("mim", pytest.approx(2 * 14 * 24))
    assert block_area.device_area("xm d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29") == ("mos", pytest.approx(2 * 4.6))
    assert block_area.device_area("xr a b vss sky130_fd_pr__res_high_po_0p35 l=100") == ("res", pytest.approx(0.85 * 101))
    assert block_area.device_area("* xm d g s b sky130_fd_pr__nfet_01v8 w=1 l=4") is None


def test_device_without_size_fails():
    with pytest.raises(ValueError):
        block_area.device_area("xm d g s b sky130_fd_pr__nfet_01v8 l=4")


def test_file_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    sys.argv = ["block_area.py", str(empty)]
    with pytest.raises(SystemExit):
        block_area.main()
