# ------------------------------------------------------------------
# ripple.py   duty and SOK under supply ripple
# ------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from todramp.waveform import MeasurementError, crossings, finite, high_time, load_table

PWM = "v(pwm)"
SOK = "v(sok)"
VDD = "v(vdd)"

ONSET = 10e-3
BEFORE_PERIODS = 2
RIPPLE_SPAN = 3e-6
RIPPLE_PEAK = 0.08


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def read(path):
    return load_table(path, [PWM, SOK, VDD])


def ripple_onset(time, supply):
    """First moment the supply leaves its starting value by more than 10 mV."""
    moved = np.nonzero(np.abs(supply - supply[0]) > ONSET)[0]
    if len(moved) == 0:
        raise MeasurementError("the supply never moves")
    return float(time[moved[0]])


def check_ripple(time, supply, onset):
    """The ripple must last 3 us and reach about 100 mV peak on both sides."""
    if time[-1] - onset < RIPPLE_SPAN:
        raise MeasurementError(f"{(time[-1] - onset) * 1e6:.2f} us of ripple, "
                               f"{RIPPLE_SPAN * 1e6:.0f} us needed")
    settled = supply[0]
    under = supply[time >= onset]
    if under.max() - settled < RIPPLE_PEAK or settled - under.min() < RIPPLE_PEAK:
        raise MeasurementError("ripple under 80 mV peak")


# ------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------

def period_duties(time, pwm, supply):
    """Start, end and duty (%) of every whole PWM period, edges at half the supply."""
    difference = pwm - 0.5 * supply
    rises = crossings(time, difference, 0.0, "rise")
    return [(start, stop, 100 * high_time(time, difference, 0.0, start, stop) / (stop - start))
            for start, stop in zip(rises[:-1], rises[1:])]


def supply_ripple(path):
    table = read(path)
    time, supply = table["scale"], table[VDD]
    onset = ripple_onset(time, supply)
    check_ripple(time, supply, onset)

    periods = period_duties(time, table[PWM], supply)
    before = [duty for start, stop, duty in periods if stop <= onset]
    under = [duty for start, stop, duty in periods if stop > onset]
    if len(before) < BEFORE_PERIODS:
        raise MeasurementError(f"{len(before)} whole periods before the ripple, "
                               f"{BEFORE_PERIODS} needed")
    # a period that ends inside the ripple counts even if it began before it
    settled = [(start, stop) for start, stop, duty in periods if stop <= onset][-BEFORE_PERIODS:]
    length = float(np.mean([stop - start for start, stop in settled]))
    if not under or periods[-1][1] < time[-1] - 2 * length:
        raise MeasurementError("PWM stops switching under the ripple")
    reference = float(np.mean(before[-BEFORE_PERIODS:]))
    shift = max(abs(duty - reference) for duty in under)

    sok = table[SOK] - 0.5 * supply
    if np.interp(settled[0][0], time, sok) < 0:
        raise MeasurementError("SOK low before the ripple")
    falls = crossings(time, sok, 0.0, "fall")

    return {"supply_ripple_duty_pct": shift,
            "supply_ripple_sok_falls": len(falls),
            "duty_before_pct": reference,
            "duty_low_pct": min(under),
            "duty_high_pct": max(under),
            "ripple_periods": len(under)}


BENCHES = {"supply_ripple": supply_ripple}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of the supply ripple bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    arguments = parser.parse_args(argv)

    record = arguments.record
    if record is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ripple: no record given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        record = os.path.join(folder, arguments.bench + ".txt")
    try:
        figures = BENCHES[arguments.bench](record)
        for name, value in figures.items():
            print(f"{name} = {finite(float(value), name):.6g}")
    except MeasurementError as error:
        print(f"ripple {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
