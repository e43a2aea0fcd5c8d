#!/usr/bin/env python3
"""Datasheet plots from the signoff runs under one folder."""

import argparse
import glob
import os
import re
import sys

import numpy as np

import frontend_ac
from ngspice_batch import DEFAULT_TRIM, TRIM_CODES, MeasureError

CODES = 8
UNIT_COUNTS = tuple(range(1, 8))
LSB_MV = 25.0
MAX_PNG_BYTES = 60_000
FIGURE_SIZE = (6.0, 3.6)
DPI = 90


# READING


def read_code_table(path):
    """Runs of the adc_ramp code table: (code, first input, last input, conversions)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][:1] != ["code"]:
        raise MeasureError(f"{path}: not a code table")
    rows = []
    for fields in lines[1:]:
        try:
            code, first, last, count = int(fields[0]), float(fields[1]), float(fields[2]), int(fields[3])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: garbled row {' '.join(fields)}") from None
        if len(fields) != 4 or not 0 <= code < CODES or last < first or count < 1:
            raise MeasureError(f"{path}: garbled row {' '.join(fields)}")
        rows.append((code, first, last, count))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two runs of codes")
    if any(following[1] <= row[2] for row, following in zip(rows, rows[1:])):
        raise MeasureError(f"{path}: the input does not rise from run to run")
    return rows


def transitions(rows):
    """Input midway between neighbouring runs, one for each change of code."""
    return [(row[0], following[0], (row[2] + following[1]) / 2) for row, following in zip(rows, rows[1:])]


def figure_value(text, name):
    """The one value printed as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]}") from None


def read_seed(deck):
    with open(deck) as handle:
        found = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{deck}: no single seed")
    return int(found[0])


def read_samples(bench_folder, corner, name):
    """One figure from every sample run of a bench at one corner, with the
    seed of each, ordered by sample."""
    folders = glob.glob(os.path.join(bench_folder, f"{corner}_sample_*"))
    numbered = []
    for folder in folders:
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", os.path.basename(folder))
        if match:
            numbered.append((int(match.group(1)), folder))
    if not numbered:
        raise MeasureError(f"{bench_folder}: no samples at {corner}")
    values, seeds = [], []
    for _, folder in sorted(numbered):
        log = os.path.join(folder, "run.log")
        if not os.path.isfile(log):
            raise MeasureError(f"{folder}: no run.log")
        with open(log) as handle:
            try:
                values.append(figure_value(handle.read(), name))
            except MeasureError as error:
                raise MeasureError(f"{log}: {error}") from None
        seeds.append(read_seed(os.path.join(folder, "run.sp")))
    return np.array(values), seeds


def read_drops(path):
    """Section drops in mV, grouped by unit count, as section_mismatch leaves them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["units", "drop_mv"]:
        raise MeasureError(f"{path}: not a table of section drops")
    pools = {units: [] for units in UNIT_COUNTS}
    for fields in lines[1:]:
        try:
            units, drop = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: garbled row {' '.join(fields)}") from None
        if len(fields) != 2 or units not in pools or not np.isfinite(drop):
            raise MeasureError(f"{path}: garbled row {' '.join(fields)}")
        pools[units].append(drop)
    if any(len(pool) < 2 for pool in pools.values()):
        raise MeasureError(f"{path}: fewer than two sections of some unit count")
    return {units: np.array(pool) for units, pool in pools.items()}


def read_linearity(path):
    """Codes, DNL and INL in LSB from one 'code dnl inl' line a code."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and lines[0] == ["code", "dnl", "inl"]:
        lines = lines[1:]
    rows = []
    for fields in lines:
        try:
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: garbled row {' '.join(fields)}") from None
        if len(fields) != 3:
            raise MeasureError(f"{path}: garbled row {' '.join(fields)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two codes")
    codes = np.array([row[0] for row in rows])
    if np.any(np.diff(codes) <= 0):
        raise MeasureError(f"{path}: codes not rising")
    values = np.array([row[1:] for row in rows])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: values that are not finite")
    return codes, values[:, 0], values[:, 1]


def farthest_node(with_ck, without_ck):
    """Responses with and without Ck of the section node with the lowest bandwidth."""
    names = frontend_ac.SECTION_NODES
    frequency, columns = frontend_ac.read_table(with_ck, names)
    frequency_nock, columns_nock = frontend_ac.read_table(without_ck, names)
    (node, bandwidth), _ = frontend_ac.judge(frequency, columns)
    bandwidth_nock = frontend_ac.bandwidth_1db(frequency_nock, columns_nock[node])
    return node, (frequency, columns[node], bandwidth), (frequency_nock, columns_nock[node], bandwidth_nock)


