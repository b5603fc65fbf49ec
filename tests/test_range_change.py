import math

import numpy as np
import pytest

from tupintegrator.posts import range_change
from test_posts import run_post

# sample boundaries of the bench: the first change at 0.27 us, the rest after their settings
SWITCHES = (0.27e-6, 15.27e-6, 117.95e-6, 220.6e-6, 323.3e-6, 335.3e-6, 345.3e-6, 355.3e-6, 365.3e-6)
STOP = 375e-6


def control_lines(time, switches):
    """Bypass, div4, div32 and add levels that follow the bench's schedule of modes."""
    modes = [(1, 0, 0, 0), (0, 0, 1, 1), (1, 0, 0, 0), (1, 0, 0, 1), (1, 0, 0, 0),
             (0, 0, 1, 1), (0, 1, 0, 1), (0, 0, 1, 1), (0, 0, 1, 0), (0, 0, 1, 1)]
    edges = np.searchsorted(switches, time, side="right")
    levels = np.array([modes[index] for index in edges], dtype=float) * 3.3
    return levels.T


def write_case(path, kicks, bias=0.64, switches=SWITCHES, time=None):
    """Electrode kicked at each change by (height, tau), with the control lines beside it."""
    time = np.linspace(0, STOP, 375001) if time is None else time
    elec = np.full_like(time, bias)
    for start, (height, tau) in zip(switches, kicks):
        after = time >= start
        elec[after] += height * np.exp(-(time[after] - start) / tau)
    bypass, div4, div32, add = control_lines(time, switches)
    with open(path, "w") as handle:
        for row in zip(time, elec, bypass, div4, div32, add):
            handle.write(" ".join(f"{row[0]:.10e} {value:.10e}" for value in row[1:]) + "\n")


QUIET = [(5e-3, 0.1e-6)] * len(SWITCHES)


def test_range_change_of_known_kicks(tmp_path):
    write_case(tmp_path / "range_change.dat", QUIET)
    code, figures, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code == 0, stderr
    # 5 mV falling to 1 mV takes tau * ln(5)
    assert figures["settle_r32_add_on_us"] == pytest.approx(0.1 * math.log(5), rel=1e-2)
    assert figures["switch_bypass_from_r32_us"] == pytest.approx(15.27, abs=2e-3)
    assert figures["bias_spread_mv"] == pytest.approx(0.0, abs=1e-3)
    # the divided window is two samples of 40 clocks at 24 MHz
    assert figures["window_used_pct"] == pytest.approx(0.1 * math.log(5) / (80 / 24) * 100, rel=1e-2)


@pytest.mark.parametrize("slow", [0, 3, 8])
def test_range_change_takes_the_worst_event_wherever_it_is(tmp_path, slow):
    kicks = list(QUIET)
    window = range_change.EVENTS[slow][4]
    # a kick that takes 80 % of its window to fall inside 1 mV
    kicks[slow] = (8e-3, 0.8 * min(window, 51.3e-6) / math.log(8))
    write_case(tmp_path / "range_change.dat", kicks)
    code, figures, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code == 0, stderr
    assert figures["worst_event"] == slow + 1
    # a slow kick leaves a little of itself in the bias, so the figure reads a few % short
    assert figures["window_used_pct"] == pytest.approx(80.0 * min(window, 51.3e-6) / window, rel=5e-2)


def test_range_change_of_an_electrode_outside_its_window(tmp_path):
    kicks = list(QUIET)
    kicks[6] = (8e-3, 1.8e-6)
    write_case(tmp_path / "range_change.dat", kicks)
    code, figures, _ = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code == 0
    assert figures["window_used_pct"] == pytest.approx(1.8 * math.log(8) / (80 / 24) * 100, rel=5e-2)


def test_range_change_fails_when_a_change_never_takes_effect(tmp_path):
    write_case(tmp_path / "range_change.dat", QUIET, switches=SWITCHES[:-1] + (400e-6,))
    code, figures, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code != 0
    assert "window_used_pct" not in figures
    assert "no control edge" in stderr


def test_range_change_fails_on_an_electrode_still_drifting(tmp_path):
    kicks = list(QUIET)
    # 3 mV that fall with 60 us leave 0.3 mV more in the second last sample than in the last
    kicks[3] = (3e-3, 60e-6)
    write_case(tmp_path / "range_change.dat", kicks)
    code, figures, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code != 0
    assert "still drifts" in stderr


def test_range_change_fails_on_a_short_transient(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    write_case(tmp_path / "range_change.dat", QUIET, time=time)
    code, _, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code != 0
    assert "no control edge" in stderr


def test_range_change_fails_on_a_garbled_line(tmp_path):
    write_case(tmp_path / "range_change.dat", QUIET)
    with open(tmp_path / "range_change.dat", "a") as handle:
        handle.write(" 3.26e-04 0.64 3.26e-04\n")
    code, _, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code != 0
    assert "columns" in stderr


def test_range_change_fails_on_a_missing_file(tmp_path):
    code, _, stderr = run_post("tupintegrator.posts.range_change", tmp_path)
    assert code != 0
    assert "no such file" in stderr
