# ------------------------------------------------------------------
# test_pulses.py   minimum pulse figures against known answers
# ------------------------------------------------------------------

import pathlib
import tomllib

import numpy as np
import pytest

from todramp import pulses
from todramp.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 3.3
EDGE = 0.4
STEP = 0.05
TOLERANCE = {"min_on_ns": 0.02, "min_off_ns": 0.02, "forced_gap_ns": 0.02, "limit_rise_ns": 0.02,
             "limit_fall_ns": 0.02, "disable_ns": 0.02, "min_high_ns": 0.05, "min_low_ns": 0.05,
             "duty_pct": 0.02}


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def square(time, toggles, high=False):
    """Logic level that starts low (or high) and toggles at each time, with linear edges."""
    value = np.full_like(time, VDD if high else 0.0)
    sign = -1.0 if high else 1.0
    for moment in sorted(toggles):
        value += sign * VDD * np.clip((time - moment + EDGE / 2) / EDGE, 0.0, 1.0)
        sign = -sign
    return value


def write(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{value:.10e}" for value in
                                  [moment] + [columns[name][index] for name in columns]) + "\n")
    return path


def check(figures, expected):
    assert set(expected) <= set(figures)
    for name, value in expected.items():
        assert abs(figures[name] - value) <= TOLERANCE[name], (name, figures[name], value)


def moved_or_failed(measure, path, expected):
    try:
        figures = measure(path)
    except MeasurementError:
        return
    assert any(abs(figures[name] - value) > TOLERANCE[name] for name, value in expected.items())


# ------------------------------------------------------------------
# Stage alone
# ------------------------------------------------------------------

def stage_record(tmp_path, settings, inverted=False, scale=1.0):
    time = np.arange(0.0, settings["duration"], STEP)
    columns = {"v(gate)": square(time, settings["gate"]),
               "v(hyst)": square(time, settings["hyst"]),
               "v(en_int)": square(time, settings["en_int"]),
               "v(limited)": square(time, settings["limited"], high=inverted),
               "v(vdd)": np.full_like(time, VDD)}
    return write(tmp_path / "pulse_limit.txt", time * scale * 1e-9, columns)


def order_schedule(rise_delay, fall_delay, on, off, forced, disable):
    """Edge lists (ns) for one of each bench event per listed answer."""
    gate, hyst, enable, limited = [300.0, 500.0], [], [100.0], [300.0 + rise_delay, 500.0 + fall_delay]
    moment = 700.0
    for width in on:
        gate += [moment, moment + 3.0]
        limited += [moment + 0.4, moment + 0.4 + width]
        moment += 200.0

    gate.append(moment)
    limited.append(moment + 0.4)
    moment += 100.0
    for width in off:
        gate += [moment, moment + 3.0]
        limited += [moment + 0.5, moment + 0.5 + width]
        moment += 150.0
    for width in forced:
        hyst += [moment, moment + 100.0]
        limited += [moment + 0.6, moment + 0.6 + width]
        moment += 200.0
    gate.append(moment)
    limited.append(moment + 0.5)
    moment += 100.0

    for index, delay in enumerate(disable):
        gate += [moment, moment + 100.0]
        limited += [moment + 0.4, moment + 200.0 + delay]
        enable.append(moment + 200.0)
        if index < len(disable) - 1:
            enable.append(moment + 300.0)
        moment += 400.0
    return {"duration": moment + 100.0, "gate": gate, "hyst": hyst, "en_int": enable, "limited": limited}


def test_stage_known_answers(tmp_path):
    settings = case("pulse_tt")
    check(pulses.pulse_limit(stage_record(tmp_path, settings["input"])), settings["expect"])


def test_stage_time_factor_of_two_doubles_every_figure(tmp_path):
    settings = case("pulse_tt")
    figures = pulses.pulse_limit(stage_record(tmp_path, settings["input"], scale=2.0))
    check(figures, {name: 2 * value for name, value in settings["expect"].items()})


def test_stage_inverted_output_moves_or_fails(tmp_path):
    settings = case("pulse_tt")
    moved_or_failed(pulses.pulse_limit, stage_record(tmp_path, settings["input"], inverted=True),
                    settings["expect"])


@pytest.mark.parametrize("reverse", [False, True])
def test_stage_picks_the_worst_in_both_orders(tmp_path, reverse):
    settings = case("pulse_order")
    values = dict(settings["input"])
    if reverse:
        values = {name: value[::-1] if isinstance(value, list) else value for name, value in values.items()}
    figures = pulses.pulse_limit(stage_record(tmp_path, order_schedule(**values)))
    check(figures, settings["expect"])


def test_stage_removed_gap_fails(tmp_path):
    settings = dict(case("pulse_tt")["input"])
    settings["limited"] = [t for t in settings["limited"] if t not in (1001.19, 1028.32)]
    with pytest.raises(MeasurementError, match="removed"):
        pulses.pulse_limit(stage_record(tmp_path, settings))


