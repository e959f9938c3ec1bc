"""Directed Icarus test of the search logic"""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def build_model_bench(tmp_path, logic):
    image = tmp_path / "model_tb.vvp"
    sources = [ROOT / "model" / "model_parameters.sv", logic, ROOT / "model" / "foyerpump_model.sv",
               ROOT / "tb" / "mppt_directed.sv", ROOT / "tb" / "foyerpump_model_tb.sv"]
    print("compiling the testbench around the model with", logic)
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), *map(str, sources)], check=True)
    return image


def run_model_bench(image, *plusargs):
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         timeout=300, cwd=ROOT)
    print(run.stdout[-3000:])
    failures = re.search(r"(?m)^failures = (\d+)$", run.stdout)
    return run.returncode, int(failures[1]) if failures else None


def run_reset_test(tmp_path, logic):
    image = tmp_path / "reset.vvp"
    print("compiling the reset test with", logic)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(logic), str(ROOT / "tb" / "mppt_reset_tb.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(run.stdout[-2000:])
    unknown = re.search(r"(?m)^unknown_outputs = (\d+)$", run.stdout)
    return run.returncode, int(unknown[1]) if unknown else None


def planted(tmp_path, old, new):
    source = (ROOT / "rtl" / "mppt.sv").read_text()
    assert source.count(old) == 1
    logic = tmp_path / "mppt.sv"
    logic.write_text(source.replace(old, new))
    return logic


def test_model_bench_and_directed_cases_pass(tmp_path):
    image = build_model_bench(tmp_path, ROOT / "rtl" / "mppt.sv")
    code, failures = run_model_bench(image, "+model_params=tests/cases/model_params_tt.txt")
    assert code == 0
    assert failures == 0


def test_model_bench_catches_a_trip_on_the_level(tmp_path):
    print("planting a trial that trips on CMP's level")
    logic = planted(tmp_path, "cmp_sync[1] && !cmp_last", "cmp_sync[1]")
    code, failures = run_model_bench(build_model_bench(tmp_path, logic), "+model_params=tests/cases/model_params_tt.txt")
    assert code == 0
    assert failures is not None and failures > 0


def test_reset_test_passes_the_rtl(tmp_path):
    assert run_reset_test(tmp_path, ROOT / "rtl" / "mppt.sv") == (0, 0)


def test_reset_test_catches_a_register_without_reset(tmp_path):
    print("planting the held stage count without its reset value")
    logic = planted(tmp_path, "      held       <= 2'd1;\n", "")
    code, unknown = run_reset_test(tmp_path, logic)
    assert code == 0
    assert unknown is not None and unknown > 0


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
