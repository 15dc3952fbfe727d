# ------------------------------------------------------------------
# test_supervision.py   supply_ok measurement against known answers
# ------------------------------------------------------------------

import pathlib
import tomllib

import numpy as np
import pytest

from tests import synthetic
from todramp import supervision
from todramp.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 1e-9

TOLERANCE = {"uvlo_rise_v": 0.002, "uvlo_fall_v": 0.002, "uvlo_hysteresis_v": 0.002,
             "uvlo_rise_mv": 2.0, "vref_ok_v": 0.002, "iref_ok_ua": 0.02, "idd_ua": 0.01,
             "vref_loss_ns": 1.5, "iref_loss_ns": 1.5, "brownout_ns": 1.5, "early_sok": 0}


def case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


# ------------------------------------------------------------------
# Ideal supervisor on a short schedule
# ------------------------------------------------------------------

def schedule(time, points):
    """Piecewise-linear value through [(t, v), ...] in us."""
    return np.interp(time, [t * 1e-6 for t, _ in points], [v for _, v in points])


def record(tmp_path, rise=2.72, fall=2.55, vref_level=0.9, iref_level_ua=5.0, delay=20e-9,
           supply_ua=12.5, forced=(), inverted=False, vdd_scale=1.0, name="supply_ok.txt"):
    """Record of an ideal supervisor; forced is a list of (start, stop) in us with SOK high."""
    time = np.arange(0.0, 47e-6, STEP)
    supply = schedule(time, [(0, 0), (2, 2.2), (11, 3.1), (20, 2.2), (21.1, 3.3), (43, 3.3),
                             (44.1, 2.2), (45, 2.2), (46.1, 3.3), (47, 3.3)])
    vref = np.minimum(0.6 * supply, 1.2)
    vref = np.where(time >= 2e-6, 1.2, vref)
    vref = np.where((time >= 24e-6) & (time < 31e-6),
                    schedule(time, [(24, 1.2), (30, 0.6), (31, 1.2)]), vref)
    vref = np.where((time >= 39e-6) & (time < 40.01e-6),
                    schedule(time, [(39, 1.2), (39.01, 0.0), (40, 0.0), (40.01, 1.2)]), vref)
    pin = np.full_like(time, 10e-6)
    pin = np.where((time >= 32e-6) & (time < 37.9e-6),
                   schedule(time, [(32, 10e-6), (36.9, 0.2e-6), (37.9, 10e-6)]), pin)
    cut = (time >= 41e-6) & (time < 42e-6)
    pin[cut] = 10e-6 / (1 + (time[cut] - 41e-6) / 40e-9)
    phase = np.searchsorted([2e-6, 11e-6, 20e-6, 24e-6, 32e-6, 39e-6, 41e-6, 43e-6], time,
                            side="right").astype(float)

    # SOK follows its condition after delay, with the tap chosen by its own state
    sok = np.zeros_like(time)
    state, pending = False, None
    for index, now in enumerate(time):
        if pending is not None and now >= pending[0] - 1e-15:
            state, pending = pending[1], None
        good = (supply[index] > (fall if state else rise) and vref[index] > vref_level
                and pin[index] > iref_level_ua * 1e-6)
        if pending is None and good != state:
            pending = (now + delay, good)
        if any(start * 1e-6 <= now < stop * 1e-6 for start, stop in forced):
            sok[index] = supply[index]
        else:
            sok[index] = supply[index] * state
    if inverted:
        sok = supply - sok

    columns = {"v(vdd)": supply * vdd_scale, "v(sok)": sok * vdd_scale, "v(vref)": vref,
               "v(phase)": phase, "i(v_sense)": np.full_like(time, supply_ua * 1e-6),
               "i(v_pin)": -pin}
    path = tmp_path / name
    synthetic.write(path, time, columns)
    return path


def check(figures, expected):
    for name, value in expected.items():
        assert abs(figures[name] - value) <= TOLERANCE[name], (name, figures[name], value)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_known_answers(tmp_path):
    settings = case("supply_ok_nominal")
    figures = supervision.supply_ok(record(tmp_path, **settings["input"]))
    check(figures, settings["expect"])


@pytest.mark.parametrize("rise, fall", [(2.65, 2.45), (2.90, 2.60)])
def test_thresholds_follow_the_supervisor(tmp_path, rise, fall):
    figures = supervision.supply_ok(record(tmp_path, rise=rise, fall=fall))
    assert figures["uvlo_rise_v"] == pytest.approx(rise + 0.002, abs=0.001)
    assert figures["uvlo_fall_v"] == pytest.approx(fall - 0.002, abs=0.001)


def test_early_trip_gives_a_negative_response(tmp_path):
    figures = supervision.supply_ok(record(tmp_path, iref_level_ua=7.0))
    # 7 uA is passed at 17.1 ns, before half at 40 ns
    assert figures["iref_loss_ns"] == pytest.approx(17.14 + 20 - 40, abs=1.5)


def test_main_prints_figures_only(tmp_path, capsys):
    assert supervision.main(["supply_ok", str(record(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 11
    assert all(len(line.split(" = ")) == 2 for line in lines)


# ------------------------------------------------------------------
# Swapped edge, wrong scale, chatter
# ------------------------------------------------------------------

def test_inverted_sok_fails(tmp_path):
    path = record(tmp_path, inverted=True)
    with pytest.raises(MeasurementError):
        supervision.supply_ok(path)
    assert supervision.early_sok(supervision.read(path)) >= 1


def test_doubled_supply_moves_the_thresholds(tmp_path):
    figures = supervision.supply_ok(record(tmp_path, vdd_scale=2.0))
    assert figures["uvlo_rise_v"] == pytest.approx(2 * 2.722, abs=0.004)
    assert figures["uvlo_fall_v"] == pytest.approx(2 * 2.548, abs=0.004)


@pytest.mark.parametrize("forced, count", [([(1.0, 1.3)], 1), ([(1.0, 1.3), (44.5, 44.8)], 2),
                                           ([(0.05, 0.3)], 0)])
def test_early_sok_counts_rises_under_2_6_v(tmp_path, forced, count):
    # 0.05 to 0.3 us is below the floor of 0.2 times the highest VDD
    figures = supervision.supply_ok(record(tmp_path, forced=forced))
    assert figures["early_sok"] == count


def test_chatter_takes_the_first_edge(tmp_path):
    # a pulse at 5.8 us, VDD = 2.58 V, comes before the real rise at 2.722 V
    figures = supervision.supply_ok(record(tmp_path, forced=[(5.8, 5.9)]))
    assert figures["uvlo_rise_v"] == pytest.approx(2.58, abs=0.002)
    assert figures["early_sok"] == 1


# ------------------------------------------------------------------
# Missing and garbled records
# ------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        supervision.supply_ok(tmp_path / "absent.txt")
    assert supervision.main(["supply_ok", str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("name", ["supply_ok_garbled.txt", "supply_ok_short.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(MeasurementError):
        supervision.supply_ok(CASES / name)


def test_record_without_a_phase_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[4]) < 7.5]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(MeasurementError, match="phase 8"):
        supervision.supply_ok(path)


def test_sok_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasurementError, match="phase 1"):
        supervision.supply_ok(record(tmp_path, rise=3.5))
