#!/usr/bin/env python3
"""Model yield from the comparator and section sigmas of one mismatch draw, around the transistor thresholds."""

import math
import os
import sys

import numpy as np

import model_thresholds as model
import section_mismatch as sections
from ngspice_batch import MeasureError, fresh, read_wrdata, run_deck, signoff_paths

COMPARATORS = 100
# 100 comparators in one deck held 2.4 GB at ss_cold and took 204 s, since every
# comparator's regeneration sets the time step of all. Ten decks of ten, each on a seed
# of its own after those of the section decks, hold 0.26 GB and take about 55 s in all.
COMPARATOR_DECKS = 10
# Two decks on one seed give the same trips to the last bit, while two independent
# comparators agree within 0.5 mV about one time in 16. Decks whose comparators all
# agree that closely repeat one draw.
REPEAT_AGREEMENT = 0.5e-3
# Each comparator's pin offset is found by successive approximation over about five
# sigma each way. The first step is half the span and every later one half the one
# before, so eight decisions close to 0.08 mV.
SEARCH_SPAN = 20e-3
SEARCH_DECISIONS = 8
SEARCH_LEAD_EDGES = 1  # a decision from the operating point, not used
SEARCH_MAX_STEP = 200e-12  # 1 ns let the decisions chatter over 0.7 mV at ss_cold
CONVERTERS = 1000
SEED = 1
NO_MISMATCH_V = 1e-6


# MEASURES


def comparator_sigma(trips, af):
    """Sample sigma of the trip points, referred to the input."""
    trips = np.asarray(trips, dtype=float)
    if len(trips) < COMPARATORS:
        raise MeasureError(f"{len(trips)} comparators read, {COMPARATORS} needed")
    sigma = float(np.std(trips, ddof=1))
    if sigma < NO_MISMATCH_V:
        raise MeasureError("the comparators show no mismatch, so the draw is nominal")
    return sigma / af


def closest_decks(groups):
    """Smallest, over every two decks, of the largest difference between their trips,
    comparator by comparator in order. A deck that repeats another's draw shows near 0."""
    closest = math.inf
    for a in range(len(groups)):
        for b in range(a + 1, len(groups)):
            x = np.asarray(groups[a], dtype=float)
            y = np.asarray(groups[b], dtype=float)
            if len(x) != len(y) or len(x) == 0:
                raise MeasureError(f"comparator decks {a} and {b} hold {len(x)} and {len(y)} trips")
            if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
                raise MeasureError("trips that are not finite in a comparator deck")
            distance = float(np.max(np.abs(x - y)))
            if distance < REPEAT_AGREEMENT:
                raise MeasureError(f"comparator decks {a} and {b} repeat one mismatch draw "
                                   f"(every trip within {distance * 1e3:.3f} mV)")
            closest = min(closest, distance)
    if not math.isfinite(closest):
        raise MeasureError("fewer than two comparator decks to compare")
    return closest


def search_steps():
    return model.halving_steps(SEARCH_SPAN, SEARCH_DECISIONS)


def search_trips(pins):
    """Trip point of every comparator, the pin difference that its search settled at."""
    pins = np.asarray(pins, dtype=float)
    if len(pins) < COMPARATORS:
        raise MeasureError(f"{len(pins)} comparators read, {COMPARATORS} needed")
    limit = SEARCH_SPAN - 2 * search_steps()[-1]
    outside = np.nonzero(np.abs(pins) > limit)[0]
    if len(outside):
        raise MeasureError(f"comparator {outside[0]} trips at {pins[outside[0]] * 1e3:.2f} mV, "
                           f"at the end of the search span")
    return pins


def worst_section_pair(pairs):
    """Comparator and sigma of the worst section pair, referred to the input."""
    pairs = list(pairs)
    if len(pairs) != 7:
        raise MeasureError(f"{len(pairs)} section pairs read, 7 needed")
    for k, pair in enumerate(pairs):
        if not isinstance(pair, (int, float, np.floating)) or not math.isfinite(pair) or pair <= 0:
            raise MeasureError(f"section pair {k} has no positive sigma ({pair})")
    return sections.worst(pairs)


