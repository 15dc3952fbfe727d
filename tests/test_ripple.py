# ------------------------------------------------------------------
# test_ripple.py   supply ripple measurement against known answers
# ------------------------------------------------------------------

import numpy as np
import pytest

from tests import synthetic
from todramp import ripple
from todramp.waveform import MeasurementError

STEP = 0.5e-9
PERIOD = 500e-9
FIRST = 0.6e-6
ONSET = 1.9e-6
STOP = 5.0e-6
SUPPLY = 3.3


def record(tmp_path, duties=None, amplitude=0.1, onset=ONSET, stop=STOP, first=FIRST,
           sok_dips=(), inverted=False, vdd_scale=1.0, last_rise=None, name="supply_ripple.txt"):
    """PWM with the given duty (%) per period from the first rise, 52 % unless listed."""
    time = np.arange(0.0, stop, STEP)
    supply = SUPPLY + np.where(time >= onset,
                               amplitude * np.sin(2 * np.pi * 2.7e6 * (time - onset)), 0.0)
    duties = duties or {}

    # edges on whole samples, so that the duty is exact
    sample = np.arange(len(time))
    start, length = round(first / STEP), round(PERIOD / STEP)
    index = (sample - start) // length
    width = np.array([round(duties.get(int(k), 52.0) / 100 * length) for k in index])
    high = (sample >= start) & ((sample - start) % length < width)
    if last_rise is not None:
        high &= time < last_rise + 0.5 * PERIOD
    if inverted:
        high = ~high & (time >= first)
    pwm = 0.98 * supply * high
    sok = supply.copy()
    for start, end in sok_dips:
        sok[(time >= start) & (time < end)] = 0.0
    path = tmp_path / name
    synthetic.write(path, time, {"v(pwm)": pwm, "v(sok)": sok, "v(vdd)": supply * vdd_scale})
    return path


def test_steady_duty_gives_no_shift(tmp_path):
    figures = ripple.supply_ripple(record(tmp_path))
    assert figures["supply_ripple_duty_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["duty_before_pct"] == pytest.approx(52.0, abs=0.01)
    assert figures["supply_ripple_sok_falls"] == 0


def test_known_shift(tmp_path):
    # periods 0 and 1 end before the onset, period 2 straddles it
    figures = ripple.supply_ripple(record(tmp_path, {2: 52.2, 4: 52.4, 6: 51.7}))
    assert figures["supply_ripple_duty_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["duty_low_pct"] == pytest.approx(51.7, abs=0.01)
    assert figures["duty_high_pct"] == pytest.approx(52.4, abs=0.01)


@pytest.mark.parametrize("high, low", [(52.3, 51.8), (52.2, 51.7)])
def test_worst_side_in_both_orders(tmp_path, high, low):
    ahead = ripple.supply_ripple(record(tmp_path, {3: high, 7: low}, name="a.txt"))
    behind = ripple.supply_ripple(record(tmp_path, {3: low, 7: high}, name="b.txt"))
    worst = max(high - 52.0, 52.0 - low)
    assert ahead["supply_ripple_duty_pct"] == pytest.approx(worst, abs=0.01)
    assert behind["supply_ripple_duty_pct"] == pytest.approx(worst, abs=0.01)


def test_reference_is_taken_before_the_ripple(tmp_path):
    # a shifted period before the settled ones is start-up, not ripple
    figures = ripple.supply_ripple(record(tmp_path, {0: 50.0, 1: 52.0, 2: 52.0, 3: 52.0},
                                          first=0.1e-6))
    assert figures["duty_before_pct"] == pytest.approx(52.0, abs=0.01)
    assert figures["supply_ripple_duty_pct"] == pytest.approx(0.0, abs=0.01)


def test_swapped_edge_reads_the_gap(tmp_path):
    figures = ripple.supply_ripple(record(tmp_path, inverted=True))
    assert figures["duty_before_pct"] == pytest.approx(48.0, abs=0.01)


def test_sok_dip_counts(tmp_path):
    figures = ripple.supply_ripple(record(tmp_path, sok_dips=[(3.0e-6, 3.1e-6), (4.0e-6, 4.2e-6)]))
    assert figures["supply_ripple_sok_falls"] == 2


def test_sok_low_before_ripple_fails(tmp_path):
    with pytest.raises(MeasurementError, match="SOK low"):
        ripple.supply_ripple(record(tmp_path, sok_dips=[(0.0, 1.5e-6)]))


def test_half_ripple_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ripple under"):
        ripple.supply_ripple(record(tmp_path, amplitude=0.05))


def test_short_ripple_fails(tmp_path):
    with pytest.raises(MeasurementError, match="us of ripple"):
        ripple.supply_ripple(record(tmp_path, stop=4.5e-6))


def test_flat_supply_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never moves"):
        ripple.supply_ripple(record(tmp_path, amplitude=0.0))


def test_too_few_periods_before_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before the ripple"):
        ripple.supply_ripple(record(tmp_path, onset=1.3e-6))


def test_stopped_pwm_fails(tmp_path):
    with pytest.raises(MeasurementError, match="stops switching"):
        ripple.supply_ripple(record(tmp_path, last_rise=3.1e-6))


def test_doubled_supply_column_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ripple.supply_ripple(record(tmp_path, vdd_scale=2.0))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    time = np.arange(0.0, STOP, STEP)
    synthetic.write(path, time, {"v(pwm)": np.zeros_like(time), "v(vdd)": np.full_like(time, SUPPLY)})
    with pytest.raises(MeasurementError, match="no column"):
        ripple.supply_ripple(path)


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        ripple.supply_ripple(path)


def test_command_prints_figures(tmp_path, capsys):
    assert ripple.main(["supply_ripple", str(record(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "supply_ripple_sok_falls = 0" in lines
    assert ripple.main(["supply_ripple", str(tmp_path / "absent.txt")]) == 1
