#!/usr/bin/env python3
"""Codes, transitions and power of the whole-converter ramp bench.

Reads the table that benches/adc_ramp.sp writes with wrdata and prints
codes_in_order, power_mw and the input at each code transition.
"""

import math
import os
import sys

import numpy as np

COLUMNS = ("time", "vid", "clk", "code0", "code1", "code2", "over", "under",
           "idda", "iddd")
CODES = 8


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Return a dict of numpy arrays, one for each column of COLUMNS."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    names = [name.lower() for name in header]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name: data[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


# CLOCK AND SAMPLES

def rising_edges(time, clock):
    """Times where the clock crosses its mid level upwards, interpolated."""
    low, high = np.min(clock), np.max(clock)
    if high - low < 0.5:
        raise MeasureError(f"clock swings only {high - low:.3f} V")
    middle = 0.5 * (low + high)
    above = clock >= middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) < 2:
        raise MeasureError("fewer than two rising clock edges")
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


def logic(level, supply):
    """Map sampled levels to bits, refusing levels between the rails."""
    bits = level > 0.5 * supply
    unsure = np.abs(level - 0.5 * supply) < 0.3 * supply
    if np.any(unsure):
        raise MeasureError(f"{int(np.sum(unsure))} output samples lie between the rails")
    return bits.astype(int)


def conversions(table, start, stop):
    """Codes read two periods after their sampling edge. The encoder registers each
    code on the falling edge 1.5 periods after the sampling edge, so the reading
    falls half a period into the code's own period.

    Returns (input_v, code, over, under), one entry a conversion whose sampling
    edge lies in [start, stop].
    """
    time = table["time"]
    edges = rising_edges(time, table["clk"])
    period = float(np.median(np.diff(edges)))
    supply = float(np.max(table["clk"]))
    sampling = edges[:-2]
    reading = edges[2:]
    keep = (sampling >= start) & (sampling <= stop) & (reading <= time[-1])
    sampling, reading = sampling[keep], reading[keep]
    if len(sampling) < CODES:
        raise MeasureError(f"only {len(sampling)} conversions between {start} and {stop}")
    bits = [logic(sample(time, table[name], reading), supply)
            for name in ("code0", "code1", "code2", "over", "under")]
    code = bits[0] + 2 * bits[1] + 4 * bits[2]
    return sample(time, table["vid"], sampling), code, bits[3], bits[4]


# FIGURES

def runs(codes):
    """Collapse a code sequence into its runs: [(code, first, last)]."""
    result = []
    for index, code in enumerate(codes):
        if result and result[-1][0] == code:
            result[-1][2] = index
        else:
            result.append([int(code), index, index])
    return [tuple(run) for run in result]


def codes_in_order(codes):
    """8 when the runs are exactly 0, 1, ..., 7; otherwise the number of runs
    from code 0 that follow that order, and at most 7."""
    sequence = [run[0] for run in runs(codes)]
    count = 0
    for expected, code in zip(range(CODES), sequence):
        if code != expected:
            break
        count += 1
    if count == CODES and len(sequence) != CODES:
        count = CODES - 1
    return count


def transitions(inputs, codes):
    """Input at each rise of the code by one along the ramp, midway between
    the last sample of the lower code and the first of the higher one."""
    result = {}
    for (code, _, last), (following, first, _) in zip(runs(codes), runs(codes)[1:]):
        if following == code + 1 and following not in result:
            result[following] = 0.5 * (inputs[last] + inputs[first])
    return result


def flags_consistent(codes, over, under):
    return bool(np.all((over == 1) == (codes == 7)) and np.all((under == 1) == (codes == 0)))


def average_power(time, currents, supply, start, stop):
    """Average power drawn from the supplies over [start, stop], in watts.

    currents are the currents into the positive terminal of each supply
    source, as ngspice reports them (negative while delivering power).
    """
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window {start}..{stop} outside the run")
    window = (time >= start) & (time <= stop)
    clipped = np.concatenate(([start], time[window], [stop]))
    total = 0.0
    for current in currents:
        values = np.interp(clipped, time, current)
        total += -supply * np.trapezoid(values, clipped) / (stop - start)
    return total


def code_table(inputs, codes):
    lines = ["code  first input (mV)  last input (mV)  conversions"]
    for code, first, last in runs(codes):
        lines.append(f"{code:4d}  {1e3 * inputs[first]:16.1f}  {1e3 * inputs[last]:15.1f}  {last - first + 1:11d}")
    return "\n".join(lines)


# MAIN

def window(table):
    """Ramp window written by the deck as vid's flat ends."""
    vid, time = table["vid"], table["time"]
    low, high = np.min(vid), np.max(vid)
    if high - low < 0.1:
        raise MeasureError(f"the input spans only {1e3 * (high - low):.1f} mV")
    rising = np.nonzero((vid > low + 1e-4) & (vid < high - 1e-4))[0]
    if len(rising) == 0:
        raise MeasureError("no ramp in the input")
    return time[rising[0]], time[rising[-1]]


def check_supply(supply, expected):
    """The clock swings rail to rail, so its top must be the corner's vdd."""
    if expected is None:
        return
    try:
        expected = float(expected)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {expected!r}")
    if abs(supply - expected) > 0.03 * expected:
        raise MeasureError(f"the clock tops out at {supply:.3f} V, not at the corner's {expected:.3f} V")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    expected = os.environ.get("SIGNOFF_VDD")
    try:
        table = read_table(os.path.join(folder, "adc_ramp.txt"))
        start, stop = window(table)
        inputs, codes, over, under = conversions(table, start, stop)
        supply = float(np.max(table["clk"]))
        check_supply(supply, expected)
        power = average_power(table["time"], (table["idda"], table["iddd"]), supply, start, stop)
    except MeasureError as error:
        print(f"adc_ramp_post: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "code_table.txt"), "w") as handle:
        handle.write(code_table(inputs, codes) + "\n")
    print(f"codes_in_order = {codes_in_order(codes)}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"flag_errors = {0 if flags_consistent(codes, over, under) else 1}")
    print(f"conversions = {len(codes)}")
    for code, level in sorted(transitions(inputs, codes).items()):
        print(f"transition_{code}_mv = {1e3 * level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
