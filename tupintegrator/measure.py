"""Measurements on simulated waveforms and spectra of the channel."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the asked figure."""


def _vectors(*arrays, names):
    out = []
    for array, name in zip(arrays, names):
        try:
            vector = np.asarray(array, dtype=float if not np.iscomplexobj(array) else complex)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric: {error}") from None
        if vector.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional")
        if vector.size == 0:
            raise MeasureError(f"{name} is empty")
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name} holds a value that is not finite")
        out.append(vector)
    sizes = {vector.size for vector in out}
    if len(sizes) != 1:
        raise MeasureError(f"{' and '.join(names)} differ in length")
    return out


def _rising(scale, name):
    if scale.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name} must rise strictly")


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as an array of (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {text[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def waveform(table, column):
    """Time and one column of a transient table, with ngspice's repeated time points merged.

    ngspice writes a breakpoint twice with the same time; the later value is kept.
    """
    time = np.asarray(table[:, 0], dtype=float)
    value = np.asarray(table[:, column], dtype=float)
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], value[keep]


def window_average(t, v, start, stop):
    """Time average of v from start up to, not including, stop."""
    t, v = _vectors(t, v, names=("t", "v"))
    _rising(t, "t")
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the waveform does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def phase_margin(freq_hz, loop_gain):
    """Phase margin and crossover of a loop gain T, closed loop 1/(1+T)."""
    freq, gain = _vectors(freq_hz, loop_gain, names=("freq_hz", "loop_gain"))
    _rising(freq, "freq_hz")
    gain = gain.astype(complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 1")
    i = falls[0]
    # interpolate on log magnitude against log frequency
    m0, m1 = np.log(magnitude[i]), np.log(magnitude[i + 1])
    share = m0 / (m0 - m1) if m0 != m1 else 0.0
    crossover = math.exp(math.log(freq[i]) + share * (math.log(freq[i + 1]) - math.log(freq[i])))
    phase = np.unwrap(np.angle(gain))
    # a negative-feedback loop gain has 0 degrees at DC, and the margin is taken from -180 degrees
    phase_cross = phase[i] + share * (phase[i + 1] - phase[i])
    offset = 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0] - offset) > math.pi / 2:
        raise MeasureError("loop gain is not a negative-feedback one at the lowest frequency")
    phase_cross -= offset
    margin = 180.0 + math.degrees(phase_cross)
    return margin, crossover


def settling_time(t, v, target, band, start):
    """Time after start from which v stays within target +- band."""
    t, v = _vectors(t, v, names=("t", "v"))
    _rising(t, "t")
    if band <= 0:
        raise MeasureError("band must be positive")
    if not t[0] <= start <= t[-1]:
        raise MeasureError("start lies outside the waveform")
    after = t >= start
    outside = np.nonzero(after & (np.abs(v - target) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the waveform never settles within the band")
    # crossing back into the band between the last outside point and the next
    error0 = abs(v[last] - target) - band
    error1 = abs(v[last + 1] - target) - band
    share = error0 / (error0 - error1) if error0 != error1 else 1.0
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def peak_deviation(t, v, target, start):
    """Largest |v - target| at and after start."""
    t, v = _vectors(t, v, names=("t", "v"))
    _rising(t, "t")
    if not t[0] <= start <= t[-1]:
        raise MeasureError("start lies outside the waveform")
    return float(np.max(np.abs(v[t >= start] - target)))


def endpoint_nonlinearity(x, y):
    """Worst deviation from the end-point line, in % of the output span, and the slope."""
    x, y = _vectors(x, y, names=("x", "y"))
    if x.size < 3:
        raise MeasureError("an end-point fit needs at least three points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise MeasureError("x holds a repeated level")
    span = y[-1] - y[0]
    if span == 0:
        raise MeasureError("the output does not move between the end points")
    slope = span / (x[-1] - x[0])
    line = y[0] + slope * (x - x[0])
    worst = float(np.max(np.abs(y - line)) / abs(span) * 100.0)
    return worst, float(slope)


def window_noise(freq_hz, current_psd, tint):
    """RMS input current of a one-sided PSD seen through an integration window of tint."""
    freq, psd = _vectors(freq_hz, current_psd, names=("freq_hz", "current_psd"))
    _rising(freq, "freq_hz")
    if tint <= 0:
        raise MeasureError("tint must be positive")
    if np.any(psd < 0):
        raise MeasureError("current_psd holds a negative density")
    weight = np.sinc(freq * tint) ** 2
    return float(math.sqrt(np.trapezoid(psd * weight, freq)))


def reset_noise_current(capacitance, tint, temp_c):
    """Reset kT/C charge noise referred to an input current over tint."""
    if capacitance <= 0 or tint <= 0:
        raise MeasureError("capacitance and tint must be positive")
    boltzmann = 1.380649e-23
    return math.sqrt(boltzmann * (temp_c + 273.15) * capacitance) / tint
