import math
import shutil
import subprocess
from pathlib import Path

import pytest

from tupintegrator import model_bench
from tupintegrator.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
MODEL = ROOT / "model" / "tia_channel.sv"


def simulate(top, folder):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    output = folder / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(CASES / top), str(MODEL)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(output)], check=True, capture_output=True, text=True)
    return model_bench.figures(result.stdout)


@pytest.fixture(scope="module")
def equations(tmp_path_factory):
    return simulate("tb_equations.sv", tmp_path_factory.mktemp("equations"))


def read_col(node, reset_level):
    # tb_equations: C 250 fF, C_read 200 fF, col = 2.0 + 0.98 (v - 1.25) in 0.7 to 3.0
    read = reset_level + (node - reset_level) * 250.0 / 200.0
    return min(3.0, max(0.7, 2.0 + 0.98 * (read - 1.25)))


def test_bypass_ramps_down(equations):
    expected = 1.85 - 5e-9 * 25e-6 / 250e-15
    assert equations["bypass_node"] == pytest.approx(expected, abs=1e-6)
    assert equations["bypass_col"] == pytest.approx(read_col(expected, 1.85), abs=1e-6)


def test_bypass_clips_at_its_floor(equations):
    assert equations["bypass_clipped_node"] == pytest.approx(0.85, abs=1e-9)


def test_division_32_with_the_offset_added_ramps_up(equations):
    expected = 0.65 + (4e-6 + 4 * 1.3e-6) / 32 * 1e-6 / 250e-15
    assert equations["div32_add_node"] == pytest.approx(expected, abs=1e-6)
    assert equations["div32_add_col"] == pytest.approx(read_col(expected, 0.65), abs=1e-6)


def test_division_32_with_the_offset_subtracted(equations):
    expected = 0.65 + (8e-6 - 4 * 1.3e-6) / 32 * 1e-6 / 250e-15
    assert equations["div32_subtract_node"] == pytest.approx(expected, abs=1e-6)


def test_standing_sink_with_the_offset_off(equations):
    expected = 0.65 + 0.15e-6 / 4 * 1e-6 / 250e-15
    assert equations["div4_sink_node"] == pytest.approx(expected, abs=1e-6)


def test_divided_range_clips_at_its_ceiling_and_col_at_its_top(equations):
    assert equations["div4_clipped_node"] == pytest.approx(2.0, abs=1e-9)
    assert equations["div4_clipped_col"] == pytest.approx(3.0, abs=1e-9)


def test_reset_noise_is_kt_over_c(tmp_path):
    figures = simulate("tb_noise.sv", tmp_path)
    expected = math.sqrt(1.380649e-23 * 300.0 / 250e-15)
    # 2000 samples: the rms is known to about 1.6 %
    assert figures["rms_v"] == pytest.approx(expected, rel=0.06)
    assert abs(figures["mean_v"]) < 4 * expected / math.sqrt(2000)


# the bench's own reading of logs and files

def test_figures_of_a_log():
    text = "col_0               =  2.581800e+00\nnoise\nwindow_error_ns = 2.21\nx = abc\n"
    assert model_bench.figures(text) == {"col_0": 2.5818, "window_error_ns": 2.21}


def test_a_window_error_figure_is_no_failure():
    assert model_bench.spice_failure("window_error_ns = 2.21\n") is None
    assert model_bench.spice_failure("Error: measure col_0 failed\n") is not None
    assert model_bench.spice_failure("doAnalyses: TRAN:  Timestep too small\n") is not None


def test_transimpedance_of_the_reads():
    values = {"col_0": 2.58, "col_6": 2.02, "window_error_ns": 2.0}
    assert model_bench.transimpedance(values, "x") == pytest.approx(0.56 / 6)


def test_transimpedance_needs_every_read():
    with pytest.raises(MeasureError, match="col_6"):
        model_bench.transimpedance({"col_0": 2.58, "window_error_ns": 2.0}, "x")


def test_transimpedance_rejects_a_lost_window():
    with pytest.raises(MeasureError, match="window"):
        model_bench.transimpedance({"col_0": 2.58, "col_6": 2.02, "window_error_ns": 900.0}, "x")


def test_inline_expands_nested_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "outer.spice").write_text("* outer\n.include $ROOT/inner.spice\nc1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/outer.spice\n.end\n")
    assert model_bench.inline(tmp_path / "deck.sp", tmp_path) == [
        "title", "* outer", "r1 a b 1k", "c1 a 0 1p", ".end"]


def test_parameter_file_round_trip_and_garbled(tmp_path):
    model_bench.write_parameters(tmp_path, {"NODE_CAPACITANCE": 2.785e-13}, 0.648)
    assert model_bench.read_parameters(tmp_path / "channel_parameters.json") == (
        {"NODE_CAPACITANCE": 2.785e-13}, 0.648)
    assert ".NODE_CAPACITANCE(2.785e-13)" in (tmp_path / "channel_parameters.svh").read_text()
    (tmp_path / "channel_parameters.json").write_text('{"parameters": {"X": "a"}}')
    with pytest.raises(MeasureError):
        model_bench.read_parameters(tmp_path / "channel_parameters.json")
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.read_parameters(tmp_path / "missing.json")
