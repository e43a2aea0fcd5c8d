#!/usr/bin/env python3
"""Average power of each block group over the ramp of benches/power_blocks.sp."""

import os
import sys

import numpy as np

import adc_ramp_post
from ngspice_batch import MeasureError, read_wrdata

GROUPS = ("bias", "followers", "sections", "comparators", "clock", "encoder")


def read_table(path):
    header, columns = read_wrdata(path, ["time", "vid", "clk"] + list(GROUPS), min_rows=10)
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def block_powers(table, expected_vdd=None):
    """Average power of each group in watts over the rising part of the ramp,
    at the supply that the clock swings to."""
    supply = float(np.max(table["clk"]))
    adc_ramp_post.check_supply(supply, expected_vdd)
    start, stop = adc_ramp_post.window(table)
    powers = {}
    for name in GROUPS:
        power = adc_ramp_post.average_power(table["time"], (table[name],), supply, start, stop)
        if power <= 0:
            raise MeasureError(f"the {name} supply delivers no power ({power * 1e3:.4f} mW)")
        powers[name] = power
    return powers


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        powers = block_powers(read_table(os.path.join(folder, "power_blocks.txt")),
                              os.environ.get("SIGNOFF_VDD"))
    except (MeasureError, adc_ramp_post.MeasureError) as error:
        print(f"power_blocks_post: {error}", file=sys.stderr)
        return 1

    for name in GROUPS:
        print(f"power_{name}_mw = {powers[name] * 1e3:.4f}")
    print(f"power_sum_mw = {sum(powers.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
