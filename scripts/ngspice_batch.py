"""Batch ngspice runs and wrdata tables for the project's command benches."""

import os
import re
import subprocess

import numpy as np


ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class MeasureError(Exception):
    pass


def signoff_paths():
    """Header, cell netlist and run folder that signoff gives a command bench."""
    for name in ENVIRONMENT:
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    return tuple(os.environ[name] for name in ENVIRONMENT)


def run_deck(folder, name, text):
    """Write NAME.sp in folder, run it in batch mode and fail on any error."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice reported an error on {name}, see {log}")


def fresh(path):
    """The path, with any file of an earlier run removed."""
    if os.path.exists(path):
        os.remove(path)
    return path


def read_wrdata(path, names, min_rows=1):
    """Header and columns of a table that wrdata wrote with vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < min_rows + 1:
        raise MeasureError(f"{path}: too few rows")

    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no data for {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return header, {name: data[:, header.index(name)] for name in names}
