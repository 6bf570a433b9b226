"""ngspice runs for the command testbenches: one deck a run in the signoff run's folder, its log beside it."""

import math
import os
import re
import subprocess
from pathlib import Path

FAILED = re.compile(r"(?m)^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small")


class BenchError(Exception):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def run(name, text):
    """Writes NAME.sp, runs it in batch and returns its standard output; any ngspice error fails the run."""
    where = folder()
    (where / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode or FAILED.search(log):
        raise BenchError(f"ngspice failed in {name}; see {where / (name + '.log')}")
    return done.stdout


def figures(log, names):
    """{name: value} from the "name = value" lines of a run, each wanted name exactly once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} read {value!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} read {value!r}, not a finite number")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found
