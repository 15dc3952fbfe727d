# ------------------------------------------------------------------
# waveform.py   period, duty, ramp and delay measurements
# ------------------------------------------------------------------

import math

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def load_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: scale is not monotonic")

    table = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name.lower())]
    return table


# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Interpolated times at which value passes level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_time(time, value, level, start, stop):
    """Time that value spends at or above level between start and stop."""
    if stop <= start:
        raise MeasurementError("empty interval")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    events = sorted([(t, 1) for t in rises if start < t < stop] +
                    [(t, 0) for t in falls if start < t < stop])
    # state at start from the first edge inside, which avoids an edge at start itself
    if events:
        state = not events[0][1]
    else:
        state = np.interp(0.5 * (start + stop), time, value) >= level
    last = start
    total = 0.0
    for moment, rising in events:
        if state:
            total += moment - last
        state = bool(rising)
        last = moment
    if state:
        total += stop - last
    return total


def average(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoidal rule."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# ------------------------------------------------------------------
# Pulse train
# ------------------------------------------------------------------

def period_and_duty(time, pwm, level, count):
    """Mean period and duty (%) over the last count full PWM periods."""
    rises = crossings(time, pwm, level, "rise")
    if len(rises) < count + 1:
        raise MeasurementError(f"{len(rises) - 1} full periods, {count} needed")
    edges = rises[-(count + 1):]
    periods = np.diff(edges)
    duties = [100 * high_time(time, pwm, level, a, b) / (b - a)
              for a, b in zip(edges[:-1], edges[1:])]
    return float(np.mean(periods)), float(np.mean(duties)), edges


def pulse_extremes(time, pwm, level, start, stop):
    """Shortest high and shortest low interval that lie wholly in [start, stop]."""
    rises = crossings(time, pwm, level, "rise")
    falls = crossings(time, pwm, level, "fall")
    highs = [f - r for r in rises for f in falls[falls > r][:1] if start <= r and f <= stop]
    lows = [r - f for f in falls for r in rises[rises > f][:1] if start <= f and r <= stop]
    if not highs or not lows:
        raise MeasurementError("no whole high and low interval")
    return float(min(highs)), float(min(lows))


def cycle_duty(time, pwm, level, start, stop):
    """Duty (%) of one ramp cycle between two reset edges."""
    return 100 * high_time(time, pwm, level, start, stop) / (stop - start)


def count_pulses(time, pwm, level, start, stop):
    """PWM pulses that start in [start, stop], with one already high at start."""
    rises = crossings(time, pwm, level, "rise")
    count = int(np.sum((rises >= start) & (rises <= stop)))
    if np.interp(start, time, pwm) >= level:
        count += 1
    return count


# ------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------

def ramp_turns(time, ramp, hyst, level):
    """Peaks and valleys of the ramp, one pair per HYST high interval."""
    rises = crossings(time, hyst, level, "rise")
    falls = crossings(time, hyst, level, "fall")
    peaks, valleys = [], []
    for rise in rises:
        later_falls = falls[falls > rise]
        later_rises = rises[rises > rise]
        if len(later_falls) == 0 or len(later_rises) == 0:
            break
        fall, next_rise = later_falls[0], later_rises[0]
        if fall > next_rise:
            raise MeasurementError("HYST edges out of order")
        high = (time >= rise) & (time <= fall)
        low = (time >= fall) & (time <= next_rise)
        peak_index = np.nonzero(high)[0][np.argmax(ramp[high])]
        valley_index = np.nonzero(low)[0][np.argmin(ramp[low])]
        peaks.append((time[peak_index], ramp[peak_index]))
        valleys.append((time[valley_index], ramp[valley_index]))
    if not peaks:
        raise MeasurementError("no complete ramp cycle")
    return np.array(peaks), np.array(valleys)


def comparator_delays(time, ramp, threshold, hyst, level):
    """t1 and t2: ramp crossing the selected tap to the HYST edge that follows."""
    difference = ramp - threshold
    ups = crossings(time, difference, 0.0, "rise")
    downs = crossings(time, difference, 0.0, "fall")
    t1, t2 = [], []
    for edge, source, result in ((crossings(time, hyst, level, "rise"), ups, t1),
                                 (crossings(time, hyst, level, "fall"), downs, t2)):
        for moment in edge:
            before = source[source < moment]
            if len(before):
                result.append(moment - before[-1])
    if not t1 or not t2:
        raise MeasurementError("no threshold crossing before a HYST edge")
    return np.array(t1), np.array(t2)


def slope(time, value, start, stop):
    """Least-squares slope of value over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few points for a slope")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def sink_ratio(time, ramp, peaks, valleys):
    """k = 1 + fall slope / rise slope, from the middle half of each edge."""
    ratios = []
    for (tp, vp), (tv, vv) in zip(peaks, valleys):
        fall = slope(time, ramp, tp + 0.25 * (tv - tp), tv - 0.25 * (tv - tp))
        later = peaks[peaks[:, 0] > tv]
        if not len(later):
            break
        tn = later[0, 0]
        rise = slope(time, ramp, tv + 0.25 * (tn - tv), tn - 0.25 * (tn - tv))
        if rise <= 0 or fall >= 0:
            raise MeasurementError("ramp edges have the wrong sign")
        ratios.append(1 - fall / rise)
    if not ratios:
        raise MeasurementError("no full ramp edge pair")
    return float(np.mean(ratios))


# ------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------

def fit_deviation(control, duty, low=10.0, high=90.0, reach_low=12.0, reach_high=88.0):
    """Largest duty deviation (% of period) from the best-fit line within low..high duty."""
    control = np.asarray(control, dtype=float)
    duty = np.asarray(duty, dtype=float)
    if control.shape != duty.shape or control.size == 0:
        raise MeasurementError("control and duty lists differ or are empty")
    if not np.all(np.isfinite(duty)):
        raise MeasurementError("duty that is not finite")
    chosen = (duty >= low) & (duty <= high)
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError("fewer than three levels within the duty range")
    if duty[chosen].min() >= reach_low or duty[chosen].max() <= reach_high:
        raise MeasurementError(
            f"levels span {duty[chosen].min():.1f} to {duty[chosen].max():.1f} %, "
            f"they must reach below {reach_low} and above {reach_high} %")
    gain, offset = np.polyfit(control[chosen], duty[chosen], 1)
    residual = duty[chosen] - (gain * control[chosen] + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)


def plateaus(time, control, tolerance, minimum, lag=20e-9):
    """Intervals at least minimum long over which control moves less than tolerance in lag."""
    earlier = np.interp(time - lag, time, control)
    still = (np.abs(control - earlier) <= tolerance) & (time >= time[0] + lag)
    intervals = []
    start = None
    for index in range(len(time) + 1):
        if index < len(time) and still[index]:
            if start is None:
                start = index
            continue
        if start is not None and time[index - 1] - time[start] >= minimum:
            intervals.append((time[start], time[index - 1]))
        start = None
    return intervals


# ------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------

def step_delay(time, difference, output, level, edge):
    """Difference crossing zero to output crossing level, for one step."""
    source = crossings(time, difference, 0.0, edge)
    if len(source) == 0:
        raise MeasurementError(f"input never crosses zero ({edge})")
    start = source[0]
    targets = crossings(time, output, level, edge)
    targets = targets[targets > start]
    if len(targets) == 0:
        raise MeasurementError(f"output never follows ({edge})")
    return float(targets[0] - start)


def slower(delays):
    """The worst of a set of delays."""
    if not delays:
        raise MeasurementError("no delay")
    return max(delays)


def trip_point(sweep, output, level):
    """Input at which the comparator output first rises through level."""
    points = crossings(sweep, output, level, "rise")
    if len(points) != 1:
        raise MeasurementError(f"{len(points)} rising output crossings, one expected")
    return float(points[0])


def finite(value, name):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


# ------------------------------------------------------------------
# Held output
# ------------------------------------------------------------------

def held_level(time, value, level, start):
    """'high' or 'low' when value never leaves that side of level after start, else None."""
    if start >= time[-1]:
        raise MeasurementError("start lies after the record")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    final = value[-1] >= level
    if final and not np.any(falls > start):
        return "high"
    if not final and not np.any(rises > start):
        return "low"
    return None
