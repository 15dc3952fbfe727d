# ------------------------------------------------------------------
# model_bench.py   model parameters from block runs, model against transistors
# ------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import shutil
import string
import subprocess
import sys

import numpy as np

from todramp.waveform import (MeasurementError, average, crossings, cycle_duty, finite,
                              load_table)

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = [MODEL / "todramp_pwm_model.sv", ROOT / "rtl" / "pwm_ctrl.sv", MODEL / "model_top.sv"]

CORE_STOP = 2.8e-6
CORE_CYCLES = 2
PATH_CYCLES = 2
PATH_HOLD = 150e-9
EN_TIME = 52.5e-9
SETTLE = 50e-9
PLATEAU_PERIODS = 2.5
STEP_EDGE = 10e-9
LEVEL_FRACTIONS = (0.15, 0.325, 0.5, 0.675, 0.85)
CORE_COLUMNS = ["v(ramp)", "v(vth)", "v(hyst)", "v(vref)", "v(vdd)", "i(v_pin)"]
PATH_COLUMNS = ["v(ramp)", "v(vc)", "v(cmp)", "v(pwm)", "v(vdd)"]
LEVEL_COLUMNS = ["v(pwm)", "v(xdut.hyst)", "v(vc)", "v(vdd)"]
PARAMETERS = ("RISE_PER_AMP", "SINK_RATIO", "VH_PER_VREF", "VL_PER_VREF", "T1", "T2",
              "CMP_RISE", "CMP_FALL", "OUT_RISE", "OUT_FALL",
              "UVLO_RISE", "UVLO_FALL", "VREF_OK", "IREF_OK", "SOK_DELAY", "T_ON_MIN", "T_OFF_MIN")
CORE_FIGURES = ("rise_slope", "sink_ratio", "t1", "t2", "iref", "vref", "vdd")
PINS = ("vdd", "vref", "iref")
SUPERVISION_FIGURES = ("uvlo_rise_v", "uvlo_fall_v", "vref_ok_v", "iref_ok_ua")
PULSE_FIGURES = ("min_on_ns", "min_off_ns")
EVENT_KINDS = ("pwm", "hyst", "sok")

BENCHES = ROOT / "benches"
BLOCK_POSTS = {"supply_ok": "supervision", "pulse_limit": "pulses"}


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Oscillator core
# ------------------------------------------------------------------

def line_fit(time, value, start, stop):
    """Slope and offset of a straight line through the middle half of [start, stop]."""
    quarter = 0.25 * (stop - start)
    inside = (time >= start + quarter) & (time <= stop - quarter)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few points for a ramp line")
    gain, offset = np.polyfit(time[inside], value[inside], 1)
    return float(gain), float(offset)


def meet(first, second):
    """Time at which two lines (slope, offset) cross."""
    if first[0] == second[0]:
        raise MeasurementError("parallel ramp lines")
    return (second[1] - first[1]) / (first[0] - second[0])


def core_parameters(table, count=CORE_CYCLES):
    """Slopes, taps, t1 and t2 of the last count ramp cycles, with the pin values."""
    time = table["scale"]
    ramp, vth, hyst = table["v(ramp)"], table["v(vth)"], table["v(hyst)"]
    level = 0.5 * float(np.mean(table["v(vdd)"]))
    rises = crossings(time, hyst, level, "rise")
    falls = crossings(time, hyst, level, "fall")

    # one cycle: rise line, fall line from the peak, next rise line from the valley
    cycles = []
    for fall in falls:
        peak = rises[rises > fall][:1]
        if not len(peak):
            break
        valley = falls[falls > peak[0]][:1]
        if not len(valley):
            break
        after = rises[rises > valley[0]][:1]
        if not len(after):
            break
        cycles.append((fall, peak[0], valley[0], after[0]))
    if len(cycles) < count:
        raise MeasurementError(f"{len(cycles)} full ramp cycles, {count} needed")
    cycles = cycles[-count:]

    rise_slopes, fall_slopes, highs, lows, t1, t2 = [], [], [], [], [], []
    for start, peak, valley, after in cycles:
        rise = line_fit(time, ramp, start, peak)
        fall = line_fit(time, ramp, peak, valley)
        again = line_fit(time, ramp, valley, after)
        if rise[0] <= 0 or again[0] <= 0 or fall[0] >= 0:
            raise MeasurementError("ramp edges have the wrong sign")
        high = average(time, vth, start + 0.25 * (peak - start), peak - 0.25 * (peak - start))
        low = average(time, vth, peak + 0.25 * (valley - peak), valley - 0.25 * (valley - peak))
        t1.append(meet(rise, fall) - (high - rise[1]) / rise[0])
        t2.append(meet(fall, again) - (low - fall[1]) / fall[0])
        rise_slopes.append(rise[0])
        fall_slopes.append(fall[0])
        highs.append(high)
        lows.append(low)

    begin, end = cycles[0][0], cycles[-1][3]
    current = average(time, table["i(v_pin)"], begin, end)
    reference = average(time, table["v(vref)"], begin, end)
    supply = average(time, table["v(vdd)"], begin, end)
    if current <= 0 or reference <= 0 or supply <= 0:
        raise MeasurementError("IREF pin current, VREF pin voltage or VDD is not positive")
    high, low = float(np.mean(highs)), float(np.mean(lows))
    if high <= low:
        raise MeasurementError("upper tap is not above the lower tap")
    rise_slope = float(np.mean(rise_slopes))
    ratio = 1.0 - float(np.mean(fall_slopes)) / rise_slope
    return {"rise_slope": rise_slope, "sink_ratio": ratio, "vh": high, "vl": low,
            "t1": float(np.mean(t1)), "t2": float(np.mean(t2)),
            "iref": current, "vref": reference, "vdd": supply}


