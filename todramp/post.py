# ------------------------------------------------------------------
# post.py   figures of the todramp-pwm benches from ngspice records
# ------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from todramp.waveform import (MeasurementError, average, comparator_delays, count_pulses,
                              crossings, cycle_duty, finite, fit_deviation, high_time, load_table,
                              period_and_duty, plateaus, pulse_extremes, ramp_turns, sink_ratio, slower,
                              step_delay, trip_point)

RAMP = "v(xdut.ramp)"
HYST = "v(xdut.hyst)"
VTH = "v(xdut.vth)"
RESET = "v(xdut.reset)"
SELL = "v(xdut.sell)"
PWM = "v(pwm)"
VC = "v(vc)"
EN = "v(en)"
VDD = "v(vdd)"
PAIR_DRAIN = "v(xdut.x_hyst.stage1_n)"
IDD = "i(v_supply)"
SOK = "v(sok)"
MARK = "v(mark)"
SINK = "v(sink)"
PBIAS = "v(xdut.pbias)"

MEASURED_PERIODS = 3
SETTLE = 50e-9
LOW_FRACTION = 0.1
RAMP_LOW = 0.1
QUIET_WINDOW = 100e-9
LONG_ENABLE = 300e-9
GLITCH = 100e-9
LOW_CONTROL = 0.25
SETTLED = 0.01
SETTLED_SPAN = 1e-6
BIAS_SETTLED = 0.02
SUPPLY_FLOOR = 0.2
UVLO_LIMIT = 2.6
LONG_PULSE = 1.2
BROWNOUT_LOW = 2.4
BROWNOUT_GRACE = 0.5e-6
LATE_WINDOW = (2e-6, 5e-6)
NOMINAL_SINK = 10.0


def half_supply(table):
    return 0.5 * float(np.mean(table[VDD]))


# ------------------------------------------------------------------
# Whole generator
# ------------------------------------------------------------------

def generator(path):
    table = load_table(path, [PWM, RAMP, HYST, VTH, RESET, SELL, VDD, IDD])
    time, level = table["scale"], half_supply(table)

    period, duty, edges = period_and_duty(time, table[PWM], level, MEASURED_PERIODS)
    supply = -average(time, table[IDD], edges[0], edges[-1])

    peaks, valleys = ramp_turns(time, table[RAMP], table[HYST], level)
    t1, t2 = comparator_delays(time, table[RAMP], table[VTH], table[HYST], level)
    ratio = sink_ratio(time, table[RAMP], peaks[-MEASURED_PERIODS:], valleys[-MEASURED_PERIODS:])

    # tap change must lead the sink at every peak
    select = crossings(time, table[SELL], level, "rise")
    reset = crossings(time, table[RESET], level, "rise")
    leads = [r - select[select <= r][-1] for r in reset if np.any(select <= r)]
    if not leads:
        raise MeasurementError("no RESET edge after a SELL edge")

    high, low = pulse_extremes(time, table[PWM], level, edges[0], edges[-1])
    return {
        "period_ns": period * 1e9,
        "freq_mhz": 1e-6 / period,
        "duty_pct": duty,
        "idd_ma": supply * 1e3,
        "t1_ns": float(np.mean(t1[-MEASURED_PERIODS:])) * 1e9,
        "t2_ns": float(np.mean(t2[-MEASURED_PERIODS:])) * 1e9,
        "k": ratio,
        "peak_v": float(np.mean(peaks[-MEASURED_PERIODS:, 1])),
        "valley_v": float(np.mean(valleys[-MEASURED_PERIODS:, 1])),
        "select_lead_ns": float(min(leads)) * 1e9,
        "shortest_high_ns": high * 1e9,
        "shortest_low_ns": low * 1e9,
    }


def transfer_points(path):
    """VC level and duty of the last full ramp cycle on each VC plateau."""
    table = load_table(path, [PWM, HYST, VC, VDD])
    time, level = table["scale"], half_supply(table)
    starts = crossings(time, table[HYST], level, "rise")

    points = []
    for begin, end in plateaus(time, table[VC], 5e-3, 200e-9):
        inside = starts[(starts >= begin + SETTLE) & (starts <= end)]
        if len(inside) < 2:
            raise MeasurementError(f"no full ramp cycle on the plateau at {begin * 1e6:.2f} us")
        control = average(time, table[VC], begin + SETTLE, end)
        points.append((control, cycle_duty(time, table[PWM], level, inside[-2], inside[-1])))
    if len(points) < 13:
        raise MeasurementError(f"{len(points)} VC levels, at least 13 needed")
    return points


