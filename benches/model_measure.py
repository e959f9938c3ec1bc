"""Measurements of the model bench"""
import math
import re

import numpy

PLATES = ["t1", "t2", "t3", "t4", "b1", "b2", "b3", "b4"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


class MeasureError(Exception):
    pass


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    start = None
    for number, line in enumerate(joined):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            start = number
        elif start is not None and fields and fields[0].lower() == ".ends":
            return joined[start:number + 1]
    raise MeasureError(f"no subcircuit {name} in the netlist")


def device_size(fields):
    """w, l and m of a device line"""
    size = {"m": 1.0}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            if key.lower() in ("w", "l", "m"):
                size[key.lower()] = float(value)
    if "w" not in size or "l" not in size:
        raise MeasureError(f"device without w or l: {' '.join(fields)}")
    return size


def flying_capacitors(lines):
    """MIM devices between t_i and b_i, by i"""
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3] == MIM:
            top, bottom = fields[1], fields[2]
            match = re.fullmatch(r"t([1-4])", top)
            if match and bottom == f"b{match[1]}":
                found.setdefault(int(match[1]), []).append(device_size(fields))
    if sorted(found) != [1, 2, 3, 4]:
        raise MeasureError(f"flying capacitors found for {sorted(found)}, not 1 to 4")
    return found


def mim_devices(lines, first, second):
    """MIM devices from net first to net second"""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3] == MIM and fields[1:3] == [first, second]:
            found.append(device_size(fields))
    if not found:
        raise MeasureError(f"no MIM from {first} to {second}")
    return found


def plate_couplings(lines):
    """Plain capacitance between each top plate and its own bottom plate, F"""
    coupling = {i: 0.0 for i in range(1, 5)}
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            nets = {fields[1], fields[2]}
            for i in range(1, 5):
                if nets == {f"t{i}", f"b{i}"}:
                    coupling[i] += float(fields[3])
    return coupling


def probe_netlist(lines):
    """pump_core with its flying capacitors removed and its plates brought out as ports"""
    header = lines[0].split()
    ports = header[2:]
    if any(plate in ports for plate in PLATES):
        raise MeasureError("pump_core already has a plate as a port")
    body = []
    removed = 0
    for line in lines[1:-1]:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3] == MIM and fields[1:3] in (
                [f"t{i}", f"b{i}"] for i in range(1, 5)):
            removed += 1
            continue
        body.append(line)
    if removed < 4:
        raise MeasureError(f"removed {removed} flying capacitors, expected at least 4")
    return "\n".join([".subckt pump_core_probe " + " ".join(ports + PLATES)] + body + [".ends pump_core_probe", ""])


def read_named(path, comments=False):
    """Lines of 'name value' written by a deck, or with comments from '#' on, a parameter file"""
    values = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for number, line in enumerate(text.splitlines(), 1):
        fields = (line.split("#", 1)[0] if comments else line).split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value': {line}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds no number: {line}")
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number} is not finite: {line}")
        values[fields[0]] = value
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} lacks {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, columns):
    """Numeric table from wrdata or echo, at least two rows"""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if table.shape[1] != columns or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} needs at least two rows of {columns} numbers")
    return table


def slope(currents, voltages):
    """Least-squares resistance of voltage against current, Ohm"""
    currents = numpy.asarray(currents, dtype=float)
    voltages = numpy.asarray(voltages, dtype=float)
    if len(currents) < 2 or numpy.ptp(currents) <= 0:
        raise MeasureError("a resistance needs two distinct currents")
    return float(numpy.polyfit(currents, voltages, 1)[0])


def log_fit(currents, drops, reference=1e-6):
    """Drop against ln(I/reference): value at the reference and volts per e-fold"""
    currents = numpy.asarray(currents, dtype=float)
    if len(currents) < 2 or numpy.any(currents <= 0) or numpy.ptp(currents) <= 0:
        raise MeasureError("a log fit needs two distinct positive currents")
    gradient, offset = numpy.polyfit(numpy.log(currents / reference), numpy.asarray(drops, dtype=float), 1)
    return float(offset), float(gradient)