def ramp_extremes(core):
    """Peak and valley of the ramp as the model draws it."""
    peak = core["vh"] + core["rise_slope"] * core["t1"]
    valley = core["vl"] - (core["sink_ratio"] - 1) * core["rise_slope"] * core["t2"]
    return peak, valley


def predicted_period(core):
    peak, valley = ramp_extremes(core)
    rise = (peak - valley) / core["rise_slope"]
    return rise * core["sink_ratio"] / (core["sink_ratio"] - 1)


def check_levels(core, fractions=LEVEL_FRACTIONS):
    """VC levels at the given fractions of the valley-to-peak span."""
    peak, valley = ramp_extremes(core)
    if peak <= valley:
        raise MeasurementError("predicted peak is not above the valley")
    return [valley + fraction * (peak - valley) for fraction in fractions]


# ------------------------------------------------------------------
# PWM path
# ------------------------------------------------------------------

def triangle(core, cycles=PATH_CYCLES, hold=PATH_HOLD):
    """PWL points of a ramp between valley and peak at the measured slopes."""
    peak, valley = ramp_extremes(core)
    rise = (peak - valley) / core["rise_slope"]
    fall = rise / (core["sink_ratio"] - 1)
    points = [(0.0, valley), (hold, valley)]
    now = hold
    for _ in range(cycles):
        now += rise
        points.append((now, peak))
        now += fall
        points.append((now, valley))
    points.append((now + hold, valley))
    return points


def path_delays(table):
    """Comparator and output delays of the last ramp cycle."""
    time = table["scale"]
    level = 0.5 * float(np.mean(table["v(vdd)"]))
    difference = table["v(ramp)"] - table["v(vc)"]
    ups = crossings(time, difference, 0.0, "rise")
    downs = crossings(time, difference, 0.0, "fall")
    if not len(ups) or not len(downs):
        raise MeasurementError("the ramp never crosses VC both ways")
    cmp, pwm = table["v(cmp)"], table["v(pwm)"]

    def follow(start, value, edge, what):
        later = crossings(time, value, level, edge)
        later = later[later > start]
        if not len(later):
            raise MeasurementError(f"no {what} edge ({edge}) after {start * 1e9:.1f} ns")
        return float(later[0])

    cmp_high = follow(ups[-1], cmp, "rise", "CMP")
    cmp_low = follow(downs[-1], cmp, "fall", "CMP")
    pwm_low = follow(cmp_high, pwm, "fall", "PWM")
    pwm_high = follow(cmp_low, pwm, "rise", "PWM")
    return {"cmp_rise": cmp_high - ups[-1], "cmp_fall": cmp_low - downs[-1],
            "out_fall": pwm_low - cmp_high, "out_rise": pwm_high - cmp_low}


# ------------------------------------------------------------------
# Supervision and pulse limit
# ------------------------------------------------------------------

def read_figures(lines, names):
    """Figures printed as 'name = number', each of names exactly once and finite."""
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasurementError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasurementError(f"figure {name}: {value.strip()!r} is not a number") from error
        if not math.isfinite(found[name]):
            raise MeasurementError(f"figure {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")
    return found


