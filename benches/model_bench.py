#!/usr/bin/env python3
"""Model bench: block runs for the parameters, the model in Icarus, pump_core at each forced M"""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_measure as measure  # noqa: E402
from logic_share import logic_current  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "model_parameters.sv", ROOT / "rtl" / "mppt.sv",
                 ROOT / "model" / "foyerpump_model.sv", ROOT / "model" / "model_run.sv"]
R_TEG = 100e3
VREF = 1.2
SWEEP = [round(0.5 + 0.05 * step, 2) for step in range(31)]
WINDOW_LOW = 1.0
COPY_VOC = [1.0, 2.0]
WAKE_DELAY_CYCLES = 32


def progress(text):
    print(f"model: {text}", flush=True)


def sleep_deck(folder):
    """Text of the wake block's deck, which must exist"""
    path = folder / "sleep.sp"
    if not path.is_file():
        raise measure.MeasureError(f"no sleep deck {path}; the model takes the sleep current from it")
    return path.read_text()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; the bench runs under signoff sim or signoff run")
    return value


class Bench:
    def __init__(self):
        self.folder = pathlib.Path(environment("SIGNOFF_DIR"))
        self.header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
        self.netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
        self.corner = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.voc = float(environment("SIGNOFF_VOC"))
        self.temperature = float(environment("SIGNOFF_TEMP"))
        self.core = measure.subcircuit(self.netlist.read_text(), "pump_core")
        (self.folder / "pump_core_probe.spice").write_text(measure.probe_netlist(self.core))

    # write a deck from the header, the cells and a body, run it and check its log
    def run_deck(self, name, body, probe=False, outputs=()):
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        # the cells leave the wake block's counters to the decks (circuits/wake_count.spice)
        lines = [self.header, f".include {self.netlist}", f".include {ROOT / 'circuits' / 'wake_count.spice'}"]
        if probe:
            lines.append(".include pump_core_probe.spice")
        lines += [body, ".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        progress(f"running {deck.name}")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=1800)
        except subprocess.TimeoutExpired:
            raise measure.MeasureError(f"{deck.name} timed out")
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        # ngspice steps gmin, then the sources, on its way to an operating point and warns at each
        # step that fails; only a run that ends without one is an error
        trouble = [line for line in log.splitlines()
                   if re.search(r"\berror\b|\bfailed\b|fatal|aborted|singular|timestep too small", line, re.IGNORECASE)
                   and not re.match(r"Warning: (Dynamic gmin|True gmin|gmin|source) stepping failed", line)]
        if result.returncode != 0 or trouble:
            raise measure.MeasureError(f"{deck.name} failed: " + "; ".join(trouble[:5] or ["exit code"]))
        for output in outputs:
            if not (self.folder / output).exists():
                raise measure.MeasureError(f"{deck.name} wrote no {output}")

    # the sleep current from the blocks asleep and V_wake from the wake block's bench, with the READY
    # delay of its design
    def sleep(self):
        self.run_deck("sleep", sleep_deck(DECKS))
        # the bench's title and its includes are left out, since run_deck writes both
        wake = "\n".join(line for line in (ROOT / "benches" / "wake_trip.sp").read_text().splitlines()[1:]
                         if not line.startswith(".include "))
        self.run_deck("wake_trip", wake)
        # the wake block's own bench prints the threshold as wake_v
        threshold = re.sub(r"(?m)^wake_v\b", "v_wake", (self.folder / "wake_trip.log").read_text())
        parameters = measure.sleep_parameters((self.folder / "sleep.log").read_text() + "\n" + threshold)
        progress(f"V_wake {parameters['v_wake']:.3f} V, sleep current {parameters['i_sleep'] * 1e9:.1f} nA")
        parameters["wake_delay_cycles"] = WAKE_DELAY_CYCLES
        return parameters

    # capacitors and plate strays
    def strays(self):
        flying = measure.flying_capacitors(self.core)
        sensor = measure.subcircuit(self.netlist.read_text(), "sensor")
        integrator = measure.mim_devices(sensor, "VINT", "VSS")
        if len(integrator) != 1:
            raise measure.MeasureError("the sensor has more than one integrator capacitor")
        lines = []
        for index in range(1, 5):
            for unit, size in enumerate(flying[index]):
                lines.append(f"xfly{index}_{unit} fly{index} 0 {measure.MIM} w={size['w']} l={size['l']} m={size['m']:g}")
            lines.append(f"vfly{index} fly{index} 0 dc 0 ac 1")
        body = (DECKS / "strays.sp").read_text().replace("@flying@", "\n".join(lines))
        for key in ("w", "l", "m"):
            body = body.replace(f"@int_{key}@", f"{integrator[0][key]:g}")
        self.run_deck("strays", body, probe=True, outputs=["strays.dat"])
        values = measure.read_named(self.folder / "strays.dat")
        coupling = measure.plate_couplings(self.core)
        nodes = ["vin"] + measure.PLATES + [f"fly{i}" for i in range(1, 5)] + ["int"]
        found = dict(zip(nodes, measure.need(values, [f"c_{node}" for node in nodes], "strays.dat")))
        if any(found[node] <= 0 for node in nodes):
            raise measure.MeasureError("a capacitance from strays.dat is not positive")
        parameters = {"c_fly": sum(found[f"fly{i}"] + coupling[i] for i in range(1, 5)) / 4, "c_in": found["vin"],
                      "c_int": found["int"]}
        for i in range(1, 5):
            parameters[f"c_top{i}"] = found[f"t{i}"]
            parameters[f"c_bottom{i}"] = found[f"b{i}"]
        return parameters

    # switch paths with a phase held
    def switches(self):
        cases = []
        links = {1: (0, 0, 0), 2: (0, 1, 0), 3: (1, 0, 1), 4: (1, 1, 1)}
        for stages in (1, 2, 3, 4):
            level = self.vdd / (stages + 1)
            for phase, clock in ((1, self.vdd), (2, 0.0)):
                cases.append(f"* phase {phase} at M = {stages}")
                cases.append(f"alter vclk dc={clock}")
                for link, value in enumerate(links[stages], 1):
                    cases.append(f"alter vser{link} dc={value * self.vdd}")
                for cap in range(1, 5):
                    cases.append(f"alter vfly{cap} dc={level}")
                cases.append("dc iforce 2u 10u 2u")
                cases.append(f"wrdata phase{phase}_m{stages}.dat v(vin)")
        body = (DECKS / "switches.sp").read_text().replace("@cases@", "\n".join(cases))
        outputs = [f"phase{phase}_m{stages}.dat" for stages in (1, 2, 3, 4) for phase in (1, 2)]
        self.run_deck("switches", body, probe=True, outputs=outputs)
        parameters = {}
        for stages in (1, 2, 3, 4):
            # four equal paths share the current in phase 1, the whole stack carries it in phase 2
            table = measure.read_table(self.folder / f"phase1_m{stages}.dat", 2)
            parameters[f"r_phase1_m{stages}"] = 4 * measure.slope(table[:, 0], table[:, 1])
            table = measure.read_table(self.folder / f"phase2_m{stages}.dat", 2)
            parameters[f"r_phase2_m{stages}"] = measure.slope(table[:, 0], table[:, 1])
        if any(value <= 0 for value in parameters.values()):
            raise measure.MeasureError("a switch path reads a resistance that is not positive")
        return parameters

    # sense array drop and copy ratio
    def trial(self):
        self.run_deck("trial", (DECKS / "trial.sp").read_text(), probe=True, outputs=["trial.dat"])
        parameters, (lowest, highest) = measure.trial_parameters(
            measure.read_table(self.folder / "trial.dat", 5), measure.thermal_voltage(self.temperature))
        progress(f"copy ratio from {lowest:.5f} to {highest:.5f} over the forced currents")
        return parameters

    # drivers' charge per cycle
    def drivers(self):
        self.run_deck("drivers", (DECKS / "drivers.sp").read_text(), outputs=["drivers.dat"])
        values = measure.read_named(self.folder / "drivers.dat")
        names = [f"q_drive_m{stages}" for stages in (1, 2, 3, 4)]
        parameters = dict(zip(names, measure.need(values, names, "drivers.dat")))
        if any(value <= 0 for value in parameters.values()):
            raise measure.MeasureError("a driver charge is not positive")
        return parameters

    # controller currents and the comparator's delay, with the logic's share from the power report
    def controller(self, logic):
        self.run_deck("controller", (DECKS / "controller.sp").read_text(), outputs=["controller.dat"])
        values = measure.read_named(self.folder / "controller.dat")
        parameters = measure.controller_parameters(values)
        for block in measure.CONTROLLER_BLOCKS:
            progress(f"{block[2:]} draws {values[block] * 1e9:.1f} nA")
        progress(f"logic draws {logic * 1e9:.1f} nA by the post-route power report")
        parameters["i_controller"] += logic
        return parameters

    # pad current of pump_core and the sensor in test mode at each forced M
    def copy(self):
        self.run_deck("copy", (DECKS / "copy.sp").read_text(), outputs=["copy.dat"])
        values = measure.read_named(self.folder / "copy.dat")
        names = {(voc, stages): f"ipad_voc{voc:.1f}_m{stages}" for voc in COPY_VOC for stages in (1, 2, 3, 4)}
        found = measure.need(values, list(names.values()), "copy.dat")
        return dict(zip(names, found))

    # pump_core itself at each forced M
    def transistors(self):
        body = f".param voc_pump = {self.voc}\n" + (DECKS / "pump_power.sp").read_text()
        self.run_deck("pump_power", body, outputs=["pump_power.dat"])
        values = measure.read_named(self.folder / "pump_power.dat")
        currents = measure.need(values, [f"iout_m{stages}" for stages in (1, 2, 3, 4)], "pump_power.dat")
        return {stages: self.vdd * current for stages, current in zip((1, 2, 3, 4), currents)}

    # the model in Icarus
    def model(self, parameters, voc):
        return run_model(self.folder, parameters, voc)


MODEL_FIGURES = [f"forced_{kind}_m{stages}" for kind in ("iout", "ipad") for stages in (1, 2, 3, 4)] + [
    f"trial_cycles_m{stages}" for stages in (1, 2, 3, 4)] + [
    "search_m", "search_stop", "search_cycles", "frame_iout", "frame_control", "hold_iout", "vbuf", "sleeps",
    "wake_cause", "sleeps_again", "period_cycles"]


def run_model(folder, parameters, voc):
    """Compile the model into the folder once, run it at one Voc and return its figures"""
    image = folder / "model.vvp"
    if not image.exists():
        progress("compiling the model")
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in MODEL_SOURCES],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise measure.MeasureError("the model does not compile: " + result.stderr.strip())
    progress(f"model at Voc {voc:g} V")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", f"+voc={voc}"],
                            capture_output=True, text=True, timeout=600)
    (folder / f"model_voc_{voc:g}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "$finish" not in result.stdout:
        raise measure.MeasureError(f"the model run at Voc {voc:g} V failed: " + result.stdout[-400:])
    figures = measure.model_figures(result.stdout)
    measure.need(figures, MODEL_FIGURES, "the model run")
    return figures


def sweep_rows(runs):
    """Sweep rows from the model runs by Voc, each reported as it is made"""
    rows = [measure.sweep_row(voc, runs[voc], R_TEG) for voc in SWEEP]
    for row in rows:
        if row["sleeps"]:
            progress(f"Voc {row['voc_v']} V sleeps, wakes by {row['wake']}"
                     f"{' and sleeps again' if row['sleeps_again'] else ''}, net {row['p_net_uw']} uW")
        else:
            progress(f"Voc {row['voc_v']} V settles at M = {row['settled_m']} (best {row['best_m']}, stop {row['stop']}), "
                     f"{row['hold_pct_of_best']} % of the best fixed M")
    return rows


def write_parameters(path, parameters, corner):
    lines = [f"# generated by benches/model_bench.py (make model, or signoff sim of the model bench) at {corner}",
             "# model parameters from block simulations, SI units"]
    lines += [f"{name} {value:.6e}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(path, rows, source, vbuf):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by benches/model_bench.py {source}; powers into VBUF at {vbuf:g} V\n")
        writer = csv.DictWriter(stream, fieldnames=measure.SWEEP_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def sweep_only(parameters, table):
    """The model's sweep alone, from a parameter file that a model bench has written"""
    folder = table.parent
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.vvp").unlink(missing_ok=True)
    values = measure.read_named(parameters.resolve(), comments=True)
    progress(f"sweep from {parameters} at VBUF {values['vbuf']:g} V")
    rows = sweep_rows({voc: run_model(folder, parameters.resolve(), voc) for voc in SWEEP})
    write_sweep(table, rows, f"--sweep-only from {parameters.name}", values["vbuf"])
    progress(f"sweep written to {table}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="append",
                        help="power report of the routed logic; the largest current of all is taken")
    parser.add_argument("--vlog", type=float, default=1.4, help="logic supply in V")
    parser.add_argument("--sweep-only", type=pathlib.Path, metavar="PARAMETERS",
                        help="run only the model's sweep on this parameter file, outside signoff")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/model_sweep/model_sweep.csv"),
                        help="sweep table written by --sweep-only")
    arguments = parser.parse_args()
    if arguments.sweep_only:
        return sweep_only(arguments.sweep_only, arguments.out)
    if not arguments.report:
        parser.error("give at least one --report")
    bench = Bench()
    progress(f"corner {bench.corner}, VBUF {bench.vdd:g} V, Voc {bench.voc:g} V")
    logic = max(logic_current(path, arguments.vlog) for path in arguments.report)
    sleep_deck(DECKS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return run_bench(bench, logic, pool)


# Decks that don't feed one another run side by side, one ngspice thread each, each writing its own
# files: the wake block's two decks, pump_core at each forced M and the copy deck beside the other
# parameter decks, and the model's runs over the sweep once it is compiled.
WORKERS = 4


def run_bench(bench, logic, pool):
    sleep_job = pool.submit(bench.sleep)
    transistor_job = pool.submit(bench.transistors)
    copy_job = pool.submit(bench.copy)

    # parameters from the blocks
    parameters = {"vbuf": bench.vdd, "r_teg": R_TEG, "vref": VREF}
    parameters.update(bench.strays())
    parameters.update(bench.switches())
    parameters.update(bench.trial())
    parameters.update(bench.drivers())
    parameters.update(bench.controller(logic))
    parameters.update(sleep_job.result())
    path = bench.folder / "model_params.txt"
    write_parameters(path, parameters, bench.corner)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    # model and transistors at the bench's Voc; the first model run compiles the model
    figures = bench.model(path, bench.voc)
    sweep_jobs = {voc: pool.submit(bench.model, path, voc) for voc in SWEEP if voc != bench.voc}
    model_power = {stages: bench.vdd * figures[f"forced_iout_m{stages}"] for stages in (1, 2, 3, 4)}
    transistor_power = transistor_job.result()
    for stages in (1, 2, 3, 4):
        print(f"p_model_uw_m{stages} = {1e6 * model_power[stages]:.4f}")
        print(f"p_transistor_uw_m{stages} = {1e6 * transistor_power[stages]:.4f}")
    error, where = measure.power_error(model_power, transistor_power)
    progress(f"worst power error at M = {where}")
    print(f"power_error_pct = {error:.3f}")

    # search and net power on the model
    output_power = bench.vdd * figures["frame_iout"]
    controller_power = bench.vdd * figures["frame_control"]
    print(f"search_m = {figures['search_m']:.0f}")
    print(f"search_stop = {figures['search_stop']:.0f}")
    print(f"net_power_pct = {measure.net_power_pct(output_power, controller_power, bench.voc, R_TEG):.3f}")

    # the model's pad current against the transistors' in test mode
    runs = {voc: figures if voc == bench.voc else sweep_jobs[voc].result() for voc in SWEEP}
    transistor_copy = copy_job.result()
    model_copy = {(voc, stages): runs[voc][f"forced_ipad_m{stages}"] for voc, stages in transistor_copy}
    for voc, stages in sorted(transistor_copy):
        print(f"ipad_model_na_voc{voc:.1f}_m{stages} = {1e9 * model_copy[voc, stages]:.4f}")
        print(f"ipad_transistor_na_voc{voc:.1f}_m{stages} = {1e9 * transistor_copy[voc, stages]:.4f}")
    error, (voc, stages) = measure.copy_agreement(model_copy, transistor_copy)
    progress(f"worst copy error at Voc {voc:g} V, M = {stages}")
    print(f"copy_agreement_pct = {error:.3f}")

    # trial timing at the bottom of the window, to set beside the tracking bench's
    for stages in (1, 2, 3, 4):
        print(f"trial_cycles_voc1.0_m{stages} = {runs[1.0][f'trial_cycles_m{stages}']:.3f}")

    # tracking over the sense window, worst point of the sweep; below it the model may sleep
    rows = sweep_rows(runs)
    write_sweep(bench.folder / "model_sweep.csv", rows, f"at {bench.corner}", bench.vdd)
    window = [row for row in rows if float(row["voc_v"]) >= WINDOW_LOW - 1e-9]
    if any(row["hold_pct_of_best"] == "" for row in window):
        raise measure.MeasureError("no fixed M delivers power at a point of the sense window")
    worst = min(window, key=lambda row: float(row["hold_pct_of_best"]))
    progress(f"worst tracking at Voc {worst['voc_v']} V")
    print(f"window_tracking_pct = {float(worst['hold_pct_of_best']):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
