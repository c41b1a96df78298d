import argparse
import sys
from itertools import combinations

import numpy as np

from .cli import run, signoff_dir
from .settle import settle_time, whole_periods
from .signals import LO_HZ
from .waveform import MeasureError, read_wrdata

QUAD_TERMINALS = ("qg_p", "qg_n", "qs_p", "qs_n", "qd_p", "qd_n")
QUAD_DEVICES = (  # drain, gate, source; every bulk at 0 V
    ("qd_p", "qg_p", "qs_p"),
    ("qd_n", "qg_n", "qs_p"),
    ("qd_p", "qg_n", "qs_n"),
    ("qd_n", "qg_p", "qs_n"),
)
CURRENT_FLOOR = 1e-6
VOLTAGE_FLOOR = 1e-3

# The start-up run is long, so its step limit is looser than the RF windows' and still
# gives about 20 points in every LO period.
MAX_RAW_STEP = 25e-12


def quad_columns(names, quad):
    """Column names of one quad: qg_p for a lone quad, qg_i_p for the quad named i."""
    if quad is None:
        return tuple(names)
    return tuple(name.replace("_", f"_{quad}_", 1) for name in names)


def quad_vmax(wave, quad=None):
    zero = np.zeros_like(wave.time)
    largest = 0.0
    for device in QUAD_DEVICES:
        terminals = [wave[name] for name in quad_columns(device, quad)] + [zero]
        for first, second in combinations(terminals, 2):
            largest = max(largest, float(np.max(np.abs(first - second))))
    return largest


def measure(ramp_end, quads=(None,)):
    terminals = tuple(name for quad in quads for name in quad_columns(QUAD_TERMINALS, quad))
    wave = read_wrdata(signoff_dir() / "startup.txt", ("idd",) + terminals)
    bias = wave.names("b_")
    if not bias:
        raise MeasureError(f"{wave.path}: no bias-node column (b_*)")

    period = 1 / LO_HZ
    count = whole_periods(wave.time, ramp_end, period)
    wave.check_window(ramp_end, count * period, MAX_RAW_STEP)

    signals = {"idd": (wave["idd"], CURRENT_FLOOR)}
    signals.update({name: (wave[name], VOLTAGE_FLOOR) for name in bias})
    settling = settle_time(wave.time, signals, ramp_end, period)
    if settling.last_outside >= 0:
        print(f"post_startup: last period outside: {settling.last_outside} ({settling.signal})",
              file=sys.stderr)

    largest = max(quad_vmax(wave, quad) for quad in quads)
    return [("quad_vmax_v", largest, 4), ("settle_ns", settling.time * 1e9, 3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_startup")
    parser.add_argument("--ramp-end", type=float, required=True, metavar="SECONDS",
                        help="end of the supply, reference and LO ramp")
    parser.add_argument("--quad", action="append", metavar="NAME",
                        help="a quad's columns carry this name (qg_NAME_p ...); repeat for each quad,"
                             " and quad_vmax_v is the largest of them")
    arguments = parser.parse_args(argv)
    quads = tuple(arguments.quad) if arguments.quad else (None,)
    if len(set(quads)) != len(quads):
        parser.error("a quad is named twice")
    return run("post_startup", lambda: measure(arguments.ramp_end, quads))


if __name__ == "__main__":
    sys.exit(main())
