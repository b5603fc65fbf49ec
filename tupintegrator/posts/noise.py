"""Input-referred noise estimate at the highest gain from .noise of the node current."""

import math
import os

from tupintegrator import measure
from tupintegrator.posts import emit, main

TINT = 25e-6
# the reset charge is taken on the MIM plus the node parasitic budget
CINT = 258e-15
LEVELS = {"0": "noise_0.dat", "9n": "noise_9n.dat"}


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_TEMP is not a number: {text}") from None


def level_noise(path):
    table = measure.read_wrdata(path, 2)
    freq, density = table[:, 0], table[:, 1]
    return measure.window_noise(freq, density**2, TINT)


def measure_run(folder):
    reset = measure.reset_noise_current(CINT, TINT, corner_temperature())
    totals = {}
    for level, name in LEVELS.items():
        window = level_noise(folder / name)
        totals[level] = math.hypot(window, reset)
        emit(f"window_noise_{level}_pa", window * 1e12)
    emit("reset_noise_pa", reset * 1e12)
    emit("input_noise_pa", max(totals.values()) * 1e12)


if __name__ == "__main__":
    main(measure_run)
