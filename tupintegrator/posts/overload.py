"""Electrode recovery after a saturated bypass sample."""

import numpy as np

from tupintegrator import measure
from tupintegrator.posts import emit, main

SAMPLE = 616 / 24e6
SPIKE_SAMPLE = 2
BIAS_WINDOW = (10e-6, 25e-6)
BAND = 1e-3


def measure_run(folder):
    table = measure.read_wrdata(folder / "overload.dat", 2)
    time, elec = measure.waveform(table, 1)
    inside = (time >= BIAS_WINDOW[0]) & (time <= BIAS_WINDOW[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the waveform does not cover the bias window")
    bias = np.trapezoid(elec[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    sample_end = SAMPLE * SPIKE_SAMPLE
    overshoot = measure.peak_deviation(time, elec, bias, sample_end)
    recovery = measure.settling_time(time, elec, bias, BAND, sample_end)
    emit("bias_v", bias)
    emit("deviation_mv", overshoot * 1e3)
    emit("recovery_us", recovery * 1e6)


if __name__ == "__main__":
    main(measure_run)