def section_lines(pairs):
    """The printed section figures in mV: each pair, then the worst and its comparator."""
    worst_k, worst_pair = worst_section_pair(pairs)
    lines = [f"sigma_section_{k}_mv = {pair * 1e3:.4f}" for k, pair in enumerate(pairs)]
    return lines + [f"* worst section pair at comparator {worst_k}, referred to the input",
                    f"worst_section_pair_comparator = {worst_k}",
                    f"worst_section_pair_mv = {worst_pair * 1e3:.4f}"]


def yield_figures(block, thresholds, sigma_comparator, pairs):
    figures = dict(block)
    figures.update({f"threshold_{k}": thresholds[k] for k in range(7)})
    figures.update({f"sigma_section_{k}": pairs[k] for k in range(7)})
    figures.update({"sigma_comparator": sigma_comparator, "converters": CONVERTERS, "seed": SEED})
    return figures


# RUNS


def section_draw(header, netlist, folder):
    """Af, copies, pair sigmas and the largest correlation between two section decks,
    from the draw that section_mismatch makes."""
    copies = {units: sections.COPIES for units in sections.UNIT_COUNTS}
    af, _, pools, _, pairs, correlation = sections.draw(header, netlist, folder, copies)
    return af, {units: len(pool) for units, pool in pools.items()}, pairs, correlation


def search_deck(header, netlist, first, count, common, resistance, vbn, table):
    """count comparators from number first on one clock, each with its own pin offset
    held on an ideal integrator. After each decision the integrator takes the next step
    of the search, up while the comparator decides low and down while it decides high.
    The tails hang on an ideal source at the nominal vbn_pre."""
    edges = model.FIRST_EDGE + model.PERIOD * np.arange(SEARCH_LEAD_EDGES + SEARCH_DECISIONS)
    # Each step is taken from the falling clock edge, when the decision is held, and the
    # preamplifier (about 0.25 ns) has settled well before the next edge.
    steps = model.pwl(model.step_points(edges[SEARCH_LEAD_EDGES:], search_steps()))
    stop_time = edges[-1] + model.PERIOD
    numbers = range(first, first + count)
    lines = [f"yield comparators {first} to {first + count - 1}", f".include {header}", f".include {netlist}", "",
             "* SUPPLY AND BIAS",
             "Vdda vdda 0 {vdd}",
             f"Vhold vbn_hold 0 {vbn:.6f}",
             "",
             "* CLOCK AND SEARCH STEPS",
             model.clock_source(model.FIRST_EDGE),
             f"Vstep step 0 {steps}",
             "",
             "* COMPARATORS"]
    for i in numbers:
        lines += [
            f"Co{i} o{i} 0 {model.STEP_CAPACITANCE:g}",
            f"Ro{i} o{i} 0 1e12",
            f"Bo{i} 0 o{i} I = v(step) * (1 - 2*v(q{i})/v(vdda))",
            f"Ep{i} sp{i} 0 vol='{common:.6f} + 0.5*v(o{i})'",
            f"En{i} sn{i} 0 vol='{common:.6f} - 0.5*v(o{i})'",
            f"Rp{i} sp{i} p{i} {resistance:.6g}",
            f"Rn{i} sn{i} n{i} {resistance:.6g}",
            f"Cp{i} p{i} 0 {model.WIRE_LOAD}",
            f"Cn{i} n{i} 0 {model.WIRE_LOAD}",
            f"X{i} p{i} n{i} clk vbn_hold q{i} qb{i} vdda 0 pecwin_comparator",
            f".nodeset v(q{i})=0",
        ]
    columns = [f"pin{i}" for i in numbers]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v(p{i}) v(n{i})" for i in numbers),
        f"tran {SEARCH_MAX_STEP:g} {stop_time:.6g}",
    ]
    lines += [f"let pin{i} = v(p{i}) - v(n{i})" for i in numbers]
    lines += model.table_lines(table, columns, 9) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_bank(header, netlist, folder, common, resistance, vbn):
    """Trip points of every comparator, and how close the two closest decks come."""
    seed = sections.run_seed(header)
    size = COMPARATORS // COMPARATOR_DECKS
    groups = []
    for deck in range(COMPARATOR_DECKS):
        name = f"comparator_bank{deck}"
        own_header = sections.seeded_header(header, os.path.join(folder, f"header_{name}.spice"),
                                            sections.deck_seed(seed, len(sections.UNIT_COUNTS) + deck))
        table = fresh(os.path.join(folder, f"{name}.txt"))
        run_deck(folder, name, search_deck(own_header, netlist, deck * size, size, common, resistance, vbn, table))
        names = [f"pin{i}" for i in range(deck * size, (deck + 1) * size)]
        columns = read_wrdata(table, names, min_rows=10)[1]
        groups.append([columns[name][-1] for name in names])
    trips = search_trips(np.concatenate(groups))
    return trips, closest_decks(groups)


