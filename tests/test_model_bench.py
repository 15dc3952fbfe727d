# ------------------------------------------------------------------
# test_model_bench.py   model bench measurements against known answers
# ------------------------------------------------------------------

import json
import pathlib
import tomllib

import numpy as np
import pytest

from tests import synthetic
from todramp import model_bench
from todramp.model_bench import (CORE_COLUMNS, check_levels, core_parameters, middle_frequency,
                                 model_defines, model_duties, model_events, parameter_figures,
                                 path_delays, predicted_period, pulse_parameters, ramp_extremes,
                                 read_figures, supervision_parameters, triangle, worst_difference)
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
    assert figures["vdd"] == pytest.approx(VDD, abs=1e-6)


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
        model_events([line for line in events("model_events.txt") if not line.startswith("sok")])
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
# Supervision and pulse limit figures
# ------------------------------------------------------------------

def lines(name):
    return (CASES / name).read_text().splitlines()


def test_supervision_known_answers():
    parameters = supervision_parameters(lines("model_supply_ok.txt"), vdd=3.0)
    assert parameters["UVLO_RISE"] == pytest.approx(2.781, abs=1e-9)
    assert parameters["UVLO_FALL"] == pytest.approx(2.563, abs=1e-9)
    assert parameters["VREF_OK"] == pytest.approx(0.912, abs=1e-9)
    assert parameters["IREF_OK"] == pytest.approx(5.2e-6, rel=1e-9)
    assert parameters["SOK_DELAY"] == 0.0


def test_supervision_with_swapped_thresholds_fails():
    with pytest.raises(MeasurementError):
        supervision_parameters(lines("model_supply_ok_swapped.txt"), vdd=3.0)


def test_supervision_threshold_above_the_supply_fails():
    with pytest.raises(MeasurementError):
        supervision_parameters(lines("model_supply_ok.txt"), vdd=2.7)


def test_supervision_record_garbled_or_missing_fails():
    with pytest.raises(MeasurementError):
        supervision_parameters(lines("model_supply_ok_garbled.txt"), vdd=3.0)
    for dropped in ("uvlo_fall_v", "iref_ok_ua"):
        record = [line for line in lines("model_supply_ok.txt") if not line.startswith(dropped)]
        with pytest.raises(MeasurementError):
            supervision_parameters(record, vdd=3.0)
    with pytest.raises(MeasurementError):
        supervision_parameters([], vdd=3.0)


def test_pulse_known_answers():
    parameters = pulse_parameters(lines("model_pulse_limit.txt"))
    assert parameters["T_ON_MIN"] == pytest.approx(24.0e-9, rel=1e-9)
    assert parameters["T_OFF_MIN"] == pytest.approx(27.5e-9, rel=1e-9)


def test_pulse_record_garbled_or_missing_fails():
    with pytest.raises(MeasurementError):
        pulse_parameters(["min_on_ns = 24.0"])
    with pytest.raises(MeasurementError):
        pulse_parameters(["min_on_ns = 24.0", "min_off_ns = nan"])
    with pytest.raises(MeasurementError):
        pulse_parameters(["min_on_ns = 24.0", "min_off_ns = -3.0"])


def test_figure_printed_twice_fails():
    with pytest.raises(MeasurementError):
        read_figures(["min_on_ns = 24.0", "min_on_ns = 26.0", "min_off_ns = 27.5"],
                     ("min_on_ns", "min_off_ns"))


# ------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------

STAGES = {"UVLO_RISE": 2.75, "UVLO_FALL": 2.55, "VREF_OK": 0.9, "IREF_OK": 5e-6,
          "SOK_DELAY": 0.0, "T_ON_MIN": 30e-9, "T_OFF_MIN": 20e-9}
PINS = {"vdd": 3.3, "vref": 1.2, "iref": 10.2e-6}


def ideal_core():
    settings = case("model_core")["input"]
    return {name: settings[name] for name in settings if name != "cycles"}


def ideal_parameters(**changes):
    parameters = {"RISE_PER_AMP": 2.4e6 / 10.2e-6, "SINK_RATIO": 4.0, "VH_PER_VREF": 1.0,
                  "VL_PER_VREF": 0.25, "T1": 5e-9, "T2": 3e-9, "CMP_RISE": 0.0, "CMP_FALL": 0.0,
                  "OUT_RISE": 0.0, "OUT_FALL": 0.0, **STAGES}
    parameters.update(changes)
    return parameters


