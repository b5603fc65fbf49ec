"""Endpoint nonlinearity and gain error of the division-32 range at tint 1 us."""

from tupintegrator import measure
from tupintegrator.posts import emit, main

TINT = 1e-6
CINT = 250e-15
DIVISION = 32


def measure_run(folder):
    table = measure.read_wrdata(folder / "linearity.dat", 4)
    current, col = table[:, 1], table[:, 3]
    nonlinearity, slope = measure.endpoint_nonlinearity(current, col)
    ideal = TINT / (CINT * DIVISION)
    emit("nonlinearity_pct", nonlinearity)
    emit("gain_error_pct", (slope / ideal - 1) * 100)
    emit("transimpedance_v_per_a", slope)


if __name__ == "__main__":
    main(measure_run)
