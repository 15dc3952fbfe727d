# ------------------------------------------------------------------
# test_measure.py   measurement code against known answers
# ------------------------------------------------------------------

import pathlib
import tomllib

import numpy as np
import pytest

from tests import synthetic
from todramp import post
from todramp.waveform import MeasurementError, fit_deviation, load_table, slower

CASES = pathlib.Path(__file__).parent / "cases"

TOLERANCE = {"freq_mhz": 0.006, "duty_pct": 0.15, "idd_ma": 0.001, "t1_ns": 0.2, "t2_ns": 0.2,
             "k": 0.02, "peak_v": 0.002, "valley_v": 0.002, "first_ramp_us": 0.002,
             "first_pulse_ns": 1.0, "duty_dev_pct": 0.3, "levels": 0,
             "period_ns": 1.5, "shortest_high_ns": 1.0, "shortest_low_ns": 1.0,
             "enable_faults": 0, "low_vc_pulses": 0, "glitch_pulses": 0,
             "amplitude_v": 0.001, "reset_step_mv": 0.3, "pair_drain_gate_v": 0.001}


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def record(tmp_path, name, **changes):
    settings = dict(case(name)["input"])
    settings.update(changes)
    enable = [tuple(pair) for pair in settings.pop("enable")]
    control = [tuple(pair) for pair in settings.pop("control")]
    duration = settings.pop("duration")
    time, columns = synthetic.generator(duration, enable, control, **settings)
    path = tmp_path / f"{name}.txt"
    synthetic.write(path, time, columns)
    return path


def check(figures, expected):
    for name, value in expected.items():
        assert abs(figures[name] - value) <= TOLERANCE[name], (name, figures[name], value)


# ------------------------------------------------------------------
# Whole generator
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["generator_nominal", "generator_low_duty", "generator_fast_ramp"])
def test_generator_known_answers(tmp_path, name):
    check(post.generator(record(tmp_path, name)), case(name)["expect"])


def test_generator_swapped_pwm_polarity_moves_duty(tmp_path):
    figures = post.generator(record(tmp_path, "generator_low_duty", inverted=True))
    assert abs(figures["duty_pct"] - (100 - 18.381)) <= TOLERANCE["duty_pct"]


def test_generator_ramp_figures_match_ramp_bench(tmp_path):
    path = record(tmp_path, "generator_nominal")
    figures = post.ramp(path)
    assert abs(figures["amplitude_v"] - (1.2120 - 0.2784)) <= 0.003
    assert abs(figures["reset_step_mv"]) < 1.0
    assert figures["pair_drain_gate_v"] == pytest.approx(0.9 - 0.2784, abs=0.003)


@pytest.mark.parametrize("dump_mv", [2.0, 4.0])
def test_reset_step_sign(tmp_path, dump_mv):
    figures = post.ramp(record(tmp_path, "generator_nominal", dump=dump_mv * 1e-3))
    assert figures["reset_step_mv"] == pytest.approx(dump_mv, abs=0.3)


def test_tap_change_leads_reset(tmp_path):
    figures = post.generator(record(tmp_path, "generator_nominal"))
    assert figures["select_lead_ns"] >= 0


# ------------------------------------------------------------------
# Ramp loop
# ------------------------------------------------------------------

def test_ramp_loop_known_answers(tmp_path):
    check(post.ramp_loop(record(tmp_path, "ramp_loop_nominal")), case("ramp_loop_nominal")["expect"])


def test_ramp_loop_double_slope_doubles_the_overshoot(tmp_path):
    figures = post.ramp_loop(record(tmp_path, "ramp_loop_nominal", slope=4.8e6))
    assert figures["amplitude_v"] - 0.9 == pytest.approx(2 * (0.9336 - 0.9), abs=0.001)


def test_ramp_loop_takes_the_last_period(tmp_path):
    path = record(tmp_path, "ramp_loop_nominal", duration=3.2e-6, dump=2e-3)
    figures = post.ramp_loop(path)
    assert figures["amplitude_v"] == pytest.approx(0.9336, abs=0.001)
    assert figures["reset_step_mv"] == pytest.approx(2.0, abs=0.3)


def test_ramp_loop_inverted_hyst_fails(tmp_path):
    time, columns = synthetic.generator(1.7e-6, [(0.0, 0), (50e-9, 1)], [(0.0, 0.75)], dt=0.02e-9)
    columns["v(xdut.hyst)"] = 3.3 - columns["v(xdut.hyst)"]
    path = tmp_path / "inverted.txt"
    synthetic.write(path, time, columns)
    with pytest.raises(MeasurementError, match="does not fall"):
        post.ramp_loop(path)


def test_ramp_loop_record_cut_before_a_whole_period_fails(tmp_path):
    with pytest.raises(MeasurementError, match="second one needed"):
        post.ramp_loop(record(tmp_path, "ramp_loop_nominal", duration=1.2e-6))


def test_ramp_loop_bad_records_fail(tmp_path):
    time, columns = synthetic.generator(1.7e-6, [(0.0, 0), (50e-9, 1)], [(0.0, 0.75)], dt=0.02e-9)
    no_pair = tmp_path / "no_pair.txt"
    synthetic.write(no_pair, time, columns, ["v(xdut.ramp)", "v(xdut.hyst)", "v(vdd)"])
    garbled = tmp_path / "garbled.txt"
    columns["v(xdut.ramp)"][9000] = np.nan
    synthetic.write(garbled, time, columns)
    for path in (no_pair, garbled, tmp_path / "absent.txt"):
        with pytest.raises(MeasurementError):
            post.ramp_loop(path)
        assert post.main(["ramp_loop", str(path)]) == 1


