"""Directed Icarus test of the search logic"""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_search_sequence(tmp_path):
    image = tmp_path / "search.vvp"
    print("compiling the directed search test")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-o", str(image), str(ROOT / "rtl" / "mppt.sv"),
                    str(ROOT / "tb" / "mppt_search_tb.sv")], check=True)
    print("running it")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    failures = re.search(r"(?m)^failures = (\d+)$", run.stdout)
    assert failures, "the bench printed no result"
    assert int(failures[1]) == 0


def build_model_bench(tmp_path, logic):
    image = tmp_path / "model_tb.vvp"
    sources = [ROOT / "model" / "model_parameters.sv", logic, ROOT / "model" / "foyerpump_model.sv",
               ROOT / "tb" / "foyerpump_model_tb.sv"]
    print("compiling the testbench around the model with", logic)
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), *map(str, sources)], check=True)
    return image


def run_model_bench(image, *plusargs):
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         timeout=300, cwd=ROOT)
    print(run.stdout[-3000:])
    failures = re.search(r"(?m)^failures = (\d+)$", run.stdout)
    return run.returncode, int(failures[1]) if failures else None


def test_model_bench_refuses_missing_parameters(tmp_path):
    image = build_model_bench(tmp_path, ROOT / "rtl" / "mppt.sv")
    for plusargs in ([], [f"+model_params={tmp_path / 'absent.txt'}"]):
        print("running with", plusargs or "no parameter file")
        code, failures = run_model_bench(image, *plusargs)
        assert code != 0
        assert failures is None


def test_model_bench_catches_slowest_search(tmp_path):
    logic = tmp_path / "mppt.sv"
    logic.write_text((ROOT / "rtl" / "mppt.sv").read_text())
    print("planting the slowest-trial search")
    subprocess.run(["patch", "-p2", "-d", str(tmp_path), "-i",
                    str(ROOT / "tests" / "faults" / "search_keeps_slowest.patch")], check=True)
    image = build_model_bench(tmp_path, logic)
    code, failures = run_model_bench(image, "+model_params=tests/cases/model_params_tt.txt")
    assert code == 0
    assert failures is not None and failures > 0
