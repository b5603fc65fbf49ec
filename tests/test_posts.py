import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tupintegrator import measure
from tupintegrator.posts import electrode_step, linearity, loop, noise, overload

ROOT = str(Path(__file__).resolve().parents[1])


def write_pairs(path, x, y):
    # the layout that wrdata gives two vectors in a new plot: scale, x, scale, y
    with open(path, "w") as handle:
        for a, b in zip(x, y):
            handle.write(f" {a:.8e} {a:.8e} {a:.8e} {b:.8e}\n")


def run_post(module, folder, temp="27"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp, "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", module], capture_output=True, text=True, env=env,
                            cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


# linearity

def test_linearity_of_an_ideal_ramp(tmp_path):
    current = np.linspace(-4e-6, 4e-6, 9)
    slope = linearity.TINT / (linearity.CINT * linearity.DIVISION) * 0.98
    write_pairs(tmp_path / "linearity.dat", current, 0.65 + slope * (current + 5.2e-6))
    code, figures, _ = run_post("tupintegrator.posts.linearity", tmp_path)
    assert code == 0
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_linearity_of_a_compressed_top_in_either_order(tmp_path):
    current = np.linspace(-4e-6, 4e-6, 9)
    col = 1.0 + 1.25e5 * current
    col[-2] -= 0.02 * (col[-1] - col[0])
    write_pairs(tmp_path / "linearity.dat", current[::-1], col[::-1])
    code, figures, _ = run_post("tupintegrator.posts.linearity", tmp_path)
    assert code == 0
    assert figures["nonlinearity_pct"] == pytest.approx(2.0, rel=1e-4)


def test_linearity_of_a_swapped_sign_shows_in_gain_error(tmp_path):
    current = np.linspace(-4e-6, 4e-6, 9)
    write_pairs(tmp_path / "linearity.dat", current, 1.0 - 1.25e5 * current)
    code, figures, _ = run_post("tupintegrator.posts.linearity", tmp_path)
    assert code == 0
    assert figures["gain_error_pct"] == pytest.approx(-200.0)


def test_linearity_fails_without_its_file(tmp_path):
    code, figures, stderr = run_post("tupintegrator.posts.linearity", tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such file" in stderr


def test_linearity_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "linearity.dat").write_text(" 1.0 1.0 1.0\n 2.0 x 2.0 2.0\n")
    code, figures, _ = run_post("tupintegrator.posts.linearity", tmp_path)
    assert code != 0
    assert figures == {}


# noise

def write_spectrum(path, freq, density):
    with open(path, "w") as handle:
        for f, d in zip(freq, density):
            handle.write(f" {f:.8e} {d:.8e}\n")


def white(density_a2_per_hz, freq):
    return np.full_like(freq, math.sqrt(density_a2_per_hz))


@pytest.mark.parametrize("louder", ["0", "9n"])
def test_noise_takes_the_louder_level_either_way(tmp_path, louder):
    freq = np.logspace(0, 9, 1801)
    quiet, loud = 1e-28, 4e-28
    for level, name in noise.LEVELS.items():
        write_spectrum(tmp_path / name, freq, white(loud if level == louder else quiet, freq))
    code, figures, _ = run_post("tupintegrator.posts.noise", tmp_path)
    assert code == 0
    window = math.sqrt(loud / (2 * noise.TINT))
    reset = measure.reset_noise_current(noise.CINT, noise.TINT, 27.0)
    assert figures[f"window_noise_{louder}_pa"] == pytest.approx(window * 1e12, rel=1e-2)
    assert figures["input_noise_pa"] == pytest.approx(math.hypot(window, reset) * 1e12, rel=1e-2)


def test_noise_reset_term_follows_temperature(tmp_path):
    freq = np.logspace(0, 9, 181)
    for name in noise.LEVELS.values():
        write_spectrum(tmp_path / name, freq, white(1e-30, freq))
    _, cold, _ = run_post("tupintegrator.posts.noise", tmp_path, temp="0")
    _, hot, _ = run_post("tupintegrator.posts.noise", tmp_path, temp="70")
    assert hot["reset_noise_pa"] / cold["reset_noise_pa"] == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-5)


def test_noise_fails_with_a_level_missing(tmp_path):
    freq = np.logspace(0, 9, 181)
    write_spectrum(tmp_path / noise.LEVELS["0"], freq, white(1e-28, freq))
    code, figures, stderr = run_post("tupintegrator.posts.noise", tmp_path)
    assert code != 0
    assert "input_noise_pa" not in figures


def test_noise_fails_on_reversed_frequency(tmp_path):
    freq = np.logspace(0, 9, 181)[::-1]
    for name in noise.LEVELS.values():
        write_spectrum(tmp_path / name, freq, white(1e-28, freq))
    code, _, stderr = run_post("tupintegrator.posts.noise", tmp_path)
    assert code != 0
    assert "rise" in stderr


