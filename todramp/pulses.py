# ------------------------------------------------------------------
# pulses.py   minimum pulse and gap figures from ngspice records
# ------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from todramp.waveform import MeasurementError, crossings, finite, high_time, load_table

GATE = "v(gate)"
HYST = "v(hyst)"
ENABLE = "v(en_int)"
LIMITED = "v(limited)"
PWM = "v(pwm)"
EN = "v(en)"
GENERATOR_HYST = "v(xdut.hyst)"
VDD = "v(vdd)"

SHORT = 10e-9
SETTLED = 50e-9
FORCE_WINDOW = 10e-9
MEASURED_PERIODS = 3

# printed for min_high_ns and min_low_ns when PWM never rises, longer than any record
NO_PULSE_NS = 1e4


def half_supply(table):
    return 0.5 * float(np.mean(table[VDD]))


def edges(time, value, level):
    return crossings(time, value, level, "rise"), crossings(time, value, level, "fall")


def intervals(starts, stops):
    """Whole intervals from each start to the first stop after it."""
    return [(start, stops[stops > start][0]) for start in starts if np.any(stops > start)]


def first_after(events, moment, what):
    later = events[events > moment]
    if len(later) == 0:
        raise MeasurementError(f"no {what} after {moment * 1e9:.2f} ns")
    return float(later[0])


def level_at(time, value, level, moment):
    return float(np.interp(moment, time, value)) >= level


# ------------------------------------------------------------------
# Stage alone
# ------------------------------------------------------------------

def pulse_limit(path):
    table = load_table(path, [GATE, HYST, ENABLE, LIMITED, VDD])
    time, level = table["scale"], half_supply(table)
    gate_rise, gate_fall = edges(time, table[GATE], level)
    out_rise, out_fall = edges(time, table[LIMITED], level)
    enable_rise, enable_fall = edges(time, table[ENABLE], level)
    hyst_rise = crossings(time, table[HYST], level, "rise")
    if len(enable_rise) == 0:
        raise MeasurementError("EN_INT never rises")

    # delays: the first GATE pulse after enable, long on both sides
    start = first_after(gate_rise, enable_rise[0], "GATE rise")
    stop = first_after(gate_fall, start, "GATE fall")
    following = gate_rise[gate_rise > stop]
    if start - enable_rise[0] < SETTLED or stop - start < SETTLED or \
            (len(following) and following[0] - stop < SETTLED):
        raise MeasurementError("first GATE pulse or its neighbouring gaps shorter than 50 ns")
    rise_delay = first_after(out_rise, start, "LIMITED rise") - start
    fall_delay = first_after(out_fall, stop, "LIMITED fall") - stop

    # stretched pulses: LIMITED must answer each short GATE pulse within the window
    widths = []
    for up, down in intervals(gate_rise, gate_fall):
        if down - up >= SHORT:
            continue
        answer = first_after(out_rise, up, "LIMITED rise")
        if answer - up > FORCE_WINDOW:
            raise MeasurementError(f"no LIMITED pulse for the GATE pulse at {up * 1e9:.2f} ns")
        widths.append(first_after(out_fall, answer, "LIMITED fall") - answer)
    if not widths:
        raise MeasurementError("no GATE pulse shorter than 10 ns")

    # stretched gaps, which must never be removed
    gaps = []
    for down, up in intervals(gate_fall, gate_rise):
        if up - down >= SHORT:
            continue
        answer = first_after(out_fall, down, "LIMITED fall")
        if answer - down > FORCE_WINDOW:
            raise MeasurementError(f"GATE gap at {down * 1e9:.2f} ns removed")
        gaps.append(first_after(out_rise, answer, "LIMITED rise") - answer)
    if not gaps:
        raise MeasurementError("no GATE gap shorter than 10 ns")

    forced = []
    for moment in hyst_rise:
        if not level_at(time, table[GATE], level, moment):
            continue
        answer = first_after(out_fall, moment, "LIMITED fall")
        if answer - moment > FORCE_WINDOW:
            raise MeasurementError(f"no gap forced by the HYST rise at {moment * 1e9:.2f} ns")
        forced.append(first_after(out_rise, answer, "LIMITED rise") - answer)
    if not forced:
        raise MeasurementError("no HYST rise while GATE is high")

    disables = []
    for moment in enable_fall:
        if not level_at(time, table[LIMITED], level, moment):
            raise MeasurementError(f"LIMITED already low when EN_INT falls at {moment * 1e9:.2f} ns")
        disables.append(first_after(out_fall, moment, "LIMITED fall") - moment)
    if not disables:
        raise MeasurementError("EN_INT never falls")

    return {"min_on_ns": min(widths) * 1e9,
            "min_off_ns": min(gaps) * 1e9,
            "forced_gap_ns": min(forced) * 1e9,
            "limit_rise_ns": rise_delay * 1e9,
            "limit_fall_ns": fall_delay * 1e9,
            "disable_ns": max(disables) * 1e9}


# ------------------------------------------------------------------
# Whole generator in the runt bands
# ------------------------------------------------------------------

def runt(path):
    table = load_table(path, [PWM, GENERATOR_HYST, EN, VDD])
    time, level = table["scale"], half_supply(table)
    pwm = table[PWM]
    enable = crossings(time, table[EN], level, "rise")
    if len(enable) == 0:
        raise MeasurementError("EN never rises")
    cycles = crossings(time, table[GENERATOR_HYST], level, "rise")
    cycles = cycles[cycles > enable[0]]
    if len(cycles) < MEASURED_PERIODS + 1:
        raise MeasurementError(f"{len(cycles) - 1} full ramp cycles after enable, {MEASURED_PERIODS} needed")

    rises, falls = edges(time, pwm, level)
    rises, falls = rises[rises > enable[0]], falls[falls > enable[0]]
    measured = cycles[-(MEASURED_PERIODS + 1):]
    duty = np.mean([100 * high_time(time, pwm, level, a, b) / (b - a)
                    for a, b in zip(measured[:-1], measured[1:])])
    if len(rises) == 0:
        return {"min_high_ns": NO_PULSE_NS, "min_low_ns": NO_PULSE_NS, "duty_pct": duty}

    # A high that never ends counts from its rise to the record's end, and a
    # ramp cycle with PWM high throughout counts as a gap of zero.
    highs = [b - a for a, b in intervals(rises, falls)]
    if not highs:
        highs = [time[-1] - rises[0]]
    lows = [b - a for a, b in intervals(falls, rises)]
    running = cycles[cycles > rises[0]]
    for a, b in zip(running[:-1], running[1:]):
        if high_time(time, pwm, level, a, b) >= b - a:
            lows.append(0.0)
    if not lows:
        raise MeasurementError("PWM rises but no ramp cycle follows")

    return {"min_high_ns": min(highs) * 1e9, "min_low_ns": min(lows) * 1e9, "duty_pct": duty}


BENCHES = {"pulse_limit": pulse_limit, "runt": runt}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of a minimum pulse bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    arguments = parser.parse_args(argv)

    record = arguments.record
    if record is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("pulses: no record given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        record = os.path.join(folder, arguments.bench + ".txt")
    try:
        figures = BENCHES[arguments.bench](record)
        for name, value in figures.items():
            print(f"{name} = {finite(float(value), name):.6g}")
    except MeasurementError as error:
        print(f"pulses {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
