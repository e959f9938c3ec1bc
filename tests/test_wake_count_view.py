"""The wake counters' event-driven view against the counts of the transistor netlist's design"""
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not KIT.is_file():
        pytest.fail(f"no kit library at {KIT}")
    folder = tmp_path_factory.mktemp("wake_count")
    text = (ROOT / "tests" / "cases" / "wake_count_digital.sp").read_text()
    text = text.replace("@VIEW@", str(ROOT / "circuits" / "wake_count_digital.spice")).replace("@KIT@", str(KIT))
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    for name in ("period_edges", "ready_edges", "period_second_v", "ready_asleep_v", "ready_enable_v"):
        assert name in found, f"the deck printed no {name}:\n{output[-2000:]}"
    return found


def test_period_after_65536_edges_asleep(figures):
    assert figures["period_edges"] == 65536


def test_ready_after_32_edges_awake(figures):
    assert figures["ready_edges"] == 32


def test_divider_cleared_while_awake(figures):
    # the second sleep starts from zero, so PERIOD stays low for its first 5,000 edges
    assert figures["period_second_v"] < 0.1


def test_sleep_clears_ready_and_enable_low_sets_it(figures):
    assert figures["ready_asleep_v"] < 0.1
    assert figures["ready_enable_v"] > 1.7
