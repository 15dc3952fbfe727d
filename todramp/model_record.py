# ------------------------------------------------------------------
# model_record.py   full transfer curves from the model, per corner
# ------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import sys
import tomllib

from todramp.model_bench import (SimulationError, model_duties, ramp_extremes, run_model,
                                 schedule)
from todramp.waveform import MeasurementError

STEP = 0.005
MARGIN = 0.05
LIMITS = pathlib.Path("signoff/todramp_pwm.limits.toml")


def corner_names(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]


def core_from_record(record):
    """Ramp figures in the form the bench measures them, from a model.json record."""
    parameters, pins = record["parameters"], record["pins"]
    for name in ("RISE_PER_AMP", "SINK_RATIO", "VH_PER_VREF", "VL_PER_VREF", "T1", "T2"):
        if not math.isfinite(float(parameters[name])):
            raise MeasurementError(f"parameter {name} is not finite")
    return {"rise_slope": parameters["RISE_PER_AMP"] * pins["iref"],
            "sink_ratio": parameters["SINK_RATIO"],
            "vh": parameters["VH_PER_VREF"] * pins["vref"],
            "vl": parameters["VL_PER_VREF"] * pins["vref"],
            "t1": parameters["T1"], "t2": parameters["T2"],
            "iref": pins["iref"], "vref": pins["vref"]}


def sweep_levels(core, step=STEP, margin=MARGIN):
    """VC from below the valley to above the peak on a step grid."""
    peak, valley = ramp_extremes(core)
    first = math.floor((valley - margin) / step)
    last = math.ceil((peak + margin) / step)
    return [round(index * step, 6) for index in range(first, last + 1)]


def describe(duty, vc, peak, valley):
    if duty == 0.0:
        return "PWM stays low"
    if duty == 100.0:
        return "PWM stays high"
    if vc > peak:
        return "minimum gap only"
    if vc < valley:
        return "outside the ramp"
    return ""


def transfer(record, folder):
    core = core_from_record(record)
    levels = sweep_levels(core)
    plateaus = schedule(core, levels)
    lines = run_model(folder, record["parameters"], record["pins"], plateaus, name="transfer")
    peak, valley = ramp_extremes(core)
    return [(vc, duty, period, describe(duty, vc, peak, valley))
            for vc, (duty, period) in zip(levels, model_duties(lines, plateaus))]


def failure(corner_folder):
    log = corner_folder / "command.log"
    if not log.exists():
        return "no run"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "empty command log"


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def write_curve(path, corner, record, rows):
    peak, valley = ramp_extremes(core_from_record(record))
    with open(path, "w") as handle:
        handle.write(f"# Transfer curve at {corner} from the real-number model (make model)\n")
        handle.write("# Parameters from block runs of the core at the same corner, drawn cells extracted\n")
        handle.write(f"# Model ramp valley {valley:.4f} V, peak {peak:.4f} V\n")
        handle.write(f"# {'vc_v':>8} {'duty_pct':>9} {'period_ns':>10}  note\n")
        for vc, duty, period, note in rows:
            handle.write(f"  {vc:8.3f} {duty:9.3f} {period * 1e9:10.2f}  {note}\n")


def summary(rows):
    inside = [(vc, duty) for vc, duty, _, note in rows if 0.0 < duty < 100.0 and not note]
    low = [vc for vc, duty, _, _ in rows if duty == 0.0]
    high = [vc for vc, duty, _, note in rows if duty == 100.0 or note == "minimum gap only"]
    return inside, low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="model transfer curves at every corner")
    parser.add_argument("runs", help="signoff output folder of the model bench")
    parser.add_argument("--record", default="runs", help="folder for the records")
    arguments = parser.parse_args(argv)

    bench = pathlib.Path(arguments.runs) / "spec" / "model"
    record_folder = pathlib.Path(arguments.record)
    record_folder.mkdir(parents=True, exist_ok=True)
    work = pathlib.Path(arguments.runs) / "record"
    work.mkdir(parents=True, exist_ok=True)

    table, failed = [], 0
    for corner in corner_names():
        corner_folder = bench / corner
        source = corner_folder / "model.json"
        try:
            if not source.exists():
                raise MeasurementError(f"model bench failed: {failure(corner_folder)}")
            record = json.loads(source.read_text())
            folder = work / corner
            folder.mkdir(exist_ok=True)
            rows = transfer(record, folder)
        except (MeasurementError, SimulationError, OSError, KeyError, ValueError) as error:
            failed += 1
            table.append(f"| {corner} | failed | | | | | {error} |")
            continue

        write_curve(record_folder / f"model_transfer_{corner}.txt", corner, record, rows)
        figures = record["figures"]
        inside, low, high = summary(rows)
        span = (f"{inside[0][0]:.3f} to {inside[-1][0]:.3f} V" if inside else "none")
        table.append(f"| {corner} | {figures['duty_error_pct']:.3f} | {figures['freq_mhz']:.3f} | "
                     f"{figures['transistor_freq_mhz']:.3f} | {span} | "
                     f"{len(low)} low, {len(high)} high or at the minimum gap | |")

    lines = [
        "# Model transfer curves",
        "",
        "The curves come from the real-number model (model/todramp_pwm_model.sv) run by make model.",
        "Its parameters were measured at each corner by the block runs of the model bench, with the",
        "drawn cells extracted and the other cells simulated as schematics. The duty error compares",
        "the model with the whole generator as transistors at five VC levels of the same bench.",
        f"VC is stepped by {STEP * 1e3:.0f} mV from {MARGIN * 1e3:.0f} mV below the valley to "
        f"{MARGIN * 1e3:.0f} mV above the peak, and the duty is that of the last full cycle on each step.",
        "Below the valley PWM stays low. Above the peak it stays high, apart from the minimum gap",
        "forced from each HYST rise when T_OFF_MIN is not zero. Both are counted in the table.",
        "A step within a comparator delay of a turn also leaves PWM stuck, because the ramp then stays",
        "beyond VC for less than CMP_RISE or CMP_FALL.",
        "",
        "The figures of each corner are listed below. Each curve is in model_transfer_CORNER.txt.",
        "",
        "| Corner | duty_error_pct (% of period) | freq_mhz, model | freq_mhz, transistors | "
        "VC with PWM switching | Steps with PWM stuck | Failure |",
        "|---|---|---|---|---|---|---|",
    ] + table
    (record_folder / "model_transfer.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
