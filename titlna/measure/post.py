"""Frame of the benches' post scripts: the run folder, finite figures and the printed lines."""

import math
import os
import sys
from pathlib import Path

from titlna.measure import MeasurementError


def run_folder(script):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{script}: SIGNOFF_DIR is not set")
    return Path(folder)


def finite(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"non-finite {', '.join(bad)}")
    return figures


def report(script, measure):
    """Print each figure that measure() returns as `name = value`, or exit non-zero with the reason."""
    try:
        figures = measure()
    except MeasurementError as error:
        sys.exit(f"{script}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
