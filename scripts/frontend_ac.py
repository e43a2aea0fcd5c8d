#!/usr/bin/env python3
"""AC response of the front end with its comparators, with and without Ck."""

import math
import os
import re
import subprocess
import sys

import numpy as np

SECTION_NODES = [f"sp{k}" for k in range(7)] + [f"sn{k}" for k in range(7)]
FOLLOWER_NODES = ["fp", "fn"]
CK_MODEL = "sky130_fd_pr__cap_mim_m3_1"
POINTS_PER_DECADE = 40
START_HZ = 1e6
STOP_HZ = 2e10
WIRE_LOAD = "8f"  # estimate for the route outside the drawn core


class MeasureError(Exception):
    pass


# READING


def read_table(path, names):
    """Frequency and magnitude columns written by ngspice wrdata."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")

    header = rows[0]
    if header[0] != "frequency":
        raise MeasureError(f"{path}: no frequency column")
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

    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency not rising")
    columns = {name: data[:, header.index(name)] for name in names}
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


def without_ck(netlist):
    """The cell netlist with every MIM capacitor of pecwin_section removed."""
    kept, removed, inside = [], 0, False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pecwin_section"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and CK_MODEL in words:
            removed += 1
            continue
        kept.append(line)
    if removed == 0:
        raise MeasureError("no Ck found in pecwin_section")
    return "\n".join(kept) + "\n"


def deck(header, netlist, frontend, reference, table):
    probes = SECTION_NODES + FOLLOWER_NODES
    lines = [
        "frontend_ac",
        f".include {header}",
        f".include {netlist}",
        f".include {frontend}",
        f".include {reference}",
        "",
        "* SUPPLY AND BIAS",
        "Vdda vdda 0 {vdd}",
        "Vclk clk 0 0",
        "Xref ibias vdda 0 pecwin_ibias_reference",
        "Xbias ibias vbp_sec vbp_buf vbn_pre vdda 0 pecwin_bias",
        "",
        "* INPUT",
        "Vcm cm 0 0.6",
        "Vsp sp cm dc 0 ac 0.5",
        "Vsn sn cm dc 0 ac 0.5 180",
        "Rsp sp vinp 1k",
        "Rsn sn vinn 1k",
        "",
        "* FRONT END AND COMPARATORS",
        "Xfe vinp vinn vbp_buf vbp_sec " + " ".join(SECTION_NODES) + " vdda 0 pecwin_frontend",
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
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
    ]
    for name, vector in zip(probes, vectors):
        lines.append(f"let {name} = mag({vector})")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {table} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS


def simulate(folder, name, header, netlist, frontend, reference):
    table = os.path.join(folder, f"{name}.txt")
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    if os.path.exists(table):
        os.remove(table)
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, frontend, reference, table))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice reported an error on {name}, see {log}")
    return read_table(table, SECTION_NODES + FOLLOWER_NODES)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"frontend_ac: {error.args[0]} is not set", file=sys.stderr)
        return 2

    frontend = os.path.abspath(os.path.join("ip", "pecwin_frontend.spice"))
    reference = os.path.abspath(os.path.join("benches", "ibias_reference.spice"))
    try:
        with open(netlist) as handle:
            stripped = without_ck(handle.read())
        netlist_nock = os.path.join(folder, "cells_without_ck.spice")
        with open(netlist_nock, "w") as handle:
            handle.write(stripped)

        frequency, columns = simulate(folder, "with_ck", header, netlist, frontend, reference)
        sections = {name: columns[name] for name in SECTION_NODES}
        (bw_node, bw), (peak_node, peak) = judge(frequency, sections)
        followers = {name: columns[name] for name in FOLLOWER_NODES}
        (_, fp_bw), (_, fp_peak) = judge(frequency, followers)

        frequency, columns = simulate(folder, "without_ck", header, netlist_nock, frontend, reference)
        (nock_node, nock_bw), _ = judge(frequency, {name: columns[name] for name in SECTION_NODES})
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
