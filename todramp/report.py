# ------------------------------------------------------------------
# report.py   tables for make typ, duty and sweep
# ------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

from todramp.post import HYST, PWM, VC, VDD, transfer_points
from todramp.waveform import MeasurementError, crossings, held_level, load_table

POST_FAILED = "the post of bench"
COMPLETE = 0.99

LABELS = {"freq_mhz": ("frequency", "MHz"), "duty_pct": ("duty", "%"),
          "idd_ma": ("supply current", "mA"), "period_ns": ("period", "ns"),
          "shortest_high_ns": ("shortest high", "ns"), "shortest_low_ns": ("shortest low", "ns")}


def bench_lines(log):
    """Figures of each 'BENCH CORNER [at]: name=value, ...' line of a signoff sim log."""
    runs = []
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+) (\S+)( [^:]*)?: (.*)$", line.strip())
            if not match or "=" not in match.group(4):
                continue
            figures = {}
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    figures = None
                    break
            if figures:
                runs.append(((match.group(3) or "").strip(), figures))
    return runs


def figures(log, names):
    runs = bench_lines(log)
    if not runs:
        raise MeasurementError(f"{log}: no figures")
    for where, values in runs:
        if where:
            print(f"{where}")
        for name in names:
            if name not in values:
                raise MeasurementError(f"{log}: no figure {name}")
            label, unit = LABELS.get(name, (name, ""))
            print(f"  {label:<16} {values[name]:>10.4g} {unit}")


# ------------------------------------------------------------------
# Runs without a period
# ------------------------------------------------------------------

def stop_time(deck):
    """Stop time of the tran line of a run deck."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    try:
        with open(deck) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) >= 3 and fields[0].lower() in ("tran", ".tran"):
                    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", fields[2].lower())
                    if match:
                        return float(match.group(1)) * units[match.group(2)]
    except OSError as error:
        raise MeasurementError(f"cannot read {deck}: {error}") from error
    raise MeasurementError(f"{deck}: no tran line")


def held_output(folder):
    """Level that PWM holds from arming (the first HYST rise) to the end of a whole record."""
    record = os.path.join(folder, "generator.txt")
    table = load_table(record, [PWM, HYST, VDD])
    time = table["scale"]
    if time[-1] < COMPLETE * stop_time(os.path.join(folder, "run.sp")):
        raise MeasurementError(f"{record}: ends at {time[-1] * 1e6:.3f} us, before the deck's stop time")

    level = 0.5 * float(np.mean(table[VDD]))
    arming = crossings(time, table[HYST], level, "rise")
    if len(arming) == 0:
        raise MeasurementError(f"{record}: HYST never rises, so the generator never arms")
    held = held_level(time, table[PWM], level, arming[0])
    if held is None:
        rises = crossings(time, table[PWM], level, "rise")
        raise MeasurementError(f"{record}: PWM still switches after arming "
                               f"({np.count_nonzero(rises > arming[0])} rising edges)")
    return held


def cases(log, output, names):
    """Figures of every generator run in a log, or the level PWM holds where it has no period."""
    pattern = re.compile(r"^generator (\S+)( [^:]*)?: (.*)$")
    found = 0
    with open(log) as handle:
        lines = [line.strip() for line in handle]
    for line in lines:
        match = pattern.match(line)
        if not match:
            continue
        where = (match.group(1) + (match.group(2) or "")).strip()
        folder = os.path.join(output, "spec", "generator", re.sub(r"[ =]", "_", where))
        found += 1
        print(where)
        values = dict(item.partition("=")[::2] for item in match.group(3).split(", "))
        if all(name in values for name in names):
            for name in names:
                label, unit = LABELS.get(name, (name, ""))
                print(f"  {label:<16} {float(values[name]):>10.4g} {unit}")
        elif POST_FAILED in match.group(3):
            print(f"  PWM stays {held_output(folder)} after arming, so there is no period")
        else:
            raise MeasurementError(f"{log}: {line}")
    if not found:
        raise MeasurementError(f"{log}: no generator run")


def transfer(record):
    points = transfer_points(record)
    print("Transfer curve at tt, drawn core extracted (benches/transfer.sp)")
    print(f"  {'VC (V)':>8} {'duty (%)':>9}")
    for control, duty in points:
        print(f"  {control:>8.3f} {duty:>9.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print bench results as tables")
    parser.add_argument("kind", choices=["figures", "transfer", "cases"])
    parser.add_argument("source")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", help="run folder of signoff sim (cases)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "figures":
            figures(arguments.source, arguments.names)
        elif arguments.kind == "cases":
            if not arguments.out:
                parser.error("cases needs --out")
            cases(arguments.source, arguments.out, arguments.names)
        else:
            transfer(arguments.source)
    except (MeasurementError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