def intervals(steps, level, start, stop):
    """Lengths of the runs at level that begin and end inside [start, stop] (s)."""
    runs, began = [], None
    for moment, value in steps:
        if value == level and began is None:
            began = moment
        elif value != level and began is not None:
            if start <= began and moment <= stop and moment > began:
                runs.append(moment - began)
            began = None
    return runs


def test_model_runs_at_the_predicted_duty(tmp_path):
    core = ideal_core()
    levels = check_levels(core, fractions=(0.2, 0.7))
    plateaus = model_bench.schedule(core, levels)
    lines = model_bench.run_model(tmp_path, ideal_parameters(), PINS, plateaus)
    results = model_duties(lines, plateaus)
    assert results[0][0] == pytest.approx(20.0, abs=0.05)
    assert results[1][0] == pytest.approx(70.0, abs=0.05)
    assert results[0][1] * 1e9 == pytest.approx(518.67, abs=0.1)


def test_model_without_a_parameter_or_pin_fails(tmp_path):
    parameters = ideal_parameters()
    del parameters["T_OFF_MIN"]
    with pytest.raises(MeasurementError):
        model_defines(parameters)
    plateaus = [(0.0, 2e-6, 0.75)]
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, ideal_parameters(), {"vref": 1.2, "iref": 10.2e-6}, plateaus)


def test_model_supply_dip_follows_both_thresholds(tmp_path):
    # VDD steps 3.3, 2.65, 2.2, 2.65, 3.3 V: SOK falls only below UVLO_FALL
    # and rises only above UVLO_RISE
    changes = [("vdd", 2.0e-6, 2.65), ("vdd", 2.5e-6, 2.2), ("vdd", 3.5e-6, 2.65),
               ("vdd", 4.0e-6, 3.3)]
    lines = model_bench.run_model(tmp_path, ideal_parameters(), PINS, [(0.0, 6e-6, 0.75)],
                                  changes=changes)
    found = model_events(lines)
    sok = [(moment, level) for moment, level in found["sok"] if moment > 0]
    assert [level for _, level in sok] == [0.0, 1.0]
    assert sok[0][0] == pytest.approx(2.5e-6, abs=1e-12)
    assert sok[1][0] == pytest.approx(4.0e-6, abs=1e-12)
    pwm = found["pwm"]
    assert not [moment for moment, level in pwm if level == 1.0 and 2.5e-6 <= moment <= 4.0e-6]
    assert [level for moment, level in pwm if moment <= 2.5e-6][-1] == 0.0
    first = min(moment for moment, level in pwm if level == 1.0 and moment > 4.0e-6)
    assert first > min(moment for moment, level in found["hyst"] if level == 1.0 and moment > 4.0e-6)


@pytest.mark.parametrize("kind", ["vref", "iref"])
def test_model_reference_loss_holds_pwm_low(tmp_path, kind):
    lines = model_bench.run_model(tmp_path, ideal_parameters(), PINS, [(0.0, 4e-6, 1.3)],
                                  changes=[(kind, 2.0e-6, 0.0)])
    found = model_events(lines)
    assert found["sok"][-1] == (pytest.approx(2.0e-6, abs=1e-12), 0.0)
    assert found["pwm"][-1] == (pytest.approx(2.0e-6, abs=1e-12), 0.0)


def test_model_stretches_a_runt_pulse_to_the_minimum_on_time(tmp_path):
    core = ideal_core()
    level = core["vl"] - 0.7 * (core["vl"] - ramp_extremes(core)[1])
    lines = model_bench.run_model(tmp_path, ideal_parameters(), PINS, [(0.0, 4e-6, level)])
    highs = intervals(model_events(lines)["pwm"], 1.0, 1e-6, 4e-6)
    assert len(highs) >= 5
    assert min(highs) == pytest.approx(30e-9, abs=1e-12)
    assert max(highs) == pytest.approx(30e-9, abs=1e-12)


def test_model_forces_the_minimum_gap_above_the_peak(tmp_path):
    lines = model_bench.run_model(tmp_path, ideal_parameters(), PINS, [(0.0, 4e-6, 1.3)])
    found = model_events(lines)
    lows = intervals(found["pwm"], 0.0, 1e-6, 4e-6)
    assert len(lows) >= 5
    assert min(lows) == pytest.approx(20e-9, abs=1e-12)
    assert max(lows) == pytest.approx(20e-9, abs=1e-12)
    duty = model_duties(lines, [(0.0, 4e-6, 1.3)])[0][0]
    assert duty == pytest.approx(100 * (1 - 20 / 518.67), abs=0.05)


