# ------------------------------------------------------------------
# jitter.py   duty jitter estimate from the noise benches
# ------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

CORNER = "tt"
CONTROL_V = 0.75
LOWEST_HZ = 1e3
RPPD_RANGE = (0.9, 1.1)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class JitterError(Exception):
    pass


def figures(spec, bench):
    log = spec / bench / CORNER / "run.log"
    if not log.is_file():
        raise JitterError(f"no run log for {bench}: {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, bench, name):
    if name not in found or not math.isfinite(found[name]):
        raise JitterError(f"{bench} printed no {name}")
    return found[name]


# charge noise of the ramp current over a window, as rms coulomb
def window_charge(path, window):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[0] < 10:
        raise JitterError(f"no noise spectrum in {path}")
    frequency, density = table[:, 0], table[:, 1]
    shape = np.sin(math.pi * frequency * window) / (math.pi * frequency)
    return math.sqrt(np.trapezoid(density ** 2 * shape ** 2, frequency))


def estimate(spec):
    rppd = figures(spec, "noise_rppd")
    pwm = figures(spec, "noise_pwm")
    hyst = figures(spec, "noise_hyst")
    ramp = figures(spec, "noise_ramp")

    ratio = need(rppd, "noise_rppd", "rppd_noise_ratio")
    if not RPPD_RANGE[0] <= ratio <= RPPD_RANGE[1]:
        raise JitterError(f"rppd noise is {ratio:.3f} of 4kTR, so the resistor noise is not modelled")

    slope = need(ramp, "noise_ramp", "ramp_slope_v_us") * 1e6
    current = need(ramp, "noise_ramp", "ramp_current_ua") * 1e-6
    valley = need(ramp, "noise_ramp", "ramp_valley_v")
    window = (CONTROL_V - valley) / slope
    charge = window_charge(spec / "noise_ramp" / CORNER / "ramp_noise.txt", window)

    for bench, found, name in (("noise_pwm", pwm, "pwm_cmp_fraction"), ("noise_hyst", hyst, "hyst_out_fraction")):
        if not 0.2 <= need(found, bench, name) <= 0.8:
            raise JitterError(f"{bench} is not biased at its trip point")

    rows = [
        ("PWM comparator", need(pwm, "noise_pwm", "pwm_noise_uv"),
         need(pwm, "noise_pwm", "pwm_bandwidth_mhz"), "extracted comparator, schematic mirror"),
        ("Hysteretic comparator at VH", need(hyst, "noise_hyst", "hyst_noise_uv"),
         need(hyst, "noise_hyst", "hyst_bandwidth_mhz"), "schematic comparator and tap switch, extracted string"),
    ]
    return {
        "rppd_ratio": ratio,
        "slope": slope,
        "current": current,
        "valley": valley,
        "window": window,
        "ramp_charge": charge,
        "ramp_sigma": charge / current,
        "ramp_noise_na": need(ramp, "noise_ramp", "ramp_noise_na"),
        "comparators": [(label, noise, band, source, noise * 1e-6 / slope) for label, noise, band, source in rows],
    }


def report(result):
    slope_v_us = result["slope"] * 1e-6
    sigmas = [row[4] for row in result["comparators"]] + [result["ramp_sigma"]]
    total = math.sqrt(sum(sigma ** 2 for sigma in sigmas))
    lines = [
        "# Duty jitter estimate",
        "",
        "The edges of PWM move with the noise of the two comparators and of the ramp current.",
        "ngspice has no periodic noise analysis, so each source is taken from a .noise run at its",
        f"operating point at typical ({CORNER}, 3.3 V, 27 C) and turned into time through the rising",
        "ramp slope. Every figure below is therefore an estimate, written by make jitter from the",
        "benches of benches/jitter.toml.",
        "",
        "## 1 Ramp and method",
        "",
        "The ramp figures come from the noise_ramp bench (benches/noise_ramp.sp), with the mirror,",
        "the sink and CR simulated as schematics and the threshold string extracted.",
        "",
        "| Figure | Value | Source |",
        "|---|---|---|",
        f"| Rising slope | {slope_v_us:.3f} V/us | short transient of ramp_mirror into ramp_cap, 0.5 to 1.0 V |",
        f"| Ramp current | {result['current'] * 1e6:.3f} uA | operating point with RAMP at {CONTROL_V} V |",
        f"| Valley (VL) | {result['valley']:.4f} V | operating point of the threshold string |",
        f"| Window from valley to VC = {CONTROL_V} V | {result['window'] * 1e9:.1f} ns | valley, VC and slope |",
        f"| rppd noise against 4kTR | {result['rppd_ratio']:.4f} | noise_rppd bench, one comparator load bar at 1 MHz |",
        "",
        "A comparator's input noise is integrated from 1 kHz to the -3 dB bandwidth of its first",
        "stage, measured by an AC run at the trip point. The whole chain has a far lower small-signal",
        "bandwidth, but the ramp crosses its linear range in picoseconds, so the first stage sets the",
        "band that reaches the decision. The time error is sigma_t = v_noise_rms / slope.",
        "",
        "The ramp current noise is integrated on CR over the window from the valley to the crossing",
        "of VC, so its time error is the rms charge of the noise current over that window divided",
        "by the ramp current. The charge weights the current spectrum from 1 kHz upwards by",
        "(sin(pi f T) / (pi f))^2 for a window T.",
        "",
        "## 2 Figures",
        "",
        "The estimated edge jitter of each source, at typical, is listed below.",
        "",
        "| Source | Simulated as | Noise | Band | sigma_t (ps) |",
        "|---|---|---|---|---|",
    ]
    for label, noise, band, source, sigma in result["comparators"]:
        lines.append(f"| {label} | {source} | {noise:.1f} uV rms at the input | 1 kHz to {band:.1f} MHz | {sigma * 1e12:.1f} |")
    lines += [
        f"| Ramp current into CR | schematic mirror and sink | {result['ramp_charge'] * 1e18:.1f} aC rms over {result['window'] * 1e9:.0f} ns "
        f"| 1 kHz to 10 GHz | {result['ramp_sigma'] * 1e12:.1f} |",
        f"| Root sum of squares | | | | {total * 1e12:.1f} |",
        "",
        "The sum treats the sources as independent.",
        "",
        "## 3 Limits of the estimate",
        "",
        "The figures are estimates because .noise linearises each block at one operating point,",
        "while the comparators cross their linear range within a ramp and the switches of the",
        "generator change state every period. Noise below 1 kHz is left out, and the reference",
        "current is noiseless apart from the 10 Mohm of the IREF bench network.",
        "",
    ]
    return "\n".join(lines), total


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: jitter.py SPEC_FOLDER OUTPUT.md")
    try:
        result = estimate(Path(sys.argv[1]))
    except (JitterError, OSError, ValueError) as error:
        sys.exit(f"jitter estimate failed: {error}")
    text, total = report(result)
    Path(sys.argv[2]).write_text(text)
    for label, noise, band, source, sigma in result["comparators"]:
        print(f"{label}: {sigma * 1e12:.1f} ps")
    print(f"Ramp current: {result['ramp_sigma'] * 1e12:.1f} ps")
    print(f"Root sum of squares: {total * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