def transfer(path):
    points = transfer_points(path)
    deviation, gain, offset = fit_deviation([p[0] for p in points], [p[1] for p in points])
    return {"duty_dev_pct": deviation, "gain_pct_per_v": gain, "levels": len(points)}


def reset_steps(time, ramp, peaks, valleys):
    """Peak against the fall line extrapolated back to it, one per cycle."""
    # a charge step at turn-on shows positive, the rounding of a gradual sink turn-on negative
    steps = []
    for (tp, vp), (tv, vv) in zip(peaks, valleys):
        inside = (time >= tp + 0.25 * (tv - tp)) & (time <= tv - 0.25 * (tv - tp))
        gain, offset = np.polyfit(time[inside], ramp[inside], 1)
        steps.append(vp - (gain * tp + offset))
    return steps


def pair_drain_gate(table, start, stop):
    """Hysteretic pair drain above its gate, against |Vth| for saturation."""
    time = table["scale"]
    cycles = (time >= start) & (time <= stop)
    return float(np.max(table[PAIR_DRAIN][cycles] - table[RAMP][cycles]))


def ramp(path):
    table = load_table(path, [RAMP, HYST, VDD, PAIR_DRAIN])
    time, level = table["scale"], half_supply(table)
    peaks, valleys = ramp_turns(time, table[RAMP], table[HYST], level)
    peaks, valleys = peaks[-MEASURED_PERIODS:], valleys[-MEASURED_PERIODS:]
    return {"amplitude_v": float(np.mean(peaks[:, 1] - valleys[:, 1])),
            "reset_step_mv": float(np.mean(reset_steps(time, table[RAMP], peaks, valleys))) * 1e3,
            "pair_drain_gate_v": pair_drain_gate(table, peaks[0, 0], peaks[-1, 0])}


def ramp_loop(path):
    """Ramp figures of the last whole period of the ramp loop bench."""
    table = load_table(path, [RAMP, HYST, VDD, PAIR_DRAIN])
    time, level = table["scale"], half_supply(table)
    peaks, valleys = ramp_turns(time, table[RAMP], table[HYST], level)

    # sink polarity
    rises = crossings(time, table[HYST], level, "rise")
    falls = crossings(time, table[HYST], level, "fall")
    for rise, fall in zip(rises, falls[falls > rises[0]]):
        if np.interp(fall, time, table[RAMP]) >= np.interp(rise, time, table[RAMP]):
            raise MeasurementError(f"ramp does not fall while HYST is high at {rise * 1e6:.3f} us")

    # the first peak ends the ramp from ground, not a ramp from the valley
    if len(peaks) < 2:
        raise MeasurementError(f"{len(peaks)} ramp cycle after enable, a second one needed")

    peak, valley = peaks[-1:], valleys[-1:]
    return {"amplitude_v": float(peak[0, 1] - valley[0, 1]),
            "reset_step_mv": reset_steps(time, table[RAMP], peak, valley)[0] * 1e3,
            "pair_drain_gate_v": pair_drain_gate(table, peak[0, 0], rises[-1])}


def quiet_faults(table, ups, downs, level):
    """Count nodes that are not at rest at the end of every long EN low interval."""
    time = table["scale"]
    faults = 0
    lows = [(time[0], ups[0])] + [(down, ups[ups > down][0]) for down in downs if np.any(ups > down)]
    judged = 0
    for begin, end in lows:
        if end - begin < LONG_ENABLE:
            continue
        judged += 1
        window = (time >= end - QUIET_WINDOW) & (time < end)
        faults += int(np.max(table[RAMP][window]) > RAMP_LOW)
        for name in (HYST, "v(xdut.cmp)", PWM):
            faults += int(np.max(table[name][window]) > LOW_FRACTION * 2 * level)
    return faults, judged


def enable(path):
    table = load_table(path, [RAMP, HYST, PWM, EN, VDD, "v(xdut.cmp)"])
    time, level = table["scale"], half_supply(table)
    ups = crossings(time, table[EN], level, "rise")
    downs = crossings(time, table[EN], level, "fall")
    if len(ups) < 2 or len(downs) == 0:
        raise MeasurementError("EN must rise, fall and rise again")
    faults, judged = quiet_faults(table, ups, downs, level)
    if judged < 2:
        raise MeasurementError(f"{judged} EN low interval of at least {LONG_ENABLE * 1e9:.0f} ns, 2 needed")
    hyst = crossings(time, table[HYST], level, "rise")
    if not np.any((hyst > ups[0]) & (hyst < downs[0])):
        raise MeasurementError("the generator never ran before the disable")
    return {"enable_faults": faults}


