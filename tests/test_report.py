# ------------------------------------------------------------------
# test_report.py   make duty and make sweep tables
# ------------------------------------------------------------------

import numpy as np
import pytest

from tests import synthetic
from todramp import report
from todramp.waveform import MeasurementError, held_level

DURATION = 3.2e-6
COLUMNS = ["v(pwm)", "v(xdut.hyst)", "v(vdd)"]


def run_folder(tmp_path, control, stop="3.2u", duration=DURATION, where="tt_vc_x"):
    folder = tmp_path / "spec" / "generator" / where
    folder.mkdir(parents=True)
    time, record = synthetic.generator(duration, [(0.0, 0), (50e-9, 1)], [(0.0, control)], dt=0.2e-9)
    synthetic.write(folder / "generator.txt", time, record, COLUMNS)
    (folder / "run.sp").write_text(f"* run at tt\n.control\ntran 0.2n {stop} 0 0.5n\n.endc\n")
    return folder


# ------------------------------------------------------------------
# Held level
# ------------------------------------------------------------------

def test_held_level_of_plain_waveforms():
    time = np.linspace(0, 1e-6, 101)
    step = np.where(time > 0.3e-6, 3.3, 0.0)
    pulse = np.where((time > 0.3e-6) & (time < 0.5e-6), 3.3, 0.0)
    assert held_level(time, step, 1.65, 0.2e-6) == "high"
    assert held_level(time, pulse, 1.65, 0.2e-6) is None
    assert held_level(time, pulse, 1.65, 0.6e-6) == "low"
    assert held_level(time, step, 1.65, 0.4e-6) == "high"
    assert held_level(time, 3.3 - step, 1.65, 0.4e-6) == "low"
    with pytest.raises(MeasurementError):
        held_level(time, step, 1.65, 2e-6)


@pytest.mark.parametrize("control, held", [(1.3, "high"), (0.2, "low")])
def test_control_beyond_the_ramp(tmp_path, control, held):
    assert report.held_output(run_folder(tmp_path, control)) == held


def test_switching_output_is_no_held_level(tmp_path):
    with pytest.raises(MeasurementError, match="still switches"):
        report.held_output(run_folder(tmp_path, 0.75))


def test_record_short_of_the_stop_time_fails(tmp_path):
    with pytest.raises(MeasurementError, match="stop time"):
        report.held_output(run_folder(tmp_path, 1.3, stop="3.4u"))


def test_missing_or_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path, 1.3)
    lines = (folder / "generator.txt").read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    (folder / "generator.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        report.held_output(folder)
    (folder / "generator.txt").unlink()
    with pytest.raises(MeasurementError):
        report.held_output(folder)


def test_deck_without_tran_fails(tmp_path):
    folder = run_folder(tmp_path, 1.3)
    (folder / "run.sp").write_text("* run at tt\n")
    with pytest.raises(MeasurementError, match="no tran"):
        report.held_output(folder)


# ------------------------------------------------------------------
# Logs of signoff sim
# ------------------------------------------------------------------

FAILED = ("generator tt vc=1.3: the post of bench generator exited with 1: post generator: "
          "0 full periods, 3 needed; see build/duty/spec/generator/tt_vc_1.3/post.log")


def test_cases_print_figures_and_held_levels(tmp_path, capsys):
    run_folder(tmp_path, 1.3, where="tt_vc_1.3")
    log = tmp_path / "sim.log"
    log.write_text("generator tt vc=0.75: period_ns=504.1, duty_pct=52.14\n" + FAILED + "\n"
                   "row frequency, not measured: 1 of 2 runs gave no value\n")
    report.cases(log, tmp_path, ["period_ns", "duty_pct"])
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "tt vc=0.75"
    assert "52.14" in printed[2]
    assert printed[3] == "tt vc=1.3"
    assert "stays high" in printed[4]


@pytest.mark.parametrize("text", ["", "row frequency, not measured\n",
                                  "generator tt vc=1.3: ngspice exited with 1\n"])
def test_cases_without_a_run_or_with_a_failed_simulation_fail(tmp_path, text):
    log = tmp_path / "sim.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        report.cases(log, tmp_path, ["period_ns"])


def test_cases_with_a_missing_record_fail(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(FAILED + "\n")
    with pytest.raises(MeasurementError):
        report.cases(log, tmp_path, ["period_ns"])


def test_main_exits_non_zero_on_a_failed_case(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(FAILED + "\n")
    assert report.main(["cases", str(log), "period_ns", "--out", str(tmp_path)]) == 1
