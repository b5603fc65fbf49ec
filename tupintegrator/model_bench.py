"""The model bench: block simulations of one corner, the fit, the model through the sequencer in
Icarus, and the transistors at the highest gain, compared on the transimpedance."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from tupintegrator import measure, model_fit
from tupintegrator.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
# text in an ngspice log that voids the run
SPICE_FAILURE = re.compile(r"\b(error|failed|aborted|timestep too small|singular matrix|"
                           r"unable to open|mismatched xspice)\b", re.IGNORECASE)

DC_TABLES = {
    "bypass_window": 5,
    "div4_input": 3,
    "div8_input": 3,
    "div16_input": 3,
    "div32_input": 3,
    "div32_add_input": 3,
    "div32_window": 3,
    "div32_subtract_input": 3,
}
OFFSET_PIN = 1.3e-6
BYPASS_RESET = 1.85


def inline(path, root=ROOT):
    """Deck lines with every .include $ROOT/... replaced by the file's own lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(root / match.group(1), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def assemble(deck, header, netlist, folder):
    """Write deck into folder with the corner's header and cells after its title line."""
    lines = inline(deck)
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(text) + "\n")
    return target


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def spice_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    for line in text.splitlines():
        if line.startswith("OSDI(debug)"):
            continue
        if SPICE_FAILURE.search(line):
            return line.strip()
    return None


def run(command, folder, log_name):
    """Run a command in folder with its output in log_name; fail on a non-zero exit."""
    log = Path(folder) / log_name
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return text


def ngspice(deck, folder):
    text = run(["ngspice", "-b", str(deck)], folder, Path(deck).stem + ".log")
    failure = spice_failure(text)
    if failure:
        raise MeasureError(f"{deck.name}: {failure}")
    return text


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def fit(folder, charge_log, temperature_c):
    """Model parameters from the block simulations' tables and logs."""
    tables = {name: measure.read_wrdata(Path(folder) / f"{name}.txt", columns)
              for name, columns in DC_TABLES.items()}
    parameters = {}

    # readout and bypass window, node forced through the reset switch
    bypass = tables["bypass_window"]
    transfer = model_fit.readout(bypass[:, 2], bypass[:, 3])
    parameters.update(READOUT_REFERENCE=model_fit.READOUT_REFERENCE,
                      READOUT_OFFSET=transfer["offset"], READOUT_GAIN=transfer["gain"],
                      READOUT_CURVATURE=transfer["curvature"], COL_LOW=transfer["low"],
                      COL_HIGH=transfer["high"])
    parameters["BYPASS_FLOOR"] = model_fit.window_edge(bypass[:, 2], bypass[:, 1], BYPASS_RESET, -1)

    # mirror ratios and standing sinks
    for division in (4, 8, 16, 32):
        table = tables[f"div{division}_input"]
        ratio, sink = model_fit.mirror(table[:, 0], table[:, 1], table[:, 2])
        if not 0.8 * division < ratio < 1.2 * division:
            raise MeasureError(f"division {division} reads a ratio of {ratio:.3f}")
        parameters[f"RATIO_DIV{division}"] = ratio
        parameters[f"SINK_DIV{division}"] = sink

    # offset gains in r32
    table = tables["div32_add_input"]
    _, added = model_fit.mirror(table[:, 0], table[:, 1], table[:, 2])
    parameters["OFFSET_GAIN_ADD"] = model_fit.offset_gain(added, OFFSET_PIN)
    table = tables["div32_subtract_input"]
    _, subtracted = model_fit.mirror(table[:, 0], table[:, 1], table[:, 2])
    parameters["OFFSET_GAIN_SUBTRACT"] = model_fit.offset_gain(-subtracted, OFFSET_PIN)

    # r32 output against the node
    window = tables["div32_window"]
    ceiling = model_fit.window_edge(window[:, 2], window[:, 1], model_fit.DIVIDED_RESET, 1)
    parameters["DIVIDED_CEILING"] = ceiling
    parameters["DIV32_OUTPUT_SLOPE"] = model_fit.output_slope(
        window[:, 2], window[:, 1], model_fit.DIVIDED_RESET, ceiling)

    # bypass ramp and read
    values = figures(charge_log)
    runs = range(3)
    currents = need(values, [f"input_current_{k}" for k in runs], "charge")
    electrode = need(values, [f"electrode_{k}" for k in runs], "charge")
    start = need(values, [f"node_start_{k}" for k in runs], "charge")
    end = need(values, [f"node_end_{k}" for k in runs], "charge")
    read = need(values, [f"node_read_{k}" for k in runs], "charge")
    ramp_time, integration_time, reset_level = need(
        values, ["ramp_time", "integration_time", "reset_level_0"], "charge")
    ramp = model_fit.charge(currents, electrode, start, end, read, ramp_time, integration_time,
                            reset_level)
    parameters.update(NODE_CAPACITANCE=ramp["node_capacitance"],
                      READ_CAPACITANCE=ramp["read_capacitance"],
                      NODE_CURVATURE=ramp["node_curvature"],
                      READ_PEDESTAL=ramp["read_pedestal"],
                      TEMPERATURE=temperature_c + 273.15)
    return parameters, electrode[0]


