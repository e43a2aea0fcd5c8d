#!/usr/bin/env python3
"""Input-referred noise at comparator 0 from the runs of benches/frontend_noise.sp."""

import math
import os
import sys

import numpy as np

from ngspice_batch import MeasureError, read_operating_point, read_wrdata

REFERENCE_HZ = 1e7
BAND_HZ = (1e6, 1e10)
NARROW_STOP_HZ = 1e9
GROUPS = ("followers", "sections", "preamplifier", "other_comparators", "bias", "bench")
TOTAL = "onoise_total"
SUM_TOLERANCE = 0.01


# READING


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_instances(text, name):
    """Instances of one subcircuit: lower-case name to (nodes, model)."""
    instances, inside = {}, False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0] == ".ends":
            if inside:
                return instances
            continue
        if inside and words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasureError(f"unreadable instance in {name}: {line}")
            instances[words[0]] = (plain[:-1], plain[-1])
    raise MeasureError(f"no subcircuit {name} in the cell netlist")


def read_gain(path):
    """Frequency and the two gains from the input, to the pins and to the preamplifier output."""
    _, columns = read_wrdata(path, ["frequency", "pins", "preamp"], min_rows=2)
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency not rising")
    for name in ("pins", "preamp"):
        if np.any(columns[name] <= 0):
            raise MeasureError(f"{path}: {name} gain is zero or negative")
    return frequency, columns["pins"], columns["preamp"]


def read_density(path):
    _, columns = read_wrdata(path, ["frequency", "density"], min_rows=2)
    frequency, density = columns["frequency"], columns["density"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency not rising")
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, density


def read_totals(path):
    """Integrated output noise, in V rms, of the whole circuit and of each source."""
    values = read_operating_point(path)
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}, so not a noise run")
    if values[TOTAL] <= 0:
        raise MeasureError(f"{path}: the circuit makes no noise")
    return values


# MEASURES


def gain_at(frequency, gain, at):
    """Gain interpolated on a log frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the gain sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), gain))


def band_rms(frequency, density, start, stop):
    """rms of a noise density (V/sqrt(Hz)) from start to stop, with the power
    density taken as linear in log frequency between points."""
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"band {start:g} to {stop:g} Hz lies outside the sweep")
    grid = np.logspace(math.log10(start), math.log10(stop), 2000)
    power = np.interp(np.log10(grid), np.log10(frequency), np.asarray(density) ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def source_totals(values):
    """Integrated noise of each source. ngspice names a source's total
    onoise_total_NAME or onoise_total.NAME (MOSFETs), and its parts NAME_KIND
    or NAME.KIND (thermal, id, 1overf), so a source is a name that others
    extend."""
    names = [name[len(TOTAL) + 1:] for name in values
             if name.startswith(TOTAL) and name[len(TOTAL):len(TOTAL) + 1] in ("_", ".")]
    known = set(names)
    extended = set()
    for name in names:
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] in "_." and name[:cut] in known:
                extended.add(name[:cut])
                break
    sources = {}
    for name in extended:
        key = next(TOTAL + mark + name for mark in "_." if TOTAL + mark + name in values)
        sources[name] = values[key]
    if not sources:
        raise MeasureError("no noise source in the run")
    return sources


def place(source):
    """Top instance and the instance below it of an ngspice noise source
    name such as m.xfe.x3.msky130_fd_pr__pfet_01v8, or the bare name of a
    top-level element."""
    parts = source.split(".")
    if len(parts) == 1:
        return parts[0], None
    if len(parts) < 3:
        raise MeasureError(f"unreadable noise source {source}")
    return parts[1], parts[2] if len(parts) > 3 else None


def frontend_group(instance, frontend):
    """Followers or sections, for one instance of pecwin_frontend (its
    schematic or its flat extracted netlist)."""
    if instance not in frontend:
        raise MeasureError(f"{instance} is not an instance of pecwin_frontend")
    nodes, model = frontend[instance]
    if model == "pecwin_buffer" or "pfet_01v8_lvt" in model:
        return "followers"
    if model == "sky130_fd_pr__pfet_01v8" and ({nodes[0], nodes[2]} & {"fp", "fn"}):
        return "followers"
    return "sections"


def group(source, frontend):
    top, below = place(source)
    if top == "xfe":
        if below is None:
            raise MeasureError(f"{source} has no instance inside the front end")
        return frontend_group(below, frontend)
    if top == "xcmp0":
        return "preamplifier"
    if top.startswith("xcmp"):
        return "other_comparators"
    if top == "xbias":
        return "bias"
    if top in ("rsrcp", "rsrcn", "xref"):
        return "bench"
    raise MeasureError(f"noise source {source} belongs to no block")


def shares(values, frontend):
    """rms output noise of each group, checked against the run's total."""
    power = dict.fromkeys(GROUPS, 0.0)
    for source, rms in source_totals(values).items():
        power[group(source, frontend)] += rms ** 2
    total = values[TOTAL]
    if abs(sum(power.values()) - total ** 2) > SUM_TOLERANCE * total ** 2:
        raise MeasureError(f"the sources add to {math.sqrt(sum(power.values())):.4g} V, "
                           f"the run's total is {total:.4g} V")
    return {name: math.sqrt(value) for name, value in power.items()}


