"""Batch ngspice runs and wrdata tables for the project's command benches."""

import math
import os
import re
import subprocess

import numpy as np


ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
TRIM_CODES = 4
DEFAULT_TRIM = 1
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class MeasureError(Exception):
    pass


def signoff_paths():
    """Header, cell netlist and run folder that signoff gives a command bench."""
    for name in ENVIRONMENT:
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    return tuple(os.environ[name] for name in ENVIRONMENT)


def trim_code(environment=os.environ):
    """The Ck trim code of a run, from --at ck_code=N, or the default code."""
    text = environment.get("SIGNOFF_CK_CODE", str(DEFAULT_TRIM))
    try:
        code = float(text)
    except ValueError:
        raise MeasureError(f"ck_code {text} is not a number") from None
    if code != int(code) or not 0 <= code < TRIM_CODES:
        raise MeasureError(f"ck_code {text} is not a code from 0 to {TRIM_CODES - 1}")
    return int(code)


def trim_lines(code):
    """Static trim inputs at vdda levels, code = 2 ck_trim1 + ck_trim0."""
    if code not in range(TRIM_CODES):
        raise MeasureError(f"no trim code {code}")
    return [
        "* CK TRIM",
        f"Vtrim0 ck_trim0 0 {{vdd*{code & 1}}}",
        f"Vtrim1 ck_trim1 0 {{vdd*{code >> 1}}}",
    ]


def subcircuits(path):
    """Names of the subcircuits that a file defines in its own text, or None if it can't be read."""
    try:
        with open(path) as handle:
            return {name.lower() for name in SUBCIRCUIT.findall(handle.read())}
    except OSError:
        return None


def include_lines(includes):
    """.include lines for the files in order. ngspice 45 loses the parameters of a subcircuit
    that is defined twice (pecwin_section's ru and lstrip), so a file whose subcircuits an
    earlier file already defines, as the cell netlist does under --schematic, is left out."""
    lines, defined = [], set()
    for path in includes:
        names = subcircuits(path)
        if names and names <= defined:
            lines.append(f"* {path} left out, its subcircuits are defined above")
            continue
        lines.append(f".include {path}")
        defined |= names or set()
    return lines


def deck_head(title, includes, code=DEFAULT_TRIM):
    """Title, includes, supply, bias tree and trim inputs that the command benches share."""
    return [title] + include_lines(includes) + [
        "",
        "* SUPPLY AND BIAS",
        "Vdda vdda 0 {vdd}",
        "Xref ibias vdda 0 pecwin_ibias_reference",
        "Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias",
        "",
    ] + trim_lines(code) + [""]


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


def read_operating_point(path):
    """Vectors of an ASCII raw file that holds one point, such as an operating
    point or the totals of a noise run."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()

    count = None
    for line in lines:
        if line.lower().startswith("no. variables:"):
            try:
                count = int(line.split(":", 1)[1])
            except ValueError:
                raise MeasureError(f"{path}: garbled variable count") from None
            break
    if not count:
        raise MeasureError(f"{path}: no variables")
    if not any(re.fullmatch(r"no\. points:\s*1", line.strip().lower()) for line in lines):
        raise MeasureError(f"{path}: not a single operating point")

    try:
        start = [line.strip().lower() for line in lines].index("variables:") + 1
        stop = [line.strip().lower() for line in lines].index("values:")
    except ValueError:
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:stop]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        match = re.fullmatch(r"v\((.+)\)", fields[1].lower())
        names.append(match.group(1) if match else fields[1].lower())
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")

    numbers = " ".join(lines[stop + 1:]).split()
    if len(numbers) != count + 1:
        raise MeasureError(f"{path}: {len(numbers) - 1} values for {count} variables")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: values that are not finite")
    return dict(zip(names, values))
