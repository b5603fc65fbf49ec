"""Endpoint nonlinearity of the highest gain (bypass, tint 25 us) over 0 to 9 nA."""

import numpy as np

from tupintegrator import measure
from tupintegrator.posts import emit, main

LEVELS = np.linspace(0.0, 9e-9, 5)
STOP = 232e-6


def measure_run(folder):
    table = measure.read_wrdata(folder / "highgain.dat", 8)
    current, col, read_time, stop_time = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    if current.size != LEVELS.size:
        raise measure.MeasureError(f"{current.size} levels, expected {LEVELS.size}")
    if np.any(stop_time < STOP * (1 - 1e-6)):
        raise measure.MeasureError(f"the transient stopped at {stop_time.min() * 1e6:g} us, before {STOP * 1e6:g} us")

    order = np.argsort(current)
    current, col, read_time = current[order], col[order], read_time[order]
    if not np.allclose(current, LEVELS, rtol=0, atol=1e-12):
        raise measure.MeasureError("the levels are not 0 to 9 nA in equal steps")
    # each level is read after its own edge, so the reads follow the levels in time
    if np.any(np.diff(read_time) <= 0):
        raise measure.MeasureError("the reads are not in the order of the levels")

    for index, (level, reading) in enumerate(zip(current, col)):
        emit(f"level_{index}_na", level * 1e9)
        emit(f"col_{index}_v", reading)
    nonlinearity, slope = measure.endpoint_nonlinearity(current, col)
    emit("nonlinearity_pct", nonlinearity)
    # the output falls as the current rises, and volts per nA are mV per pA
    emit("transimpedance_mv_per_pa", -slope * 1e-9)


if __name__ == "__main__":
    main(measure_run)