def poly_resistor_noise(values, frontend):
    """rms output noise of the section strips, every resistor of the front end."""
    power = sum(rms ** 2 for source, rms in source_totals(values).items()
                if source.startswith("r.") and place(source)[0] == "xfe")
    return math.sqrt(power)


# MAIN


def measure(folder):
    with open(os.path.join(folder, "cells.spice")) as handle:
        frontend = subckt_instances(handle.read(), "pecwin_frontend")
    frequency, pins_gain, preamp_gain = read_gain(os.path.join(folder, "frontend_noise_gain.txt"))
    gain_pins = gain_at(frequency, pins_gain, REFERENCE_HZ)
    gain_preamp = gain_at(frequency, preamp_gain, REFERENCE_HZ)

    pins = read_totals(os.path.join(folder, "frontend_noise_pins_totals.txt"))
    preamp = read_totals(os.path.join(folder, "frontend_noise_preamp_totals.txt"))
    flicker = read_totals(os.path.join(folder, "frontend_noise_flicker_totals.txt"))
    groups = shares(preamp, frontend)
    resistors = poly_resistor_noise(preamp, frontend)
    if resistors <= 0:
        raise MeasureError("the section resistors make no noise")

    spectrum = read_density(os.path.join(folder, "frontend_noise_preamp.txt"))
    narrow = band_rms(*spectrum, BAND_HZ[0], NARROW_STOP_HZ)
    wide = band_rms(*spectrum, *BAND_HZ)
    if abs(wide - preamp[TOTAL]) > 0.05 * preamp[TOTAL]:
        raise MeasureError(f"the spectrum integrates to {wide:.4g} V, ngspice's total is {preamp[TOTAL]:.4g} V")

    figures = {
        "gain_pins": gain_pins,
        "gain_preamp": gain_preamp,
        "noise_pins_uv": pins[TOTAL] / gain_pins * 1e6,
        "noise_uv": preamp[TOTAL] / gain_preamp * 1e6,
        "noise_ip_uv": math.sqrt(preamp[TOTAL] ** 2 - groups["bench"] ** 2) / gain_preamp * 1e6,
        "noise_to_1ghz_uv": narrow / gain_preamp * 1e6,
        "noise_flicker_uv": flicker[TOTAL] / gain_preamp * 1e6,
        "noise_poly_uv": resistors / gain_preamp * 1e6,
    }
    for name in GROUPS:
        figures[f"noise_{name}_uv"] = groups[name] / gain_preamp * 1e6
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"frontend_noise_post: {error}", file=sys.stderr)
        return 1

    print(f"* input-referred, {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz, to_1ghz from {BAND_HZ[0]:g} Hz, "
          f"flicker from 1 kHz to {BAND_HZ[0]:g} Hz, gains read at {REFERENCE_HZ:g} Hz")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
