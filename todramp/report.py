# ------------------------------------------------------------------
# report.py   tables for make typ, duty and sweep
# ------------------------------------------------------------------

import argparse
import re
import sys

from todramp.post import HYST, PWM, VC, VDD, transfer_points
from todramp.waveform import MeasurementError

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


def transfer(record):
    points = transfer_points(record)
    print("Transfer curve at tt, drawn core extracted (benches/transfer.sp)")
    print(f"  {'VC (V)':>8} {'duty (%)':>9}")
    for control, duty in points:
        print(f"  {control:>8.3f} {duty:>9.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print bench results as tables")
    parser.add_argument("kind", choices=["figures", "transfer"])
    parser.add_argument("source")
    parser.add_argument("names", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "figures":
            figures(arguments.source, arguments.names)
        else:
            transfer(arguments.source)
    except (MeasurementError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
