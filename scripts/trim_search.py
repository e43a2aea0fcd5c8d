#!/usr/bin/env python3
"""Front-end AC at every Ck trim code, and the code that brings g nearest its target."""

import os
import sys

import numpy as np

import frontend_ac as ac
from ngspice_batch import TRIM_CODES, MeasureError, signoff_paths

# One target for every corner. Each code adds one MIM unit, a g step of 0.11 at
# ff_cold to 0.20 at ss_cold on the drawn core, so only targets from 0.48 to 0.57
# lie within 0.08 of a code at every corner. A target near 0.65 would take code 3
# at ff_cold, which peaks 0.82 dB.
G_TARGET = 0.52
G_TOLERANCE = 0.08


# MEASURES


def rising_codes(values):
    """Codes from code 0 whose g keeps rising, a tie counting as no rise."""
    if len(values) == 0:
        raise MeasureError("no codes to order")
    count = 1
    for before, after in zip(values, values[1:]):
        if not after > before:
            break
        count += 1
    return count


def trim_steps(ratios):
    """ratios maps each node to its g at codes 0, 1, ...; the fewest rising codes over the nodes."""
    if not ratios:
        raise MeasureError("no nodes to order")
    lengths = {len(values) for values in ratios.values()}
    if len(lengths) != 1:
        raise MeasureError("the nodes have g at different numbers of codes")
    node = min(ratios, key=lambda name: rising_codes(ratios[name]))
    return node, rising_codes(ratios[node])


def choose(means, target):
    """Code whose mean g lies nearest the target, and the distance as a magnitude."""
    if len(means) == 0:
        raise MeasureError("no codes to choose from")
    errors = [abs(mean - target) for mean in means]
    code = int(np.argmin(errors))
    return code, errors[code]


def code_figures(frequency, columns, ratios):
    """Worst bandwidth and peaking over the section nodes, the followers' own -1 dB,
    and the mean, lowest and highest g over the nodes, at one code."""
    missing = [name for name in ac.SECTION_NODES + ac.FOLLOWER_NODES if name not in columns]
    missing += [name for name in ac.SECTION_NODES if name not in ratios]
    if missing:
        raise MeasureError(f"no response or g at {', '.join(missing)}")
    sections = {name: columns[name] for name in ac.SECTION_NODES}
    (bw_node, bw), (peak_node, peak) = ac.judge(frequency, sections)
    followers = {name: columns[name] for name in ac.FOLLOWER_NODES}
    (_, follower_bw), _ = ac.judge(frequency, followers)
    low_node, low = ac.worst(ratios, min)
    high_node, high = ac.worst(ratios, max)
    return {"bw": bw, "bw_node": bw_node, "peak": peak, "peak_node": peak_node,
            "follower_bw": follower_bw, "g_mean": float(np.mean(list(ratios.values()))),
            "g_low": low, "g_low_node": low_node, "g_high": high, "g_high_node": high_node}


# RUNS


def run_code(folder, header, netlist, reference, code):
    frequency, columns = ac.simulate(folder, f"code{code}", header, netlist, reference, code=code)
    drives = [ac.simulate(folder, f"code{code}_drive_{side}", header, netlist, reference, side, code)
              for side in ("p", "n")]
    ratios = ac.cancellation_ratios(drives)
    return code_figures(frequency, columns, ratios), ratios


def report(results, steps_node, steps, code, error):
    for index, figures in enumerate(results):
        print(f"* code {index}: g lowest at {figures['g_low_node']}, highest at {figures['g_high_node']}, "
              f"worst bandwidth at {figures['bw_node']}, peaking at {figures['peak_node']}")
        print(f"g_mean_code{index} = {figures['g_mean']:.3f}")
        print(f"g_low_code{index} = {figures['g_low']:.3f}")
        print(f"g_high_code{index} = {figures['g_high']:.3f}")
        print(f"bw_1db_mhz_code{index} = {figures['bw'] / 1e6:.2f}")
        print(f"peaking_db_code{index} = {figures['peak']:.3f}")
        print(f"follower_bw_1db_mhz_code{index} = {figures['follower_bw'] / 1e6:.1f}")
    print(f"* fewest rising codes at {steps_node}")
    print(f"trim_steps = {steps}")
    print(f"g_target = {G_TARGET:.3f}")
    print(f"chosen_code = {code}")
    print(f"g_error = {error:.3f}")
    print(f"chosen_bw_1db_mhz = {results[code]['bw'] / 1e6:.2f}")
    print(f"chosen_peaking_db = {results[code]['peak']:.3f}")


def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasureError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 2

    reference = os.path.abspath(os.path.join("benches", "ibias_reference.spice"))
    try:
        with open(netlist) as handle:
            if not ac.holds_frontend(handle.read()):
                raise MeasureError(f"{netlist} does not define pecwin_frontend")
        results, per_node = [], {name: [] for name in ac.SECTION_NODES}
        for code in range(TRIM_CODES):
            figures, ratios = run_code(folder, header, netlist, reference, code)
            results.append(figures)
            for name in ac.SECTION_NODES:
                per_node[name].append(ratios[name])
        steps_node, steps = trim_steps(per_node)
        code, error = choose([figures["g_mean"] for figures in results], G_TARGET)
    except (MeasureError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    report(results, steps_node, steps, code, error)
    if error > G_TOLERANCE:
        print(f"trim_search: no code within {G_TOLERANCE} of g {G_TARGET}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
