#!/usr/bin/env python3
"""AC response of the front end with its comparators, with and without Ck."""

import math
import os
import re
import sys

import numpy as np

from ngspice_batch import (DEFAULT_TRIM, MeasureError, fresh, read_wrdata, run_deck, signoff_paths, trim_code,
                           trim_lines)

SECTION_NODES = [f"sp{k}" for k in range(7)] + [f"sn{k}" for k in range(7)]
FOLLOWER_NODES = ["fp", "fn"]
CK_MODEL = "sky130_fd_pr__cap_mim_m3_1"
POINTS_PER_DECADE = 40
START_HZ = 1e6
STOP_HZ = 2e10
# g is read at 20 MHz. Below a few MHz the coupling of fp and fn onto vbp_sec is
# mirrored into all fourteen sources and swamps the Ck current, and above about
# 100 MHz the mirror-input pole bends the transfers.
G_START_HZ = 2e7
G_STOP_HZ = 2e8
WIRE_LOAD = "8f"  # estimate for the route outside the drawn core


# READING


def read_table(path, names, positive=True):
    """Frequency and value columns written by ngspice wrdata. Magnitudes
    must be positive; real and imaginary parts may take either sign."""
    header, columns = read_wrdata(path, ["frequency"] + names, min_rows=2)
    if header[0] != "frequency":
        raise MeasureError(f"{path}: no frequency column")
    frequency = columns.pop("frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency not rising")
    if positive:
        for name, magnitude in columns.items():
            if np.any(magnitude <= 0):
                raise MeasureError(f"{path}: {name} has a zero or negative magnitude")
    return frequency, columns


# MEASURES


def relative_db(magnitude):
    return 20 * np.log10(np.asarray(magnitude) / magnitude[0])


def bandwidth_1db(frequency, magnitude):
    """First -1 dB crossing, interpolated on a log frequency axis."""
    gain = relative_db(magnitude)
    below = np.nonzero(gain <= -1.0)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls by 1 dB in the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below -1 dB")
    lower, upper = gain[index - 1], gain[index]
    fraction = (lower + 1.0) / (lower - upper)
    log_f = math.log10(frequency[index - 1]) + fraction * (
        math.log10(frequency[index]) - math.log10(frequency[index - 1]))
    return 10 ** log_f


def peaking(magnitude):
    return max(0.0, float(np.max(relative_db(magnitude))))


def worst(figures, pick):
    """Node and value of the worst figure, pick being min or max."""
    if not figures:
        raise MeasureError("no nodes to judge")
    node = pick(figures, key=lambda name: figures[name])
    return node, figures[node]


def judge(frequency, columns):
    bandwidths = {name: bandwidth_1db(frequency, columns[name]) for name in columns}
    peaks = {name: peaking(columns[name]) for name in columns}
    return worst(bandwidths, min), worst(peaks, max)


# NETLIST


def logical_lines(netlist):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_ck(line):
    words = line.split()
    return bool(words) and words[0][0] in "xXcC" and CK_MODEL in words


def without_ck(netlist):
    """The cell netlist with every MIM capacitor removed. The extracted front
    end is flat and renumbered, and every MIM in it is a Ck."""
    lines = logical_lines(netlist)
    kept = [line for line in lines if not is_ck(line)]
    if len(kept) == len(lines):
        raise MeasureError("no Ck found in the netlist")
    return "\n".join(kept) + "\n"


def scale_value(text, factor):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasureError(f"unreadable size {text}")
    return f"{float(match.group(1)) * factor:.6g}{match.group(2)}"


def scaled_ck(netlist, scale):
    """Every MIM with w and l both multiplied by sqrt(scale), so its area
    follows scale and its perimeter follows sqrt(scale)."""
    if scale <= 0:
        raise MeasureError(f"Ck scale {scale} is not positive")
    factor = math.sqrt(scale)
    lines, changed = [], 0
    for line in logical_lines(netlist):
        if is_ck(line):
            words = line.split()
            sizes = [index for index, word in enumerate(words) if re.match(r"[wlWL]=", word)]
            if len(sizes) != 2:
                raise MeasureError(f"Ck without w and l: {line}")
            for index in sizes:
                name, value = words[index].split("=", 1)
                words[index] = f"{name}={scale_value(value, factor)}"
            line = " ".join(words)
            changed += 1
        lines.append(line)
    if changed == 0:
        raise MeasureError("no Ck found in the netlist")
    return "\n".join(lines) + "\n"


def holds_frontend(netlist):
    return any(line.split()[:2] == [".subckt", "pecwin_frontend"]
               for line in netlist.lower().splitlines() if line.strip())


# CANCELLATION RATIO


def cancellation(own, opposite, node, drives):
    """g = Ki Ck / C01 of one section at low frequency.

    drives holds two runs, each a dict of complex values at fp, fn and the
    node. The node is v = a own + b opposite, where a = 1 / (1 + s ts) and
    b = -s R Ki Ck / (1 + s ts), so Im(b) / Im(a) is g."""
    matrix = np.array([[run[own], run[opposite]] for run in drives])
    values = np.array([run[node] for run in drives])
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise MeasureError(f"the two drives do not separate the followers at {node}")
    a, b = np.linalg.solve(matrix, values)
    if a.imag >= 0:
        raise MeasureError(f"{node} shows no lagging pole from its own follower")
    return b.imag / a.imag


def node_halves(name):
    return ("fp", "fn") if name.startswith("sp") else ("fn", "fp")


def cancellation_ratios(drives):
    return {name: cancellation(*node_halves(name), name, drives) for name in SECTION_NODES}


