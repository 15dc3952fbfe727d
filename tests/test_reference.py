# ------------------------------------------------------------------
# test_reference.py   IREF input loop and start-up measurements
# ------------------------------------------------------------------

import numpy as np
import pytest

from tests import synthetic
from todramp import reference
from todramp.waveform import MeasurementError

FINAL = 10.2e-6
SUPPLY = 3.3

MIRROR = """\
.subckt pwm_comparator VDD INP
XM1 PBIAS VCG IREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt ramp_mirror VDD IREF RAMP ITH IPWM IB2 ISNK VSS PBIAS VCASP
XMREF x_ref PBIAS VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
XMIN PBIAS VCG IREF VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMLV VCG PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XCVCG VCG VSS cap_cmim w=28u l=28u m=1
.ends
"""


# ------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------

def supply_ramp(time, vdd=SUPPLY):
    return np.minimum(time / 10e-6, 1.0) * vdd


def startup_record(tmp_path, events=(), start=1.5, full=2.0, stop=13e-6, final=FINAL,
                   drop=None, name="iref_startup.txt"):
    """Copy current zero up to start volts, linear to final at full volts; events scale it."""
    time = np.arange(0.0, stop, 5e-9)
    supply = supply_ramp(time)
    copy = final * np.clip((supply - start) / (full - start), 0.0, 1.0)
    for low, high, factor in events:
        copy = np.where((supply >= low) & (supply < high) & (time < 10e-6), copy * factor, copy)
    if drop is not None:
        copy = np.where(time >= drop, 0.5 * copy, copy)
    path = tmp_path / name
    synthetic.write(path, time, {"v(vdd)": supply, "i(v_ramp)": copy})
    return path


def test_startup_known_answer(tmp_path):
    figures = reference.startup(startup_record(tmp_path))
    # 98 % of the way from 1.5 to 2.0 V
    assert figures["iref_startup_vdd_v"] == pytest.approx(1.99, abs=0.002)
    assert figures["ramp_copy_ua"] == pytest.approx(10.2, abs=1e-3)


def test_startup_overshoot_counts_until_back_in_band(tmp_path):
    figures = reference.startup(startup_record(tmp_path, [(2.0, 2.4, 1.05)]))
    assert figures["iref_startup_vdd_v"] == pytest.approx(2.4, abs=0.002)


@pytest.mark.parametrize("first, second", [((2.1, 2.2, 0.9), (2.5, 2.55, 1.03)),
                                           ((2.5, 2.55, 0.9), (2.1, 2.2, 1.03))])
def test_startup_takes_the_last_excursion(tmp_path, first, second):
    figures = reference.startup(startup_record(tmp_path, [first, second]))
    assert figures["iref_startup_vdd_v"] == pytest.approx(2.55, abs=0.002)


def test_startup_small_excursion_is_ignored(tmp_path):
    figures = reference.startup(startup_record(tmp_path, [(2.5, 2.55, 1.015)]))
    assert figures["iref_startup_vdd_v"] == pytest.approx(1.99, abs=0.002)


def test_startup_halved_copy_late_fails_the_row(tmp_path):
    figures = reference.startup(startup_record(tmp_path, [(2.0, 2.9, 0.5)]))
    assert figures["iref_startup_vdd_v"] == pytest.approx(2.9, abs=0.002)


def test_startup_reversed_current_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not positive"):
        reference.startup(startup_record(tmp_path, final=-FINAL))


def test_startup_moving_at_the_end_fails(tmp_path):
    with pytest.raises(MeasurementError):
        reference.startup(startup_record(tmp_path, drop=12.5e-6))


def test_startup_supply_not_settled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not settled"):
        reference.startup(startup_record(tmp_path, stop=10.5e-6))


def test_startup_missing_column_fails(tmp_path):
    path = tmp_path / "bad.txt"
    time = np.arange(0.0, 13e-6, 5e-9)
    synthetic.write(path, time, {"v(vdd)": supply_ramp(time)})
    with pytest.raises(MeasurementError, match="no column"):
        reference.startup(path)


