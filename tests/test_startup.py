import math

import numpy as np
import pytest

from test_posts import run_post, write_wave


def write_reads(path, reads, flags):
    # the layout that wrdata gives two vectors in a new plot: scale, col, scale, valid
    with open(path, "w") as handle:
        for read, flag in zip(reads, flags):
            handle.write(f" {read:.8e} {read:.8e} {read:.8e} {flag:.8e}\n")


def settling_wave(tau, bias=0.74):
    time = np.linspace(0, 325e-6, 65001)
    return time, np.where(time < 1e-6, 0.0, bias - bias * np.exp(-(time - 1e-6) / tau))


def good_case(tmp_path, reads=None, flags=None, tau=4e-6):
    reads = np.full(12, 2.2) if reads is None else reads
    flags = np.r_[np.zeros(8), np.full(4, 1.2)] if flags is None else flags
    write_reads(tmp_path / "startup_reads.dat", reads, flags)
    write_wave(tmp_path / "startup_elec.dat", *settling_wave(tau))
    return run_post("tupintegrator.posts.startup", tmp_path)


def test_startup_of_a_known_exponential(tmp_path):
    code, figures, _ = good_case(tmp_path, tau=4e-6)
    assert code == 0
    # 0.74 V falling to 1 mV takes tau * ln(740) after the ramp starts
    assert figures["electrode_settle_us"] == pytest.approx(4 * math.log(740), rel=2e-3)
    assert figures["bias_v"] == pytest.approx(0.74, abs=1e-6)
    assert figures["first_valid_error_pct"] == pytest.approx(0.0)
    assert figures["first_valid_sample"] == 9


@pytest.mark.parametrize("offset", [+9e-3, -9e-3])
def test_startup_error_of_the_first_valid_sample_either_sign(tmp_path, offset):
    reads = np.full(12, 2.2)
    reads[8] += offset
    code, figures, _ = good_case(tmp_path, reads=reads)
    assert code == 0
    # 9 mV of the 0.9 V full scale
    assert figures["first_valid_error_pct"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("first", [3, 9])
def test_startup_takes_the_first_valid_sample_wherever_it_is(tmp_path, first):
    reads = np.full(12, 2.2)
    reads[first] -= 18e-3
    reads[first + 1] -= 4.5e-3
    flags = np.where(np.arange(12) >= first, 1.2, 0.0)
    code, figures, _ = good_case(tmp_path, reads=reads, flags=flags)
    assert code == 0
    assert figures["first_valid_sample"] == first + 1
    assert figures["first_valid_error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_startup_fails_with_no_valid_sample(tmp_path):
    code, figures, stderr = good_case(tmp_path, flags=np.zeros(12))
    assert code != 0
    assert "first_valid_error_pct" not in figures
    assert "fewer than two" in stderr


def test_startup_fails_on_a_missing_read(tmp_path):
    flags = np.r_[np.zeros(8), np.full(3, 1.2), -1.0]
    code, _, stderr = good_case(tmp_path, flags=flags)
    assert code != 0
    assert "not read" in stderr


def test_startup_fails_on_a_valid_flag_that_drops(tmp_path):
    flags = np.r_[np.zeros(8), 1.2, 0.0, 1.2, 1.2]
    code, _, stderr = good_case(tmp_path, flags=flags)
    assert code != 0
    assert "marked invalid" in stderr


def test_startup_fails_on_a_garbled_line(tmp_path):
    write_reads(tmp_path / "startup_reads.dat", np.full(12, 2.2), np.full(12, 1.2))
    with open(tmp_path / "startup_reads.dat", "a") as handle:
        handle.write(" 2.2 nan-ish 2.2 1.2\n")
    write_wave(tmp_path / "startup_elec.dat", *settling_wave(4e-6))
    code, _, stderr = run_post("tupintegrator.posts.startup", tmp_path)
    assert code != 0
    assert "startup_reads.dat" in stderr


def test_startup_fails_on_a_missing_file(tmp_path):
    write_reads(tmp_path / "startup_reads.dat", np.full(12, 2.2), np.full(12, 1.2))
    code, _, stderr = run_post("tupintegrator.posts.startup", tmp_path)
    assert code != 0
    assert "no such file" in stderr


def test_startup_fails_on_a_short_transient(tmp_path):
    write_reads(tmp_path / "startup_reads.dat", np.full(12, 2.2), np.r_[np.zeros(8), np.full(4, 1.2)])
    time = np.linspace(0, 200e-6, 2001)
    write_wave(tmp_path / "startup_elec.dat", time, np.full_like(time, 0.74))
    code, _, stderr = run_post("tupintegrator.posts.startup", tmp_path)
    assert code != 0
    assert "stopped" in stderr
