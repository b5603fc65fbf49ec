"""Electrode settling after each range and offset change, against the sequencer's invalid window."""

import numpy as np

from tupintegrator import measure
from tupintegrator.posts import emit, main

CLOCK = 24e6
DIVIDED_SAMPLE = 40 / CLOCK
BYPASS_SAMPLE = 616 / CLOCK
DIVIDED_WINDOW = 2 * DIVIDED_SAMPLE
# the sequencer's wait after a change into bypass or of the offset in bypass
SETTLE_WINDOW = 200e-6
BAND = 1e-3
# the control lines are 3.3 V levels, judged at the lowest supply's half
LINE_LEVEL = 1.5
# a segment ends this long before the next change's edge crosses LINE_LEVEL: the edge's coupling
# onto the electrode starts while the line is still rising and belongs to the next change
EDGE_GUARD = 50e-9
COLUMNS = {"elec": 1, "bypass": 3, "div4": 5, "div32": 7, "add": 9}

# name, time the deck changes the settings, control line and edge that mark the change, invalid window
EVENTS = (
    ("r32_from_parked", 0.0, "div32", +1, DIVIDED_WINDOW),
    ("bypass_from_r32", 15e-6, "bypass", +1, SETTLE_WINDOW),
    ("bypass_add_on", 100e-6, "add", +1, SETTLE_WINDOW),
    ("bypass_add_off", 200e-6, "add", -1, SETTLE_WINDOW),
    ("r32_from_bypass", 305e-6, "div32", +1, DIVIDED_WINDOW),
    ("r4_from_r32", 335e-6, "div4", +1, DIVIDED_WINDOW),
    ("r32_from_r4", 345e-6, "div32", +1, DIVIDED_WINDOW),
    ("r32_add_off", 355e-6, "add", -1, DIVIDED_WINDOW),
    ("r32_add_on", 365e-6, "add", +1, DIVIDED_WINDOW),
)


def switch_time(time, line, edge, after):
    """The first crossing of the line in the given direction after a time."""
    high = line > LINE_LEVEL
    steps = np.nonzero(np.diff(high.astype(int)) == edge)[0]
    steps = steps[time[steps + 1] > after]
    if steps.size == 0:
        raise measure.MeasureError(f"no control edge after {after * 1e6:g} us")
    return float(time[steps[0] + 1])


def event_figures(time, elec, lines, end_time):
    """Switch time, bias and settling of each change; the bias is the segment's last sample.

    The sample before the last must agree with it, so an electrode still on its way cannot set its
    own bias. A segment may be shorter than its window: the electrode must then settle inside it.
    """
    switches = [switch_time(time, lines[line], edge, after) for _, after, line, edge, _ in EVENTS]
    if any(later <= earlier for earlier, later in zip(switches, switches[1:])):
        raise measure.MeasureError("the changes did not take effect in order")
    figures = []
    for index, (name, _, _, _, window) in enumerate(EVENTS):
        start = switches[index]
        stop = switches[index + 1] - EDGE_GUARD if index + 1 < len(EVENTS) else end_time
        span = BYPASS_SAMPLE if window == SETTLE_WINDOW else DIVIDED_SAMPLE
        if stop - start < 3 * span:
            raise measure.MeasureError(f"the segment after {name} is too short to find its bias")
        bias = measure.window_average(time, elec, stop - span, stop)
        before = measure.window_average(time, elec, stop - 2 * span, stop - span)
        if abs(bias - before) > BAND / 4:
            raise measure.MeasureError(f"the electrode still drifts at the end of the segment after {name}")
        inside = (time >= start) & (time < stop)
        settle = measure.settling_time(time[inside], elec[inside], bias, BAND, start)
        figures.append((name, start, bias, settle, window))
    return figures


def measure_run(folder):
    table = measure.read_wrdata(folder / "range_change.dat", 10)
    time, elec = measure.waveform(table, COLUMNS["elec"])
    lines = {name: measure.waveform(table, column)[1] for name, column in COLUMNS.items() if name != "elec"}
    figures = event_figures(time, elec, lines, time[-1])
    used = []
    for name, start, bias, settle, window in figures:
        emit(f"switch_{name}_us", start * 1e6)
        emit(f"bias_{name}_v", bias)
        emit(f"settle_{name}_us", settle * 1e6)
        used.append(settle / window * 100)
    biases = [bias for _, _, bias, _, _ in figures]
    emit("bias_spread_mv", (max(biases) - min(biases)) * 1e3)
    emit("worst_event", int(np.argmax(used)) + 1)
    emit("window_used_pct", max(used))


if __name__ == "__main__":
    main(measure_run)
