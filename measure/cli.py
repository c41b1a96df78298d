import math
import os
import sys
from pathlib import Path

from .waveform import MeasureError


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def run(name, measure):
    """Print every figure, or none of them when any step fails."""
    try:
        figures = measure()
        for figure, value, decimals in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{figure} came out as {value!r}")
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 2

    for figure, value, decimals in figures:
        print(f"{figure} = {round(value, decimals) + 0.0:.{decimals}f}")
    return 0
