# ------------------------------------------------------------------
# plots.py   datasheet plots from the sign-off runs
# ------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import numpy as np

from todramp import post, ripple
from todramp.datasheet import (DatasheetError, bench_cells, find_record, load_configs,
                               make_targets, run_command)
from todramp.waveform import MeasurementError, load_table

DELAY_CORNERS = ("tt", "slow_hot", "fast_cold")
SIZE = (6.0, 3.2)
DPI = 90


def pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise DatasheetError(f"matplotlib is missing: {error}") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def netlist(folder, bench, drawn):
    cells = sorted(bench_cells(folder, bench) & set(drawn))
    return f"extracted {', '.join(cells)}" if cells else "schematic"


def save(plt, fig, path, caption):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Description": caption})
    plt.close(fig)
    if os.path.getsize(path) > 60000:
        raise DatasheetError(f"{path} is {os.path.getsize(path)} bytes, over 60 kB")


# ------------------------------------------------------------------
# Generator at typical
# ------------------------------------------------------------------

def waveform(plt, folders, commands, drawn, path):
    folder, record = find_record(folders, "generator", "tt", "generator.txt")
    table = load_table(record, [post.RAMP, post.HYST, post.PWM, post.VDD])
    time = table["scale"] * 1e6
    caption = (f"Ramp, HYST and PWM at tt, VC = 0.75 V, generator bench, "
               f"{commands[folder]} ({netlist(folder, 'generator', drawn)})")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[2, 1])
    top.plot(time, table[post.RAMP], color="tab:blue", linewidth=1)
    top.set_ylabel("RAMP (V)")
    bottom.plot(time, table[post.HYST], color="tab:orange", linewidth=1, label="HYST")
    bottom.plot(time, table[post.PWM], color="tab:green", linewidth=1, label="PWM")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7, ncol=2)
    top.set_title(f"Generator at tt, {commands[folder]}, extracted core", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(plt, fig, path, caption)


# ------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------

def transfer(plt, folders, corners, commands, drawn, path):
    fig, axis = plt.subplots(figsize=SIZE)
    made = set()
    for corner in corners:
        folder, record = find_record(folders, "transfer", corner, "transfer.txt")
        points = np.array(sorted(post.transfer_points(record)))
        axis.plot(points[:, 0], points[:, 1], marker=".", linewidth=1, label=corner)
        made.add(folder)
    runs = ", ".join(sorted(commands[folder] for folder in made))
    axis.axhspan(10, 90, color="0.9", zorder=0)
    axis.set_xlabel("VC (V)")
    axis.set_ylabel("duty (%)")
    axis.set_title(f"Transfer curve at five corners, {runs}, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    kind = netlist(next(iter(made)), "transfer", drawn)
    save(plt, fig, path, f"Duty against VC at the five corners, transfer bench, {runs} ({kind})")


# ------------------------------------------------------------------
# PWM comparator
# ------------------------------------------------------------------

def delay(plt, folder, config, root, drawn, path):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in DELAY_CORNERS:
        runs = glob.glob(os.path.join(folder, "spec", "delay", f"{corner}_vcm_*", "delay.txt"))
        if len(runs) < 2:
            raise DatasheetError(f"{folder}: fewer than two delay runs at {corner}")
        points = []
        for record in runs:
            common = float(re.search(r"_vcm_([0-9.]+)", record).group(1))
            points.append((common, post.delay(record)["delay_ns"]))
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", linewidth=1, label=corner)
    axis.set_xlabel("common mode vcm (V)")
    axis.set_ylabel("delay, slower edge (ns)")
    axis.set_ylim(bottom=0)
    command = f"signoff sim {config.path} delay --out {os.path.relpath(folder, root)}"
    axis.set_title(f"PWM comparator delay, {command}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(plt, fig, path, f"PWM comparator delay against common mode, delay bench, {command} "
                         f"({netlist(folder, 'delay', drawn)})")


def offset(plt, folders, commands, drawn, path):
    for folder in folders:
        records = glob.glob(os.path.join(folder, "spec", "offset", "tt_sample_*", "offset.txt"))
        if records:
            break
    else:
        raise DatasheetError("no offset samples at tt in the runs")
    offsets = np.array([post.offset(record)["vos_mv"] for record in records])
    sigma = float(np.std(offsets, ddof=1))

    fig, axis = plt.subplots(figsize=SIZE)
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    axis.set_xlabel("input offset vos (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"PWM comparator offset, {len(offsets)} samples at tt, {commands[folder]}, extracted",
                   fontsize=8)
    axis.grid(alpha=0.3)
    save(plt, fig, path, f"PWM comparator offset at VC = 0.75 V, {len(offsets)} fixed-seed mismatch samples "
                         f"at tt, sigma {sigma:.2f} mV, offset bench, {commands[folder]} "
                         f"({netlist(folder, 'offset', drawn)})")


# ------------------------------------------------------------------
# Supervision
# ------------------------------------------------------------------

POWERUP_CASE = "tt_ramp_us_10_vc_0.75_vref_rise_1"


def supervision(plt, folders, commands, drawn, path):
    folder, powerup_record = find_record(folders, "powerup", POWERUP_CASE, "powerup.txt")
    brownout_folder, brownout_record = find_record(folders, "brownout", "tt", "brownout.txt")
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    for axis, record, title in ((axes[0], powerup_record, "power-up, VREF rising with VDD"),
                                (axes[1], brownout_record, "brown-out to 2.2 V")):
        table = load_table(record, [post.PWM, post.VDD, post.SOK])
        time = table["scale"] * 1e6
        axis.plot(time, table[post.VDD], color="tab:blue", linewidth=1, label="VDD")
        axis.plot(time, table[post.SOK], color="tab:orange", linewidth=1, label="SOK")
        axis.plot(time, table[post.PWM], color="tab:green", linewidth=0.6, label="PWM")
        axis.axhline(post.UVLO_LIMIT, color="0.5", linewidth=0.6, linestyle="--")
        axis.set_title(f"{title}, tt, VC = 0.75 V", fontsize=8)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=7)
    runs = ", ".join(sorted({commands[folder], commands[brownout_folder]}))
    save(plt, fig, path, f"VDD, SOK and PWM at tt with EN tied to VDD during a 10 us supply ramp (powerup "
                         f"bench) and in a dip to 2.2 V while running (brownout bench), {runs} "
                         f"({netlist(folder, 'powerup', drawn)})")


# ------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------

RIPPLE_CORNERS = ("tt", "slow_hot", "fast_cold")


def supply_ripple(plt, folders, commands, drawn, path):
    fig, axis = plt.subplots(figsize=SIZE)
    used = set()
    for corner in RIPPLE_CORNERS:
        for control in ("0.75", "1.11"):
            folder, record = find_record(folders, "supply_ripple", f"{corner}_vc_{control}",
                                         "supply_ripple.txt")
            used.add(folder)
            table = ripple.read(record)
            onset = ripple.ripple_onset(table["scale"], table[ripple.VDD])
            periods = ripple.period_duties(table["scale"], table[ripple.PWM], table[ripple.VDD])
            before = [duty for start, stop, duty in periods if stop <= onset]
            if not before:
                raise DatasheetError(f"{record}: no whole period before the ripple")
            ends = np.array([stop for start, stop, duty in periods]) - onset
            shift = np.array([duty for start, stop, duty in periods]) - before[-1]
            axis.plot(ends * 1e6, shift, marker="o", markersize=3, linewidth=0.8,
                      label=f"{corner}, VC = {control} V")
    axis.axvline(0.0, color="0.5", linewidth=0.6, linestyle="--")
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="tab:red", linewidth=0.6, linestyle=":")
    axis.set_xlabel("end of period after the ripple starts (us)")
    axis.set_ylabel("duty change (% of period)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    runs = ", ".join(sorted({commands[folder] for folder in used}))
    save(plt, fig, path, f"Duty of each PWM period against the last period before a 100 mV peak, "
                         f"2.7 MHz supply ripple (supply_ripple bench), {runs} "
                         f"({netlist(sorted(used)[0], 'supply_ripple', drawn)})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet plots")
    parser.add_argument("folders", nargs="+", help="run folders of signoff run or signoff sim")
    parser.add_argument("--delay", required=True, help="run folder of the delay bench over vcm")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    root = os.path.abspath(arguments.root)
    folders = [os.path.abspath(folder) for folder in arguments.folders]
    try:
        plt = pyplot()
        main_config = load_configs(root)[0][0]
        targets = make_targets(root)
        commands = {folder: run_command(root, folder, targets) for folder in folders}
        drawn = main_config.drawn
        waveform(plt, folders, commands, drawn, os.path.join(arguments.out, "waveform_typ.png"))
        transfer(plt, folders, main_config.corners, commands, drawn,
                 os.path.join(arguments.out, "transfer_corners.png"))
        delay(plt, os.path.abspath(arguments.delay), main_config, root, drawn,
              os.path.join(arguments.out, "delay_vcm.png"))
        offset(plt, folders, commands, drawn, os.path.join(arguments.out, "offset_histogram.png"))
        supervision(plt, folders, commands, drawn, os.path.join(arguments.out, "supervision.png"))
        supply_ripple(plt, folders, commands, drawn, os.path.join(arguments.out, "supply_ripple.png"))
    except (DatasheetError, MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