# DECKS


def deck(header, netlist, reference, table, drive="differential", code=DEFAULT_TRIM):
    """AC deck of the front end with its comparators at one trim code. drive is
    differential, or p or n for one side alone at the lowest frequencies (real
    and imaginary parts written)."""
    probes = SECTION_NODES + FOLLOWER_NODES
    source_p = {"differential": "ac 0.5", "p": "ac 1", "n": "ac 0"}[drive]
    source_n = {"differential": "ac 0.5 180", "p": "ac 0", "n": "ac 1"}[drive]
    lines = [
        "frontend_ac",
        f".include {header}",
        f".include {netlist}",
        f".include {reference}",
        "",
        "* SUPPLY AND BIAS",
        "Vdda vdda 0 {vdd}",
        "Vclk clk 0 0",
        "Xref ibias vdda 0 pecwin_ibias_reference",
        "Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias",
        "",
    ] + trim_lines(code) + [
        "",
        "* INPUT",
        "Vcm cm 0 0.6",
        f"Vsp sp cm dc 0 {source_p}",
        f"Vsn sn cm dc 0 {source_n}",
        "Rsp sp vinp 1k",
        "Rsn sn vinn 1k",
        "",
        "* FRONT END AND COMPARATORS",
        "Xfe vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 " + " ".join(SECTION_NODES) + " vdda 0 pecwin_frontend",
    ]
    for k in range(7):
        lines.append(f"Xcmp{k} sp{k} sn{k} clk vbn_pre q{k} qb{k} vdda 0 pecwin_comparator")
    lines += ["", "* SECTION NODE TO COMPARATOR WIRE"]
    lines += [f"Cw_{name} {name} 0 {WIRE_LOAD}" for name in SECTION_NODES]

    vectors = [f"v({name})" for name in SECTION_NODES] + [f"v(xfe.{name})" for name in FOLLOWER_NODES]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
    ]
    if drive == "differential":
        lines.append(f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}")
        columns = probes
        for name, vector in zip(probes, vectors):
            lines.append(f"let {name} = mag({vector})")
    else:
        lines.append(f"ac dec 2 {G_START_HZ:g} {G_STOP_HZ:g}")
        columns = []
        for name, vector in zip(probes, vectors):
            lines.append(f"let {name}_re = real({vector})")
            lines.append(f"let {name}_im = imag({vector})")
            columns += [f"{name}_re", f"{name}_im"]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {table} " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS


def simulate(folder, name, header, netlist, reference, drive="differential", code=DEFAULT_TRIM):
    table = fresh(os.path.join(folder, f"{name}.txt"))
    run_deck(folder, name, deck(header, netlist, reference, table, drive, code))
    probes = SECTION_NODES + FOLLOWER_NODES
    if drive == "differential":
        return read_table(table, probes)
    frequency, columns = read_table(table, [f"{name}_{part}" for name in probes for part in ("re", "im")],
                                    positive=False)
    return {name: complex(columns[f"{name}_re"][0], columns[f"{name}_im"][0]) for name in probes}


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasureError as error:
        print(f"frontend_ac: {error}", file=sys.stderr)
        return 2

    reference = os.path.abspath(os.path.join("benches", "ibias_reference.spice"))
    try:
        scale = float(os.environ.get("SIGNOFF_CK_SCALE", "1"))
    except ValueError:
        print("frontend_ac: SIGNOFF_CK_SCALE is not a number", file=sys.stderr)
        return 2
    try:
        code = trim_code()
        with open(netlist) as handle:
            text = handle.read()
        if not holds_frontend(text):
            raise MeasureError(f"{netlist} does not define pecwin_frontend")
        if scale != 1:
            text = scaled_ck(text, scale)
            netlist = write(folder, "cells_scaled_ck.spice", text)
        netlist_nock = write(folder, "cells_without_ck.spice", without_ck(text))

        frequency, columns = simulate(folder, "with_ck", header, netlist, reference, code=code)
        sections = {name: columns[name] for name in SECTION_NODES}
        (bw_node, bw), (peak_node, peak) = judge(frequency, sections)
        followers = {name: columns[name] for name in FOLLOWER_NODES}
        (_, fp_bw), (_, fp_peak) = judge(frequency, followers)

        frequency, columns = simulate(folder, "without_ck", header, netlist_nock, reference, code=code)
        (nock_node, nock_bw), _ = judge(frequency, {name: columns[name] for name in SECTION_NODES})

        drives = [simulate(folder, f"drive_{side}", header, netlist, reference, side, code) for side in ("p", "n")]
        ratios = cancellation_ratios(drives)
        g_low_node, g_low = worst(ratios, min)
        g_high_node, g_high = worst(ratios, max)
    except (MeasureError, OSError) as error:
        print(f"frontend_ac: {error}", file=sys.stderr)
        return 1

    print(f"* worst bandwidth at {bw_node}, peaking at {peak_node}, without Ck at {nock_node}")
    print(f"bw_1db_mhz = {bw / 1e6:.2f}")
    print(f"peaking_db = {peak:.3f}")
    print(f"bw_nock_mhz = {nock_bw / 1e6:.2f}")
    print(f"bw_ratio = {bw / nock_bw:.3f}")
    print(f"fp_bw_1db_mhz = {fp_bw / 1e6:.1f}")
    print(f"fp_peaking_db = {fp_peak:.3f}")
    print(f"* g lowest at {g_low_node}, highest at {g_high_node}")
    print(f"g_min = {g_low:.3f}")
    print(f"g_max = {g_high:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
