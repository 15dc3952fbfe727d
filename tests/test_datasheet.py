# ------------------------------------------------------------------
# test_datasheet.py   datasheet tables against known answers
# ------------------------------------------------------------------

import pathlib
import shutil
import struct
import zlib

import pytest

from todramp import datasheet
from todramp.datasheet import DatasheetError
from todramp.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
GENERATOR_CELLS = ["threshold_string", "pwm_comparator", "ramp_mirror", "ramp_cap", "ramp_reset",
                   "tap_select", "hyst_comparator", "pwm_ctrl", "output_buffer"]


def run_folder(tmp_path, name="corners"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", folder / "spec" / "table.md")
    for bench, where, cells in (("generator", "tt", GENERATOR_CELLS),
                                ("delay", "tt_vcm_0.39", ["pwm_comparator", "ramp_mirror", "pwm_ctrl"]),
                                ("offset", "tt_sample_1", ["pwm_comparator", "ramp_mirror", "pwm_ctrl"])):
        (folder / "spec" / bench / where).mkdir(parents=True)
        (folder / "spec" / bench / where / "cells.spice").write_text(
            "".join(f".subckt {cell} A B\n.ends\n" for cell in cells))
    return folder


def lines_of(tmp_path):
    folder = str(run_folder(tmp_path))
    configs, rows = datasheet.load_configs(str(ROOT))
    lines, missing = datasheet.characteristics(datasheet.read_values(folder), rows, configs[0].corners,
                                               {folder: "make corners"})
    return {(line[0], line[2]): line for line in lines}, missing


# ------------------------------------------------------------------
# Characteristics
# ------------------------------------------------------------------

def test_corner_rows_give_min_typical_max(tmp_path):
    lines, missing = lines_of(tmp_path)
    frequency = lines[("frequency", "every corner")]
    assert frequency[3:8] == ["1.769", "1.962", "2.2", "1.7 to 2.3", "MHz"]
    assert frequency[8] == "extracted core (pwm_comparator, threshold_string)"
    assert frequency[9] == "make corners"
    assert "model_duty" in missing and "frequency" not in missing


def test_rows_at_each_common_mode_stand_apart(tmp_path):
    lines, _ = lines_of(tmp_path)
    low = lines[("pwm_delay", "vcm = 0.39 V, tt, slow_hot")]
    high = lines[("pwm_delay", "vcm = 1.11 V, tt, slow_hot")]
    assert low[3:6] == ["11.81", "11.81", "12.9"]
    assert high[3:6] == ["11.88", "11.88", "13.67"]
    assert low[8] == "extracted core (pwm_comparator)"


def test_sigma_rows_give_the_sigma(tmp_path):
    lines, _ = lines_of(tmp_path)
    offset = lines[("pwm_offset", "sigma of 40 samples at tt")]
    assert offset[3:7] == ["-", "1.233", "-", "at most 2"]


def test_condition_text_gives_volts_to_voltages_only():
    assert datasheet.condition_text("ramp_us=10 vc=0.2 vref_rise=1") == "ramp_us = 10, vc = 0.2 V, vref_rise = 1"
    assert datasheet.condition_text("sink=0") == "sink = 0"


def test_limit_text():
    assert datasheet.limit_text({"min": 1.7, "max": 2.3}) == "1.7 to 2.3"
    assert datasheet.limit_text({"max": 0.5, "stretch": True}) == "at most 0.5 (stretch)"
    assert datasheet.limit_text({"min": 0}) == "at least 0"


def test_model_logic_and_flow_rows_are_marked_by_their_bench():
    configs, rows = datasheet.load_configs(str(ROOT))
    for name, mark in (("model_duty", "model,"), ("model_frequency", "model,"), ("logic_bench", "RTL"),
                       ("flow_slack", "flow")):
        spec, config = rows[name]
        assert datasheet.netlist_mark(spec, config, "nowhere").split()[0] == mark


# ------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------

@pytest.mark.parametrize("line", ["frequency,tt,1.96,MHz", "frequency,tt,abc,MHz,schematic",
                                  "frequency,tt,nan,MHz,schematic", "frequency,tt;x,1.9,MHz,schematic",
                                  ",tt,1.9,MHz,schematic"])
def test_garbled_value_line_fails(tmp_path, line):
    folder = run_folder(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(DatasheetError, match="values.csv:13"):
        datasheet.read_values(str(folder))


def test_wrong_header_or_empty_values_fail(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("row,where,value,unit\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(str(folder))
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no rows"):
        datasheet.read_values(str(folder))


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_table_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / "spec" / name).unlink()
    reader = {"values.csv": datasheet.read_values, "table.md": datasheet.read_table}[name]
    with pytest.raises(DatasheetError, match="cannot read"):
        reader(str(folder))


def test_garbled_table_line_fails(tmp_path):
    folder = run_folder(tmp_path)
    with open(folder / "spec" / "table.md", "a") as handle:
        handle.write("| average supply current | at most 0.26 | 0.1574 |\n")
    with pytest.raises(DatasheetError, match="table.md:7"):
        datasheet.read_table(str(folder))


@pytest.mark.parametrize("line, match", [("unknown_row,tt,1.0,,schematic", "in no configuration"),
                                         ("frequency,ss_cold_bcs,1.8,MHz,schematic", "not one of")])
def test_unknown_row_or_corner_fails(tmp_path, line, match):
    folder = run_folder(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    configs, rows = datasheet.load_configs(str(ROOT))
    with pytest.raises(DatasheetError, match=match):
        datasheet.characteristics(datasheet.read_values(str(folder)), rows, configs[0].corners,
                                  {str(folder): "make corners"})


def test_missing_run_folder_writes_no_datasheet(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert datasheet.main([str(tmp_path / "absent"), "--root", str(ROOT), "--out", str(out)]) == 1
    assert not out.exists()
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------
# Transfer, area, records
# ------------------------------------------------------------------

def test_duty_controls_of_a_straight_line():
    points = [(0.25 + 0.01 * step, float(step)) for step in range(101)]
    assert datasheet.duty_controls(points) == pytest.approx([0.35, 0.75, 1.15])


def test_duty_controls_short_of_the_ends_fail():
    with pytest.raises(MeasurementError, match="short of"):
        datasheet.duty_controls([(0.4, 15.0), (0.75, 50.0), (1.15, 90.0)])
    with pytest.raises(MeasurementError, match="does not rise"):
        datasheet.duty_controls([(0.3, 5.0), (0.75, 50.0), (0.8, 40.0), (1.2, 95.0)])


def test_duty_controls_leave_out_the_plateau_of_the_pulse_limit():
    # fast_hot record of a clean-clone run: duty held near 92.56 % above VC = 1.16 V
    points = [(0.35, 10.0), (0.75, 50.0), (1.125, 90.669), (1.14, 92.219),
              (1.16, 92.561), (1.2, 92.557)]
    controls = datasheet.duty_controls(points)
    assert controls[2] == pytest.approx(0.75 + 40.0 / 40.669 * 0.375, rel=1e-9)
    assert controls[:2] == pytest.approx([0.35, 0.75])


def test_duty_controls_leave_out_the_plateau_of_the_minimum_pulse():
    # fast_cold record of the same run: duty held near 7.24 % below VC = 0.30 V
    points = [(0.28, 7.241), (0.30, 7.24), (0.32, 7.23), (0.35, 10.0), (0.75, 50.0),
              (1.15, 90.0), (1.2, 92.86)]
    assert datasheet.duty_controls(points) == pytest.approx([0.35, 0.75, 1.15])


def test_duty_controls_fall_under_the_top_point_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        datasheet.duty_controls([(0.35, 10.0), (0.75, 50.0), (1.0, 89.0), (1.05, 88.0),
                                 (1.2, 92.5)])


def test_device_area_of_a_known_netlist():
    areas = datasheet.device_area(str(CASES / "datasheet_netlist.spice"))
    assert areas["mos"] == pytest.approx(14.0)
    assert areas["rppd"] == pytest.approx(20.0)
    assert areas["cap_cmim"] == pytest.approx(150.0)


def test_device_without_a_factor_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("XQ1 C B E npn13G2 le=0.9u we=0.07u\n")
    with pytest.raises(DatasheetError, match="no layout factor"):
        datasheet.device_area(str(path))


def png(chunks):
    data = b"\x89PNG\r\n\x1a\n"
    for kind, body in chunks + [(b"IEND", b"")]:
        data += struct.pack(">I4s", len(body), kind) + body + struct.pack(">I", zlib.crc32(kind + body))
    return data


def test_plot_caption_from_the_png(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(png([(b"tEXt", b"Software\0matplotlib"), (b"tEXt", b"Description\0Duty, make corners")]))
    assert datasheet.png_description(str(path)) == "Duty, make corners"
    path.write_bytes(png([(b"tEXt", b"Software\0matplotlib")]))
    with pytest.raises(DatasheetError, match="no Description"):
        datasheet.png_description(str(path))


def supervision_rows():
    return {"powerup_pulses": ({"max": 0}, None), "brownout_recovery_pulse": ({"min": 20}, None)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_corner_takes_the_binding_side_in_both_orders(order):
    entries = [{"row": name, "corner": "tt", "statistic": "", "value": value, "folder": "run"}
               for name, value in (("powerup_pulses", 0), ("powerup_pulses", 2),
                                   ("brownout_recovery_pulse", 180.0), ("brownout_recovery_pulse", 90.0))]
    entries = entries[::order]
    assert datasheet.worst_by_corner(entries, supervision_rows(), "powerup_pulses") == {"tt": (2, "run")}
    assert datasheet.worst_by_corner(entries, supervision_rows(), "brownout_recovery_pulse") == {"tt": (90.0, "run")}


def test_row_columns_keep_conditions_apart():
    rows = {"iref_startup": ({"max": 2.6}, None)}
    entries = [{"row": "iref_startup", "corner": "tt", "at": at, "statistic": "", "value": value,
                "folder": "run"} for at, value in (("sink=0", 2.07), ("sink=1", 2.31))]
    lines = datasheet.row_columns(entries, rows, ["tt"], {"run": "make check"},
                                  ["iref_startup", ("iref_startup", "sink=0"), ("iref_startup", "sink=1")],
                                  [".2f", ".2f", ".2f"])
    assert lines == [["tt", "2.31", "2.07", "2.31", "make check"]]
    with pytest.raises(DatasheetError, match="tt"):
        datasheet.row_columns(entries, rows, ["tt"], {"run": "make check"}, [("iref_startup", "sink=2")],
                              [".2f"])


def test_row_columns_need_every_corner():
    entries = [{"row": "powerup_pulses", "corner": "tt", "statistic": "", "value": 0, "folder": "run"}]
    lines = datasheet.row_columns(entries, supervision_rows(), ["tt"], {"run": "make check"},
                                  ["powerup_pulses"], ["g"])
    assert lines == [["tt", "0", "make check"]]
    with pytest.raises(DatasheetError, match="slow_hot"):
        datasheet.row_columns(entries, supervision_rows(), ["tt", "slow_hot"], {"run": "make check"},
                              ["powerup_pulses"], ["g"])


def test_post_figures(tmp_path):
    folder = tmp_path / "run" / "spec" / "supply_ok" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vref_ok_v = 0.912\niref_ok_ua = 4.85\n")
    _, figures = datasheet.post_figures([str(tmp_path / "run")], "supply_ok", "tt")
    assert figures == {"vref_ok_v": 0.912, "iref_ok_ua": 4.85}
    (folder / "post.log").write_text("vref_ok_v = 0.912\npost supply_ok: no record\n")
    with pytest.raises(DatasheetError, match="not a figure line"):
        datasheet.post_figures([str(tmp_path / "run")], "supply_ok", "tt")


def test_jitter_table_is_taken_from_the_record():
    text = "# Jitter\n\n| Figure | Value |\n|---|---|\n| slope | 2.6 |\n\n| Source | sigma_t (ps) |\n|---|---|\n| PWM | 41.3 |\n| Sum | 111.1 |\n"
    assert datasheet.jitter_table(text) == ["| Source | sigma_t (ps) |", "|---|---|", "| PWM | 41.3 |", "| Sum | 111.1 |"]


def test_jitter_record_without_its_table_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.jitter_table("# Jitter\n\nno figures\n")
