"""Booster loop phase margin over every range at its ends and at zero input, in every offset mode."""

from tupintegrator import measure
from tupintegrator.posts import emit, main

CASES = (
    "bypass_zero", "bypass_full",
    "r4_neg", "r4_zero", "r4_pos",
    "r8_neg", "r8_zero", "r8_pos",
    "r16_neg", "r16_zero", "r16_pos",
    "r32_neg", "r32_zero", "r32_pos",
    "r4_off", "r32_off", "r4_subtract", "r32_subtract",
)


def case_margin(path):
    table = measure.read_wrdata(path, 3)
    freq = table[:, 0]
    loop_gain = table[:, 1] + 1j * table[:, 2]
    return measure.phase_margin(freq, loop_gain)


def measure_run(folder):
    margins = {}
    for case in CASES:
        margin, crossover = case_margin(folder / f"loop_{case}.dat")
        margins[case] = (margin, crossover)
        emit(f"margin_{case}_deg", margin)
    worst = min(margins, key=lambda case: margins[case][0])
    margin, crossover = margins[worst]
    emit("phase_margin_deg", margin)
    emit("crossover_hz", crossover)
    emit("worst_case_index", CASES.index(worst))


if __name__ == "__main__":
    main(measure_run)
