# ------------------------------------------------------------------
# reference.py   IREF input loop gain and bias start-up
# ------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import string
import subprocess
import sys

import numpy as np

from todramp.waveform import MeasurementError, finite, load_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches" / "iref_loop.sp"

VDD = "v(vdd)"
COPY = "i(v_ramp)"
GAIN = "loop_gain"
PHASE = "loop_phase"

CELL = "ramp_mirror"
INPUT_DRAIN = "pbias"
INPUT_SOURCE = "iref"
STARTUP_BAND = 0.02
FINAL_SPAN = 1e-6
SUPPLY_SETTLED = 1e-3
SWEEP_LOW = 1e3
SWEEP_HIGH = 1e9

# The inductor closes the loop at DC only and the capacitor passes the test
# signal alone; both sit far outside the loop's own impedances.
BREAK = """\
* loop break at the gate of the common-gate input
l_break   {gate} loop_gate  1e6
c_inject  loop_gate loop_inject  1
v_inject  loop_inject 0  dc 0 ac 1
v_return  {gate} loop_return  dc 0
"""


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Start-up from 0 V
# ------------------------------------------------------------------

def startup(path):
    """Supply at which the RAMP copy enters, and stays within, 2 % of its final value."""
    table = load_table(path, [VDD, COPY])
    time, supply, copy = table["scale"], table[VDD], table[COPY]
    if supply[0] > 0.1:
        raise MeasurementError(f"supply starts at {supply[0]:.2f} V, not from 0 V")
    tail = time >= time[-1] - FINAL_SPAN
    if time[-1] - time[0] < 2 * FINAL_SPAN or np.ptp(supply[tail]) > SUPPLY_SETTLED:
        raise MeasurementError("supply not settled over the last microsecond")

    final = float(np.mean(copy[tail]))
    if final <= 0:
        raise MeasurementError(f"RAMP copy current {final * 1e6:.3f} uA is not positive")
    outside = np.nonzero(np.abs(copy - final) > STARTUP_BAND * final)[0]
    if len(outside) == 0:
        raise MeasurementError("RAMP copy within 2 % from the first sample, supply not from 0 V")
    last = outside[-1]
    if last + 1 >= len(time) or tail[last]:
        raise MeasurementError("RAMP copy still moving at the end of the record")
    return {"iref_startup_vdd_v": float(supply[last + 1]),
            "iref_startup_us": float(time[last + 1]) * 1e6,
            "ramp_copy_ua": final * 1e6}


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def open_loop_netlist(text):
    """Netlist with the gate of ramp_mirror's common-gate input cut and a test point added."""
    lines = text.splitlines()
    begin = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{CELL}\s", line, re.IGNORECASE)]
    if len(begin) != 1:
        raise MeasurementError(f"{len(begin)} definitions of {CELL}, one expected")
    end = next((index for index in range(begin[0], len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise MeasurementError(f"{CELL} has no .ends")

    # drain on PBIAS, source on the pin: the input device, whatever its name
    found = []
    for index in range(begin[0] + 1, end):
        fields = lines[index].split()
        if len(fields) >= 6 and fields[0][0] in "xXmM" and "nmos" in fields[5].lower() and \
                fields[1].lower() == INPUT_DRAIN and fields[3].lower() == INPUT_SOURCE:
            found.append(index)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} NMOS from {INPUT_SOURCE} to {INPUT_DRAIN} in {CELL}, one expected")

    fields = lines[found[0]].split()
    gate = fields[2]
    if gate.lower() in ("loop_gate", "loop_return"):
        raise MeasurementError("netlist already holds a loop break")
    fields[2] = "loop_gate"
    lines[found[0]] = " ".join(fields)
    lines[end:end] = BREAK.format(gate=gate).splitlines()
    return "\n".join(lines) + "\n", gate


def operating_point(path):
    """Node voltages printed after the operating point, by name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for name, value in re.findall(r"^\s*(v\([^)]*\))\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{path}: {name} = {value}") from error
    return values


def loop_figures(path):
    table = load_table(path, [GAIN, PHASE])
    frequency, gain, phase = table["scale"], table[GAIN], table[PHASE]
    if frequency[0] > 1.01 * SWEEP_LOW or frequency[-1] < 0.99 * SWEEP_HIGH:
        raise MeasurementError("sweep does not span 1 kHz to 1 GHz")
    peak = int(np.argmax(gain))
    if peak == len(gain) - 1:
        raise MeasurementError("loop gain still rising at the end of the sweep")
    if gain[-1] > 0.1 * gain[peak]:
        raise MeasurementError("loop gain not rolled off by the end of the sweep")
    return {"iref_loop_gain": float(gain[peak]),
            "iref_loop_peak_mhz": float(frequency[peak]) * 1e-6,
            "iref_loop_phase_deg": float(phase[peak]),
            "iref_loop_low_gain": float(gain[0])}


def simulate(folder, deck, record):
    """Run one deck in batch, fail on any error or missing record."""
    log = folder / (deck.stem + ".log")
    (folder / record).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name],
                            cwd=folder, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    # a failed operating point falls back to a transient one without an error
    for sign in ("timestep too small", "simulation(s) aborted", "error:", "fatal", "transient op"):
        if sign in text.lower():
            raise SimulationError(f"{deck.name}: '{sign}' in {log}")
    if result.returncode != 0 or not (folder / record).exists():
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    return folder / record


def loop_bench(folder, header, netlist):
    folder = pathlib.Path(folder)
    shutil.copy(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    text, gate = open_loop_netlist(pathlib.Path(netlist).read_text())
    opened = folder / "cells_open.spice"
    opened.write_text(text)
    deck = folder / LOOP_DECK.name
    deck.write_text(string.Template(LOOP_DECK.read_text()).substitute(
        HEADER=header, NETLIST=opened, ROOT=ROOT))

    figures = loop_figures(simulate(folder, deck, "iref_loop.txt"))
    point = operating_point(folder / "iref_loop_op.txt")
    for name in ("v(iref)", "v(xdut.pbias)", "v(xdut.x_mirror.loop_return)"):
        if name not in point:
            raise MeasurementError(f"operating point lacks {name}")
    figures["iref_pin_idle_v"] = point["v(iref)"]
    figures["pbias_idle_v"] = point["v(xdut.pbias)"]
    figures["input_gate_idle_v"] = point["v(xdut.x_mirror.loop_return)"]
    return figures


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def print_figures(figures):
    lines = [f"{name} = {finite(float(value), name):.6g}" for name, value in figures.items()]
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of a reference input bench")
    parser.add_argument("bench", choices=["loop", "startup"])
    parser.add_argument("record", nargs="?", help="startup: wrdata file (default: $SIGNOFF_DIR/iref_startup.txt)")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if arguments.bench == "startup":
            record = arguments.record or (folder and os.path.join(folder, "iref_startup.txt"))
            if not record:
                print("reference: no record given and SIGNOFF_DIR unset", file=sys.stderr)
                return 2
            print_figures(startup(record))
        else:
            header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
            if not (folder and header and netlist):
                print("reference: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST unset", file=sys.stderr)
                return 2
            print_figures(loop_bench(folder, header, netlist))
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"reference {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
