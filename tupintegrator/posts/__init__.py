"""Post steps of the benches, one module a bench."""

import os
import sys
from pathlib import Path

from tupintegrator.measure import MeasureError


def run_folder():
    """The folder of the run that the post step reads."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"{path}: no such folder")
    return path


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main(measure_run):
    """Run a post step, turning a measurement failure into a non-zero exit."""
    try:
        measure_run(run_folder())
    except MeasureError as error:
        print(f"post step failed: {error}", file=sys.stderr)
        sys.exit(1)
