# ------------------------------------------------------------------
# synthetic.py   ideal generator records with known answers
# ------------------------------------------------------------------

import numpy as np

COLUMNS = ["v(pwm)", "v(xdut.ramp)", "v(xdut.hyst)", "v(xdut.vth)", "v(xdut.reset)",
           "v(xdut.sell)", "v(xdut.cmp)", "v(xdut.x_hyst.stage1_n)", "v(en)", "v(vc)", "v(vdd)", "i(v_supply)"]


def step(value, time):
    """Piecewise-constant schedule [(t, v), ...] sampled at time."""
    times = np.array([t for t, _ in value])
    values = np.array([v for _, v in value])
    return values[np.searchsorted(times, time, side="right") - 1]


def generator(duration, enable, control, slope=2.4e6, ratio=4.0, high=1.2, low=0.3,
              rise_delay=5e-9, fall_delay=3e-9, vdd=3.3, supply=-0.15e-3, dt=0.1e-9,
              arming=True, reset_follows_enable=True, inverted=False, control_tau=0.0,
              kick=0.0, dump=0.0):
    """Discrete-time ideal loop: ramp, hysteretic comparator with delays, control logic."""
    time = np.arange(0.0, duration, dt)
    en = step(enable, time) > 0.5
    vc = step(control, time)
    record = {name: np.zeros_like(time) for name in COLUMNS}

    ramp, hyst, armed = 0.0, False, False
    pending = None
    was_reset = True
    for index, now in enumerate(time):
        reset = hyst or (not en[index] and reset_follows_enable)
        select_high = (not hyst) or (not en[index])
        threshold = high if select_high else low
        if pending is not None and now >= pending[0] - 1e-15:
            previous = hyst
            hyst = pending[1]
            pending = None
            if hyst and not previous:
                armed = armed or en[index]
        if not en[index]:
            armed = False
        above = ramp > threshold
        if pending is None and above != hyst:
            pending = (now + (rise_delay if above else fall_delay), above)

        cmp = ramp > vc[index]
        gate = en[index] and (armed or not arming) and not cmp
        if inverted:
            gate = not gate
        record["v(pwm)"][index] = vdd * gate
        record["v(xdut.ramp)"][index] = ramp
        record["v(xdut.hyst)"][index] = vdd * hyst
        record["v(xdut.vth)"][index] = threshold
        record["v(xdut.reset)"][index] = vdd * reset
        record["v(xdut.sell)"][index] = vdd * (not select_high)
        record["v(xdut.cmp)"][index] = vdd * cmp
        record["v(en)"][index] = vdd * en[index]

        if reset and not was_reset:
            ramp -= dump
        was_reset = reset
        ramp += dt * (slope - (ratio * slope if reset else 0.0))
        ramp = max(ramp, 0.0)

    # VC pin: source network and comparator kickback
    if control_tau > 0:
        filtered = np.copy(vc)
        for index in range(1, len(vc)):
            filtered[index] = filtered[index - 1] + dt / control_tau * (vc[index] - filtered[index - 1])
        vc = filtered
    if kick:
        edges = np.nonzero(np.diff(record["v(xdut.hyst)"]) > 0)[0]
        for edge in edges:
            vc[edge:edge + int(5e-9 / dt)] += kick
    record["v(vc)"] = vc
    record["v(xdut.x_hyst.stage1_n)"] = np.full_like(time, 0.9)
    record["v(vdd)"] = np.full_like(time, vdd)
    record["i(v_supply)"] = np.full_like(time, supply)
    return time, record


def write(path, time, record, columns=None):
    columns = columns or list(record)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for index in range(len(time)):
            handle.write(" ".join(f"{value:.9e}" for value in
                                  [time[index]] + [record[c][index] for c in columns]) + "\n")