def supervision_parameters(lines, vdd):
    """UVLO thresholds and reference checks of supply_ok, in V and A."""
    figures = read_figures(lines, SUPERVISION_FIGURES)
    rise, fall = figures["uvlo_rise_v"], figures["uvlo_fall_v"]
    if not 0 < fall < rise:
        raise MeasurementError(f"UVLO thresholds {rise} V rising and {fall} V falling "
                               "are not positive with the rising one above")
    if rise >= vdd:
        raise MeasurementError(f"UVLO rising threshold {rise} V is not below VDD {vdd} V")
    if figures["vref_ok_v"] <= 0 or figures["iref_ok_ua"] <= 0:
        raise MeasurementError("VREF or IREF threshold is not positive")
    # SOK_DELAY stays zero, because the thresholds come from ramps slow
    # enough that they already hold the comparator's delay
    return {"UVLO_RISE": rise, "UVLO_FALL": fall, "VREF_OK": figures["vref_ok_v"],
            "IREF_OK": figures["iref_ok_ua"] * 1e-6, "SOK_DELAY": 0.0}


def pulse_parameters(lines):
    """Minimum on and off times of pulse_limit, in s."""
    figures = read_figures(lines, PULSE_FIGURES)
    if figures["min_on_ns"] <= 0 or figures["min_off_ns"] <= 0:
        raise MeasurementError("minimum on or off time is not positive")
    return {"T_ON_MIN": figures["min_on_ns"] * 1e-9, "T_OFF_MIN": figures["min_off_ns"] * 1e-9}


# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

def schedule(core, levels):
    """Plateaus (start, stop, vc) long enough for a full cycle after settling."""
    period = predicted_period(core)
    peak, _ = ramp_extremes(core)
    span = SETTLE + PLATEAU_PERIODS * period
    plateaus = []
    start = 0.0
    stop = EN_TIME + peak / core["rise_slope"] + span
    for level in levels:
        plateaus.append((start, stop, level))
        start = stop + STEP_EDGE
        stop = start + span
    return plateaus


def vc_pwl(plateaus):
    points = []
    for start, stop, level in plateaus:
        points += [(start, level), (stop, level)]
    return points


def level_duties(time, pwm, hyst, level, plateaus):
    """Duty (%) and period of the last full ramp cycle on each plateau."""
    starts = crossings(time, hyst, level, "rise")
    return plateau_duties(starts, time, pwm, level, plateaus)


def plateau_duties(starts, time, pwm, level, plateaus):
    results = []
    for begin, end, _ in plateaus:
        inside = starts[(starts >= begin + SETTLE) & (starts <= end)]
        if len(inside) < 2:
            raise MeasurementError(f"no full ramp cycle on the plateau at {begin * 1e6:.3f} us")
        results.append((cycle_duty(time, pwm, level, inside[-2], inside[-1]),
                        float(inside[-1] - inside[-2])))
    return results


def worst_difference(first, second):
    """Largest |a - b| over two equal-length lists."""
    if len(first) != len(second) or not len(first):
        raise MeasurementError("duty lists differ in length or are empty")
    return float(max(abs(a - b) for a, b in zip(first, second)))


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

def model_events(lines):
    """Step waveforms of PWM, HYST and SOK from the model's edge log (times in s)."""
    events = {kind: [] for kind in EVENT_KINDS}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in events:
            raise MeasurementError(f"model log line {number}: {line.strip()!r}")
        try:
            moment = float(fields[1]) * 1e-9
        except ValueError as error:
            raise MeasurementError(f"model log line {number}: {error}") from error
        if fields[2] not in ("0", "1"):
            if moment > 0:
                raise MeasurementError(f"model log line {number}: {fields[0]} is {fields[2]}")
            continue
        events[fields[0]].append((moment, float(fields[2])))
    for name, steps in events.items():
        if not steps:
            raise MeasurementError(f"model log has no {name} edge")
    return events


def step_table(steps, stop):
    """Time and value arrays of a step waveform, each edge as two points."""
    time, value = [0.0], [steps[0][1] if steps[0][0] <= 0 else 0.0]
    for moment, level in steps:
        time += [moment, moment]
        value += [value[-1], level]
    time.append(max(stop, time[-1]))
    value.append(value[-1])
    return np.array(time), np.array(value)


def model_duties(lines, plateaus):
    events = model_events(lines)
    stop = plateaus[-1][1]
    time, pwm = step_table(events["pwm"], stop)
    starts = crossings(*step_table(events["hyst"], stop), 0.5, "rise")
    return plateau_duties(starts, time, pwm, 0.5, plateaus)


def model_defines(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"no model parameter {', '.join(missing)}")
    return [f"-Pmodel_top.{name}={parameters[name]:.9g}" for name in PARAMETERS]


