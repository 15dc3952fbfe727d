# ------------------------------------------------------------------
# test_system.py   power-up, brown-out and reference loss figures
# ------------------------------------------------------------------

import pathlib
import tomllib

import numpy as np
import pytest

from tests import synthetic
from todramp import post
from todramp.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 1e-9

TOLERANCE = {"powerup_pulses": 0, "longest_pulse_ns": 2.0, "settled_on_ns": 2.0, "highest_pwm_v": 0.01,
             "sok_rise_v": 0.005, "sok_fall_v": 0.005, "brownout_pulses": 0, "recovery_pulse_ns": 2.0,
             "recovery_pulse_ratio": 0.01, "ref_loss_high_ns": 2.0, "ref_loss_late_high_ns": 2.0,
             "sok_fall_ns": 2.0, "iref_trip_pct": 0.05, "iref_trip_ua": 0.005}


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def check(figures, expected):
    for name, value in expected.items():
        assert abs(figures[name] - value) <= TOLERANCE[name], (name, figures[name], value)


def pulse_train(time, pulses):
    schedule = [(0.0, 0.0)] + [edge for start, stop in pulses for edge in ((start, 1.0), (stop, 0.0))]
    return synthetic.step(schedule, time)


def supervised(supply, rise, fall):
    """SOK of an ideal undervoltage comparator with hysteresis."""
    state, result = False, np.zeros_like(supply)
    for index, level in enumerate(supply):
        state = level > (fall if state else rise)
        result[index] = state
    return result


def write(tmp_path, name, time, columns):
    path = tmp_path / f"{name}.txt"
    synthetic.write(path, time, columns)
    return path


# ------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------

def powerup_record(tmp_path, pulses=None, duration=None, inverted=False):
    settings = case("powerup_pulses")["input"]
    pulses = settings["pulses"] if pulses is None else pulses
    time = np.arange(0.0, duration or settings["duration"], STEP)
    supply = settings["vdd"] * np.minimum(time / settings["ramp"], 1.0)
    train = pulse_train(time, pulses)
    if inverted:
        train = 1.0 - train
    sok = supervised(supply, settings["sok_rise"], settings["sok_rise"] - 0.2)
    return write(tmp_path, "powerup", time, {"v(pwm)": supply * train, "v(vdd)": supply,
                                             "v(sok)": supply * sok})


def test_powerup_known_answers(tmp_path):
    check(post.powerup(powerup_record(tmp_path)), case("powerup_pulses")["expect"])


def test_powerup_inverted_pwm_counts_the_ramp(tmp_path):
    figures = post.powerup(powerup_record(tmp_path, inverted=True))
    assert figures["powerup_pulses"] >= 3
    assert figures["longest_pulse_ns"] >= 2900.0


@pytest.mark.parametrize("stop, counted", [(9.99e-6, 2), (10.05e-6, 3)])
def test_powerup_long_pulse_against_settled_on_time(tmp_path, stop, counted):
    # 290 ns stays within 1.2 settled on-times of 250 ns, 350 ns does not
    pulses = [[9.7e-6, stop], [10.2e-6, 10.45e-6], [10.7e-6, 10.95e-6]]
    figures = post.powerup(powerup_record(tmp_path, pulses))
    assert figures["powerup_pulses"] == counted - 2


@pytest.mark.parametrize("pulses", [[[2.0e-6, 2.3e-6], [5.0e-6, 5.9e-6]],
                                    [[2.0e-6, 2.9e-6], [5.0e-6, 5.3e-6]]])
def test_powerup_finds_the_longest_pulse_in_both_orders(tmp_path, pulses):
    figures = post.powerup(powerup_record(tmp_path, pulses))
    assert figures["powerup_pulses"] == 2
    assert figures["longest_pulse_ns"] == pytest.approx(900.0, abs=2.0)


def test_powerup_without_settled_pulses_counts_every_early_one(tmp_path):
    figures = post.powerup(powerup_record(tmp_path, [[9.7e-6, 9.72e-6]]))
    assert figures["settled_on_ns"] == 0.0
    assert figures["powerup_pulses"] == 1


@pytest.mark.parametrize("pulses, duration", [(None, 8e-6), ([[9.0e-6, 13.0e-6]], None)])
def test_powerup_unsettled_or_endless(tmp_path, pulses, duration):
    if duration:
        with pytest.raises(MeasurementError):
            post.powerup(powerup_record(tmp_path, pulses, duration))
    else:
        assert post.powerup(powerup_record(tmp_path, pulses))["powerup_pulses"] == 1


# ------------------------------------------------------------------
# Brown-out
# ------------------------------------------------------------------

def brownout_record(tmp_path, extra=(), first=None, scale=1.0):
    settings = case("brownout_dip")["input"]
    time = np.arange(0.0, settings["duration"], STEP)
    vdd, low, start, hold = settings["vdd"], settings["dip_low"], settings["dip_start"], settings["dip_hold"]
    slew = (vdd - low) * 1e-6
    supply = scale * np.interp(time, [0, start, start + slew, start + slew + hold, start + 2 * slew + hold],
                               [vdd, vdd, low, low, vdd])
    pulses = [list(pulse) for pulse in settings["pulses"]] + [list(pulse) for pulse in extra]
    if first is not None:
        pulses[4][1] = pulses[4][0] + first
    pulses.sort()
    sok = supervised(supply, settings["sok_rise"], settings["sok_fall"])
    return write(tmp_path, "brownout", time, {"v(pwm)": supply * pulse_train(time, pulses),
                                              "v(vdd)": supply, "v(sok)": supply * sok})