def test_noise_fails_without_temperature(tmp_path):
    freq = np.logspace(0, 9, 181)
    for name in noise.LEVELS.values():
        write_spectrum(tmp_path / name, freq, white(1e-28, freq))
    result = subprocess.run([sys.executable, "-m", "tupintegrator.posts.noise"], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


# overload recovery

def write_wave(path, time, value):
    with open(path, "w") as handle:
        for t, v in zip(time, value):
            handle.write(f" {t:.10e} {v:.10e}\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_overload_recovery_of_an_exponential_either_sign(tmp_path, sign):
    time = np.linspace(0, 1.2e-3, 120001)
    sample_end = overload.SAMPLE * overload.SPIKE_SAMPLE
    tau = 50e-6
    kick = np.where(time < sample_end, 0.0, 0.1 * np.exp(-(time - sample_end) / tau))
    write_wave(tmp_path / "overload.dat", time, 0.7 + sign * kick)
    code, figures, _ = run_post("tupintegrator.posts.overload", tmp_path)
    assert code == 0
    assert figures["bias_v"] == pytest.approx(0.7)
    assert figures["deviation_mv"] == pytest.approx(100.0, rel=1e-3)
    # from 100 mV down to 1 mV takes tau * ln(100)
    assert figures["recovery_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=1e-3)


def test_overload_fails_when_the_electrode_never_recovers(tmp_path):
    time = np.linspace(0, 1.2e-3, 1201)
    elec = np.where(time < 60e-6, 0.7, 0.8)
    write_wave(tmp_path / "overload.dat", time, elec)
    code, figures, stderr = run_post("tupintegrator.posts.overload", tmp_path)
    assert code != 0
    assert "never settles" in stderr


def test_overload_fails_on_a_short_waveform(tmp_path):
    time = np.linspace(0, 5e-6, 11)
    write_wave(tmp_path / "overload.dat", time, np.full_like(time, 0.7))
    code, _, stderr = run_post("tupintegrator.posts.overload", tmp_path)
    assert code != 0


# booster loop

def write_loop(path, freq, gain):
    with open(path, "w") as handle:
        for f, g in zip(freq, gain):
            handle.write(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n")


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


@pytest.mark.parametrize("worst", [0, len(loop.CASES) - 1, 5])
def test_loop_reports_the_worst_case_wherever_it_is(tmp_path, worst):
    freq = np.logspace(2, 8.5, 651)
    for index, case in enumerate(loop.CASES):
        # a second pole four times above crossover gives about 76 degrees, at crossover about 52
        pole2 = 1e6 if index == worst else 4e6
        write_loop(tmp_path / f"loop_{case}.dat", freq, two_pole(freq, 1000.0, 1e3, pole2))
    code, figures, _ = run_post("tupintegrator.posts.loop", tmp_path)
    assert code == 0
    assert figures["worst_case_index"] == worst
    assert figures["phase_margin_deg"] == pytest.approx(figures[f"margin_{loop.CASES[worst]}_deg"])
    assert 51 < figures["phase_margin_deg"] < 52


def test_loop_fails_when_a_case_is_missing(tmp_path):
    freq = np.logspace(2, 8.5, 651)
    for case in loop.CASES[1:]:
        write_loop(tmp_path / f"loop_{case}.dat", freq, two_pole(freq, 1000.0, 1e3, 4e6))
    code, figures, stderr = run_post("tupintegrator.posts.loop", tmp_path)
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert "no such file" in stderr


def test_loop_fails_on_an_unstable_sign(tmp_path):
    freq = np.logspace(2, 8.5, 651)
    for case in loop.CASES:
        write_loop(tmp_path / f"loop_{case}.dat", freq, -two_pole(freq, 1000.0, 1e3, 4e6))
    code, _, stderr = run_post("tupintegrator.posts.loop", tmp_path)
    assert code != 0
    assert "negative-feedback" in stderr


# electrode step

def step_wave(time, bias, kicks):
    elec = np.full_like(time, bias)
    for (start, _), (height, tau) in zip(electrode_step.STEPS.values(), kicks):
        after = time >= start
        elec[after] += height * np.exp(-(time[after] - start) / tau)
    return elec


@pytest.mark.parametrize("kicks", [((4e-3, 0.3e-6), (-8e-3, 0.5e-6)), ((8e-3, 0.5e-6), (-4e-3, 0.3e-6))])
def test_electrode_step_takes_the_worse_step_either_order(tmp_path, kicks):
    time = np.linspace(0, 66e-6, 132001)
    write_wave(tmp_path / "electrode_step.dat", time, step_wave(time, 0.65, kicks))
    code, figures, _ = run_post("tupintegrator.posts.electrode_step", tmp_path)
    assert code == 0
    assert figures["deviation_mv"] == pytest.approx(8.0, rel=1e-3)
    # 8 mV falling to 1 mV takes tau * ln(8) with tau 0.5 us
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(8), rel=1e-3)
    assert figures["bias_rise_v"] == pytest.approx(0.65)


def test_electrode_step_fails_on_a_short_waveform(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    write_wave(tmp_path / "electrode_step.dat", time, np.full_like(time, 0.65))
    code, figures, stderr = run_post("tupintegrator.posts.electrode_step", tmp_path)
    assert code != 0
    assert "does not cover" in stderr
