"""Electrode settling and the first valid sample after both supplies ramp from zero."""

import numpy as np

from tupintegrator import measure
from tupintegrator.posts import emit, main

RAMP_START = 1e-6
SETTLED_WINDOW = (295e-6, 320e-6)
BAND = 1e-3
SAMPLES = 12
# the valid flag is a core-logic level, at least 1.08 V when high
VALID_LEVEL = 0.5
# the specification's highest-gain full scale at the column: 0.1 mV/pA over 9 nA
FULL_SCALE_V = 0.9


def first_valid_error(reads, flags):
    """The first read flagged valid against the last one, in % of full scale."""
    reads, flags = np.asarray(reads, dtype=float), np.asarray(flags, dtype=float)
    if reads.size != SAMPLES or flags.size != SAMPLES:
        raise measure.MeasureError(f"{reads.size} reads, expected {SAMPLES}")
    if np.any(flags < 0):
        raise measure.MeasureError("a sample was not read before the transient ended")
    valid = np.nonzero(flags > VALID_LEVEL)[0]
    if valid.size < 2:
        raise measure.MeasureError("fewer than two samples were marked valid")
    if not np.all(flags[valid[0]:] > VALID_LEVEL):
        raise measure.MeasureError("a sample after the first valid one was marked invalid")
    first = int(valid[0])
    return abs(reads[first] - reads[-1]) / FULL_SCALE_V * 100, first


def measure_run(folder):
    table = measure.read_wrdata(folder / "startup_reads.dat", 4)
    error, first = first_valid_error(table[:, 1], table[:, 3])
    elec_table = measure.read_wrdata(folder / "startup_elec.dat", 2)
    time, elec = measure.waveform(elec_table, 1)
    if time[-1] < SETTLED_WINDOW[1]:
        raise measure.MeasureError(f"the transient stopped at {time[-1] * 1e6:g} us")
    bias = measure.window_average(time, elec, *SETTLED_WINDOW)
    settle = measure.settling_time(time, elec, bias, BAND, RAMP_START)
    emit("bias_v", bias)
    emit("electrode_settle_us", settle * 1e6)
    emit("first_valid_sample", first + 1)
    emit("first_valid_error_pct", error)


if __name__ == "__main__":
    main(measure_run)
