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


def quad_vmax(wave):
    zero = np.zeros_like(wave.time)
    largest = 0.0
    for device in QUAD_DEVICES:
        terminals = [wave[name] for name in device] + [zero]
        for first, second in combinations(terminals, 2):
            largest = max(largest, float(np.max(np.abs(first - second))))
    return largest


def measure(ramp_end):
    wave = read_wrdata(signoff_dir() / "startup.txt", ("idd",) + QUAD_TERMINALS)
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

    return [("quad_vmax_v", quad_vmax(wave), 4), ("settle_ns", settling.time * 1e9, 3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_startup")
    parser.add_argument("--ramp-end", type=float, required=True, metavar="SECONDS",
                        help="end of the supply, reference and LO ramp")
    arguments = parser.parse_args(argv)
    return run("post_startup", lambda: measure(arguments.ramp_end))


if __name__ == "__main__":
    sys.exit(main())