def trim_responses(folder):
    """Response of the farthest node at the default code, at every trim code, with
    its -1 dB point, peaking and the mean g that trim_search printed for the code."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise MeasureError(f"{folder}: no command.log")
    with open(log) as handle:
        text = handle.read()
    names = frontend_ac.SECTION_NODES
    tables = [frontend_ac.read_table(os.path.join(folder, f"code{code}.txt"), names) for code in range(TRIM_CODES)]
    frequency, columns = tables[DEFAULT_TRIM]
    (node, _), _ = frontend_ac.judge(frequency, columns)
    responses = []
    for code, (frequency, columns) in enumerate(tables):
        magnitude = columns[node]
        responses.append((frequency, magnitude, frontend_ac.bandwidth_1db(frequency, magnitude),
                          frontend_ac.peaking(magnitude), figure_value(text, f"g_mean_code{code}")))
    return node, responses


def netlist_kind(run_folder):
    """Whether a run simulated the drawn front end or its schematic."""
    path = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{run_folder}: no cells.spice")
    with open(path) as handle:
        text = handle.read()
    if re.search(r"^\*\s*pecwin_frontend, extracted", text, re.MULTILINE):
        return "extracted front end"
    if re.search(r"^\.subckt\s+pecwin_frontend\b", text, re.MULTILINE | re.IGNORECASE):
        return "schematic front end"
    raise MeasureError(f"{path}: no pecwin_frontend")


# PLOTS


def new_figure(plt, size=FIGURE_SIZE):
    return plt.figure(figsize=size, dpi=DPI)


def save(figure, path, run, source):
    """Write the picture with the run and its folder or file under it."""
    figure.text(0.01, 0.01, f"{run}\n{source}", fontsize=6.5, color="0.35", ha="left", va="bottom", linespacing=1.4)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    print(f"{path}: {size // 1000} kB")


def plot_transfer(plt, rows, path, footnote):
    figure = new_figure(plt)
    axes = figure.add_axes([0.11, 0.22, 0.85, 0.66])
    edges = transitions(rows)
    low, high = rows[0][1], rows[-1][2]
    x = [low]
    y = [rows[0][0]]
    for (code, following, level) in edges:
        x += [level, level]
        y += [code, following]
    x.append(high)
    y.append(rows[-1][0])
    axes.plot(x, y, color="C0", label="adc_ramp")
    ideal = [(k - 3) * LSB_MV for k in range(CODES - 1)]
    ideal_x = [low] + [level for level in ideal for _ in (0, 1)] + [high]
    ideal_y = [0] + [value for k in range(CODES - 1) for value in (k, k + 1)] + [CODES - 1]
    axes.plot(ideal_x, ideal_y, color="0.6", linestyle="--", linewidth=0.9, label="ideal, 25 mV LSB")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code")
    axes.set_yticks(range(CODES))
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    axes.set_title("Transfer over the slow ramp", fontsize=9)
    save(figure, path, *footnote)
    plt.close(figure)


def plot_responses(plt, node, curves, title, path, footnote):
    """Relative response to one node, one curve for each (frequency, magnitude, label, colour)."""
    figure = new_figure(plt)
    axes = figure.add_axes([0.11, 0.22, 0.85, 0.66])
    for frequency, magnitude, label, colour in curves:
        axes.semilogx(frequency, frontend_ac.relative_db(magnitude), color=colour, label=label)
    axes.axhline(-1.0, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e6, 1e10)
    axes.set_ylim(-12, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"gain to {node}, relative (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(title, fontsize=9)
    save(figure, path, *footnote)
    plt.close(figure)


def plot_ac(plt, node, with_ck, without_ck, path, footnote):
    curves = [(frequency, magnitude, f"{label}, -1 dB at {bandwidth / 1e6:.0f} MHz", colour)
              for (frequency, magnitude, bandwidth), label, colour in (
                  (with_ck, "with Ck", "C0"), (without_ck, "without Ck", "C3"))]
    plot_responses(plt, node, curves, f"Input to the farthest comparator input ({node})", path, footnote)


def plot_trim(plt, node, responses, path, footnote):
    curves = [(frequency, magnitude,
               f"code {code}, g {g:.2f}, -1 dB at {bandwidth / 1e6:.0f} MHz, {peak:.2f} dB peak", f"C{code}")
              for code, (frequency, magnitude, bandwidth, peak, g) in enumerate(responses)]
    plot_responses(plt, node, curves, f"Input to {node} at every Ck trim code", path, footnote)


def plot_offsets(plt, offsets, path, footnote):
    figure = new_figure(plt)
    axes = figure.add_axes([0.11, 0.22, 0.85, 0.66])
    axes.hist(offsets, bins=12, color="C0", edgecolor="white")
    sigma = float(np.std(offsets, ddof=1))
    axes.set_xlabel("offset at the comparator pins (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Comparator offset, {len(offsets)} samples, mean {np.mean(offsets):.2f} mV, "
                   f"sigma {sigma:.2f} mV", fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, path, *footnote)
    plt.close(figure)


def plot_drops(plt, pools, path, footnote):
    figure = new_figure(plt, (7.2, 3.6))
    width = 0.86 / len(UNIT_COUNTS)
    for index, units in enumerate(UNIT_COUNTS):
        axes = figure.add_axes([0.07 + index * width, 0.24, width * 0.82, 0.6])
        drops = pools[units]
        spread = drops - np.mean(drops)
        axes.hist(spread, bins=15, color="C0")
        axes.set_title(f"{units} unit{'s' if units > 1 else ''}\nmean {np.mean(drops):.1f}\n"
                       f"sigma {np.std(drops, ddof=1):.2f}", fontsize=7)
        axes.tick_params(labelsize=6)
        if index == 0:
            axes.set_ylabel("sections", fontsize=7)
        else:
            axes.set_yticklabels([])
        axes.set_xlabel("mV", fontsize=6)
    figure.suptitle("Section drop about its mean at the section node (mV)", fontsize=9, y=0.99)
    save(figure, path, *footnote)
    plt.close(figure)


def plot_linearity(plt, runs, path, footnote):
    """DNL and INL of every run in two panels. runs: [(label, codes, dnl, inl)]."""
    figure = new_figure(plt)
    panels = [figure.add_axes([0.11, 0.60, 0.85, 0.30]), figure.add_axes([0.11, 0.24, 0.85, 0.30])]
    corners = sorted({label.split()[-1] for label, *_ in runs})
    for label, codes, dnl, inl in runs:
        style = "o-" if label.startswith("ramp") else "x--"
        color = f"C{corners.index(label.split()[-1])}"
        panels[0].plot(codes, dnl, style, color=color, markersize=4, label=label)
        panels[1].plot(codes, inl, style, color=color, markersize=4)
    for axes, name in zip(panels, ("DNL (LSB)", "INL (LSB)")):
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.set_xticks(runs[0][1])
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.3)
    panels[0].set_xticklabels([])
    panels[1].set_xlabel("code")
    panels[0].legend(fontsize=6, ncol=3)
    panels[0].set_title("DNL and INL of one drawn model converter", fontsize=9)
    save(figure, path, *footnote)
    plt.close(figure)


# MAIN


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet", help="folder of the signoff runs")
    parser.add_argument("--linearity", default="build/linearity", help="folder of dnl_MODE_CORNER.txt")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ramp = os.path.join(args.runs, "ramp", "spec", "adc_ramp", "tt_conversions_per_lsb_9.0")
    ac = os.path.join(args.runs, "ac", "spec", "frontend_ac", "tt")
    trim = os.path.join(args.runs, "trim", "spec", "trim_search", "tt")
    offset = os.path.join(args.runs, "offset", "spec", "comparator_offset")
    sections = os.path.join(args.runs, "sections", "spec", "section_mismatch", "ss_cold_sample_1")
    try:
        rows = read_code_table(os.path.join(ramp, "code_table.txt"))
        plot_transfer(plt, rows, os.path.join(args.out, "datasheet_transfer.png"),
                      (f"adc_ramp at tt, 200 MS/s, nominal, {sum(row[3] for row in rows)} conversions, "
                       f"{netlist_kind(ramp)}, other blocks on their schematics", f"run folder {ramp}"))

        node, with_ck, without_ck = farthest_node(os.path.join(ac, "with_ck.txt"), os.path.join(ac, "without_ck.txt"))
        plot_ac(plt, node, with_ck, without_ck, os.path.join(args.out, "datasheet_ac.png"),
                (f"frontend_ac at tt, nominal, {netlist_kind(ac)} with and without every Ck, "
                 "bias and comparators on their schematics", f"run folder {ac}"))

        node, responses = trim_responses(trim)
        plot_trim(plt, node, responses, os.path.join(args.out, "datasheet_trim.png"),
                  (f"trim_search at tt, nominal, {netlist_kind(trim)} at trim codes 0 to 3, "
                   "bias and comparators on their schematics", f"run folder {trim}"))

        offsets, seeds = read_samples(offset, "ss_cold", "offset_mv")
        first = glob.glob(os.path.join(offset, "ss_cold_sample_*"))[0]
        plot_offsets(plt, offsets, os.path.join(args.out, "datasheet_offset.png"),
                     (f"comparator_offset at ss_cold, seeds {min(seeds)} to {max(seeds)}, "
                      f"comparator 0 through the {netlist_kind(first)}, other blocks on their schematics",
                      f"run folder {offset}"))

        pools = read_drops(os.path.join(sections, "section_drops.txt"))
        plot_drops(plt, pools, os.path.join(args.out, "datasheet_section_drops.png"),
                   (f"section_mismatch at ss_cold, seed {read_seed(os.path.join(sections, 'header.spice'))}, "
                    f"{len(pools[7])} section schematics of each unit count in one draw", f"run folder {sections}"))
    except (MeasureError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    found = sorted(glob.glob(os.path.join(args.linearity, "dnl_*.txt")))
    if not found:
        print(f"datasheet_plots: no DNL and INL plot, since {args.linearity} holds no dnl_MODE_CORNER.txt "
              "(make linearity writes them)")
        return 0
    runs = []
    try:
        for path in found:
            label = os.path.basename(path)[len("dnl_"):-len(".txt")].replace("_", " ", 1)
            runs.append((label, *read_linearity(path)))
    except (MeasureError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    plot_linearity(plt, runs, os.path.join(args.out, "datasheet_linearity.png"),
                   ("make linearity: model on the block figures and sigmas of yield sample 1 at each corner, "
                    "offsets drawn with seed 1", f"files {args.linearity}/dnl_*.txt"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