# ------------------------------------------------------------------
# Block figures and the model's own bench
# ------------------------------------------------------------------

def test_parameter_figures_known_answers():
    figures = parameter_figures(dict(ideal_core(), vdd=3.3), ideal_parameters(CMP_RISE=7e-9))
    assert figures["rise_per_amp_v_per_us_ua"] == pytest.approx(2.4 / 10.2)
    assert figures["rise_slope_v_per_us"] == pytest.approx(2.4)
    assert figures["t1_ns"] == pytest.approx(5.0)
    assert figures["t2_ns"] == pytest.approx(3.0)
    assert figures["cmp_rise_ns"] == pytest.approx(7.0)
    assert figures["iref_ok_ua"] == pytest.approx(5.0)
    assert figures["t_on_min_ns"] == pytest.approx(30.0)
    assert figures["iref_ua"] == pytest.approx(10.2)
    assert "freq_mhz" not in figures and "duty_error_pct" not in figures


def test_parameter_figures_without_a_block_figure_fails():
    parameters = ideal_parameters()
    del parameters["OUT_FALL"]
    with pytest.raises(MeasurementError):
        parameter_figures(dict(ideal_core(), vdd=3.3), parameters)
    with pytest.raises(MeasurementError):
        parameter_figures(ideal_core(), ideal_parameters())


def test_middle_frequency_known_answer():
    assert middle_frequency([(20.0, 500e-9), (50.0, 400e-9), (80.0, 500e-9)]) == pytest.approx(2.5)


@pytest.mark.parametrize("results", [[], [(50.0, 0.0)], [(50.0, float("nan"))]])
def test_middle_frequency_without_a_period_fails(results):
    with pytest.raises(MeasurementError):
        middle_frequency(results)


def test_blocks_bench_gives_the_model_frequency(tmp_path, monkeypatch):
    core = dict(ideal_core(), vdd=3.3)
    levels = check_levels(core)
    monkeypatch.setattr(model_bench, "block_parameters",
                        lambda folder, header, netlist: (core, levels, ideal_parameters(), PINS))
    figures = model_bench.blocks_bench(tmp_path, "header.spice", "cells.spice")
    assert figures["freq_mhz"] == pytest.approx(1e3 / 518.67, abs=1e-3)
    assert figures["sink_ratio"] == pytest.approx(4.0)
    assert "duty_error_pct" not in figures
    record = json.loads((tmp_path / "model.json").read_text())
    duties = [level["model_duty_pct"] for level in record["levels"]]
    assert duties == pytest.approx([15.0, 32.5, 50.0, 67.5, 85.0], abs=0.05)


def test_main_without_the_run_folder_or_with_an_unknown_bench_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["blocks"]) == 2
    with pytest.raises(SystemExit):
        model_bench.main(["levels"])


# ------------------------------------------------------------------
# Transfer record
# ------------------------------------------------------------------

def test_transfer_rows_tell_the_minimum_gap_from_switching():
    from todramp.model_record import describe, summary
    rows = [(vc, duty, 500e-9, describe(duty, vc, peak=1.212, valley=0.278))
            for vc, duty in ((0.25, 0.0), (0.75, 50.0), (1.25, 96.1), (1.30, 100.0))]
    assert [row[3] for row in rows] == ["PWM stays low", "", "minimum gap only", "PWM stays high"]
    inside, low, high = summary(rows)
    assert inside == [(0.75, 50.0)]
    assert low == [0.25]
    assert high == [1.25, 1.30]


def test_model_with_transparent_stages_holds_pwm_high_above_the_peak(tmp_path):
    parameters = ideal_parameters(UVLO_RISE=0.0, UVLO_FALL=0.0, VREF_OK=0.0, IREF_OK=0.0,
                                  SOK_DELAY=0.0, T_ON_MIN=0.0, T_OFF_MIN=0.0)
    lines = model_bench.run_model(tmp_path, parameters, PINS, [(0.0, 4e-6, 1.3)])
    assert model_duties(lines, [(0.0, 4e-6, 1.3)])[0][0] == 100.0
    assert [level for _, level in model_events(lines)["pwm"]] == [0.0, 1.0]