def run_model(folder, parameters, pins, plateaus, name="model", changes=()):
    """Compile and run the model over the plateaus and changes (kind, s, value), return its edge log."""
    folder = pathlib.Path(folder).resolve()
    missing = [pin for pin in PINS if pin not in pins]
    if missing:
        raise MeasurementError(f"no pin value {', '.join(missing)}")
    entries = [(pin, 0.0, pins[pin]) for pin in PINS]
    entries.append(("en", EN_TIME * 1e9, 1.0))
    entries += [("vc", start * 1e9, level) for start, _, level in plateaus]
    entries += [(kind, moment * 1e9, value) for kind, moment, value in changes]
    entries.append(("stop", plateaus[-1][1] * 1e9, 0.0))
    entries.sort(key=lambda entry: entry[1])
    schedule_path = folder / f"{name}_schedule.txt"
    schedule_path.write_text("".join(f"{kind} {moment:.6f} {value:.9g}\n"
                                     for kind, moment, value in entries))

    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_command = (["iverilog", "-g2012", "-o", str(binary)] +
                       model_defines(parameters) + [str(path) for path in SOURCES])
    run_command = ["vvp", "-n", str(binary), f"+schedule={schedule_path}"]
    with open(log, "w") as handle:
        for command in (compile_command, run_command):
            handle.write(" ".join(command) + "\n")
            handle.flush()
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            handle.write(result.stdout + result.stderr)
            if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
                raise SimulationError(f"{command[0]} failed, see {log}")
    return result.stdout.splitlines()


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def pwl_text(points):
    return "\n+ ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)


def render(deck, folder, **values):
    text = string.Template((MODEL / deck).read_text()).substitute(ROOT=ROOT, **values)
    target = pathlib.Path(folder) / deck
    target.write_text(text)
    return target