def test_stage_missing_forced_gap_fails(tmp_path):
    settings = dict(case("pulse_tt")["input"])
    settings["limited"] = [t for t in settings["limited"] if t not in (1201.32, 1227.88)]
    with pytest.raises(MeasurementError, match="HYST"):
        pulses.pulse_limit(stage_record(tmp_path, settings))


# ------------------------------------------------------------------
# Whole generator
# ------------------------------------------------------------------

def runt_record(tmp_path, settings, pwm=None, inverted=False, scale=1.0, duration=None):
    time = np.arange(0.0, duration or settings["duration"], STEP)
    hyst = [edge for rise in settings["hyst"] for edge in (rise, rise + 125.0)]
    columns = {"v(pwm)": square(time, settings["pwm"] if pwm is None else pwm, high=inverted),
               "v(xdut.hyst)": square(time, hyst),
               "v(en)": square(time, [settings["enable"]]),
               "v(vdd)": np.full_like(time, VDD)}
    return write(tmp_path / "runt.txt", time * scale * 1e-9, columns)


@pytest.mark.parametrize("name", ["runt_upper", "runt_lower"])
def test_runt_known_answers(tmp_path, name):
    settings = case(name)
    check(pulses.runt(runt_record(tmp_path, settings["input"])), settings["expect"])


def test_runt_inverted_pwm_moves_the_figures(tmp_path):
    settings = case("runt_upper")
    figures = pulses.runt(runt_record(tmp_path, settings["input"], inverted=True))
    assert figures["duty_pct"] == pytest.approx(100 - 94.6, abs=0.02)
    assert figures["min_high_ns"] == pytest.approx(27.0, abs=0.05)


def test_runt_time_factor_of_two_doubles_the_widths(tmp_path):
    settings = case("runt_lower")
    figures = pulses.runt(runt_record(tmp_path, settings["input"], scale=2.0))
    assert figures["min_high_ns"] == pytest.approx(52.0, abs=0.1)
    assert figures["min_low_ns"] == pytest.approx(948.0, abs=0.1)
    assert figures["duty_pct"] == pytest.approx(5.2, abs=0.02)


def test_runt_held_high_reads_as_no_gap(tmp_path):
    settings = case("runt_upper")["input"]
    figures = pulses.runt(runt_record(tmp_path, settings, pwm=[605.0]))
    assert figures["min_low_ns"] == 0.0
    assert figures["duty_pct"] == pytest.approx(100.0, abs=0.02)


def test_runt_without_pulses_prints_the_sentinel(tmp_path):
    settings = case("runt_upper")["input"]
    figures = pulses.runt(runt_record(tmp_path, settings, pwm=[]))
    assert figures["min_high_ns"] == pulses.NO_PULSE_NS
    assert figures["min_low_ns"] == pulses.NO_PULSE_NS
    assert figures["duty_pct"] == 0.0


@pytest.mark.parametrize("reverse", [False, True])
def test_runt_picks_the_shortest_in_both_orders(tmp_path, reverse):
    settings = case("runt_order")
    values = settings["input"]
    gaps, widths = values["gaps"], values["pulses"]
    if reverse:
        gaps, widths = gaps[::-1], widths[::-1]

    upper = [605.0]
    for index, rise in enumerate(values["hyst"][1:]):
        upper += [rise + 1.0, rise + 1.0 + gaps[index % 2]]
    figures = pulses.runt(runt_record(tmp_path, values, pwm=upper))
    assert figures["min_low_ns"] == pytest.approx(settings["expect"]["min_low_ns"], abs=0.05)

    lower = []
    for index, rise in enumerate(values["hyst"]):
        lower += [rise + 200.0, rise + 200.0 + widths[index % 2]]
    figures = pulses.runt(runt_record(tmp_path, values, pwm=lower))
    assert figures["min_high_ns"] == pytest.approx(settings["expect"]["min_high_ns"], abs=0.05)


def test_runt_too_few_cycles_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ramp cycles"):
        pulses.runt(runt_record(tmp_path, case("runt_upper")["input"], duration=1500.0))


# ------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------

@pytest.mark.parametrize("bench, name", [("pulse_limit", "pulse_garbled.txt"),
                                         ("runt", "runt_missing_column.txt"),
                                         ("pulse_limit", "no_such_record.txt"),
                                         ("runt", "no_such_record.txt")])
def test_bad_record_fails(capsys, bench, name):
    with pytest.raises(MeasurementError):
        pulses.BENCHES[bench](CASES / name)
    assert pulses.main([bench, str(CASES / name)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures_only(tmp_path, capsys):
    settings = case("runt_lower")
    path = runt_record(tmp_path, settings["input"])
    assert pulses.main(["runt", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["min_high_ns", "min_low_ns", "duty_pct"]
