#!/usr/bin/env python3
"""Threshold error that the section pairs add to each comparator, from one mismatch draw."""

import math
import os
import re
import sys

import numpy as np

from ngspice_batch import (MeasureError, deck_head, fresh, read_operating_point, read_wrdata, run_deck,
                           signoff_paths)

UNIT_COUNTS = tuple(range(1, 8))
COPIES = 214
MIN_COPIES = 100
WIRE_LOAD = "8f"  # section node to comparator, as in pecwin_adc
AF_STEP = 0.01
NO_MISMATCH_V = 1e-6
# Every section device carries its own mismatch model, about 4.3 MB a section, so the
# 1,498 sections in one deck held 6.4 GB and took 150 to 200 s. Each unit count has a
# deck of its own (0.94 GB, about 5 s) on a seed of its own.
# On one seed the 1- and 7-unit decks correlate 0.89 (ss_cold), while independent decks
# of 214 sections pass 0.6 with odds far under 1e-9, so a higher correlation is taken
# for a repeated draw.
REPEATED_DRAW = 0.6
SEEDS_PER_RUN = 100  # deck seeds of a run, seed * 100 + deck, sections from deck 0
SEED_LINE = re.compile(r"^([ \t]*\.options?[ \t]+seed[ \t]*=[ \t]*)(\d+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def pair_units(k):
    """Units of the positive and negative section of comparator k."""
    return k + 1, 7 - k


def node_name(units, copy):
    return f"s{units}_{copy:03d}"


# READING


def read_table(path, names):
    """Columns of a table written by ngspice wrdata with vector names."""
    return read_wrdata(path, names)[1]


# MEASURES


def follower(columns):
    """Follower gain and common output level from a sweep over -10, 0 and +10 mV."""
    diff = np.asarray(columns["vdiff"])
    out = np.asarray(columns["fp"]) - np.asarray(columns["fn"])
    if len(diff) != 3 or not np.allclose(diff, [-AF_STEP, 0, AF_STEP], atol=1e-6):
        raise MeasureError("the follower sweep is not -10, 0, +10 mV")
    af = (out[2] - out[0]) / (diff[2] - diff[0])
    if not 0.5 < af < 1.05:
        raise MeasureError(f"follower gain {af:.4f} is outside any working range")
    level = (columns["fp"][1] + columns["fn"][1]) / 2
    return af, level


def pool_drops(voltages, top, copies):
    """Drop of every section from its top, grouped by unit count."""
    pools = {}
    for units in UNIT_COUNTS:
        names = [node_name(units, copy) for copy in range(copies[units])]
        missing = [name for name in names if name not in voltages]
        if missing:
            raise MeasureError(f"{len(missing)} section nodes missing, first {missing[0]}")
        pools[units] = top - np.array([voltages[name] for name in names])
    return pools


def unit_sigmas(pools):
    """Sample sigma of the drop for each unit count, in volts."""
    sigmas = {}
    for units in UNIT_COUNTS:
        drops = pools.get(units)
        if drops is None or len(drops) < 2:
            raise MeasureError(f"too few {units}-unit sections")
        sigma = float(np.std(drops, ddof=1))
        if sigma < NO_MISMATCH_V:
            raise MeasureError(f"the {units}-unit sections show no mismatch, so the draw is nominal")
        sigmas[units] = sigma
    if len(pools[UNIT_COUNTS[-1]]) < MIN_COPIES:
        raise MeasureError(f"fewer than {MIN_COPIES} copies of the widest section")
    return sigmas


def pair_sigmas(sigmas, af):
    """Sigma of each comparator's section-pair threshold error, referred to the input."""
    return [math.hypot(*(sigmas[units] for units in pair_units(k))) / af for k in range(7)]


def write_drops(path, pools):
    """Every section's drop in mV, one line a section, for the datasheet."""
    with open(path, "w") as handle:
        handle.write("units drop_mv\n")
        for units in UNIT_COUNTS:
            for drop in pools[units]:
                handle.write(f"{units} {drop * 1e3:.6f}\n")


def worst(pairs):
    k = max(range(len(pairs)), key=lambda index: pairs[index])
    return k, pairs[k]


def draw_correlation(groups):
    """Largest correlation between the deviations of two decks' values, taken copy by
    copy over the shorter deck. A deck that repeats another's draw shows near 1."""
    largest = 0.0
    for a in range(len(groups)):
        for b in range(a + 1, len(groups)):
            count = min(len(groups[a]), len(groups[b]))
            if count < 3:
                raise MeasureError("too few values to compare two decks' draws")
            x = np.asarray(groups[a][:count], dtype=float)
            y = np.asarray(groups[b][:count], dtype=float)
            if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
                raise MeasureError("values that are not finite in a deck's draw")
            for deck, values in ((a, x), (b, y)):
                if np.std(values) < NO_MISMATCH_V:
                    raise MeasureError(f"deck {deck} shows no mismatch")
            x, y = x - x.mean(), y - y.mean()
            scale = math.sqrt(float(np.sum(x * x) * np.sum(y * y)))
            correlation = abs(float(np.sum(x * y)) / scale)
            if correlation > REPEATED_DRAW:
                raise MeasureError(f"decks {a} and {b} repeat one mismatch draw (correlation {correlation:.3f})")
            largest = max(largest, correlation)
    return largest


def run_seed(header):
    """The mismatch seed of a run, from the header that signoff gives."""
    with open(header) as handle:
        found = SEED_LINE.findall(handle.read())
    if len(found) != 1:
        raise MeasureError(f"{header} has {len(found)} seed lines where one is expected")
    return int(found[0][1])


def deck_seed(seed, deck):
    """Seed of deck number deck of a run. No two decks of one run or of two runs share it."""
    if not 0 <= deck < SEEDS_PER_RUN:
        raise MeasureError(f"no deck {deck} among the {SEEDS_PER_RUN} of a run")
    return seed * SEEDS_PER_RUN + deck


def seeded_header(header, path, seed):
    """A copy of the header on another mismatch seed."""
    with open(header) as handle:
        text = handle.read()
    text, count = SEED_LINE.subn(lambda match: f"{match.group(1)}{seed}", text)
    if count != 1:
        raise MeasureError(f"{header} has {count} seed lines where one is expected")
    with open(path, "w") as handle:
        handle.write(text + ("" if text.endswith("\n") else "\n"))
    return path


def measure(voltages, af, copies):
    """Pools, unit sigmas and pair sigmas of one operating point."""
    if "top" not in voltages:
        raise MeasureError("no top node in the operating point")
    pools = pool_drops(voltages, voltages["top"], copies)
    sigmas = unit_sigmas(pools)
    return pools, sigmas, pair_sigmas(sigmas, af)


# DECKS


def follower_deck(header, netlist, reference, table):
    return "\n".join(deck_head("section_mismatch follower", [header, netlist, reference]) + [
        "* INPUT",
        "Vcm cm 0 0.6",
        "Vdiff diff 0 0",
        "Ep sp cm diff 0 0.5",
        "En sn cm diff 0 -0.5",
        "Rsp sp vinp 1k",
        "Rsn sn vinn 1k",
        "",
        "* FRONT END",
        "Xfe vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sn0 sn1 sn2 sn3 sn4 sn5 sn6 vdda 0 pecwin_frontend",
        "",
        ".control",
        "set num_threads=1",
        "save v(diff) v(xfe.fp) v(xfe.fn)",
        f"dc Vdiff {-AF_STEP} {AF_STEP} {AF_STEP}",
        "let vdiff = v(diff)",
        "let fp = v(xfe.fp)",
        "let fn = v(xfe.fn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {table} vdiff fp fn",
        ".endc",
        ".end",
    ]) + "\n"


def sections_deck(header, netlist, section, reference, level, units, copies, raw):
    """copies sections of one unit count on the follower level."""
    lines = deck_head(f"section_mismatch sections of {units} units", [header, netlist, section, reference]) + [
        "* FOLLOWER OUTPUT LEVEL",
        f"Vtop top 0 {level:.6f}",
        "",
        "* SECTIONS",
        "* Each node carries the wire to its comparator. The comparator input is a gate and",
        "* draws no current at DC.",
    ]
    names = []
    for copy in range(copies):
        name = node_name(units, copy)
        names.append(name)
        lines.append(f"X{name} top top {name} vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units={units}")
        lines.append(f"C{name} {name} 0 {WIRE_LOAD}")

    lines += ["", "* SAVED NODES", ".save v(top)"]
    for start in range(0, len(names), 16):
        lines.append(".save " + " ".join(f"v({name})" for name in names[start:start + 16]))
    # KLU orders the matrix of 214 sections in 0.4 s, where Sparse took 2 to 3 s, and
    # gives the same nodes within 1 pV.
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "op",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS


def draw(header, netlist, folder, copies):
    """Af, follower level, pools, unit sigmas, pair sigmas and the largest correlation
    between two decks, from the follower run and one deck for each unit count."""
    section = os.path.abspath(os.path.join("ip", "pecwin_section.spice"))
    reference = os.path.abspath(os.path.join("benches", "ibias_reference.spice"))
    table = fresh(os.path.join(folder, "follower.txt"))
    run_deck(folder, "follower", follower_deck(header, netlist, reference, table))
    af, level = follower(read_table(table, ["vdiff", "fp", "fn"]))

    # Each deck draws its own bias tree, so the mean drop of one unit count can move by
    # about 2% from the others'. The sigmas are taken about each pool's own mean.
    seed = run_seed(header)
    voltages = {}
    for deck, units in enumerate(UNIT_COUNTS):
        name = f"sections_units{units}"
        own_header = seeded_header(header, os.path.join(folder, f"header_{name}.spice"),
                                   deck_seed(seed, deck))
        raw = fresh(os.path.join(folder, f"{name}.raw"))
        run_deck(folder, name, sections_deck(own_header, netlist, section, reference, level, units, copies[units], raw))
        voltages.update(read_operating_point(raw))
    pools, sigmas, pairs = measure(voltages, af, copies)
    correlation = draw_correlation([pools[units] for units in UNIT_COUNTS])
    return af, level, pools, sigmas, pairs, correlation


# COMMAND


def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasureError as error:
        print(f"section_mismatch: {error}", file=sys.stderr)
        return 2

    # Af comes from the front end as simulated in the converter, and the
    # section spread from the section schematic, as the yield budget asks.
    copies = {units: COPIES for units in UNIT_COUNTS}
    try:
        af, level, pools, sigmas, pairs, correlation = draw(header, netlist, folder, copies)
        worst_k, worst_pair = worst(pairs)
        write_drops(os.path.join(folder, "section_drops.txt"), pools)
    except (MeasureError, OSError) as error:
        print(f"section_mismatch: {error}", file=sys.stderr)
        return 1

    print(f"* tops at {level:.4f} V, section sigmas at the section node, pairs referred to the input")
    print(f"* one deck for each unit count, largest correlation between two decks' drops {correlation:.3f}")
    print(f"af = {af:.4f}")
    for units in UNIT_COUNTS:
        drops = pools[units]
        print(f"* {units} units: {len(drops)} copies, mean drop {np.mean(drops) * 1e3:.2f} mV")
        print(f"copies_units{units} = {len(drops)}")
        print(f"sigma_units{units}_mv = {sigmas[units] * 1e3:.4f}")
        print(f"error_units{units}_pct = {sigmas[units] / np.mean(drops) * 100:.3f}")
    for k, pair in enumerate(pairs):
        plus, minus = pair_units(k)
        print(f"* comparator {k}: {plus} units over {len(pools[plus])} copies, "
              f"{minus} units over {len(pools[minus])} copies")
        print(f"sigma_pair{k}_mv = {pair * 1e3:.4f}")
    print(f"* worst pair at comparator {worst_k}")
    print(f"worst_pair_mv = {worst_pair * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