def write_parameters(folder, parameters, electrode_bias):
    folder = Path(folder)
    (folder / "channel_parameters.json").write_text(
        json.dumps({"parameters": parameters, "electrode_bias": electrode_bias}, indent=2) + "\n")
    overrides = ", ".join(f".{name}({value:.12g})" for name, value in sorted(parameters.items()))
    (folder / "channel_parameters.svh").write_text(
        f"`define CHANNEL_PARAMETERS {overrides}\n"
        f"localparam real ELECTRODE_BIAS = {electrode_bias:.12g};\n")


def read_parameters(path):
    """Parameters and electrode bias from a channel_parameters.json that this bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
        parameters = {str(name): float(value) for name, value in data["parameters"].items()}
        return parameters, float(data["electrode_bias"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"{path}: not a parameter file ({error})") from None


def run_model(folder, top, output):
    """Compile and run one Icarus top against the channel model and the sequencer."""
    sources = [MODEL / top, MODEL / "tia_channel.sv", ROOT / "rtl" / "tia_sequencer.sv"]
    run(["iverilog", "-g2012", "-I", str(folder), "-o", output] + [str(s) for s in sources],
        folder, Path(output).stem + ".compile.log")
    text = run(["vvp", "-n", output], folder, Path(output).stem + ".log")
    if re.search(r"\b(error|fatal)\b", text, re.IGNORECASE):
        raise MeasureError(f"{top}: {text.strip().splitlines()[-1]}")
    return text


def transimpedance(values, source):
    col_0, col_6, window_error = need(values, ["col_0", "col_6", "window_error_ns"], source)
    if window_error > 50:
        raise MeasureError(f"{source}: an integration window is {window_error:.0f} ns off 25 us")
    return (col_0 - col_6) / 6.0


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: the corner's environment is incomplete ({error})", file=sys.stderr)
        sys.exit(1)

    try:
        # block simulations
        ngspice(assemble(MODEL / "dc.sp", header, netlist, folder), folder)
        charge_log = ngspice(assemble(MODEL / "charge.sp", header, netlist, folder), folder)

        parameters, electrode_bias = fit(folder, charge_log, temperature_c)
        write_parameters(folder, parameters, electrode_bias)

        model = transimpedance(figures(run_model(folder, "tb_system.sv", "tb_system.vvp")),
                               "model")

        # transistors, whole circuit, last so that no fitted value can come from it
        system_log = ngspice(assemble(MODEL / "system.sp", header, netlist, folder), folder)
        transistors = transimpedance(figures(system_log), "transistors")
        error = model_fit.transimpedance_error(model, transistors)
    except (MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"node_capacitance_ff = {parameters['NODE_CAPACITANCE'] * 1e15:.4g}")
    print(f"read_capacitance_ff = {parameters['READ_CAPACITANCE'] * 1e15:.4g}")
    print(f"readout_gain = {parameters['READOUT_GAIN']:.5g}")
    print(f"ratio_div32 = {parameters['RATIO_DIV32']:.5g}")
    print(f"model_transimpedance_mv_per_pa = {model:.6g}")
    print(f"transistor_transimpedance_mv_per_pa = {transistors:.6g}")
    print(f"transimpedance_error_pct = {error:.4g}")


if __name__ == "__main__":
    main()