def thermal_voltage(celsius):
    """kT/q, V"""
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def trial_parameters(table, v_thermal):
    """Drop law, copy ratio and sensor current from rows of forced current, VIN with and without
    SNS, pad current and the sensor's supply current

    The array's units run in weak inversion with their drop as VSD, so each current is first divided
    by the triode factor 1 - exp(-drop/Vt); what is left follows the log law that the fit takes."""
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5 or table.shape[0] < 2:
        raise MeasureError("the trial table needs at least two rows of five numbers")
    if not 0.015 < v_thermal < 0.035:
        raise MeasureError(f"a thermal voltage of {v_thermal} V is outside any corner")
    currents, sensing, plain, pad, sensor = table.T
    drops = sensing - plain
    if numpy.any(drops <= 0):
        raise MeasureError("the sense array drops no voltage at a forced current")
    saturated = currents / (1 - numpy.exp(-drops / v_thermal))
    drop_1ua, drop_slope = log_fit(saturated, drops)
    ratios = pad / currents
    if drop_1ua <= 0 or drop_slope <= 0 or min(ratios) <= 0:
        raise MeasureError("the trial run gives no positive drop or copy")
    return {"drop_1ua": drop_1ua, "drop_slope": drop_slope, "v_thermal": v_thermal,
            "copy_ratio": float(ratios.mean()), "i_sensor_on": float(-sensor.mean())}, (
        float(min(ratios)), float(max(ratios)))


CONTROLLER_BLOCKS = ["i_bias", "i_ldo", "i_comparator", "i_startup", "i_shift"]


def controller_parameters(values):
    """Controller current, idle sensor current and comparator delay from the controller run"""
    need(values, CONTROLLER_BLOCKS + ["i_sensor", "t_comparator", "vlog"], "the controller run")
    if not 1.3 < values["vlog"] < 1.5:
        raise MeasureError(f"VLOG is {values['vlog']:.3f} V, so the logic load is not as in operation")

    # the delay holds the comparator's offset on the ramp, so it may read a little below zero
    if not -2e-6 < values["t_comparator"] < 8e-6:
        raise MeasureError(f"the comparator's delay reads {values['t_comparator']:.3g} s")
    if min(values[name] for name in CONTROLLER_BLOCKS + ["i_sensor"]) < 0:
        raise MeasureError("a block draws a negative current")
    return {"i_controller": sum(values[name] for name in CONTROLLER_BLOCKS), "i_sensor_idle": values["i_sensor"],
            "t_comparator": values["t_comparator"]}


def power_error(model, transistor):
    """Worst |P_model - P_transistor| / P_transistor over M, %, and the M where it falls"""
    if sorted(model) != [1, 2, 3, 4] or sorted(transistor) != [1, 2, 3, 4]:
        raise MeasureError("power error needs M = 1 to 4 from both the model and the transistors")
    worst, where = -1.0, None
    for stages in (1, 2, 3, 4):
        if transistor[stages] <= 0:
            raise MeasureError(f"the transistors deliver no power at M = {stages}")
        error = 100 * abs(model[stages] - transistor[stages]) / transistor[stages]
        if error > worst:
            worst, where = error, stages
    return worst, where


def available_power(voc, resistance):
    """Voc^2/4R, W"""
    if resistance <= 0:
        raise MeasureError("the source resistance must be positive")
    return voc * voc / (4 * resistance)


def net_power_pct(output_power, controller_power, voc, resistance):
    """Output power less controller power, as a share of Voc^2/4R, %"""
    return 100 * (output_power - controller_power) / available_power(voc, resistance)


def model_figures(text):
    """'name = value' lines that the model run prints"""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"garbled model line: {line}")
    return values


def copy_agreement(model, transistor):
    """Worst |I_model - I_transistor| / I_transistor of the pad current, %, and the (Voc, M) where it falls"""
    if not transistor or sorted(model) != sorted(transistor):
        raise MeasureError("copy agreement needs the same Voc and M from the model and the transistors")
    worst, where = -1.0, None
    for key in sorted(transistor):
        if transistor[key] <= 0:
            raise MeasureError(f"the transistors copy no current at Voc {key[0]:g} V, M = {key[1]}")
        error = 100 * abs(model[key] - transistor[key]) / transistor[key]
        if error > worst:
            worst, where = error, key
    return worst, where


SLEEP_FIGURES = {"v_wake": (0.5, 2.0), "i_sleep": (1e-10, 1e-6)}


