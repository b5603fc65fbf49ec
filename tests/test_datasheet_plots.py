import numpy as np
import pytest

from tupintegrator import datasheet_plots, measure


def write_columns(path, *vectors):
    # wrdata's layout: each vector after its own copy of the scale
    scale = vectors[0]
    with open(path, "w") as handle:
        for row in range(len(scale)):
            fields = []
            for vector in vectors[1:]:
                fields += [scale[row], vector[row]]
            handle.write(" ".join(f"{value:.10e}" for value in fields) + "\n")


def make_run(spec, corners=datasheet_plots.CORNERS, curvature=0.0):
    index = np.arange(5.0)
    current = np.array([-4e-6, -2e-6, 0.0, 2e-6, 4e-6])
    for corner in corners:
        folder = spec / "highgain" / corner
        folder.mkdir(parents=True)
        levels = 2.25e-9 * index
        write_columns(folder / "highgain.dat", index, levels, 1.7 - 0.1e9 * levels, index, index)

        folder = spec / "linearity" / corner
        folder.mkdir(parents=True)
        col = 1.0 + 0.1e6 * current + curvature * (current * 1e6) ** 2
        write_columns(folder / "linearity.dat", np.arange(5.0), current, col)

        folder = spec / "electrode_step" / corner
        folder.mkdir(parents=True)
        time = np.linspace(0, 66e-6, 661)
        elec = 0.65 + 0.004 * ((time > 20e-6) & (time < 21e-6))
        write_columns(folder / "electrode_step.dat", time, elec)

    folder = spec / "loop" / "tt"
    folder.mkdir(parents=True)
    freq = np.logspace(2, 8, 61)
    gain = 1e3 / (1 + 1j * freq / 1e3)
    # a complex vector: frequency, real part, imaginary part
    rows = np.column_stack([freq, gain.real, gain.imag])
    for case in datasheet_plots.LOOP_CASES:
        np.savetxt(folder / f"loop_{case}.dat", rows, fmt="%.10e")

    folder = spec / "noise" / "tt"
    folder.mkdir(parents=True)
    for level in datasheet_plots.NOISE_LEVELS:
        write_columns(folder / f"noise_{level}.dat", freq, np.full(freq.size, 0.1e-12))


def test_highgain_fall_is_positive_and_scaled(tmp_path):
    make_run(tmp_path)
    current, drop = datasheet_plots.highgain_curves(tmp_path)["tt"]
    assert current[-1] == pytest.approx(9.0)
    # 0.1 mV/pA over 9 nA is a 900 mV fall
    assert drop[-1] == pytest.approx(900.0)
    assert drop[0] == pytest.approx(0.0)


def test_linearity_error_of_a_line_and_a_curve(tmp_path):
    make_run(tmp_path / "line")
    _, _, error = datasheet_plots.linearity_curves(tmp_path / "line")["ss_cold"]
    assert np.max(np.abs(error)) < 1e-9

    make_run(tmp_path / "curve", curvature=0.001)
    _, col, error = datasheet_plots.linearity_curves(tmp_path / "curve")["ff_hot"]
    # a bow of 0.016 V at the middle over a 0.8 V span, below the end line
    assert error[2] == pytest.approx(-0.016 / 0.8 * 100, rel=1e-6)
    assert error[0] == pytest.approx(0.0, abs=1e-9) and error[-1] == pytest.approx(0.0, abs=1e-9)


def test_step_is_taken_from_the_bias(tmp_path):
    make_run(tmp_path)
    time, deviation = datasheet_plots.step_curves(tmp_path)["tt"]
    assert time[0] >= 18.0
    assert np.max(deviation) == pytest.approx(4.0)
    assert np.min(deviation) == pytest.approx(0.0)


def test_loop_phase_starts_at_zero(tmp_path):
    make_run(tmp_path)
    freq, magnitude, phase = datasheet_plots.loop_curves(tmp_path)["bypass_zero"]
    assert magnitude[0] == pytest.approx(60 - 10 * np.log10(1.01), abs=1e-6)
    assert phase[0] == pytest.approx(-np.degrees(np.arctan(0.1)), abs=1e-6)
    assert phase[-1] == pytest.approx(-90, abs=1)


def test_missing_corner_fails(tmp_path):
    make_run(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(measure.MeasureError):
        datasheet_plots.highgain_curves(tmp_path)


def test_garbled_file_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise" / "tt" / "noise_9n.dat").write_text("1.0 nan\n")
    with pytest.raises(measure.MeasureError):
        datasheet_plots.noise_curves(tmp_path)


def test_every_picture_is_written(tmp_path):
    make_run(tmp_path / "spec")
    written = datasheet_plots.draw(tmp_path / "spec", tmp_path / "out")
    assert len(written) == 5
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
