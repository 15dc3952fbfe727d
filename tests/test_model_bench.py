# ------------------------------------------------------------------
# test_model_bench.py   model bench measurements against known answers
# ------------------------------------------------------------------

import pathlib
import tomllib

import numpy as np
import pytest

from tests import synthetic
from todramp import model_bench
from todramp.model_bench import (CORE_COLUMNS, check_levels, core_parameters, model_duties,
                                 model_events, path_delays, predicted_period, ramp_extremes,
                                 triangle, worst_difference)
from todramp.waveform import MeasurementError, load_table

CASES = pathlib.Path(__file__).parent / "cases"
DT = 0.1e-9
VDD = 3.3


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


# ------------------------------------------------------------------
# Ideal oscillator core
# ------------------------------------------------------------------

def core_record(rise_slope, sink_ratio, vh, vl, t1, t2, iref, vref, cycles):
    """Ramp with sharp turns t1 after VH and t2 after VL, HYST switching at the turns."""
    fall_slope = (sink_ratio - 1) * rise_slope
    peak, valley = vh + rise_slope * t1, vl - fall_slope * t2
    rise_time, fall_time = (peak - valley) / rise_slope, (peak - valley) / fall_slope
    start = 100e-9
    time = np.arange(0.0, start + cycles * (rise_time + fall_time), DT)
    phase = np.mod(time - start, rise_time + fall_time)
    rising = (phase < rise_time) | (time < start)
    ramp = np.where(rising, valley + rise_slope * phase, peak - fall_slope * (phase - rise_time))
    ramp[time < start] = valley
    return {"scale": time, "v(ramp)": ramp,
            "v(vth)": np.where(rising, vh, vl),
            "v(hyst)": np.where(rising, 0.0, VDD),
            "v(vref)": np.full_like(time, vref),
            "v(vdd)": np.full_like(time, VDD),
            "i(v_pin)": iref + 0.1e-6 * np.sin(2e7 * time)}