def test_brownout_known_answers(tmp_path):
    check(post.brownout(brownout_record(tmp_path)), case("brownout_dip")["expect"])


@pytest.mark.parametrize("extra, caught", [([[5.0e-6, 5.1e-6]], 1), ([[4.0e-6, 4.6e-6]], 1),
                                           ([[4.0e-6, 4.3e-6]], 0), ([[9.3e-6, 9.6e-6]], 1)])
def test_brownout_window(tmp_path, extra, caught):
    assert post.brownout(brownout_record(tmp_path, extra))["brownout_pulses"] == caught


def test_brownout_long_recovery_pulse(tmp_path):
    figures = post.brownout(brownout_record(tmp_path, first=450e-9))
    assert figures["recovery_pulse_ratio"] == pytest.approx(1.8, abs=0.01)


def test_brownout_without_recovery_pulse_fails(tmp_path):
    settings = case("brownout_dip")["input"]
    time = np.arange(0.0, settings["duration"], STEP)
    supply = np.interp(time, [0, 3e-6, 4.1e-6, 9.1e-6, 10.2e-6], [3.3, 3.3, 2.2, 2.2, 3.3])
    pulses = settings["pulses"][:4]
    path = write(tmp_path, "brownout", time, {"v(pwm)": supply * pulse_train(time, pulses),
                                              "v(vdd)": supply, "v(sok)": supply})
    with pytest.raises(MeasurementError):
        post.brownout(path)


# ------------------------------------------------------------------
# Reference loss
# ------------------------------------------------------------------

def ref_loss_record(tmp_path, pulses=None, inverted=False):
    settings = case("ref_loss_high")["input"]
    time = np.arange(0.0, settings["duration"], STEP)
    supply = np.full_like(time, settings["vdd"])
    train = pulse_train(time, settings["pulses"] if pulses is None else pulses)
    if inverted:
        train = 1.0 - train
    mark = (time > settings["lost_at"]).astype(float)
    sok = (time < settings["sok_fall"]).astype(float)
    return write(tmp_path, "ref_loss", time, {"v(pwm)": supply * train, "v(vdd)": supply,
                                              "v(sok)": supply * sok, "v(mark)": mark})


def test_ref_loss_known_answers(tmp_path):
    check(post.ref_loss(ref_loss_record(tmp_path)), case("ref_loss_high")["expect"])


@pytest.mark.parametrize("pulses", [[[2.5e-6, 2.6e-6], [3.0e-6, 3.4e-6]], [[2.5e-6, 2.9e-6], [3.0e-6, 3.1e-6]]])
def test_ref_loss_longest_in_both_orders(tmp_path, pulses):
    assert post.ref_loss(ref_loss_record(tmp_path, pulses))["ref_loss_high_ns"] == pytest.approx(400.0, abs=2.0)


def test_ref_loss_stuck_high(tmp_path):
    figures = post.ref_loss(ref_loss_record(tmp_path, [[2.5e-6, 9.0e-6]]))
    assert figures["ref_loss_high_ns"] >= 5400.0
    assert figures["ref_loss_late_high_ns"] == pytest.approx(3000.0, abs=2.0)


def test_ref_loss_inverted_pwm(tmp_path):
    assert post.ref_loss(ref_loss_record(tmp_path, inverted=True))["ref_loss_high_ns"] >= 5000.0


# ------------------------------------------------------------------
# IREF fade
# ------------------------------------------------------------------

def fade_record(tmp_path, pulses=None, sok=None, start=None, full=10.0):
    settings = case("iref_fade_trip")["input"]
    time = np.arange(0.0, settings["duration"], STEP)
    supply = np.full_like(time, settings["vdd"])
    begin = settings["fade_start"] if start is None else start
    sink = np.interp(time, [0.0, begin, begin + settings["fade_time"]], [full, full, 0.2 * full])
    pulses = settings["pulses"] if pulses is None else pulses
    sok = (time < settings["sok_fall"]).astype(float) if sok is None else sok(time)
    return write(tmp_path, "iref_fade", time, {"v(pwm)": supply * pulse_train(time, pulses),
                                               "v(vdd)": supply, "v(sok)": supply * sok,
                                               "v(sink)": sink})


def test_iref_fade_known_answers(tmp_path):
    check(post.iref_fade(fade_record(tmp_path)), case("iref_fade_trip")["expect"])


@pytest.mark.parametrize("fall, percent", [(2.0e-6, 92.0), (6.0e-6, 28.0)])
def test_iref_fade_follows_the_fall(tmp_path, fall, percent):
    figures = post.iref_fade(fade_record(tmp_path, sok=lambda time: (time < fall).astype(float)))
    assert figures["iref_trip_pct"] == pytest.approx(percent, abs=0.05)