# ------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------

# startup and the short enable deck judge the same EN low state
@pytest.mark.parametrize("bench, name, caught", [("startup", "startup_nominal", 1),
                                                 ("enable", "enable_nominal", 2)])
def test_enable_state(tmp_path, bench, name, caught):
    measure = getattr(post, bench)
    check(measure(record(tmp_path, name)), case(name)["expect"])
    figures = measure(record(tmp_path, name, reset_follows_enable=False))
    assert figures["enable_faults"] >= caught


def test_startup_without_arming_latch_pulses(tmp_path):
    figures = post.startup(record(tmp_path, "startup_nominal", arming=False))
    assert figures["glitch_pulses"] >= 1
    assert figures["low_vc_pulses"] >= 1


def test_enable_needs_two_long_low_intervals(tmp_path):
    path = record(tmp_path, "enable_nominal", enable=[[0.0, 0], [0.4e-6, 1], [1.4e-6, 0], [1.5e-6, 1]])
    with pytest.raises(MeasurementError):
        post.enable(path)


def test_enable_missing_column_fails(tmp_path):
    path = record(tmp_path, "enable_nominal")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        post.enable(path)


# ------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------

def test_transfer_levels(tmp_path):
    figures = post.transfer(record(tmp_path, "transfer_levels"))
    check(figures, case("transfer_levels")["expect"])
    assert figures["gain_pct_per_v"] == pytest.approx(100 / 0.9336, rel=0.01)


def test_transfer_levels_with_settling_and_kickback(tmp_path):
    figures = post.transfer(record(tmp_path, "transfer_levels", control_tau=4e-9, kick=3e-3))
    check(figures, case("transfer_levels")["expect"])


def test_transfer_levels_that_miss_the_ends_fail(tmp_path):
    with pytest.raises(MeasurementError, match="must reach"):
        post.transfer(record(tmp_path, "transfer_narrow"))


def test_fit_deviation_of_a_centred_bump():
    control = [0.0, 1.0, 2.0, 3.0, 4.0]
    duty = [11.0, 30.5, 51.0, 69.5, 89.0]
    deviation, gain, _ = fit_deviation(control, duty)
    assert deviation == pytest.approx(0.8, abs=1e-9)
    assert gain == pytest.approx(19.5, abs=1e-9)
    assert fit_deviation(control[::-1], duty[::-1])[0] == pytest.approx(0.8, abs=1e-9)


def test_fit_deviation_skips_levels_outside_ten_to_ninety():
    control = [-1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    duty = [2.0, 11.0, 30.5, 50.0, 69.5, 89.0, 99.0]
    assert fit_deviation(control, duty)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("duty", [[13.0, 30.0, 50.0, 70.0, 89.0], [11.0, 30.0, 50.0, 70.0, 87.0]])
def test_fit_deviation_refuses_a_missed_end(duty):
    with pytest.raises(MeasurementError):
        fit_deviation([0, 1, 2, 3, 4], duty)


# ------------------------------------------------------------------
# PWM comparator
# ------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [1.3, -1.3])
def test_offset_sign(tmp_path, offset_mv):
    sweep = np.linspace(0.735, 0.765, 601)
    cmp = 3.3 / (1 + np.exp(-(sweep - 0.75 - offset_mv * 1e-3) / 0.2e-3))
    path = tmp_path / "offset.txt"
    synthetic.write(path, sweep, {"v(ramp)": sweep, "v(vc)": np.full_like(sweep, 0.75),
                                  "v(cmp)": cmp, "v(vdd)": np.full_like(sweep, 3.3)})
    assert post.offset(path)["vos_mv"] == pytest.approx(offset_mv, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(7e-9, 11e-9), (11e-9, 7e-9)])
def test_delay_takes_the_slower_edge(tmp_path, rise, fall):
    time = np.arange(0, 800e-9, 0.05e-9)
    difference = np.where((time >= 200e-9) & (time < 600e-9), 0.010, -0.010)
    output = np.zeros_like(time)
    output[(time >= 200e-9 + rise) & (time < 600e-9 + fall)] = 3.3
    path = tmp_path / "delay.txt"
    synthetic.write(path, time, {"v(ramp_gate)": 0.75 + difference / 2,
                                 "v(vc_gate)": 0.75 - difference / 2,
                                 "v(cmp)": output, "v(vdd)": np.full_like(time, 3.3)})
    figures = post.delay(path)
    assert figures["delay_ns"] == pytest.approx(11.0, abs=0.1)
    assert figures["rise_delay_ns"] == pytest.approx(rise * 1e9, abs=0.1)


def test_slower_of_unequal_delays_in_both_orders():
    assert slower([3.0, 5.0]) == 5.0
    assert slower([5.0, 3.0]) == 5.0


# ------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_columns.txt", "garbled_value.txt", "missing_column.txt"])
def test_bad_record_fails(name):
    with pytest.raises(MeasurementError):
        post.offset(CASES / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_table(tmp_path / "absent.txt", ["v(cmp)"])


def test_command_line_exit_codes(tmp_path, monkeypatch):
    assert post.main(["offset", str(CASES / "garbled_value.txt")]) == 1
    assert post.main(["offset", str(tmp_path / "absent.txt")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["offset"]) == 2