def test_core_known_answers():
    settings = case("model_core")["input"]
    figures = core_parameters(core_record(**settings))
    assert figures["rise_slope"] == pytest.approx(2.4e6, rel=1e-3)
    assert figures["sink_ratio"] == pytest.approx(4.0, abs=0.01)
    assert figures["vh"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vl"] == pytest.approx(0.3, abs=1e-3)
    assert figures["t1"] == pytest.approx(5e-9, abs=0.2e-9)
    assert figures["t2"] == pytest.approx(3e-9, abs=0.2e-9)
    assert figures["iref"] == pytest.approx(10.2e-6, rel=0.01)
    assert figures["vref"] == pytest.approx(1.2, abs=1e-3)


def test_core_tells_t1_from_t2():
    settings = dict(case("model_core")["input"], t1=3e-9, t2=5e-9)
    figures = core_parameters(core_record(**settings))
    assert figures["t1"] == pytest.approx(3e-9, abs=0.2e-9)
    assert figures["t2"] == pytest.approx(5e-9, abs=0.2e-9)


def test_core_too_few_cycles_fails():
    settings = dict(case("model_core")["input"], cycles=1)
    with pytest.raises(MeasurementError):
        core_parameters(core_record(**settings))


def test_core_record_without_pin_current_fails(tmp_path):
    record = core_record(**case("model_core")["input"])
    path = tmp_path / "core.txt"
    synthetic.write(path, record["scale"][::10], {name: record[name][::10] for name in CORE_COLUMNS[:-1]})
    with pytest.raises(MeasurementError):
        load_table(path, CORE_COLUMNS)


def test_levels_and_period():
    settings = case("model_core")["input"]
    expect = case("model_core")["expect"]
    core = {name: settings[name] for name in settings if name != "cycles"}
    peak, valley = ramp_extremes(core)
    assert peak == pytest.approx(expect["peak_v"], abs=1e-4)
    assert valley == pytest.approx(expect["valley_v"], abs=1e-4)
    assert predicted_period(core) * 1e9 == pytest.approx(expect["period_ns"], abs=0.05)
    assert check_levels(core) == pytest.approx(expect["levels_v"], abs=1e-4)


def test_triangle_follows_both_slopes():
    settings = case("model_core")["input"]
    core = {name: settings[name] for name in settings if name != "cycles"}
    points = np.array(triangle(core, cycles=1))
    slopes = np.diff(points[:, 1]) / np.diff(points[:, 0])
    assert slopes[1] == pytest.approx(2.4e6, rel=1e-6)
    assert slopes[2] == pytest.approx(-7.2e6, rel=1e-6)


# ------------------------------------------------------------------
# PWM path
# ------------------------------------------------------------------

def edge(time, moment, rising):
    """Logic level with a 0.4 ns linear edge centred on moment."""
    shape = np.clip((time - moment) / 0.4e-9 + 0.5, 0.0, 1.0)
    return VDD * (shape if rising else 1 - shape)


def path_record(vc, cmp_rise, cmp_fall, out_rise, out_fall):
    time = np.arange(0.0, 1.2e-6, DT)
    points = np.array([(0, 0.3), (150e-9, 0.3), (525e-9, 1.2), (650e-9, 0.3), (1.2e-6, 0.3)])
    ramp = np.interp(time, points[:, 0], points[:, 1])
    up = 150e-9 + (vc - 0.3) / 2.4e6
    down = 525e-9 + (1.2 - vc) / 7.2e6
    cmp = np.minimum(edge(time, up + cmp_rise, True), edge(time, down + cmp_fall, False))
    pwm = np.maximum(edge(time, up + cmp_rise + out_fall, False),
                     edge(time, down + cmp_fall + out_rise, True))
    return {"scale": time, "v(ramp)": ramp, "v(vc)": np.full_like(time, vc),
            "v(cmp)": cmp, "v(pwm)": pwm, "v(vdd)": np.full_like(time, VDD)}


def test_path_known_answers():
    delays = path_delays(path_record(**case("model_path")["input"]))
    assert delays["cmp_rise"] == pytest.approx(7e-9, abs=0.05e-9)
    assert delays["cmp_fall"] == pytest.approx(5e-9, abs=0.05e-9)
    assert delays["out_rise"] == pytest.approx(1.5e-9, abs=0.05e-9)
    assert delays["out_fall"] == pytest.approx(1.0e-9, abs=0.05e-9)


def test_path_without_pwm_edge_fails():
    record = path_record(**case("model_path")["input"])
    record["v(pwm)"] = np.zeros_like(record["scale"])
    with pytest.raises(MeasurementError):
        path_delays(record)


# ------------------------------------------------------------------
# Duties and the worst difference
# ------------------------------------------------------------------

def events(name):
    return (CASES / name).read_text().splitlines()


def test_model_duties_from_the_edge_log():
    plateaus = [(0.0, 1.4e-6, 0.5), (1.45e-6, 2.6e-6, 0.8)]
    results = model_duties(events("model_events.txt"), plateaus)
    assert results[0][0] == pytest.approx(40.0, abs=1e-6)
    assert results[1][0] == pytest.approx(80.0, abs=1e-6)
    assert results[0][1] == pytest.approx(500e-9, abs=1e-15)


def test_model_log_that_is_garbled_or_incomplete_fails():
    with pytest.raises(MeasurementError):
        model_events(events("model_events_garbled.txt"))
    with pytest.raises(MeasurementError):
        model_events([line for line in events("model_events.txt") if line.startswith("pwm")])
    with pytest.raises(MeasurementError):
        model_events(["hyst 0.0 0", "pwm 3.0 0", "pwm 700.0 x"])


def test_plateau_without_a_full_cycle_fails():
    with pytest.raises(MeasurementError):
        model_duties(events("model_events.txt"), [(0.0, 0.9e-6, 0.5)])


@pytest.mark.parametrize("first, second", [([15.0, 50.0, 85.0], [15.2, 49.4, 85.1]),
                                           ([15.2, 49.4, 85.1], [15.0, 50.0, 85.0])])
def test_worst_difference_in_both_orders(first, second):
    assert worst_difference(first, second) == pytest.approx(0.6)


def test_worst_difference_of_unequal_lists_fails():
    with pytest.raises(MeasurementError):
        worst_difference([10.0, 20.0], [10.0])


# ------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------

def test_model_runs_at_the_predicted_duty(tmp_path):
    settings = case("model_core")["input"]
    core = {name: settings[name] for name in settings if name != "cycles"}
    parameters = {"RISE_PER_AMP": 2.4e6 / 10.2e-6, "SINK_RATIO": 4.0, "VH_PER_VREF": 1.0,
                  "VL_PER_VREF": 0.25, "T1": 5e-9, "T2": 3e-9, "CMP_RISE": 0.0, "CMP_FALL": 0.0,
                  "OUT_RISE": 0.0, "OUT_FALL": 0.0}
    levels = check_levels(core, fractions=(0.2, 0.7))
    plateaus = model_bench.schedule(core, levels)
    lines = model_bench.run_model(tmp_path, parameters, {"vref": 1.2, "iref": 10.2e-6}, plateaus)
    results = model_duties(lines, plateaus)
    assert results[0][0] == pytest.approx(20.0, abs=0.05)
    assert results[1][0] == pytest.approx(70.0, abs=0.05)
    assert results[0][1] * 1e9 == pytest.approx(518.67, abs=0.1)
