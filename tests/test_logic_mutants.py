"""Tests of the mutant runner of the search logic"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_mutants  # noqa: E402


def test_plant_replaces_exactly_one_occurrence():
    assert logic_mutants.plant("a < b; c", "a < b", "a <= b") == "a <= b; c"


@pytest.mark.parametrize("source", ["x = y;", "a < b; a < b;"])
def test_plant_refuses_text_not_found_once(source):
    with pytest.raises(ValueError):
        logic_mutants.plant(source, "a < b", "a <= b")


def test_every_listed_mutant_applies_to_the_rtl():
    source = (ROOT / "rtl" / "mppt.sv").read_text()
    names = [name for name, _, _ in logic_mutants.MUTANTS]
    assert len(names) == len(set(names))
    for name, old, new in logic_mutants.MUTANTS:
        print("planting", name)
        assert logic_mutants.plant(source, old, new) != source


def test_runner_sorts_caught_and_equivalent_mutants():
    print("running three mutants")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_mutants.py"), "--only", "trip_on_level",
                          "held_no_reset", "found_no_reset"], capture_output=True, text=True, timeout=600)
    print(run.stdout + run.stderr[-2000:])
    assert run.returncode == 0
    rows = {line.split("|")[1].strip(): line.split("|")[4].strip() for line in run.stdout.splitlines()
            if line.startswith("| ") and not line.startswith("| Mutant")}
    assert rows == {"trip_on_level": "logic_bench", "held_no_reset": "logic_bench, logic_reset",
                    "found_no_reset": "escapes"}
    assert "escaped = 1" in run.stdout


def test_runner_refuses_an_unknown_name():
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_mutants.py"), "--only", "no_such_mutant"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
