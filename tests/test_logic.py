"""Directed Icarus test of the search logic"""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_search_sequence(tmp_path):
    image = tmp_path / "search.vvp"
    print("compiling the directed search test")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl" / "mppt.sv"),
                    str(ROOT / "tb" / "mppt_search_tb.sv")], check=True)
    print("running it")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    failures = re.search(r"(?m)^failures = (\d+)$", run.stdout)
    assert failures, "the bench printed no result"
    assert int(failures[1]) == 0