def first_full_ramp(table, level, up, down):
    """Peak time of the first ramp that starts from the valley after EN rises at up."""
    time = table["scale"]
    hyst = crossings(time, table[HYST], level, "rise")
    hyst = hyst[(hyst > up) & (hyst < down)]
    falls = crossings(time, table[HYST], level, "fall")
    if len(hyst) < 2:
        raise MeasurementError(f"fewer than two ramps in the {(down - up) * 1e6:.2f} us after enable")
    after = falls[falls > hyst[1]]
    stop = after[0] if len(after) else down
    span = (time >= hyst[1]) & (time <= stop)
    return time[span][np.argmax(table[RAMP][span])]


def startup(path):
    table = load_table(path, [RAMP, HYST, PWM, EN, VC, VDD, "v(xdut.cmp)"])
    time, level = table["scale"], half_supply(table)
    ups = crossings(time, table[EN], level, "rise")
    downs = crossings(time, table[EN], level, "fall")
    if len(ups) == 0:
        raise MeasurementError("EN never rises")

    enables = []
    for up in ups:
        later = downs[downs > up]
        enables.append((up, later[0] if len(later) else time[-1]))

    faults, _ = quiet_faults(table, ups, downs, level)

    main, low_control, glitch = None, 0, 0
    for up, down in enables:
        control = float(np.interp(up, time, table[VC]))
        if down - up < GLITCH:
            glitch += count_pulses(time, table[PWM], level, up, up + 1e-6)
        elif control < LOW_CONTROL:
            low_control += count_pulses(time, table[PWM], level, up, down)
        elif main is None:
            main = (up, down)
    if main is None:
        raise MeasurementError("no normal enable in the record")

    up, down = main
    peak_time = first_full_ramp(table, level, up, down)

    pulse_rise = crossings(time, table[PWM], level, "rise")
    pulse_fall = crossings(time, table[PWM], level, "fall")
    pulse_rise = pulse_rise[(pulse_rise > up) & (pulse_rise < down)]
    if len(pulse_rise) == 0:
        raise MeasurementError("no PWM pulse after enable")
    width = pulse_fall[pulse_fall > pulse_rise[0]]
    if len(width) == 0:
        raise MeasurementError("first PWM pulse never ends")

    return {"first_ramp_us": (peak_time - up) * 1e6,
            "first_pulse_ns": (width[0] - pulse_rise[0]) * 1e9,
            "enable_faults": faults,
            "low_vc_pulses": low_control,
            "glitch_pulses": glitch}


def high_intervals(time, pwm, level):
    """(start, end) of every PWM high interval; end is None while still high at the record end."""
    rises = crossings(time, pwm - level, 0.0, "rise")
    falls = crossings(time, pwm - level, 0.0, "fall")
    starts = list(rises)
    if pwm[0] >= level[0]:
        starts.insert(0, time[0])
    intervals = []
    for start in starts:
        ends = falls[falls > start]
        intervals.append((start, float(ends[0]) if len(ends) else None))
    return intervals


def rising_level(table, floor):
    """Half the supply as it moves, with a floor to keep out noise near 0 V."""
    supply = table[VDD]
    return 0.5 * np.maximum(supply, floor * float(np.max(supply)))


def supply_at(time, supply, moments):
    return [float(np.interp(moment, time, supply)) for moment in moments]


def first_crossing(time, value, level, edge, after, what):
    found = crossings(time, value, level, edge)
    found = found[found > after]
    if len(found) == 0:
        raise MeasurementError(f"{what} never happens")
    return float(found[0])


def mean_width(intervals, start, stop):
    """Mean width of the whole high intervals that lie in [start, stop], 0 with none."""
    widths = [end - begin for begin, end in intervals
              if end is not None and begin >= start and end <= stop]
    return float(np.mean(widths)) if widths else 0.0


