import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d+)?)$")


def jittered_time(stop, shortest=2e-12, longest=8e-12, seed=1, start=0.0):
    """Non-uniform grid from start to exactly stop, steps between shortest and longest."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int((stop - start) / shortest) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - shortest / 2]
    return np.append(time, stop)


def write_wrdata(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<15}" for name in names) + " \n")
        np.savetxt(stream, table, fmt="% .10e")


class PostResult:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        assert self.returncode == 0, self.stderr
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE_LINE.match(line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures


def run_post(module, folder, *arguments):
    # one BLAS thread, so a run of many short scripts stays on its share of the cores
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    completed = subprocess.run(
        [sys.executable, "-m", f"measure.{module}", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    return PostResult(completed)


@pytest.fixture(scope="session")
def tools():
    return SimpleNamespace(jittered_time=jittered_time, write_wrdata=write_wrdata, run_post=run_post)