def run_yield(folder, params):
    names = ["yield_pct", "monotonic", "converters", "worst_dnl_lsb"]
    return model.run_model(folder, "pecwin_yield", "model/pecwin_yield.sv", params, names)


# COMMAND


def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasureError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 2

    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    seed = os.environ.get("SIGNOFF_SEED", "unknown")
    try:
        # Block figures and thresholds are nominal. The draw is the run's own.
        nominal = model.nominal_header(header, folder)
        block, extra = model.block_figures(nominal, netlist, folder)
        model.write_params(os.path.join(folder, "model.params"), block, model.MODEL_KEYS,
                           f"block figures at {corner}, yield")
        thresholds, _, _ = model.transistor_thresholds(nominal, netlist, folder)

        af, copies, pairs, section_correlation = section_draw(header, netlist, folder)
        trips, closest = comparator_bank(header, netlist, folder, extra["common"], extra["resistance"],
                                         extra["vbn"])
        sigma_comparator = comparator_sigma(trips, af)
        _, worst_pair = worst_section_pair(pairs)

        figures = yield_figures(block, thresholds, sigma_comparator, pairs)
        params = model.write_params(os.path.join(folder, "yield.params"), figures,
                                    model.MODEL_KEYS + model.YIELD_KEYS,
                                    f"block figures, nominal thresholds and sigmas at {corner}, seed {seed}, yield")
        found = run_yield(folder, params)
    except (MeasureError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    print(f"* sigmas referred to the input with af {af:.4f} of this draw; thresholds nominal; "
          f"{CONVERTERS} converters drawn with seed {SEED}")
    print(f"* comparators at {extra['common']:.4f} V common mode through {extra['resistance']:.0f} Ohm, "
          f"mean trip {np.mean(trips) * 1e3:.3f} mV at the pins")
    print(f"* {COMPARATOR_DECKS} comparator decks and {len(copies)} section decks, each on a seed of its own")
    print(f"closest_comparator_decks_mv = {closest * 1e3:.3f}")
    print(f"section_deck_correlation = {section_correlation:.3f}")
    print(f"comparators = {len(trips)}")
    for units, count in copies.items():
        print(f"copies_units{units} = {count}")
    for k in range(7):
        print(f"threshold_{k}_mv = {thresholds[k] * 1e3:.3f}")
    for line in section_lines(pairs):
        print(line)
    print(f"sigma_comparator_mv = {sigma_comparator * 1e3:.4f}")
    print(f"sigma_total_mv = {np.hypot(sigma_comparator, worst_pair) * 1e3:.4f}")
    print(f"converters = {int(found['converters'])}")
    print(f"monotonic = {int(found['monotonic'])}")
    print(f"worst_dnl_lsb = {found['worst_dnl_lsb']:.4f}")
    print(f"yield_pct = {found['yield_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
