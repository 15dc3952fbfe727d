# ------------------------------------------------------------------
# supervision.py   figures of the supply_ok bench
# ------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from todramp.waveform import MeasurementError, average, crossings, finite, load_table

VDD = "v(vdd)"
SOK = "v(sok)"
VREF = "v(vref)"
PHASE = "v(phase)"
IDD = "i(v_sense)"
PIN = "i(v_pin)"

# phases of benches/supply_ok.sp
POWER_UP, SWEEP_UP, SWEEP_DOWN, SETTLED, VREF_RAMP, IREF_RAMP, VREF_CUT, IREF_CUT, DIP = range(9)

EARLY_LIMIT = 2.6
SUPPLY_FLOOR = 0.2
CURRENT_WINDOW = 2e-6


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def read(path):
    return load_table(path, [VDD, SOK, VREF, PHASE, IDD, PIN])


def window(table, phase):
    """Start and end time of one phase of the schedule."""
    time = table["scale"]
    inside = np.nonzero(np.round(table[PHASE]) == phase)[0]
    if len(inside) < 2:
        raise MeasurementError(f"phase {phase} missing from the record")
    if np.any(np.diff(inside) != 1):
        raise MeasurementError(f"phase {phase} appears twice")
    return float(time[inside[0]]), float(time[inside[-1]])


def sok_edges(table, edge, start, stop):
    """SOK crossing half of VDD, edge 'rise' or 'fall', within [start, stop]."""
    time = table["scale"]
    found = crossings(time, table[SOK] - 0.5 * table[VDD], 0.0, edge)
    return found[(found >= start) & (found <= stop)]


def first_edge(table, edge, phase):
    """First SOK edge of a phase, the one that acts if SOK chatters."""
    start, stop = window(table, phase)
    found = sok_edges(table, edge, start, stop)
    if len(found) == 0:
        raise MeasurementError(f"no SOK {edge} edge in phase {phase}")
    return float(found[0])


def at(table, values, moment):
    return float(np.interp(moment, table["scale"], values))


def pin_current(table):
    """Current drawn out of the IREF pin, A."""
    return -table[PIN]


# ------------------------------------------------------------------
# Thresholds and levels
# ------------------------------------------------------------------

def thresholds(table):
    rise = at(table, table[VDD], first_edge(table, "rise", SWEEP_UP))
    fall = at(table, table[VDD], first_edge(table, "fall", SWEEP_DOWN))
    return rise, fall


def supply_current(table):
    start, stop = window(table, SETTLED)
    if stop - start < CURRENT_WINDOW:
        raise MeasurementError("settled phase shorter than the current window")
    time = table["scale"]
    inside = (time >= stop - CURRENT_WINDOW) & (time <= stop)
    if np.any(table[SOK][inside] < 0.5 * table[VDD][inside]):
        raise MeasurementError("SOK low where the supply current is taken")
    return average(time, table[IDD], stop - CURRENT_WINDOW, stop)


def vref_level(table):
    return at(table, table[VREF], first_edge(table, "fall", VREF_RAMP))


def iref_level(table):
    return at(table, pin_current(table), first_edge(table, "fall", IREF_RAMP))


# ------------------------------------------------------------------
# Response times
# ------------------------------------------------------------------

def response(table, phase, signal, level):
    """Signal falling through level to the first SOK fall of the phase, negative when SOK falls first."""
    start, stop = window(table, phase)
    time = table["scale"]
    cause = crossings(time, signal, level, "fall")
    cause = cause[(cause >= start) & (cause <= stop)]
    if len(cause) == 0:
        raise MeasurementError(f"phase {phase}: stimulus never falls through {level:.4g}")
    falls = sok_edges(table, "fall", start, stop)
    if len(falls) == 0:
        raise MeasurementError(f"phase {phase}: SOK never falls")
    return float(falls[0] - cause[0])


def iref_response(table):
    """Pin current falling to half its value before the cut, to the SOK fall."""
    start, _ = window(table, IREF_CUT)
    current = pin_current(table)
    return response(table, IREF_CUT, current, 0.5 * at(table, current, start))


# ------------------------------------------------------------------
# Early SOK
# ------------------------------------------------------------------

def early_sok(table, limit=EARLY_LIMIT):
    """SOK rising above half VDD while VDD is under limit, over the whole record."""
    time, supply, sok = table["scale"], table[VDD], table[SOK]
    level = 0.5 * np.maximum(supply, SUPPLY_FLOOR * float(np.max(supply)))
    rises = crossings(time, sok - level, 0.0, "rise")
    count = int(np.count_nonzero(np.interp(rises, time, supply) < limit))
    if sok[0] >= level[0] and supply[0] < limit:
        count += 1
    return count


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def supply_ok(path):
    table = read(path)
    rise, fall = thresholds(table)
    vref_ok = vref_level(table)
    return {
        "uvlo_rise_v": rise,
        "uvlo_fall_v": fall,
        "uvlo_hysteresis_v": rise - fall,
        "uvlo_rise_mv": rise * 1e3,
        "vref_ok_v": vref_ok,
        "iref_ok_ua": iref_level(table) * 1e6,
        "idd_ua": supply_current(table) * 1e6,
        "vref_loss_ns": response(table, VREF_CUT, table[VREF], vref_ok) * 1e9,
        "iref_loss_ns": iref_response(table) * 1e9,
        "brownout_ns": response(table, DIP, table[VDD], fall) * 1e9,
        "early_sok": early_sok(table),
    }


BENCHES = {"supply_ok": supply_ok}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of the supply_ok bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    arguments = parser.parse_args(argv)

    record = arguments.record
    if record is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("supervision: no record given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        record = os.path.join(folder, arguments.bench + ".txt")
    try:
        figures = BENCHES[arguments.bench](record)
        for name, value in figures.items():
            print(f"{name} = {finite(float(value), name):.6g}")
    except MeasurementError as error:
        print(f"supervision {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
