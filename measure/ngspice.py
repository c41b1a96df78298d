import os
import re
import subprocess

from .waveform import MeasureError

# log lines that void a run, whatever ngspice's exit code
FAILURE = (r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
           r"no such command|undefined parameter|unable to open|too (few|many) parameters")
FAILED = re.compile(FAILURE, re.I | re.M)


def run_deck(folder, deck, log, environment=None, failed=FAILED, error=MeasureError):
    """ngspice -b on a deck in its folder. The log is kept, and a bad exit or a failure line raises error."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, **(environment or {})))
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    found = failed.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise error(f"ngspice failed in {folder}: {reason}; see {folder / log}")
    return done.stdout