def test_iref_fade_ignores_a_fall_before_the_fade(tmp_path):
    # SOK low from 1.0 to 1.2 us, before the fade, then falling at 4.75 us
    figures = post.iref_fade(fade_record(
        tmp_path, sok=lambda time: ((time < 1.0e-6) | ((time > 1.2e-6) & (time < 4.75e-6))).astype(float)))
    assert figures["iref_trip_pct"] == pytest.approx(48.0, abs=0.05)


def test_iref_fade_sink_at_twice_the_scale_fails(tmp_path):
    with pytest.raises(MeasurementError, match="sink starts"):
        post.iref_fade(fade_record(tmp_path, full=20.0))


def test_iref_fade_rising_sok_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not high"):
        post.iref_fade(fade_record(tmp_path, sok=lambda time: (time >= 4.75e-6).astype(float)))


def test_iref_fade_without_a_fall_fails(tmp_path):
    with pytest.raises(MeasurementError, match="SOK falling"):
        post.iref_fade(fade_record(tmp_path, sok=lambda time: np.ones_like(time)))


def test_iref_fade_without_pulses_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no whole PWM pulse"):
        post.iref_fade(fade_record(tmp_path, pulses=[[2.0e-6, 2.25e-6]]))


def test_iref_fade_without_a_fade_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never fades"):
        post.iref_fade(fade_record(tmp_path, start=7.5e-6))


# ------------------------------------------------------------------
# Enable after power-up
# ------------------------------------------------------------------

def powerup_enable_record(tmp_path, enable=None, duration=None, sok_rise=None):
    settings = case("powerup_enable_nominal")["input"]
    time, columns = synthetic.generator(duration or settings["duration"],
                                        [tuple(pair) for pair in (enable or settings["enable"])],
                                        [tuple(pair) for pair in settings["control"]])
    vdd = columns["v(vdd)"][0]
    supply = vdd * np.minimum(time / settings["ramp"], 1.0)
    drop, begin, tau = settings["bias"]
    bias = np.where(time > begin, drop * (1.0 - np.exp(-(time - begin) / tau)), 0.0)
    rise = settings["sok_rise"] if sok_rise is None else sok_rise
    columns.update({"v(vdd)": supply, "v(sok)": supply * (time >= rise), "v(xdut.pbias)": supply - bias})
    return write(tmp_path, "powerup_enable", time, columns)


def test_powerup_enable_known_answers(tmp_path):
    figures = post.powerup_enable(powerup_enable_record(tmp_path))
    for name, value in case("powerup_enable_nominal")["expect"].items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name


def test_powerup_enable_sok_before_vdd_settles(tmp_path):
    figures = post.powerup_enable(powerup_enable_record(tmp_path, sok_rise=0.5e-6))
    assert figures["sok_after_vdd_us"] == pytest.approx(-0.49, abs=2e-3)


@pytest.mark.parametrize("enable, duration", [([[0.0, 0], [0.5e-6, 1]], None),
                                              ([[0.0, 0], [2.0e-6, 1]], 2.8e-6)])
def test_powerup_enable_early_enable_or_short_record_fails(tmp_path, enable, duration):
    with pytest.raises(MeasurementError):
        post.powerup_enable(powerup_enable_record(tmp_path, enable=enable, duration=duration))


def test_powerup_enable_without_sok_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.powerup_enable(powerup_enable_record(tmp_path, sok_rise=1.0))


# ------------------------------------------------------------------
# Records that cannot be read
# ------------------------------------------------------------------

@pytest.mark.parametrize("bench", [post.powerup, post.powerup_enable, post.brownout, post.ref_loss,
                                   post.iref_fade])
@pytest.mark.parametrize("name", ["garbled_columns.txt", "garbled_value.txt", "missing_column.txt"])
def test_bad_record_fails(bench, name):
    with pytest.raises(MeasurementError):
        bench(CASES / name)


def test_short_ref_loss_record_fails(tmp_path):
    settings = case("ref_loss_high")["input"]
    time = np.arange(0.0, 6.0e-6, STEP)
    supply = np.full_like(time, 3.3)
    path = write(tmp_path, "ref_loss", time, {"v(pwm)": supply, "v(vdd)": supply, "v(sok)": supply,
                                              "v(mark)": (time > settings["lost_at"]).astype(float)})
    with pytest.raises(MeasurementError):
        post.ref_loss(path)


def test_ref_loss_without_sok_fall_keeps_the_rows(tmp_path):
    settings = case("ref_loss_high")["input"]
    time = np.arange(0.0, settings["duration"], STEP)
    supply = np.full_like(time, 3.3)
    path = write(tmp_path, "ref_loss", time, {"v(pwm)": supply * (time > 2.0e-6), "v(vdd)": supply,
                                              "v(sok)": supply, "v(mark)": (time > settings["lost_at"]) * 1.0})
    figures = post.ref_loss(path)
    assert "sok_fall_ns" not in figures
    assert figures["ref_loss_high_ns"] == pytest.approx(6000.0, abs=2.0)
