import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tupintegrator import model_bench, model_fit
from tupintegrator.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"


# lines and the mirror

def test_line_of_a_known_line():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert model_fit.line(x, 3.0 * x + 2.0) == pytest.approx((3.0, 2.0))


def test_line_needs_two_levels():
    with pytest.raises(MeasureError):
        model_fit.line([1.0, 1.0], [2.0, 3.0])


def test_mirror_gives_ratio_and_sink():
    current = np.array([0.0, 2e-6, 4e-6])
    electrode = np.full(3, 0.65)
    output = (current + electrode / 1e9 + 1.2e-6) / 32.0
    ratio, sink = model_fit.mirror(current, output, electrode)
    assert ratio == pytest.approx(32.0, rel=1e-9)
    assert sink == pytest.approx(1.2e-6, rel=1e-6)


def test_mirror_rejects_an_output_that_falls():
    with pytest.raises(MeasureError):
        model_fit.mirror([0.0, 1e-6], [1e-7, 0.0], [0.65, 0.65])


def test_mirror_rejects_a_nan():
    with pytest.raises(MeasureError):
        model_fit.mirror([0.0, 1e-6, 2e-6], [0.0, math.nan, 1e-7], [0.65] * 3)


def test_offset_gain():
    assert model_fit.offset_gain(5.2e-6, 1.3e-6) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        model_fit.offset_gain(5.2e-6, 0.0)


# window edges

def test_bypass_floor_of_a_knee():
    voltage = np.arange(0.2, 2.61, 0.1)
    current = -6e-9 * np.where(voltage < 0.7, 1.0 - 0.1 * (0.7 - voltage) / 0.1, 1.0)
    # 1 % below the plateau lies 0.01 V under the knee
    assert model_fit.window_edge(voltage, current, 1.85, -1) == pytest.approx(0.69, abs=1e-9)


def test_window_edge_takes_the_first_drop_in_either_order():
    voltage = np.arange(0.4, 2.61, 0.1)
    current = np.full(voltage.size, 1e-6)
    current[voltage > 1.95] = 0.9e-6
    current[voltage > 2.35] = 0.5e-6
    forward = model_fit.window_edge(voltage, current, 0.65, 1)
    backward = model_fit.window_edge(voltage[::-1], current[::-1], 0.65, 1)
    assert forward == pytest.approx(backward)
    assert 1.9 < forward < 2.0


def test_window_edge_turns_with_its_direction():
    voltage = np.arange(0.2, 2.61, 0.1)
    current = np.ones(voltage.size)
    current[voltage < 0.55] = 0.5
    current[voltage > 2.25] = 0.5
    assert model_fit.window_edge(voltage, current, 1.2, -1) < 0.6
    assert model_fit.window_edge(voltage, current, 1.2, 1) > 2.2


def test_window_edge_fails_when_the_current_never_drops():
    voltage = np.arange(0.4, 2.61, 0.1)
    with pytest.raises(MeasureError, match="never leaves"):
        model_fit.window_edge(voltage, np.ones(voltage.size), 0.65, 1)


def test_output_slope_is_relative_to_reset():
    voltage = np.arange(0.4, 2.61, 0.1)
    current = 1e-6 * (1.0 + 0.002 * (voltage - 0.65))
    assert model_fit.output_slope(voltage, current, 0.65, 2.2) == pytest.approx(0.002, rel=1e-6)


# readout

def test_readout_of_a_known_parabola():
    node = np.arange(0.2, 2.61, 0.1)
    x = node - 1.25
    col = 1.96 + 0.99 * x - 0.004 * x * x
    transfer = model_fit.readout(node, col)
    assert transfer["gain"] == pytest.approx(0.99, rel=1e-9)
    assert transfer["offset"] == pytest.approx(1.96, rel=1e-9)
    assert transfer["curvature"] == pytest.approx(-0.004, rel=1e-6)
    assert transfer["high"] == pytest.approx(col.max())


def test_readout_rejects_a_halved_gain():
    node = np.arange(0.2, 2.61, 0.1)
    with pytest.raises(MeasureError, match="follower"):
        model_fit.readout(node, 0.45 * node)


# charge

def bypass_runs(node_capacitance, read_capacitance, curvature, pedestal):
    current = np.array([0.0, 15e-9, 30e-9])
    electrode = np.full(3, 0.648)
    m2_current = current + electrode / 1e9
    start = 1.8 - m2_current * 1e-6 / node_capacitance
    end = start - m2_current * 3e-6 / node_capacitance
    charge = m2_current * 5e-6
    read = (1.85 + pedestal - charge / read_capacitance
            + curvature / 2 * charge ** 2 / (node_capacitance * read_capacitance))
    return current, electrode, start, end, read


