#!/usr/bin/env python3
"""Single-edit mutants of the search logic against the judged logic bench and the reset test"""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mppt.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
TIMEOUT_S = 600

# name, text to replace (exactly once in the RTL), replacement
MUTANTS = [
    ("held_no_reset", "      held       <= 2'd1;\n", ""),
    ("stopped_no_reset", "      stopped    <= 1'b0;\n", ""),
    ("found_no_reset", "      found      <= 1'b0;\n", ""),
    ("test_no_state_change", "testing  ? TESTING :", ""),
    ("test_no_search_restart", "holding && frame_end || in_test", "holding && frame_end"),
    ("tie_keeps_higher_m", "count < best_count", "count <= best_count"),
    ("one_flop_synchroniser", "wire rose    = cmp_sync[1] && !cmp_last", "wire rose    = cmp_sync[0] && !cmp_sync[1]"),
    ("stop_ignores_last_trial", "finished ? !(found || better)", "finished ? !found"),
    ("trip_on_level", "cmp_sync[1] && !cmp_last", "cmp_sync[1]"),
    ("trip_before_release", "rose && count > 6'(LATENCY)", "rose"),
    ("trip_at_release_sample", "count > 6'(LATENCY)", "count >= 6'(LATENCY)"),
    ("cap_one_short", "count == 6'(CAP))", "count == 6'(CAP - 1))"),
    ("settle_one_short", "count == 6'(SETTLE - 1)", "count == 6'(SETTLE - 2)"),
    ("count_from_zero", "settled ? 6'd1 :", "settled ? 6'd0 :"),
    ("frame_one_short", "frame == 10'(FRAME - 1)", "frame == 10'(FRAME - 2)"),
    ("no_trip_resets_m", "found ? best : held", "found ? best : 2'd1"),
    ("best_is_last_trip", "better ? trial : best", "tripped ? trial : best"),
    ("found_not_cleared", "(testing || starting) ? 1'b0 : found || better", "testing ? 1'b0 : found || better"),
    ("trial_not_cleared_by_test", "(testing || starting) ? 2'd0", "starting ? 2'd0"),
    ("frame_not_cleared_after_test", "(testing || in_test || frame_end) ? 10'd0", "(testing || frame_end) ? 10'd0"),
    ("links_swapped", "links = {stages_less_one[1], stages_less_one[0], stages_less_one[1]}",
     "links = {stages_less_one[0], stages_less_one[1], stages_less_one[1]}"),
    ("tsense_ignored", "sns     <= test_next ? sensing : searching_next", "sns     <= test_next ? 1'b0 : searching_next"),
    ("tst_without_test", "tst     <= test_next && sensing", "tst     <= sensing"),
    ("integrator_free_in_hold", "rst_int <= !(state_next == COUNTING)", "rst_int <= (state_next == SETTLING)"),
    ("release_a_cycle_late", "rst_int <= !(state_next == COUNTING)", "rst_int <= !(state == COUNTING)"),
    ("stop_in_search", "stop    <= (state_next == HOLDING) && stopped_next", "stop    <= stopped_next"),
    ("msel_unsynchronised", "wire [1:0] forced = msel_sync;", "wire [1:0] forced = msel;"),
    ("test_one_flop", "wire testing = test_sync[1];", "wire testing = test_sync[0];"),
    ("msel_ignored", "test_next ? links(forced)", "test_next ? links(2'd0)"),
    ("first_trial_never_better", "tripped && (!found || count < best_count)", "tripped && count < best_count"),
    ("ov_sync_no_reset", "      ov_sync      <= 2'b00;\n", ""),
    ("ov_seen_no_reset", "      ov_seen    <= 1'b0;\n", ""),
    ("sleep_no_reset", "      sleep   <= 1'b0;\n", ""),
    ("ov_ignored", "wire spoiled  = ov_seen || ov_trial;", "wire spoiled  = 1'b0;"),
    ("ov_last_sample_ignored", "wire spoiled  = ov_seen || ov_trial;", "wire spoiled  = ov_seen;"),
    ("ov_one_flop", "wire overvoltage = ov_sync[1];", "wire overvoltage = ov_sync[0];"),
    ("ov_unsynchronised", "wire overvoltage = ov_sync[1];", "wire overvoltage = ov;"),
    ("ov_in_hold_counts", "wire ov_trial = (settling || counting) && overvoltage;", "wire ov_trial = overvoltage;"),
    ("ov_settling_ignored", "wire ov_trial = (settling || counting) && overvoltage;",
     "wire ov_trial = counting && overvoltage;"),
    ("ov_seen_not_cleared", "assign ov_seen_next    = (testing || starting) ? 1'b0 : spoiled;",
     "assign ov_seen_next    = testing ? 1'b0 : spoiled;"),
    ("ov_keeps_stop", "finished ? !(found || better) && !spoiled : stopped",
     "finished ? (spoiled ? stopped : !(found || better)) : stopped"),
    ("sleep_never", "sleep   <= (state_next == HOLDING) && stopped_next;", "sleep   <= 1'b0;"),
    ("sleep_in_search", "sleep   <= (state_next == HOLDING) && stopped_next;", "sleep   <= stopped_next;"),
    ("sleep_a_cycle_late", "sleep   <= (state_next == HOLDING) && stopped_next;", "sleep   <= stop;"),
    ("sleep_ignores_ov", "sleep   <= (state_next == HOLDING) && stopped_next;",
     "sleep   <= (state_next == HOLDING) && (finished ? !(found || better) : stopped);"),
]


