import numpy as np
import pytest

from tupintegrator import model_records
from tupintegrator.measure import MeasureError


def level_lines(bow):
    lines = []
    for name, (division, tint) in model_records.RANGES.items():
        current = np.linspace(-1e-6, 1e-6, 9) if name != "bypass" else np.linspace(0, 9e-9, 9)
        gain = tint / (250e-15 * division)
        x = (current - current[0]) / (current[-1] - current[0])
        col = 0.65 + gain * (current - current[0]) + bow.get(name, 0.0) * x * (1 - x)
        lines += [f"level {name} {i:.6e} {c:.9f}" for i, c in zip(current, col)]
    return "\n".join(lines)


def test_linearity_of_straight_ranges():
    results, _ = model_records.linearity(model_records.levels(level_lines({})))
    for name in model_records.RANGES:
        assert results[name]["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
        assert results[name]["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_linearity_finds_a_bow():
    # 1 mV of bow at mid-scale on a 0.25 V span (2 uA through 125 kohm of transimpedance)
    results, worst = model_records.linearity(model_records.levels(level_lines({"r32": 4e-3})))
    assert results["r32"]["nonlinearity_pct"] == pytest.approx(0.4, rel=1e-3)
    assert worst == "r32"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_range_in_both_orders(order):
    text = level_lines({"r4": 2e-3, "r16": 5e-3})
    lines = text.splitlines()[::order]
    _, worst = model_records.linearity(model_records.levels("\n".join(lines)))
    assert worst == "r16"


def test_levels_need_every_range():
    text = "\n".join(line for line in level_lines({}).splitlines() if " r8 " not in line)
    with pytest.raises(MeasureError, match="r8"):
        model_records.levels(text)


def test_levels_reject_a_garbled_line():
    with pytest.raises(MeasureError):
        model_records.levels(level_lines({}) + "\nlevel r32 x 1.0")


PARAMETERS = {"TEMPERATURE": 300.0, "NODE_CAPACITANCE": 250e-15, "READ_CAPACITANCE": 200e-15,
              "READOUT_GAIN": 0.98}


def test_reset_noise_of_a_known_record():
    rng = np.random.default_rng(3)
    node = 1.85 + 128.7e-6 * rng.standard_normal(20000)
    col = 2.0 + 0.98 * 1.25 * (node - 1.85)
    text = "\n".join(f"read {n:.12f} {c:.12f}" for n, c in zip(node, col))
    results = model_records.reset_noise(model_records.reads(text), PARAMETERS)
    assert results["kt_over_c_uv"] == pytest.approx(128.7, rel=1e-3)
    assert results["node_ratio"] == pytest.approx(1.0, abs=0.02)
    assert results["col_rms_uv"] == pytest.approx(results["col_expected_uv"], rel=0.02)


def test_reads_need_a_record():
    with pytest.raises(MeasureError, match="too few"):
        model_records.reads("read 1.85 2.0\n" * 10)
    with pytest.raises(MeasureError):
        model_records.reads("read 1.85\n" * 200)
