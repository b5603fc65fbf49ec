import numpy as np
import pytest

from tupintegrator.posts import highgain
from test_posts import run_post as run_module_post

LEVELS = np.linspace(0.0, 9e-9, 5)
READ_TIMES = 25.857e-6 + 2 * 616 / 24e6 * np.arange(5)
SLOPE = 9.4e7


def write_table(path, current, col, read_time=READ_TIMES, stop_time=highgain.STOP):
    # the layout that wrdata gives four vectors in a new plot: scale and value for each
    stop = np.broadcast_to(stop_time, np.shape(current))
    with open(path, "w") as handle:
        for a, b, c, d in zip(current, col, read_time, stop):
            handle.write(f" {a:.8e} {a:.8e} {a:.8e} {b:.8e} {a:.8e} {c:.8e} {a:.8e} {d:.8e}\n")


def run_post(folder):
    return run_module_post("tupintegrator.posts.highgain", folder)


def test_ideal_ramp(tmp_path):
    write_table(tmp_path / "highgain.dat", LEVELS, 2.6 - SLOPE * LEVELS)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["transimpedance_mv_per_pa"] == pytest.approx(0.094, rel=1e-6)


def test_levels_and_readings_are_printed(tmp_path):
    col = 2.6 - SLOPE * LEVELS
    write_table(tmp_path / "highgain.dat", LEVELS, col)
    _, figures, _ = run_post(tmp_path)
    for index in range(5):
        assert figures[f"level_{index}_na"] == pytest.approx(LEVELS[index] * 1e9)
        assert figures[f"col_{index}_v"] == pytest.approx(col[index], abs=1e-5)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_bow_in_either_order(tmp_path, reverse, sign):
    col = 2.6 - SLOPE * LEVELS
    span = col[0] - col[-1]
    col[1] += sign * 0.002 * span
    col[2] += sign * 0.005 * span
    rows = slice(None, None, -1) if reverse else slice(None)
    write_table(tmp_path / "highgain.dat", LEVELS[rows], col[rows], READ_TIMES[rows])
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["nonlinearity_pct"] == pytest.approx(0.5, rel=1e-4)
    assert figures["col_1_v"] == pytest.approx(col[1], abs=1e-5)


def test_rising_output_shows_as_a_negative_transimpedance(tmp_path):
    write_table(tmp_path / "highgain.dat", LEVELS, 1.7 + SLOPE * LEVELS)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["transimpedance_mv_per_pa"] == pytest.approx(-0.094, rel=1e-6)


def test_fails_when_readings_are_swapped_against_their_levels(tmp_path):
    write_table(tmp_path / "highgain.dat", LEVELS[::-1], 2.6 - SLOPE * LEVELS[::-1])
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "nonlinearity_pct" not in figures
    assert "order" in stderr


@pytest.mark.parametrize("count", [4, 6])
def test_fails_on_a_wrong_number_of_levels(tmp_path, count):
    levels = np.linspace(0.0, 9e-9, count)
    times = 25.857e-6 + 51.3e-6 * np.arange(count)
    write_table(tmp_path / "highgain.dat", levels, 2.6 - SLOPE * levels, times)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "nonlinearity_pct" not in figures
    assert "levels" in stderr


def test_fails_on_unequal_levels(tmp_path):
    levels = LEVELS.copy()
    levels[2] = 4e-9
    write_table(tmp_path / "highgain.dat", levels, 2.6 - SLOPE * levels)
    code, _, stderr = run_post(tmp_path)
    assert code != 0
    assert "equal steps" in stderr


def test_fails_when_the_transient_stopped_early(tmp_path):
    write_table(tmp_path / "highgain.dat", LEVELS, 2.6 - SLOPE * LEVELS, stop_time=180e-6)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "stopped" in stderr


def test_fails_without_its_file(tmp_path):
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such file" in stderr


def test_fails_on_a_garbled_line(tmp_path):
    write_table(tmp_path / "highgain.dat", LEVELS, 2.6 - SLOPE * LEVELS)
    lines = (tmp_path / "highgain.dat").read_text().splitlines()
    lines[3] = lines[3].replace("e-09", "e-0x", 1)
    (tmp_path / "highgain.dat").write_text("\n".join(lines) + "\n")
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert figures == {}
    assert "not a number" in stderr