def test_startup_garbled_fails(tmp_path):
    path = startup_record(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        reference.startup(path)


# ------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------

def test_loop_break_cuts_only_the_input_gate():
    text, gate = reference.open_loop_netlist(MIRROR)
    assert gate == "VCG"
    lines = text.splitlines()
    assert "XMIN PBIAS loop_gate IREF VSS sg13_hv_nmos w=4u l=1u ng=1 m=1" in lines
    assert "XMLV VCG PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1" in lines
    assert "XM1 PBIAS VCG IREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1" in lines
    # the break lies inside ramp_mirror, ahead of its .ends
    cut = lines.index("l_break   VCG loop_gate  1e6")
    assert lines.index(".subckt ramp_mirror VDD IREF RAMP ITH IPWM IB2 ISNK VSS PBIAS VCASP") < cut
    assert lines[cut + 4] == ".ends"


def test_loop_break_follows_a_changed_gate():
    text, gate = reference.open_loop_netlist(MIRROR.replace("XMIN PBIAS VCG", "XMIN PBIAS VCASP"))
    assert gate == "VCASP"
    assert "v_return  VCASP loop_return  dc 0" in text.splitlines()


def test_loop_break_needs_one_input_device():
    with pytest.raises(MeasurementError, match="0 NMOS"):
        reference.open_loop_netlist(MIRROR.replace("XMIN PBIAS VCG IREF", "XMIN PBIAS VCG VSS"))
    doubled = MIRROR.replace("XMLV", "XMIN2 PBIAS VCG IREF VSS sg13_hv_nmos w=4u l=1u\nXMLV")
    with pytest.raises(MeasurementError, match="2 NMOS"):
        reference.open_loop_netlist(doubled)


def test_loop_break_needs_the_cell():
    with pytest.raises(MeasurementError, match="0 definitions"):
        reference.open_loop_netlist(MIRROR.replace("ramp_mirror", "other_mirror"))
    with pytest.raises(MeasurementError, match="no .ends"):
        reference.open_loop_netlist(MIRROR.rsplit(".ends", 1)[0])


# ------------------------------------------------------------------
# Loop gain record
# ------------------------------------------------------------------

def loop_record(tmp_path, peak=0.55, corner=3e6, low=1e3, high=1e9, name="iref_loop.txt"):
    """Band-pass loop: rising from low frequency, peak at corner, rolling off above."""
    frequency = np.logspace(np.log10(low), np.log10(high), 241)
    ratio = frequency / corner
    gain = peak * 2 * ratio / (1 + ratio ** 2)
    phase = np.degrees(np.arctan2(1 - ratio ** 2, 2 * ratio))
    path = tmp_path / name
    synthetic.write(path, frequency, {"loop_gain": gain, "loop_phase": phase})
    return path


def test_loop_known_peak(tmp_path):
    figures = reference.loop_figures(loop_record(tmp_path))
    assert figures["iref_loop_gain"] == pytest.approx(0.55, rel=2e-3)
    assert figures["iref_loop_peak_mhz"] == pytest.approx(3.0, rel=0.06)
    assert figures["iref_loop_phase_deg"] == pytest.approx(0.0, abs=4)


def test_loop_doubled_peak_reads_double(tmp_path):
    figures = reference.loop_figures(loop_record(tmp_path, peak=1.1))
    assert figures["iref_loop_gain"] == pytest.approx(1.1, rel=2e-3)


def test_loop_peak_beyond_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="still rising"):
        reference.loop_figures(loop_record(tmp_path, corner=5e9))


def test_loop_not_rolled_off_fails(tmp_path):
    with pytest.raises(MeasurementError, match="rolled off"):
        reference.loop_figures(loop_record(tmp_path, corner=2e8))


def test_loop_short_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="span"):
        reference.loop_figures(loop_record(tmp_path, high=1e8))


def test_loop_missing_column_fails(tmp_path):
    path = tmp_path / "gain_only.txt"
    frequency = np.logspace(3, 9, 50)
    synthetic.write(path, frequency, {"loop_gain": np.ones_like(frequency)})
    with pytest.raises(MeasurementError, match="no column"):
        reference.loop_figures(path)


def test_operating_point_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(iref) = 6.730000e-01\nv(xdut.pbias) = 2.230000e+00\n")
    assert reference.operating_point(path) == {"v(iref)": 0.673, "v(xdut.pbias)": 2.23}
    path.write_text("v(iref) = 6.73x-01\n")
    with pytest.raises(MeasurementError):
        reference.operating_point(path)
