import math

import numpy as np
import pytest

from tupintegrator import measure
from tupintegrator.measure import MeasureError


# phase margin

def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 2j * math.pi * freq
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 9, 2001)
    gain = two_pole_loop(freq, 1000.0, 1e3, 1e6)
    margin, crossover = measure.phase_margin(freq, gain)
    # |T| = 1 where f * sqrt(1 + (f/1e6)^2) = 1e6, so f = 0.786 MHz
    expected_cross = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected_margin = 180 - math.degrees(math.atan(expected_cross / 1e3) + math.atan(expected_cross / 1e6))
    assert crossover == pytest.approx(expected_cross, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 51 < margin < 52


def test_phase_margin_halves_with_a_third_pole():
    freq = np.logspace(0, 9, 2001)
    gain = two_pole_loop(freq, 1000.0, 1e3, 1e6) / (1 + 2j * math.pi * freq / (2 * math.pi * 1e6))
    margin, _ = measure.phase_margin(freq, gain)
    assert margin < 30


def test_phase_margin_rejects_a_positive_feedback_loop():
    freq = np.logspace(0, 9, 201)
    with pytest.raises(MeasureError, match="negative-feedback"):
        measure.phase_margin(freq, -two_pole_loop(freq, 1000.0, 1e3, 1e6))


def test_phase_margin_rejects_reversed_frequency():
    freq = np.logspace(0, 9, 201)
    gain = two_pole_loop(freq, 1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError, match="rise"):
        measure.phase_margin(freq[::-1], gain[::-1])


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(0, 3, 51)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(freq, two_pole_loop(freq, 1000.0, 1e3, 1e6))
    with pytest.raises(MeasureError, match="below 1"):
        measure.phase_margin(freq, two_pole_loop(freq, 0.5, 1e3, 1e6))


def test_phase_margin_rejects_garbled_values():
    freq = np.logspace(0, 9, 5)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, [1, 2, float("nan"), 0.5, 0.1])
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, [1, 2, 3])
    with pytest.raises(MeasureError):
        measure.phase_margin([], [])


# settling and deviation

def first_order_step(t, start, tau, height):
    return np.where(t < start, 0.0, height * (1 - np.exp(-(t - start) / np.where(t < start, 1, tau))))


def test_settling_time_of_exponential():
    t = np.linspace(0, 10e-6, 100001)
    v = 0.7 + first_order_step(t, 1e-6, 0.5e-6, -0.01)
    # within 1 mV of the final 0.69 V after tau * ln(10)
    settle = measure.settling_time(t, v, 0.69, 1e-3, 1e-6)
    assert settle == pytest.approx(0.5e-6 * math.log(10), rel=1e-3)


def test_settling_time_counts_the_last_excursion():
    t = np.linspace(0, 10e-6, 10001)
    v = np.full_like(t, 0.7)
    v[(t > 2e-6) & (t < 3e-6)] = 0.705
    v[(t > 6e-6) & (t < 6.5e-6)] = 0.695
    settle = measure.settling_time(t, v, 0.7, 1e-3, 1e-6)
    assert settle == pytest.approx(5.5e-6, abs=2e-9)


def test_settling_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(t, t * 1e4, 0.0, 1e-3, 0.0)


def test_settling_time_rejects_start_outside():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(t, t, 0.0, 1e-3, 2e-6)


@pytest.mark.parametrize("first,second", [(0.004, -0.009), (-0.009, 0.004), (0.009, -0.004), (-0.004, 0.009)])
def test_peak_deviation_takes_the_larger_excursion_either_order(first, second):
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, 0.7)
    v[200] += first
    v[600] += second
    assert measure.peak_deviation(t, v, 0.7, 0.0) == pytest.approx(0.009)
    # an excursion before start is ignored
    assert measure.peak_deviation(t, v, 0.7, 3e-6) == pytest.approx(abs(second))


# nonlinearity

def test_endpoint_nonlinearity_of_a_straight_line_is_zero():
    x = np.linspace(-4e-6, 4e-6, 9)
    y = 0.65 + 0.12e6 * (x + 5.2e-6)
    worst, slope = measure.endpoint_nonlinearity(x, y)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(0.12e6)


def test_endpoint_nonlinearity_of_a_bow():
    x = np.linspace(-1.0, 1.0, 9)
    y = x + 0.02 * (1 - x**2)
    worst, slope = measure.endpoint_nonlinearity(x, y)
    # the bow peaks at x = 0 by 0.02 on a span of 2
    assert worst == pytest.approx(1.0)
    assert slope == pytest.approx(1.0)


