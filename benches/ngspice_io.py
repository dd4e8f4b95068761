"""ARITS benches: ngspice runs and their wrdata files.

Shared by the command benches (current, tempmodel, agreement) and tested through them in
tests/test_current.py and tests/test_extract.py.
"""
import math
import os
import re
import subprocess

# log lines that void a run
NGSPICE_TROUBLE = re.compile(r"^\s*(error|fatal)\b|\berror:|failed|timestep too small", re.I)


class MeasureError(Exception):
    """A figure could not be read from a simulation's output."""


def run_ngspice(folder, deck_name, text, log_name, accept=()):
    """Write the deck into folder and run it in batch mode there; raise on a failed run. A log
    line that matches one of the regular expressions in accept (whole line) does not void it."""
    with open(os.path.join(folder, deck_name), "w") as f:
        f.write(text)
    with open(os.path.join(folder, log_name), "w") as log:
        r = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck_name} (exit {r.returncode}), see {log_name}")
    with open(os.path.join(folder, log_name)) as f:
        for line in f:
            if any(re.fullmatch(a, line.strip()) for a in accept):
                continue
            if NGSPICE_TROUBLE.search(line):
                raise MeasureError(f"{log_name}: {line.strip()}")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames ('#' lines are
    comments). Returns {name: [values]}, the scale (first column) under its own name. Raises
    MeasureError on a missing, empty or garbled file, or a scale that runs backwards.
    """
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip() and not ln.startswith("#")]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        float(names[0])
        raise MeasureError(f"{path}: no vector names in the first line")
    except ValueError:
        pass
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name twice")
    cols = {n: [] for n in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise MeasureError(f"{path}: a row of {len(row)} columns under {len(names)} names")
        try:
            vals = [float(x) for x in row]
        except ValueError as e:
            raise MeasureError(f"{path}: {e}") from e
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}: a value that is not a number")
        for n, v in zip(names, vals):
            cols[n].append(v)
    scale = cols[names[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} runs backwards")
    return cols


def column(cols, name, path="data"):
    """One vector of a wrdata file's columns; raise if it is not there."""
    if name not in cols:
        raise MeasureError(f"{path}: no vector {name}")
    return cols[name]
