"""Records too long for CI, run on the real-number model with a fit made by the model bench.

    python3 -m tupintegrator.model_records linearity PARAMETERS.json OUTDIR
    python3 -m tupintegrator.model_records noise PARAMETERS.json OUTDIR
"""

import math
import sys
from pathlib import Path

import numpy as np

from tupintegrator import measure, model_bench
from tupintegrator.measure import MeasureError

BOLTZMANN = 1.380649e-23
CINT = 250e-15
RANGES = {"bypass": (1, 25e-6), "r4": (4, 1e-6), "r8": (8, 1e-6), "r16": (16, 1e-6),
          "r32": (32, 1e-6)}


def levels(text):
    """Per range, the input currents and reads of 'level RANGE CURRENT COL' lines."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "level":
            continue
        if len(fields) != 4 or fields[1] not in RANGES:
            raise MeasureError(f"not a level line: {line[:60]}")
        try:
            current, col = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"not a level line: {line[:60]}") from None
        table.setdefault(fields[1], ([], []))
        table[fields[1]][0].append(current)
        table[fields[1]][1].append(col)
    missing = [name for name in RANGES if name not in table]
    if missing:
        raise MeasureError(f"no levels of {', '.join(missing)}")
    return {name: (np.array(x), np.array(y)) for name, (x, y) in table.items()}


def linearity(table):
    """Endpoint nonlinearity (% of the output span) and gain error against tint / (Cint x div),
    each range, and the range with the worst nonlinearity."""
    results = {}
    for name, (current, col) in table.items():
        division, tint = RANGES[name]
        nonlinearity, slope = measure.endpoint_nonlinearity(current, col)
        ideal = tint / (CINT * division)
        results[name] = {"nonlinearity_pct": nonlinearity,
                         "gain_error_pct": (abs(slope) / ideal - 1.0) * 100.0,
                         "transimpedance_v_per_a": slope}
    worst = max(results, key=lambda name: results[name]["nonlinearity_pct"])
    return results, worst


def reads(text):
    """Node and col of every 'read NODE COL' line."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "read":
            continue
        try:
            rows.append((float(fields[1]), float(fields[2])))
        except (IndexError, ValueError):
            raise MeasureError(f"not a read line: {line[:60]}") from None
    if len(rows) < 100:
        raise MeasureError(f"{len(rows)} reads, too few for an rms")
    return np.array(rows)


def reset_noise(samples, parameters):
    """Rms of the node and col reads against sqrt(kT/C) and its image at col."""
    node, col = samples[:, 0], samples[:, 1]
    expected = math.sqrt(BOLTZMANN * parameters["TEMPERATURE"] / parameters["NODE_CAPACITANCE"])
    col_gain = (parameters["READOUT_GAIN"] * parameters["NODE_CAPACITANCE"]
                / parameters["READ_CAPACITANCE"])
    return {"samples": int(node.size),
            "node_rms_uv": float(np.std(node)) * 1e6,
            "kt_over_c_uv": expected * 1e6,
            "node_ratio": float(np.std(node)) / expected,
            "col_rms_uv": float(np.std(col)) * 1e6,
            "col_expected_uv": expected * col_gain * 1e6}


def run_top(top, parameters_path, out, quiet=False):
    """Run a record's top with the fitted parameters; quiet sets the reset noise to zero."""
    parameters, electrode_bias = model_bench.read_parameters(parameters_path)
    if quiet:
        parameters["TEMPERATURE"] = 0.0
    out.mkdir(parents=True, exist_ok=True)
    model_bench.write_parameters(out, parameters, electrode_bias)
    text = model_bench.run_model(out, top, Path(top).stem + ".vvp")
    return parameters, text


def main(argv):
    if len(argv) != 4 or argv[1] not in ("linearity", "noise"):
        print(__doc__, file=sys.stderr)
        return 2
    record, parameters_path, out = argv[1], Path(argv[2]), Path(argv[3])
    try:
        if record == "linearity":
            # without reset noise, so that the figures are the model's systematic ones
            _, text = run_top("tb_linearity.sv", parameters_path, out, quiet=True)
            results, worst = linearity(levels(text))
            lines = ["range nonlinearity_pct gain_error_pct transimpedance_v_per_a"]
            lines += [f"{name} {r['nonlinearity_pct']:.4f} {r['gain_error_pct']:.3f} "
                      f"{r['transimpedance_v_per_a']:.6g}" for name, r in results.items()]
            lines.append(f"worst {worst}")
        else:
            parameters, text = run_top("tb_noise.sv", parameters_path, out)
            results = reset_noise(reads(text), parameters)
            lines = [f"{name} {value:.6g}" for name, value in results.items()]
    except (MeasureError, OSError) as error:
        print(f"model {record}: {error}", file=sys.stderr)
        return 1
    report = "\n".join(lines) + "\n"
    (out / f"{record}.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