def test_charge_recovers_its_capacitances():
    runs = bypass_runs(278e-15, 264e-15, 0.02, 0.1)
    fitted = model_fit.charge(*runs, 3e-6, 5e-6, 1.85)
    assert fitted["node_capacitance"] == pytest.approx(278e-15, rel=1e-6)
    assert fitted["read_capacitance"] == pytest.approx(264e-15, rel=1e-6)
    assert fitted["node_curvature"] == pytest.approx(0.02, rel=1e-4)
    assert fitted["read_pedestal"] == pytest.approx(0.1, abs=1e-9)


def test_charge_keeps_the_two_capacitances_apart():
    fitted = model_fit.charge(*bypass_runs(264e-15, 278e-15, 0.0, 0.0), 3e-6, 5e-6, 1.85)
    assert fitted["node_capacitance"] == pytest.approx(264e-15, rel=1e-6)
    assert fitted["read_capacitance"] == pytest.approx(278e-15, rel=1e-6)


def test_charge_rejects_a_rising_bypass_node():
    current, electrode, start, end, read = bypass_runs(278e-15, 264e-15, 0.0, 0.0)
    with pytest.raises(MeasureError):
        model_fit.charge(current, electrode, end, start, read, 3e-6, 5e-6, 1.85)


def test_charge_needs_three_runs():
    runs = [values[:2] for values in bypass_runs(278e-15, 264e-15, 0.0, 0.0)]
    with pytest.raises(MeasureError, match="three"):
        model_fit.charge(*runs, 3e-6, 5e-6, 1.85)


# model against transistors

def test_transimpedance_error_has_its_sign():
    assert model_fit.transimpedance_error(0.097, 0.1) == pytest.approx(-3.0)
    assert model_fit.transimpedance_error(0.1, 0.097) == pytest.approx(3.0928, abs=1e-3)


@pytest.mark.parametrize("model, transistors", [(math.nan, 0.1), (0.1, None), (0.1, 0.0)])
def test_transimpedance_error_rejects_a_missing_figure(model, transistors):
    with pytest.raises(MeasureError):
        model_fit.transimpedance_error(model, transistors)


# the fit on the block simulations of the extracted channel at tt

def test_fit_of_the_typical_corner():
    parameters, electrode = model_bench.fit(CASES, (CASES / "charge.log").read_text(), 27.0)
    assert parameters["NODE_CAPACITANCE"] == pytest.approx(278.5e-15, rel=2e-3)
    assert parameters["READ_CAPACITANCE"] == pytest.approx(264.4e-15, rel=2e-3)
    assert parameters["READOUT_GAIN"] == pytest.approx(0.9919, abs=1e-3)
    for division in (4, 8, 16, 32):
        assert parameters[f"RATIO_DIV{division}"] == pytest.approx(division, rel=0.01)
    assert parameters["SINK_DIV32"] == pytest.approx(1.2e-6, rel=0.02)
    assert parameters["OFFSET_GAIN_ADD"] == pytest.approx(4.0, rel=0.01)
    assert parameters["OFFSET_GAIN_SUBTRACT"] == pytest.approx(4.0, rel=0.01)
    assert 0.5 < parameters["BYPASS_FLOOR"] < 0.8
    assert 2.0 < parameters["DIVIDED_CEILING"] < 2.5
    assert parameters["TEMPERATURE"] == pytest.approx(300.15)
    assert electrode == pytest.approx(0.648, abs=1e-3)


def test_fit_fails_on_a_missing_table(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    (tmp_path / "run" / "div8_input.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.fit(tmp_path / "run", (CASES / "charge.log").read_text(), 27.0)


def test_fit_fails_on_a_garbled_table(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    table = tmp_path / "run" / "div32_window.txt"
    lines = table.read_text().splitlines()
    lines[4] = lines[4][:20] + " nan?"
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_bench.fit(tmp_path / "run", (CASES / "charge.log").read_text(), 27.0)


def test_fit_fails_on_a_charge_log_without_its_last_run():
    text = "\n".join(line for line in (CASES / "charge.log").read_text().splitlines()
                     if not line.startswith("node_read_2"))
    with pytest.raises(MeasureError, match="node_read_2"):
        model_bench.fit(CASES, text, 27.0)
