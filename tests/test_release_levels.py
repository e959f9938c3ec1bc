"""Tests of the release-level script on known waves"""
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "release_levels.py"


def write(path, rises, vbuf=1.8):
    """RUNL rising at each (time, fall time) pair; VLOG ramps 0.1 V each 0.1 ms from 0 at t = 0"""
    time = numpy.linspace(0, 2e-3, 2001)
    runl = numpy.zeros_like(time)
    for start, stop in rises:
        runl[(time >= start) & (time < stop)] = vbuf
    vlog = time * 1e3
    numpy.savetxt(path, numpy.column_stack([time, runl, vlog, numpy.full_like(time, vbuf)]))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "release.dat", "--folder", str(folder)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def test_one_release_reads_vlog_at_the_rise(tmp_path):
    # the rise lies between the samples at 1.000 and 1.001 ms, halfway
    write(tmp_path / "release.dat", [(1.0005e-3, 2.1e-3)])
    values = figures(run(tmp_path))
    assert values["runl_rises"] == 1
    assert values["release_vlog_v"] == pytest.approx(1.0005, abs=1e-4)


def test_falling_edge_is_not_a_release(tmp_path):
    # RUNL falls at 1.2 ms with VLOG at 1.2 V; only the rise at 0.4 ms counts
    write(tmp_path / "release.dat", [(0.4005e-3, 1.2005e-3)])
    values = figures(run(tmp_path))
    assert values["runl_rises"] == 1
    assert values["release_vlog_v"] == pytest.approx(0.4005, abs=1e-4)


@pytest.mark.parametrize("rises, lowest", [([(0.3005e-3, 0.5e-3), (1.4005e-3, 2.1e-3)], 0.3005),
                                           ([(0.2e-3, 0.3e-3), (0.6005e-3, 0.9e-3), (1.7e-3, 2.1e-3)], 0.2)])
def test_lowest_of_several_releases_in_either_order(tmp_path, rises, lowest):
    write(tmp_path / "release.dat", rises)
    values = figures(run(tmp_path))
    assert values["runl_rises"] == len(rises)
    assert values["release_vlog_v"] == pytest.approx(lowest, abs=1e-3)
    # the same releases with VLOG falling in time, so the last one is the lowest
    path = tmp_path / "release.dat"
    table = numpy.loadtxt(path)
    table[:, 2] = 2.0 - table[:, 2]
    numpy.savetxt(path, table)
    values = figures(run(tmp_path))
    assert values["release_vlog_v"] == pytest.approx(2.0 - max(start * 1e3 for start, _ in rises), abs=1e-3)


def test_ripple_on_the_edge_is_one_release(tmp_path):
    write(tmp_path / "release.dat", [(0.5e-3, 0.502e-3), (0.503e-3, 2.1e-3)])
    path = tmp_path / "release.dat"
    table = numpy.loadtxt(path)
    # a dip to 0.8 V, above a quarter of VBUF, between the two high spans
    table[(table[:, 0] >= 0.502e-3) & (table[:, 0] < 0.503e-3), 1] = 0.8
    numpy.savetxt(path, table)
    assert figures(run(tmp_path))["runl_rises"] == 1


def test_no_release_fails(tmp_path):
    write(tmp_path / "release.dat", [])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "release_vlog_v" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "release.dat").write_text("0 0 0 1.8\n1e-6 nan 0 1.8\n")
    assert run(tmp_path).returncode != 0
    (tmp_path / "release.dat").write_text("0 0 0\n1e-6 0 0\n")
    assert run(tmp_path).returncode != 0
