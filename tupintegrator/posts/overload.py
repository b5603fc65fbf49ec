"""Electrode recovery after a saturated bypass sample."""

from tupintegrator import measure
from tupintegrator.posts import emit, main

SAMPLE = 616 / 24e6
SPIKE_SAMPLE = 2
BIAS_WINDOW = (10e-6, 25e-6)
BAND = 1e-3


def measure_run(folder):
    table = measure.read_wrdata(folder / "overload.dat", 2)
    time, elec = measure.waveform(table, 1)
    bias = measure.window_average(time, elec, *BIAS_WINDOW)
    sample_end = SAMPLE * SPIKE_SAMPLE
    overshoot = measure.peak_deviation(time, elec, bias, sample_end)
    recovery = measure.settling_time(time, elec, bias, BAND, sample_end)
    emit("bias_v", bias)
    emit("deviation_mv", overshoot * 1e3)
    emit("recovery_us", recovery * 1e6)


if __name__ == "__main__":
    main(measure_run)