def sleep_parameters(text):
    """V_wake and the sleep current from the log of the sleep deck, each printed once as 'name = value'

    The bounds only catch a figure in the wrong unit or a dead run; the wake_voc and sleep_current
    rows judge the figures themselves."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(v_wake|i_sleep)\s*=\s*(\S+)", line)
        if not match:
            continue
        name = match[1]
        if name in found:
            raise MeasureError(f"the sleep deck prints {name} more than once")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise MeasureError(f"garbled sleep deck line: {line.strip()}")
    for name, (low, high) in SLEEP_FIGURES.items():
        if name not in found:
            raise MeasureError(f"the sleep deck prints no {name}")
        if not (math.isfinite(found[name]) and low <= found[name] <= high):
            raise MeasureError(f"the sleep deck's {name} of {found[name]:g} lies outside {low:g} to {high:g}")
    return found


WAKE_CAUSES = {0: "-", 1: "vin", 2: "periodic"}

SWEEP_COLUMNS = ["voc_v", "p_m1_uw", "p_m2_uw", "p_m3_uw", "p_m4_uw", "best_m", "settled_m", "stop", "search_cycles",
                 "trial_cycles_m1", "trial_cycles_m2", "trial_cycles_m3", "trial_cycles_m4", "p_hold_uw",
                 "p_frame_uw", "p_controller_uw", "hold_pct_of_best", "frame_pct_of_best", "hold_pct_of_available",
                 "net_pct_of_available", "sleeps", "wake", "sleeps_again", "period_cycles", "p_net_uw"]


def sweep_row(voc, figures, resistance):
    """One row of the Voc sweep from a model run's figures

    Where the model sleeps, the frame figures cover one whole sleep period and the hold figures the
    cycles asleep. No fixed M need deliver power there, and the shares of the best fixed M are left
    empty when none does."""
    need(figures, [f"forced_iout_m{stages}" for stages in (1, 2, 3, 4)]
         + [f"trial_cycles_m{stages}" for stages in (1, 2, 3, 4)]
         + ["search_m", "search_stop", "search_cycles", "frame_iout", "frame_control", "hold_iout", "vbuf", "sleeps",
            "wake_cause", "sleeps_again", "period_cycles"],
         "the model run")
    asleep = int(figures["sleeps"])
    if asleep not in (0, 1) or int(figures["wake_cause"]) not in WAKE_CAUSES:
        raise MeasureError(f"the model run at Voc {voc:g} V reports sleeps {figures['sleeps']:g}, "
                           f"wake cause {figures['wake_cause']:g}")
    if asleep != (int(figures["wake_cause"]) != 0):
        raise MeasureError(f"the model run at Voc {voc:g} V reports a wake without sleep or sleep without a wake")
    vbuf = figures["vbuf"]
    fixed = {stages: vbuf * figures[f"forced_iout_m{stages}"] for stages in (1, 2, 3, 4)}
    best = max(fixed, key=lambda stages: fixed[stages])
    if fixed[best] <= 0 and not asleep:
        raise MeasureError(f"no fixed M delivers power at Voc {voc:g} V, and the model stays awake")
    hold = vbuf * figures["hold_iout"]
    frame = vbuf * figures["frame_iout"]
    controller = vbuf * figures["frame_control"]
    available = available_power(voc, resistance)
    return {
        "voc_v": f"{voc:.2f}",
        **{f"p_m{stages}_uw": f"{1e6 * fixed[stages]:.4f}" for stages in (1, 2, 3, 4)},
        "best_m": best,
        "settled_m": int(figures["search_m"]),
        "stop": int(figures["search_stop"]),
        "search_cycles": int(figures["search_cycles"]),
        **{f"trial_cycles_m{stages}": f"{figures[f'trial_cycles_m{stages}']:.2f}" for stages in (1, 2, 3, 4)},
        "p_hold_uw": f"{1e6 * hold:.4f}",
        "p_frame_uw": f"{1e6 * frame:.4f}",
        "p_controller_uw": f"{1e6 * controller:.4f}",
        "hold_pct_of_best": f"{100 * hold / fixed[best]:.2f}" if fixed[best] > 0 else "",
        "frame_pct_of_best": f"{100 * frame / fixed[best]:.2f}" if fixed[best] > 0 else "",
        "hold_pct_of_available": f"{100 * hold / available:.2f}",
        "net_pct_of_available": f"{net_power_pct(frame, controller, voc, resistance):.2f}",
        "sleeps": asleep,
        "wake": WAKE_CAUSES[int(figures["wake_cause"])],
        "sleeps_again": int(figures["sleeps_again"]),
        "period_cycles": int(figures["period_cycles"]),
        "p_net_uw": f"{1e6 * (frame - controller):.4f}",
    }