def plant(source, old, new):
    """Return the source with the one occurrence of old replaced"""
    found = source.count(old)
    if found != 1:
        raise ValueError(f"the text to replace occurs {found} times, not once: {old!r}")
    return source.replace(old, new)


def result_line(text, name):
    values = re.findall(rf"(?m)^{name} = (\d+)$", text)
    return int(values[-1]) if values else None


def run_benches(logic, work):
    """Judged bench failures and RTL reset unknowns for one version of the RTL; None where a run printed nothing"""
    bench = work / "model_tb.vvp"
    reset = work / "reset.vvp"
    sources = [ROOT / "model" / "model_parameters.sv", logic, ROOT / "model" / "foyerpump_model.sv",
               ROOT / "tb" / "mppt_directed.sv", ROOT / "tb" / "foyerpump_model_tb.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    failures = None
    if built.returncode == 0:
        run = subprocess.run(["vvp", "-n", str(bench), f"+model_params={MODEL_PARAMS}"], capture_output=True,
                             text=True, timeout=TIMEOUT_S)
        failures = result_line(run.stdout, "failures")
    built = subprocess.run(["iverilog", "-g2012", "-o", str(reset), str(logic), str(ROOT / "tb" / "mppt_reset_tb.sv")],
                           capture_output=True, text=True)
    unknown = None
    if built.returncode == 0:
        run = subprocess.run(["vvp", "-n", str(reset)], capture_output=True, text=True, timeout=TIMEOUT_S)
        unknown = result_line(run.stdout, "unknown_outputs")
    return failures, unknown


def try_mutant(mutant, source):
    name, old, new = mutant
    with tempfile.TemporaryDirectory() as folder:
        work = pathlib.Path(folder)
        logic = work / "mppt.sv"
        logic.write_text(plant(source, old, new))
        failures, unknown = run_benches(logic, work)
    bench_caught = failures is None or failures > 0
    reset_caught = unknown is None or unknown > 0
    print(f"{name}: failures {failures}, unknown_outputs {unknown}", file=sys.stderr, flush=True)
    return name, failures, unknown, bench_caught, reset_caught


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="names of the mutants to try")
    arguments = parser.parse_args()
    source = RTL.read_text()

    # check every mutant's text before running any
    chosen = [mutant for mutant in MUTANTS if not arguments.only or mutant[0] in arguments.only]
    if arguments.only and len(chosen) != len(arguments.only):
        sys.exit("logic_mutants: unknown mutant name")
    for name, old, new in chosen:
        try:
            plant(source, old, new)
        except ValueError as error:
            sys.exit(f"logic_mutants: {name}: {error}")

    # the unchanged RTL must pass both, or no mutant means anything
    print("running the unchanged RTL", file=sys.stderr, flush=True)
    with tempfile.TemporaryDirectory() as folder:
        failures, unknown = run_benches(RTL, pathlib.Path(folder))
    if failures != 0 or unknown != 0:
        sys.exit(f"logic_mutants: the unchanged RTL gives failures {failures}, unknown_outputs {unknown}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda mutant: try_mutant(mutant, source), chosen))

    print("| Mutant | logic_bench failures | logic_reset unknown outputs | Caught by |")
    print("|---|---|---|---|")
    for name, failures, unknown, bench_caught, reset_caught in results:
        caught = ", ".join(row for row, hit in (("logic_bench", bench_caught), ("logic_reset", reset_caught)) if hit)
        shown = ["no result" if value is None else str(value) for value in (failures, unknown)]
        print(f"| {name} | {shown[0]} | {shown[1]} | {caught or 'escapes'} |")
    escaped = sum(1 for result in results if not (result[3] or result[4]))
    print(f"mutants = {len(results)}")
    print(f"escaped = {escaped}")


if __name__ == "__main__":
    sys.exit(main())
