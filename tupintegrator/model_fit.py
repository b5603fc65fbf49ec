"""Parameters of the real-number channel model, fitted from block simulations of one corner."""

import math

import numpy as np

from tupintegrator.measure import MeasureError, _vectors

ELECTRODE_RESISTANCE = 1e9
WINDOW_DROP = 0.01
# the readout is fitted over the span that the node uses in bypass and in the divided ranges
READOUT_SPAN = (0.6, 2.0)
READOUT_REFERENCE = 1.25
DIVIDED_RESET = 0.65


def line(x, y):
    """Slope and intercept of a least-squares line."""
    x, y = _vectors(x, y, names=("x", "y"))
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs two distinct levels")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def mirror(input_current, output_current, electrode):
    """Division ratio and the standing current at M2 from a DC sweep of the input.

    The output is (input + electrode leakage + standing current) / ratio, where the standing
    current is the divided ranges' sink or the added offset (negative when subtracted).
    """
    current, output, electrode = _vectors(input_current, output_current, electrode,
                                          names=("input_current", "output_current", "electrode"))
    m2_input = current + electrode / ELECTRODE_RESISTANCE
    slope, intercept = line(m2_input, output)
    if slope <= 0:
        raise MeasureError("the divided current does not rise with the input")
    ratio = 1.0 / slope
    return ratio, intercept * ratio


def offset_gain(standing_current, pin_current):
    """Offset current at the electrode over the ioff pin current."""
    if pin_current <= 0:
        raise MeasureError("the ioff pin current must be positive")
    return standing_current / pin_current


def window_edge(voltage, current, start, direction):
    """The node voltage, moving from start in direction (+1 or -1), where the magnitude of the
    current first falls WINDOW_DROP below its value at start, interpolated between points."""
    voltage, current = _vectors(voltage, current, names=("voltage", "current"))
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    order = np.argsort(voltage)
    voltage, magnitude = voltage[order], np.abs(current[order])
    if np.any(np.diff(voltage) == 0):
        raise MeasureError("voltage holds a repeated level")
    if not voltage[0] <= start <= voltage[-1]:
        raise MeasureError("start lies outside the sweep")
    reference = float(np.interp(start, voltage, magnitude))
    if reference <= 0:
        raise MeasureError("no current at the start of the window")
    floor = (1.0 - WINDOW_DROP) * reference
    path = voltage >= start if direction > 0 else voltage <= start
    levels, values = voltage[path], magnitude[path]
    if direction < 0:
        levels, values = levels[::-1], values[::-1]
    levels = np.concatenate(([start], levels))
    values = np.concatenate(([reference], values))
    below = np.nonzero(values < floor)[0]
    if below.size == 0:
        raise MeasureError("the current never leaves the window inside the sweep")
    k = int(below[0])
    fraction = (values[k - 1] - floor) / (values[k - 1] - values[k])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


def output_slope(voltage, current, reset_level, ceiling):
    """Relative change of the divided current per volt of node, from reset_level to ceiling."""
    voltage, current = _vectors(voltage, current, names=("voltage", "current"))
    inside = (voltage >= reset_level) & (voltage <= ceiling)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points between reset and the ceiling")
    slope, intercept = line(voltage[inside], current[inside])
    at_reset = slope * reset_level + intercept
    if at_reset <= 0:
        raise MeasureError("no divided current at reset")
    return slope / at_reset


def readout(node, col, span=READOUT_SPAN, reference=READOUT_REFERENCE):
    """Offset, gain and curvature of col = offset + gain x + curvature x^2, x = node - reference,
    over span, and the column's lowest and highest level over the whole sweep."""
    node, col = _vectors(node, col, names=("node", "col"))
    inside = (node >= span[0]) & (node <= span[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four readout points inside the span")
    curvature, gain, offset = np.polyfit(node[inside] - reference, col[inside], 2)
    if not 0.5 < gain < 1.5:
        raise MeasureError(f"readout gain {gain:.3f} is not a follower's")
    return {"offset": float(offset), "gain": float(gain), "curvature": float(curvature),
            "low": float(np.min(col)), "high": float(np.max(col))}


def charge(input_current, electrode, node_start, node_end, node_read, ramp_time,
           integration_time, reset_level):
    """Node capacitance while integrating, node capacitance at the read, the ramp's curvature
    and the read pedestal, from bypass runs at three or more steady input currents.

    The ramp between node_start and node_end over ramp_time gives the integrating capacitance.
    The read level against the charge, q = (input + leakage) x integration_time, is fitted as
    v0 + a q + b q^2: the read capacitance is -1/a, the pedestal v0 - reset_level, and the
    curvature of dv/dt = i / (C (1 - k (v - v_reset))) is k = 2 b C C_read.
    """
    current, electrode, start, end, read = _vectors(
        input_current, electrode, node_start, node_end, node_read,
        names=("input_current", "electrode", "node_start", "node_end", "node_read"))
    if current.size < 3:
        raise MeasureError("the charge fit needs three input currents")
    if ramp_time <= 0 or integration_time <= 0:
        raise MeasureError("ramp and integration times must be positive")
    m2_current = current + electrode / ELECTRODE_RESISTANCE
    if np.ptp(m2_current) == 0:
        raise MeasureError("the input currents are all equal")

    slope, _ = line(m2_current, (end - start) / ramp_time)
    if slope >= 0:
        raise MeasureError("the bypass node does not fall with the input")
    node_capacitance = -1.0 / slope

    charge_in = m2_current * integration_time
    square, first, level = np.polyfit(charge_in, read, 2)
    if first >= 0:
        raise MeasureError("the read level does not fall with the charge")
    read_capacitance = -1.0 / first
    return {"node_capacitance": float(node_capacitance),
            "read_capacitance": float(read_capacitance),
            "node_curvature": float(2.0 * square * node_capacitance * read_capacitance),
            "read_pedestal": float(level - reset_level)}


def transimpedance_error(model, transistors):
    """Model against transistors, in %."""
    for name, value in (("model", model), ("transistors", transistors)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"the {name} transimpedance is not a number")
    if transistors <= 0:
        raise MeasureError("the transistor transimpedance must be positive")
    return (model / transistors - 1.0) * 100.0
