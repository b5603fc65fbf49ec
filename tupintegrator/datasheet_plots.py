"""Draw the datasheet's main curves from the outputs of one signoff run.

The PNG files in doc/ are written by this script (`make plots`) from the run folders that
`signoff run` leaves under build/signoff/tupintegrator/spec.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from tupintegrator import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# the electrode step bench: rising step from 20 us, falling one from 50 us
STEP_WINDOW = (18e-6, 66e-6)
BIAS_WINDOW = (15e-6, 20e-6)
LOOP_CASES = ("bypass_zero", "r4_neg", "r32_pos")
NOISE_LEVELS = {"0": "no input", "9n": "9 nA"}


def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such run folder")
    return folder


def highgain_curves(spec):
    curves = {}
    for corner in CORNERS:
        table = measure.read_wrdata(run_folder(spec, "highgain", corner) / "highgain.dat", 8)
        current, col = table[:, 1], table[:, 3]
        curves[corner] = (current * 1e9, (col[0] - col) * 1e3)
    return curves


def linearity_curves(spec):
    curves = {}
    for corner in CORNERS:
        table = measure.read_wrdata(run_folder(spec, "linearity", corner) / "linearity.dat", 4)
        current, col = table[:, 1], table[:, 3]
        line = col[0] + (col[-1] - col[0]) * (current - current[0]) / (current[-1] - current[0])
        error = (col - line) / abs(col[-1] - col[0]) * 100
        curves[corner] = (current * 1e6, col, error)
    return curves


def step_curves(spec):
    curves = {}
    for corner in CORNERS:
        table = measure.read_wrdata(run_folder(spec, "electrode_step", corner) / "electrode_step.dat", 2)
        time, elec = measure.waveform(table, 1)
        bias = measure.window_average(time, elec, *BIAS_WINDOW)
        inside = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
        curves[corner] = (time[inside] * 1e6, (elec[inside] - bias) * 1e3)
    return curves


def loop_curves(spec, corner="tt"):
    curves = {}
    for case in LOOP_CASES:
        table = measure.read_wrdata(run_folder(spec, "loop", corner) / f"loop_{case}.dat", 3)
        gain = table[:, 1] + 1j * table[:, 2]
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * round(phase[0] / 360)
        curves[case] = (table[:, 0], 20 * np.log10(np.abs(gain)), phase)
    return curves


def noise_curves(spec, corner="tt"):
    curves = {}
    for level in NOISE_LEVELS:
        table = measure.read_wrdata(run_folder(spec, "noise", corner) / f"noise_{level}.dat", 2)
        curves[level] = (table[:, 0], table[:, 1] * 1e12)
    return curves


def figure(pyplot, rows=1):
    return pyplot.subplots(rows, 1, figsize=(5.2, 2.6 * rows + 0.4), dpi=100, sharex=rows > 1)


def draw(spec, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    def save(fig, name):
        fig.tight_layout()
        path = out / name
        fig.savefig(path)
        pyplot.close(fig)
        written.append(path)

    # highest-gain transfer
    fig, axis = figure(pyplot)
    for corner, (current, drop) in highgain_curves(spec).items():
        axis.plot(current, drop, "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("electrode current (nA)")
    axis.set_ylabel("column fall from 0 nA (mV)")
    axis.set_title("highest gain: bypass, tint 25 us")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(fig, "highgain_transfer.png")

    # R32 linearity
    fig, (upper, lower) = figure(pyplot, 2)
    for corner, (current, col, error) in linearity_curves(spec).items():
        upper.plot(current, col, "o-", color=COLOURS[corner], label=corner)
        lower.plot(current, error, "o-", color=COLOURS[corner])
    upper.set_ylabel("column (V)")
    upper.set_title("R32, tint 1 us, offset added")
    upper.legend()
    lower.set_ylabel("endpoint error (% FS)")
    lower.set_xlabel("electrode current (uA)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    save(fig, "r32_linearity.png")

    # electrode step
    fig, axis = figure(pyplot)
    for corner, (time, deviation) in step_curves(spec).items():
        axis.plot(time, deviation, color=COLOURS[corner], label=corner)
    axis.axhspan(-1, 1, color="0.85", zorder=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("electrode from bias (mV)")
    axis.set_title("R32: +4 uA at 20 us, back at 35 us, -4 uA at 50 us")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(fig, "electrode_step.png")

    # loop gain and phase
    fig, (upper, lower) = figure(pyplot, 2)
    for case, (freq, magnitude, phase) in loop_curves(spec).items():
        upper.semilogx(freq, magnitude, label=case)
        lower.semilogx(freq, phase)
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    upper.set_title("booster loop gain at tt")
    upper.legend()
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    save(fig, "loop_gain.png")

    # noise spectrum
    fig, axis = figure(pyplot)
    for level, (freq, density) in noise_curves(spec).items():
        axis.loglog(freq, density, label=NOISE_LEVELS[level])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("node current (pA/rtHz)")
    axis.set_title("integration-node current noise at tt, bypass")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, "noise_spectrum.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        written = draw(args.spec, args.out)
    except measure.MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
