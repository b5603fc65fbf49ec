"""Electrode deviation and settling for the 4 uA steps of the division-32 range."""

import numpy as np

from tupintegrator import measure
from tupintegrator.posts import emit, main

# start of each step and the end of its window, as driven by the deck
STEPS = {"rise": (20e-6, 35e-6), "fall": (50e-6, 66e-6)}
BIAS_SPAN = 2e-6
BAND = 1e-3


def step_figures(time, elec, start, end):
    bias = measure.window_average(time, elec, start - BIAS_SPAN, start)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2 or time[-1] < end:
        raise measure.MeasureError(f"the waveform does not cover the step at {start * 1e6:g} us")
    window_time, window_elec = time[inside], elec[inside]
    deviation = measure.peak_deviation(window_time, window_elec, bias, window_time[0])
    settle = measure.settling_time(window_time, window_elec, bias, BAND, window_time[0])
    return bias, deviation, settle


def measure_run(folder):
    table = measure.read_wrdata(folder / "electrode_step.dat", 2)
    time, elec = measure.waveform(table, 1)
    deviations, settles = [], []
    for name, (start, end) in STEPS.items():
        bias, deviation, settle = step_figures(time, elec, start, end)
        emit(f"bias_{name}_v", bias)
        emit(f"deviation_{name}_mv", deviation * 1e3)
        emit(f"settle_{name}_us", settle * 1e6)
        deviations.append(deviation)
        settles.append(settle)
    emit("deviation_mv", max(deviations) * 1e3)
    emit("settle_us", max(settles) * 1e6)


if __name__ == "__main__":
    main(measure_run)