def powerup(path):
    table = load_table(path, [PWM, VDD, SOK])
    time, pwm, supply = table["scale"], table[PWM], table[VDD]
    final = float(supply[-1])
    if final <= UVLO_LIMIT:
        raise MeasurementError(f"VDD ends at {final:.3f} V, below {UVLO_LIMIT} V")

    settled = settled_after(time, supply, final, SETTLED)
    if settled + SETTLED_SPAN > time[-1]:
        raise MeasurementError("VDD settles less than 1 us before the record ends")

    level = rising_level(table, SUPPLY_FLOOR)
    intervals = high_intervals(time, pwm, level)
    on_time = mean_width(intervals, settled, time[-1])

    # pulses before settling, judged by the supply at their start and their width
    early, widths = 0, []
    for begin, end in intervals:
        if begin >= settled:
            continue
        width = (end if end is not None else time[-1]) - begin
        widths.append(width)
        if np.interp(begin, time, supply) < UVLO_LIMIT or width > LONG_PULSE * on_time:
            early += 1

    below = supply < UVLO_LIMIT
    sok_rise = first_crossing(time, table[SOK] - level, 0.0, "rise", time[0], "SOK rising")
    return {"powerup_pulses": early,
            "longest_pulse_ns": max(widths, default=0.0) * 1e9,
            "settled_on_ns": on_time * 1e9,
            "highest_pwm_v": float(np.max(pwm[below])) if np.any(below) else 0.0,
            "sok_rise_v": supply_at(time, supply, [sok_rise])[0]}


def settled_after(time, value, final, tolerance):
    """First time from which value stays within tolerance (a fraction) of final."""
    away = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    return float(time[away[-1] + 1]) if len(away) else float(time[0])


def powerup_enable(path):
    table = load_table(path, [RAMP, HYST, PWM, EN, VDD, SOK, PBIAS])
    time, supply = table["scale"], table[VDD]
    final = float(supply[-1])
    level = 0.5 * final
    settled = settled_after(time, supply, final, SETTLED)

    up = first_crossing(time, table[EN], level, "rise", time[0], "EN rising")
    if up <= settled:
        raise MeasurementError("EN rises before VDD has settled")
    sok_rise = first_crossing(time, table[SOK], level, "rise", time[0], "SOK rising")
    peak_time = first_full_ramp(table, level, up, time[-1])

    # bias from the drop across the reference diode, settled at the record end
    drop = supply - table[PBIAS]
    return {"first_ramp_us": (peak_time - up) * 1e6,
            "sok_after_vdd_us": (sok_rise - settled) * 1e6,
            "bias_after_vdd_us": (settled_after(time, drop, float(drop[-1]), BIAS_SETTLED) - settled) * 1e6}


def brownout(path):
    table = load_table(path, [PWM, VDD, SOK])
    time, pwm, supply = table["scale"], table[PWM], table[VDD]
    nominal = float(supply[0])
    level = rising_level(table, SUPPLY_FLOOR)
    intervals = high_intervals(time, pwm, level)

    dip = first_crossing(time, supply, (1 - SETTLED) * nominal, "fall", time[0], "the supply dip")
    below = first_crossing(time, supply, BROWNOUT_LOW, "fall", time[0], f"VDD under {BROWNOUT_LOW} V")
    back = first_crossing(time, supply, UVLO_LIMIT, "rise", below, f"VDD back above {UVLO_LIMIT} V")
    on_time = mean_width(intervals, time[0], dip)
    if on_time <= 0:
        raise MeasurementError("no whole PWM pulse before the supply dip")

    # any PWM high that reaches into the window counts
    window = (below + BROWNOUT_GRACE, back)
    caught = sum(1 for begin, end in intervals
                 if begin < window[1] and (end is None or end > window[0]))

    after = [(begin, end) for begin, end in intervals if begin > back]
    if not after or after[0][1] is None:
        raise MeasurementError("no whole PWM pulse after the supply is back")
    first = after[0][1] - after[0][0]

    sok_fall = first_crossing(time, table[SOK] - level, 0.0, "fall", dip, "SOK falling in the dip")
    sok_rise = first_crossing(time, table[SOK] - level, 0.0, "rise", sok_fall, "SOK rising after the dip")
    fall_v, rise_v = supply_at(time, supply, [sok_fall, sok_rise])
    return {"brownout_pulses": caught,
            "recovery_pulse_ns": first * 1e9,
            "recovery_pulse_ratio": first / on_time,
            "settled_on_ns": on_time * 1e9,
            "sok_fall_v": fall_v,
            "sok_rise_v": rise_v}