def simulate(folder, deck, record):
    """Run one deck in batch, fail on any error or missing record."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    (folder / record).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), pathlib.Path(deck).name],
                            cwd=folder, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    for sign in ("timestep too small", "simulation(s) aborted", "Error:", "fatal"):
        if sign.lower() in text.lower():
            raise SimulationError(f"{deck}: '{sign}' in {log}")
    if result.returncode != 0 or not (folder / record).exists():
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    return folder / record


def block_run(folder, name, header, netlist):
    """One of the cell benches, run through the header and netlist, and its post figures."""
    text = (BENCHES / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    record = simulate(folder, deck, f"{name}.txt")
    result = subprocess.run([sys.executable, "-m", f"todramp.{BLOCK_POSTS[name]}", name, str(record)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{name} block run: {result.stderr.strip()}")
    return result.stdout.splitlines()


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def block_parameters(folder, header, netlist):
    """Core, path, supply_ok and pulse_limit runs, and the model parameters and pins from them."""
    folder = pathlib.Path(folder)
    shutil.copy(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    common = {"HEADER": header, "NETLIST": netlist}

    # oscillator core
    deck = render("core.sp", folder, STOP=f"{CORE_STOP:.3e}", CYCLES=CORE_CYCLES, **common)
    table = load_table(simulate(folder, deck, "core.txt"), CORE_COLUMNS)
    core = core_parameters(table)
    levels = check_levels(core)

    # PWM path at the middle level
    points = triangle(core)
    deck = render("path.sp", folder, LEVEL=f"{levels[len(levels) // 2]:.6f}",
                  RAMP_PWL=pwl_text(points), STOP=f"{points[-1][0]:.4e}", **common)
    table = load_table(simulate(folder, deck, "path.txt"), PATH_COLUMNS)
    delays = path_delays(table)

    parameters = {"RISE_PER_AMP": core["rise_slope"] / core["iref"],
                  "SINK_RATIO": core["sink_ratio"],
                  "VH_PER_VREF": core["vh"] / core["vref"],
                  "VL_PER_VREF": core["vl"] / core["vref"],
                  "T1": core["t1"], "T2": core["t2"],
                  "CMP_RISE": delays["cmp_rise"], "CMP_FALL": delays["cmp_fall"],
                  "OUT_RISE": delays["out_rise"], "OUT_FALL": delays["out_fall"]}

    # supervision and pulse stage, each cell alone
    parameters.update(supervision_parameters(block_run(folder, "supply_ok", header, netlist), core["vdd"]))
    parameters.update(pulse_parameters(block_run(folder, "pulse_limit", header, netlist)))
    pins = {"vdd": core["vdd"], "vref": core["vref"], "iref": core["iref"]}
    return core, levels, parameters, pins


def parameter_figures(core, parameters):
    """Block figures that set the model, in the units they are printed in."""
    missing = [name for name in PARAMETERS if name not in parameters]
    missing += [name for name in CORE_FIGURES if name not in core]
    if missing:
        raise MeasurementError(f"no block figure {', '.join(missing)}")
    return {"rise_per_amp_v_per_us_ua": parameters["RISE_PER_AMP"] * 1e-12,
            "rise_slope_v_per_us": core["rise_slope"] * 1e-6,
            "sink_ratio": core["sink_ratio"],
            "vh_per_vref": parameters["VH_PER_VREF"],
            "vl_per_vref": parameters["VL_PER_VREF"],
            "t1_ns": core["t1"] * 1e9, "t2_ns": core["t2"] * 1e9,
            "cmp_rise_ns": parameters["CMP_RISE"] * 1e9, "cmp_fall_ns": parameters["CMP_FALL"] * 1e9,
            "out_rise_ns": parameters["OUT_RISE"] * 1e9, "out_fall_ns": parameters["OUT_FALL"] * 1e9,
            "uvlo_rise_v": parameters["UVLO_RISE"], "uvlo_fall_v": parameters["UVLO_FALL"],
            "vref_ok_v": parameters["VREF_OK"], "iref_ok_ua": parameters["IREF_OK"] * 1e6,
            "t_on_min_ns": parameters["T_ON_MIN"] * 1e9, "t_off_min_ns": parameters["T_OFF_MIN"] * 1e9,
            "iref_ua": core["iref"] * 1e6, "vref_v": core["vref"], "vdd_v": core["vdd"]}


def middle_frequency(results):
    """Frequency (MHz) of the middle level from (duty, period) pairs."""
    if not results:
        raise MeasurementError("no level result")
    period = results[len(results) // 2][1]
    if not period > 0:
        raise MeasurementError(f"period {period} s at the middle level is not positive")
    return 1e-6 / period


def write_record(folder, core, parameters, pins, levels, figures):
    peak, valley = ramp_extremes(core)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "parameters": parameters, "pins": pins, "peak_v": peak, "valley_v": valley,
              "levels": levels, "figures": figures}
    (pathlib.Path(folder) / "model.json").write_text(json.dumps(record, indent=2) + "\n")


def blocks_bench(folder, header, netlist):
    """Model figures from the block runs alone, the model run at the five levels."""
    core, levels, parameters, pins = block_parameters(folder, header, netlist)
    plateaus = schedule(core, levels)
    model = model_duties(run_model(folder, parameters, pins, plateaus), plateaus)

    figures = {"freq_mhz": middle_frequency(model), **parameter_figures(core, parameters)}
    write_record(folder, core, parameters, pins,
                 [{"vc_v": vc, "model_duty_pct": m[0], "model_period_ns": m[1] * 1e9}
                  for vc, m in zip(levels, model)], figures)
    return figures


def comparison_bench(folder, header, netlist):
    """Model against the whole generator as transistors at the five levels."""
    core, levels, parameters, pins = block_parameters(folder, header, netlist)
    common = {"HEADER": header, "NETLIST": netlist}

    # whole generator at the five levels
    plateaus = schedule(core, levels)
    deck = render("levels.sp", folder, VC_PWL=pwl_text(vc_pwl(plateaus)),
                  STOP=f"{plateaus[-1][1]:.4e}", **common)
    table = load_table(simulate(folder, deck, "levels.txt"), LEVEL_COLUMNS)
    level = 0.5 * float(np.mean(table["v(vdd)"]))
    transistor = level_duties(table["scale"], table["v(pwm)"], table["v(xdut.hyst)"],
                              level, plateaus)

    # model at the same levels
    model = model_duties(run_model(folder, parameters, pins, plateaus), plateaus)

    figures = {"duty_error_pct": worst_difference([t[0] for t in transistor], [m[0] for m in model]),
               "freq_mhz": middle_frequency(model),
               "transistor_freq_mhz": middle_frequency(transistor),
               **parameter_figures(core, parameters)}
    write_record(folder, core, parameters, pins,
                 [{"vc_v": vc, "transistor_duty_pct": t[0], "model_duty_pct": m[0],
                   "transistor_period_ns": t[1] * 1e9, "model_period_ns": m[1] * 1e9}
                  for vc, t, m in zip(levels, transistor, model)], figures)
    return figures


BENCH_RUNS = {"model": comparison_bench, "blocks": blocks_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of a model bench")
    parser.add_argument("bench", nargs="?", default="model", choices=sorted(BENCH_RUNS),
                        help="model: against the transistors (default), blocks: the model alone")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCH_RUNS[arguments.bench](folder, header, netlist)
        lines = [f"{name} = {finite(float(value), name):.6g}" for name, value in figures.items()]
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"model bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