def test_endpoint_nonlinearity_in_reversed_order_and_falling_output():
    x = np.linspace(-1.0, 1.0, 9)
    y = -(x + 0.02 * (1 - x**2))
    forward = measure.endpoint_nonlinearity(x, y)
    backward = measure.endpoint_nonlinearity(x[::-1], y[::-1])
    assert forward[0] == pytest.approx(1.0)
    assert backward == pytest.approx(forward)
    assert forward[1] == pytest.approx(-1.0)


@pytest.mark.parametrize("bumps", [(0.01, -0.03), (-0.03, 0.01)])
def test_endpoint_nonlinearity_takes_the_worse_bump_either_order(bumps):
    x = np.linspace(0.0, 8.0, 9)
    y = x.copy()
    y[2] += bumps[0] * 8
    y[6] += bumps[1] * 8
    worst, _ = measure.endpoint_nonlinearity(x, y)
    assert worst == pytest.approx(3.0)


def test_endpoint_nonlinearity_rejects_bad_input():
    with pytest.raises(MeasureError, match="three"):
        measure.endpoint_nonlinearity([0, 1], [0, 1])
    with pytest.raises(MeasureError, match="repeated"):
        measure.endpoint_nonlinearity([0, 1, 1], [0, 1, 2])
    with pytest.raises(MeasureError, match="does not move"):
        measure.endpoint_nonlinearity([0, 1, 2], [1, 1, 1])
    with pytest.raises(MeasureError, match="numeric"):
        measure.endpoint_nonlinearity(["a", "b", "c"], [1, 2, 3])


# window noise

def test_window_noise_of_white_current():
    # white one-sided density S through a window T gives S / (2 T)
    freq = np.linspace(0, 2e7, 2000001)
    density = 1e-26
    rms = measure.window_noise(freq, np.full_like(freq, density), 25e-6)
    assert rms == pytest.approx(math.sqrt(density / (2 * 25e-6)), rel=2e-3)


def test_window_noise_scales_with_the_window():
    freq = np.linspace(0, 2e7, 2000001)
    psd = np.full_like(freq, 1e-26)
    short = measure.window_noise(freq, psd, 1e-6)
    long = measure.window_noise(freq, psd, 25e-6)
    assert short / long == pytest.approx(5.0, rel=5e-3)


def test_window_noise_rejects_bad_input():
    freq = np.linspace(0, 1e6, 11)
    with pytest.raises(MeasureError, match="negative"):
        measure.window_noise(freq, -np.ones(11), 1e-6)
    with pytest.raises(MeasureError, match="rise"):
        measure.window_noise(freq[::-1], np.ones(11), 1e-6)
    with pytest.raises(MeasureError, match="positive"):
        measure.window_noise(freq, np.ones(11), 0)


def test_reset_noise_current():
    # sqrt(kT C) at 300.15 K and 250 fF is 32.2 aC, over 25 us 1.29 pA
    assert measure.reset_noise_current(250e-15, 25e-6, 27.0) == pytest.approx(1.288e-12, rel=2e-3)


# files

def test_read_wrdata(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n")
    table = measure.read_wrdata(path, 4)
    assert table.shape == (2, 4)
    assert table[1, 3] == 2.5


def test_read_wrdata_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.dat", 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("\n")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_wrdata(empty, 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(short, 2)
    words = tmp_path / "words.dat"
    words.write_text("0 1\n1 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(words, 2)
    nan = tmp_path / "nan.dat"
    nan.write_text("0 1\n1 nan\n")
    with pytest.raises(MeasureError, match="finite"):
        measure.read_wrdata(nan, 2)


def test_waveform_merges_repeated_time_points():
    table = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [2.0, 4.0]])
    time, value = measure.waveform(table, 1)
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(value) == [1.0, 3.0, 4.0]


def test_waveform_rejects_time_running_backwards():
    table = np.array([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]])
    with pytest.raises(MeasureError, match="backwards"):
        measure.waveform(table, 1)


def test_window_average_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-6, 1001)
    # the window stops short of 4 us, at the last point before it (3.99 us)
    assert measure.window_average(t, t * 1e5, 2e-6, 4e-6) == pytest.approx(0.2995)
    step = np.where(t < 5e-6, 0.0, 1.0)
    assert measure.window_average(t, step, 4e-6, 8e-6) == pytest.approx(0.75, abs=0.01)


def test_window_average_fails_outside_the_waveform():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.window_average(t, t, 20e-6, 30e-6)