def ref_loss(path):
    table = load_table(path, [PWM, VDD, SOK, MARK])
    time, pwm = table["scale"], table[PWM]
    lost = first_crossing(time, table[MARK], 0.5, "rise", time[0], "the loss mark")
    if lost + LATE_WINDOW[1] > time[-1]:
        raise MeasurementError("record ends less than 5 us after the loss")

    level = rising_level(table, SUPPLY_FLOOR)
    intervals = high_intervals(time, pwm, level)
    longest = max(((end if end is not None else time[-1]) - begin
                   for begin, end in intervals if end is None or end > lost), default=0.0)
    late = high_time(time, pwm - level, 0.0, lost + LATE_WINDOW[0], lost + LATE_WINDOW[1])

    figures = {"ref_loss_high_ns": longest * 1e9, "ref_loss_late_high_ns": late * 1e9}

    # the SOK delay is a record figure, left out where SOK never falls so that
    # the rows above still show how long PWM stayed high
    sok_falls = crossings(time, table[SOK] - level, 0.0, "fall")
    sok_falls = sok_falls[sok_falls > lost]
    if len(sok_falls):
        figures["sok_fall_ns"] = (sok_falls[0] - lost) * 1e9
    return figures


def iref_fade(path):
    """Sink current (uA, from the marker source) at the SOK fall during the fade."""
    table = load_table(path, [PWM, VDD, SOK, SINK])
    time, sink = table["scale"], table[SINK]
    if abs(float(sink[0]) - NOMINAL_SINK) > 0.01 * NOMINAL_SINK:
        raise MeasurementError(f"sink starts at {float(sink[0]):.3g} uA, not {NOMINAL_SINK:g} uA")
    falling = np.nonzero(sink < (1 - SETTLED) * NOMINAL_SINK)[0]
    if len(falling) == 0:
        raise MeasurementError("the sink never fades")
    start = float(time[falling[0]])

    level = rising_level(table, SUPPLY_FLOOR)
    if np.interp(start, time, table[SOK] - level) <= 0:
        raise MeasurementError("SOK is not high when the fade starts")
    pulses = [interval for interval in high_intervals(time, table[PWM], level)
              if interval[1] is not None and interval[1] < start]
    if not pulses:
        raise MeasurementError("no whole PWM pulse before the fade")

    fall = first_crossing(time, table[SOK] - level, 0.0, "fall", start, "SOK falling in the fade")
    trip = float(np.interp(fall, time, sink))
    return {"iref_trip_pct": 100.0 * trip / NOMINAL_SINK, "iref_trip_ua": trip}


# ------------------------------------------------------------------
# PWM comparator alone
# ------------------------------------------------------------------

def offset(path):
    table = load_table(path, ["v(ramp)", "v(vc)", "v(cmp)", VDD])
    sweep = table["v(ramp)"] - table["v(vc)"]
    return {"vos_mv": trip_point(sweep, table["v(cmp)"], half_supply(table)) * 1e3}


def delay(path):
    table = load_table(path, ["v(ramp_gate)", "v(vc_gate)", "v(cmp)", VDD])
    time, level = table["scale"], half_supply(table)
    difference = table["v(ramp_gate)"] - table["v(vc_gate)"]
    middle = time[-1] / 2
    first, second = time <= middle, time > middle
    rising = step_delay(time[first], difference[first], table["v(cmp)"][first], level, "rise")
    falling = step_delay(time[second], difference[second], table["v(cmp)"][second], level, "fall")
    return {"delay_ns": slower([rising, falling]) * 1e9,
            "rise_delay_ns": rising * 1e9, "fall_delay_ns": falling * 1e9}


BENCHES = {"generator": generator, "transfer": transfer, "ramp": ramp, "ramp_loop": ramp_loop,
           "startup": startup, "enable": enable, "powerup": powerup, "powerup_enable": powerup_enable,
           "brownout": brownout, "ref_loss": ref_loss, "iref_fade": iref_fade,
           "offset": offset, "delay": delay}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    arguments = parser.parse_args(argv)

    record = arguments.record
    if record is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("post: no record given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        record = os.path.join(folder, arguments.bench + ".txt")
    try:
        figures = BENCHES[arguments.bench](record)
        for name, value in figures.items():
            print(f"{name} = {finite(float(value), name):.6g}")
    except MeasurementError as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
