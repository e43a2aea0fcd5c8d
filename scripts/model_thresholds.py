#!/usr/bin/env python3
"""Block figures of the real-number model, and its seven thresholds against those of the transistors."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from ngspice_batch import (DEFAULT_TRIM, MeasureError, deck_head, fresh, read_wrdata, run_deck, signoff_paths,
                           trim_code)
from section_mismatch import UNIT_COUNTS, pair_units, read_operating_point

LSB = 25e-3
VCM_IN = 0.6
SOURCE = "1k"  # each input pin, as in the converter benches
WIRE_LOAD = "8f"  # section node to comparator, as in pecwin_adc

FOLLOWER_SPAN = 0.15
FOLLOWER_STEP = 0.005
FOLLOWER_RESIDUAL = 0.5e-3

# The section fit starts above the few MHz where the coupling onto vbp_sec shows. It
# stops at 500 MHz, five times the Nyquist frequency, since above that the widest
# section's distributed strip capacitance leaves the two-pole form.
FIT_START_HZ = 2e7
FIT_STOP_HZ = 5e8
FIT_POINTS_PER_DECADE = 20
FIT_ITERATIONS = 100

PERIOD = 5e-9
CLOCK_EDGE = 80e-12
FIRST_EDGE = 2e-9
LEAD_EDGES = 3  # edges at the ramp start whose decisions follow the operating point
READ_BEFORE_EDGE = 50e-12
CHATTER_EDGES = 3

TRIP_SPAN = 4e-3
TRIP_STEP = 0.1e-3
OVERDRIVE = 12.5e-3
DECISION_EDGES = 6
DRIVE_TOLERANCE = 0.5e-3
# With a 1 ns step limit the integration error made a nominal comparator chatter over
# 0.7 mV of ramp at ss_cold. 50 ps and 200 ps both decide cleanly, 200 ps one 0.1 mV
# step early.
BLOCK_MAX_STEP = 50e-12

FRONTEND_SPAN = 0.15
FRONTEND_STEP = 2.5e-3  # the pin zeros only centre the searches; 1 mV steps moved them by 5 nV
FINE_WINDOW = 0.5e-3
FINE_STEP = 0.1e-3
# Each comparator's trip point is searched on the input about its pin zero, within
# +-2 mV by steps that halve from 1 mV, so six decisions close to 0.06 mV. The seven
# searches run one after another in one transient.
TRIP_WINDOW = 2e-3
TRIP_DECISIONS = 6
TRIP_LEAD_EDGES = 1  # after the operating point or the jump to a new pin zero, not used
TRIP_RESOLUTION = 0.1e-3
TRIP_FIRST_EDGE = 1e-9
DECISION_READ = 2.9e-9  # after the rising edge, while the SR latch holds the decision
# Each step is taken from the falling clock edge and ends 1.3 ns before the next edge,
# six time constants of the front end's -1 dB bandwidth of 360 MHz at ss_hot. The slow
# tail of the wide sections still moves then, so every decision is taken against the
# pin difference read just before its own edge, never against the input.
STEP_CAPACITANCE = 1e-12
STEP_START = 2.5e-9
STEP_STOP = 3.6e-9
STEP_EDGE = 80e-12
TRIP_MAX_STEP = 50e-12  # 100 ps saved a third of the time points but moved a threshold 0.05 mV

MODEL_SOURCES = ["model/pecwin_adc_model.sv", "rtl/pecwin_encoder.sv"]
SECTION_KEYS = [f"{name}_{units}" for name in ("drop", "ts", "tm", "g") for units in UNIT_COUNTS]
MODEL_KEYS = ["vcm_in", "af", "a2", "a3"] + SECTION_KEYS + ["trip", "decision"]
YIELD_KEYS = ([f"threshold_{k}" for k in range(7)] + ["sigma_comparator"]
              + [f"sigma_section_{k}" for k in range(7)] + ["converters", "seed"])

SECTION_NODES = [f"sp{k}" for k in range(7)] + [f"sn{k}" for k in range(7)]


# MEASURES


def follower_fit(vdiff, fp, fn):
    """f0, af, a2 and a3 of fp = f0 + af u + a2 u^2 + a3 u^3, both followers pooled,
    with u = vd/2 on fp and -vd/2 on fn."""
    vdiff, fp, fn = (np.asarray(values, dtype=float) for values in (vdiff, fp, fn))
    if len(vdiff) < 5 or not (len(vdiff) == len(fp) == len(fn)):
        raise MeasureError("too few follower points")
    u = np.concatenate([vdiff / 2, -vdiff / 2])
    level = np.concatenate([fp, fn])
    a3, a2, af, f0 = np.polyfit(u, level, 3)
    residual = float(np.max(np.abs(np.polyval([a3, a2, af, f0], u) - level)))
    if not 0.5 < af < 1.05:
        raise MeasureError(f"follower gain {af:.4f} is outside any working range")
    if residual > FOLLOWER_RESIDUAL:
        raise MeasureError(f"the follower polynomial misses by {residual * 1e3:.3f} mV")
    return {"f0": f0, "af": af, "a2": a2, "a3": a3, "residual": residual}


def section_response(frequency, ts, tm, g):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (1 + s * (tm + g * ts)) / ((1 + s * tm) * (1 + s * ts))


def section_fit(frequency, own, opposite):
    """ts, tm and g of H(s) = (1 + s (tm + g ts)) / ((1 + s tm)(1 + s ts)), fitted to the
    section node's response to its own follower (own) and to the opposite one.

    With the opposite phase at -1, the node follows own - opposite = a0 H(s). The start
    comes from the lowest frequency, where own = a0 (1 - s ts) and
    -opposite / (s a0) = g ts (1 - s (ts + tm)). Gauss-Newton then fits ln ts, ln tm, g
    and a0 to the complex response over the whole band, each step halved until the
    squared error falls."""
    frequency = np.asarray(frequency, dtype=float)
    own = np.asarray(own, dtype=complex)
    opposite = np.asarray(opposite, dtype=complex)
    if len(frequency) < 4 or len(own) != len(frequency) or len(opposite) != len(frequency):
        raise MeasureError("too few ac points for the section fit")
    omega = 2 * math.pi * frequency[0]
    gain = abs(own[0])
    if not 0.8 < gain < 1.1:
        raise MeasureError(f"the section does not follow its own top (gain {gain:.3f})")
    ts = -(own[0] / gain).imag / omega
    coupling = -opposite[0] / (1j * omega * gain)
    gts = coupling.real
    tm = -coupling.imag / (omega * gts) - ts if gts > 0 else -1.0
    if ts <= 0 or gts <= 0 or tm <= 0:
        raise MeasureError("the section shows no lagging pole and no cancellation at low frequency")

    measured = own - opposite

    def error(point):
        return point[3] * section_response(frequency, math.exp(point[0]), math.exp(point[1]), point[2]) - measured

    def cost(point):
        return float(np.sum(np.abs(error(point)) ** 2))

    point = np.array([math.log(ts), math.log(tm), gts / ts, gain])
    for _ in range(FIT_ITERATIONS):
        residual = error(point)
        jacobian = np.empty((len(frequency), 4), dtype=complex)
        for index in range(4):
            shifted = point.copy()
            shifted[index] += 1e-7
            jacobian[:, index] = (error(shifted) - residual) / 1e-7
        step = np.linalg.lstsq(np.vstack([jacobian.real, jacobian.imag]),
                               -np.concatenate([residual.real, residual.imag]), rcond=None)[0]
        before = cost(point)
        while cost(point + step) > before and np.max(np.abs(step)) > 1e-12:
            step /= 2
        point = point + step
        if np.max(np.abs(step)) < 1e-9:
            break
    else:
        raise MeasureError("the section fit does not converge")

    ts, tm, g, gain = math.exp(point[0]), math.exp(point[1]), float(point[2]), float(point[3])
    if not 0 < g < 2:
        raise MeasureError(f"the cancellation fits to g = {g:.3f}")
    misfit = float(np.max(np.abs(error(point)))) / gain
    return {"ts": ts, "tm": tm, "g": g, "gain": gain, "misfit": misfit}


def crossing(x, y, level):
    """The x at which y passes level, by linear interpolation. y must pass it exactly once."""
    x = np.asarray(x, dtype=float)
    above = np.asarray(y, dtype=float) - level
    if len(x) < 2 or len(above) != len(x):
        raise MeasureError("too few points to find a crossing")
    signs = np.sign(above)
    sided = np.nonzero(signs)[0]
    changes = np.nonzero(np.diff(signs[sided]))[0]
    if len(changes) != 1 or np.count_nonzero(signs == 0) > 1:
        raise MeasureError(f"{len(changes)} crossings of {level:.6g} where one is expected")
    i, j = int(sided[changes[0]]), int(sided[changes[0] + 1])
    if j > i + 1:
        return float(x[i + 1])
    return float(x[i] - above[i] * (x[j] - x[i]) / (above[j] - above[i]))


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    # breakpoints can repeat a time point
    rising = np.concatenate([[True], np.diff(time) > 0])
    time, values = time[rising], values[rising]
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the run ends before the last reading")
    return np.interp(instants, time, values)


def ramp_trip(pins, decisions):
    """Trip point of one comparator on a rising ramp: the midpoint between the pin
    difference at its last low decision and at the first of the high decisions after it."""
    pins = np.asarray(pins, dtype=float)
    high = np.asarray(decisions, dtype=bool)
    if len(pins) != len(high) or len(pins) < 2:
        raise MeasureError("decisions and pin readings do not match")
    if np.any(np.diff(pins) <= 0):
        raise MeasureError("the pin difference does not rise along the ramp")
    if high[0]:
        raise MeasureError("the comparator decides high at the start of the ramp")
    if not high[-1]:
        raise MeasureError("the comparator never decides high on the ramp")
    last_low = int(np.nonzero(~high)[0][-1])
    early = np.nonzero(high[:last_low])[0]
    if len(early) and early[0] < last_low - CHATTER_EDGES:
        raise MeasureError("the decisions do not settle along the ramp")
    return float((pins[last_low] + pins[last_low + 1]) / 2)


def bank_trips(time, pins, decisions, edges, half):
    """Trip points of every comparator of a ramp run, each read at its own pins."""
    trips = []
    before = edges - READ_BEFORE_EDGE
    after = edges + PERIOD - READ_BEFORE_EDGE
    for index, (pin, q) in enumerate(zip(pins, decisions)):
        try:
            trips.append(ramp_trip(sample(time, pin, before), sample(time, q, after) > half))
        except MeasureError as error:
            raise MeasureError(f"comparator {index}: {error}") from None
    return np.array(trips)


def delay_after(time, clock, output, edge, half, rising):
    """Time from the clock crossing half at the edge to the output crossing half."""
    time = np.asarray(time, dtype=float)

    def first_crossing(values, start, upward):
        values = np.asarray(values, dtype=float) - half
        index = np.nonzero((time[1:] > start) & ((values[:-1] < 0) & (values[1:] >= 0) if upward
                                                  else (values[:-1] > 0) & (values[1:] <= 0)))[0]
        if len(index) == 0:
            return None
        i = int(index[0])
        return time[i] - values[i] * (time[i + 1] - time[i]) / (values[i + 1] - values[i])

    clock_time = first_crossing(clock, edge - PERIOD / 4, True)
    if clock_time is None or clock_time > edge + PERIOD / 4:
        raise MeasureError(f"no clock edge near {edge * 1e9:.2f} ns")
    output_time = first_crossing(output, clock_time, rising)
    if output_time is None or output_time > clock_time + PERIOD / 2:
        raise MeasureError(f"no decision after the clock edge at {edge * 1e9:.2f} ns")
    return output_time - clock_time


def search_trip(pins, high):
    """Trip point at the pins from the decisions of one search: midway between the
    highest pin difference that decided low and the lowest that decided high."""
    pins = np.asarray(pins, dtype=float)
    high = np.asarray(high, dtype=bool)
    if len(pins) != len(high) or len(pins) < 2:
        raise MeasureError("decisions and pin readings do not match")
    if not np.all(np.isfinite(pins)):
        raise MeasureError("pin readings that are not finite")
    if high.all() or not high.any():
        raise MeasureError("the trip point lies outside the search window")
    lower, upper = float(np.max(pins[~high])), float(np.min(pins[high]))
    if lower >= upper:
        raise MeasureError(f"a low decision at {lower * 1e3:.3f} mV lies above a high one "
                           f"at {upper * 1e3:.3f} mV")
    if upper - lower > TRIP_RESOLUTION:
        raise MeasureError(f"the search closed to {(upper - lower) * 1e3:.3f} mV at the pins")
    return (lower + upper) / 2


def max_error_lsb(model, transistors):
    """Comparator and size of the largest threshold difference, in LSB."""
    if len(model) != 7 or len(transistors) != 7:
        raise MeasureError("seven thresholds are needed on each side")
    errors = [abs(m - t) / LSB for m, t in zip(model, transistors)]
    k = max(range(7), key=lambda index: errors[index])
    return k, errors[k]


# PARAMETER FILE AND MODEL


def write_params(path, figures, keys, title):
    """One 'name value' line a key, in the model's SI units."""
    lines = [f"# {title}"]
    for key in keys:
        if key not in figures:
            raise MeasureError(f"no figure for {key}")
        value = figures[key]
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasureError(f"{key} is not a finite number")
        lines.append(f"{key} {int(value)}" if isinstance(value, (int, np.integer)) else f"{key} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def parse_model_output(text, names):
    """Figures that the model printed as 'name = value'."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"garbled model figure '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"model figure that is not finite '{line.strip()}'")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the model printed no {missing[0]}")
    return found


def run_model(folder, top, source, params, names):
    """Compile the model with one top in Icarus, run it on a parameter file and read its figures."""
    image = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}.log")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + MODEL_SOURCES + [source],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        with open(log, "w") as handle:
            handle.write(compiled.stdout + compiled.stderr)
        raise MeasureError(f"iverilog failed on {top}, see {log}")
    result = subprocess.run(["vvp", "-n", image, f"+params={params}"], capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"the model failed in {top}, see {log}")
    return parse_model_output(result.stdout, names)


# DECKS


def clock_source(first_edge):
    return (f"Vclk clk 0 PULSE(0 {{vdd}} {first_edge:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
            f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.6g})")


def table_lines(table, columns, digits=9):
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        f"option numdgt={digits}",
        f"wrdata {table} " + " ".join(columns),
    ]


def follower_deck(header, netlist, reference, buffer, section, table, code=DEFAULT_TRIM):
    """Schematic followers carrying their fourteen sections, swept over the window."""
    lines = deck_head("model_thresholds follower", [header, netlist, reference, buffer, section], code) + [
        "* INPUT",
        "Vcm cm 0 0.6",
        "Vdiff diff 0 0",
        "Ep sp cm diff 0 0.5",
        "En sn cm diff 0 -0.5",
        f"Rsp sp vinp {SOURCE}",
        f"Rsn sn vinn {SOURCE}",
        "",
        "* FOLLOWERS AND SECTIONS",
        "Xbuf vinp vinn vbp_buf fp fn vdda 0 pecwin_buffer",
    ]
    for k in range(7):
        plus, minus = pair_units(k)
        lines.append(f"Xsp{k} fp fn sp{k} vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units={plus}")
        lines.append(f"Xsn{k} fn fp sn{k} vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units={minus}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(diff) v(fp) v(fn)",
        f"dc Vdiff {-FOLLOWER_SPAN} {FOLLOWER_SPAN} {FOLLOWER_STEP}",
        "let vdiff = v(diff)",
        "let fp = v(fp)",
        "let fn = v(fn)",
    ] + table_lines(table, ["vdiff", "fp", "fn"]) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_deck(header, netlist, section, reference, level, raw, tables, code=DEFAULT_TRIM):
    """Comparators 0 to 3 with their two sections each, both tops held at the follower
    level by ideal sources a and b. An operating point, then ac with a alone and b alone."""
    lines = deck_head("model_thresholds sections", [header, netlist, section, reference], code) + [
        "* FOLLOWER LEVEL, ONE SIDE DRIVEN AT A TIME",
        ".param drive_a = 1",
        ".param drive_b = 0",
        f"Va a 0 dc {level:.6f} ac {{drive_a}}",
        f"Vb b 0 dc {level:.6f} ac {{drive_b}}",
        "",
        "* SECTIONS AND COMPARATORS",
        "* Every unit count appears once, the four-unit section twice. Each top has a sense",
        "* source for the section current.",
    ]
    for k in range(4):
        plus, minus = pair_units(k)
        lines += [
            f"Vtp{k} a tp{k} 0",
            f"Vtn{k} b tn{k} 0",
            f"Xsp{k} tp{k} b sp{k} vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units={plus}",
            f"Xsn{k} tn{k} a sn{k} vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units={minus}",
            f"Cw_sp{k} sp{k} 0 {WIRE_LOAD}",
            f"Cw_sn{k} sn{k} 0 {WIRE_LOAD}",
            f"Xcmp{k} sp{k} sn{k} 0 vbn_pre q{k} qb{k} vdda 0 pecwin_comparator",
        ]
    nodes = [f"{side}{k}" for k in range(4) for side in ("sp", "sn")]
    columns = [f"{node}_{part}" for node in nodes for part in ("re", "im")]
    lines += [
        "Cw_vbn_pre vbn_pre 0 30f",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "set filetype=ascii",
        f"write {raw}",
    ]
    for index, table in enumerate(tables):
        if index:
            lines += ["alterparam drive_a = 0", "alterparam drive_b = 1", "reset"]
        lines.append(f"ac dec {FIT_POINTS_PER_DECADE} {FIT_START_HZ:g} {FIT_STOP_HZ:g}")
        for node in nodes:
            lines += [f"let {node}_re = real(v({node}))", f"let {node}_im = imag(v({node}))"]
        lines += table_lines(table, columns)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_edges(start, stop, step):
    """Rising clock edges of a ramp run and the pin difference that each one samples:
    LEAD_EDGES at the start value, then one step an edge up to the stop value."""
    count = int(round((stop - start) / step)) + 1
    levels = np.concatenate([np.full(LEAD_EDGES, start), start + step * np.arange(count)])
    edges = FIRST_EDGE + PERIOD * np.arange(len(levels))
    return edges, levels


def comparator_deck(header, netlist, reference, count, common, resistance, start, stop, step, table,
                    max_step=BLOCK_MAX_STEP):
    """count comparators on one shared slow ramp of pin difference, each pin fed through
    the section resistance at the section common mode."""
    edges, levels = ramp_edges(start, stop, step)
    ramp_start, ramp_stop = edges[LEAD_EDGES], edges[-1]
    stop_time = edges[-1] + PERIOD
    lines = deck_head("model_thresholds comparators", [header, netlist, reference]) + [
        "* CLOCK AND RAMP",
        clock_source(FIRST_EDGE),
        f"Vramp ramp 0 PWL(0 {start:.6g} {ramp_start:.6g} {start:.6g} {ramp_stop:.6g} {levels[-1]:.6g})",
        f"Ep srcp 0 vol='{common:.6f} + 0.5*v(ramp)'",
        f"En srcn 0 vol='{common:.6f} - 0.5*v(ramp)'",
        "",
        "* COMPARATORS",
    ]
    for i in range(count):
        lines += [
            f"Rp{i} srcp p{i} {resistance:.6g}",
            f"Rn{i} srcn n{i} {resistance:.6g}",
            f"Cp{i} p{i} 0 {WIRE_LOAD}",
            f"Cn{i} n{i} 0 {WIRE_LOAD}",
            f"X{i} p{i} n{i} clk vbn_pre q{i} qb{i} vdda 0 pecwin_comparator",
            f".nodeset v(q{i})=0",
        ]
    saved = ["v(vdda)"] + [f"v(p{i}) v(n{i}) v(q{i})" for i in range(count)]
    columns = ["vdda"] + [f"pin{i}" for i in range(count)] + [f"q{i}" for i in range(count)]
    lines += [
        "Cw_vbn_pre vbn_pre 0 30f",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran {max_step:g} {stop_time:.6g}",
        "let vdda = v(vdda)",
    ]
    lines += [f"let pin{i} = v(p{i}) - v(n{i})" for i in range(count)]
    lines += [f"let q{i} = v(q{i})" for i in range(count)]
    lines += table_lines(table, columns) + [".endc", ".end"]
    return "\n".join(lines) + "\n", edges, levels


def decision_levels(trip):
    """Pin difference at each edge of the decision run: below and above the trip point in turn."""
    return [trip + (OVERDRIVE if index % 2 else -OVERDRIVE) for index in range(DECISION_EDGES)]


def decision_deck(header, netlist, reference, common, resistance, trip, table):
    """One comparator at trip -/+ the overdrive, changed at every falling clock edge, so
    each decision follows one of the opposite sign."""
    edges = FIRST_EDGE + PERIOD * np.arange(DECISION_EDGES)
    levels = decision_levels(trip)
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        change = edges[index - 1] + PERIOD / 2
        points += [f"{change:.6g} {levels[index - 1]:.6g}", f"{change + 50e-12:.6g} {levels[index]:.6g}"]
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")
    lines = deck_head("model_thresholds decision", [header, netlist, reference, cells]) + [
        "* CLOCK AND DRIVE",
        clock_source(FIRST_EDGE),
        f"Vdrive drive 0 PWL({' '.join(points)})",
        f"Ep srcp 0 vol='{common:.6f} + 0.5*v(drive)'",
        f"En srcn 0 vol='{common:.6f} - 0.5*v(drive)'",
        "",
        "* COMPARATOR",
        f"Rp srcp p {resistance:.6g}",
        f"Rn srcn n {resistance:.6g}",
        f"Cp p 0 {WIRE_LOAD}",
        f"Cn n 0 {WIRE_LOAD}",
        "Xdut p n clk vbn_pre q qb vdda 0 pecwin_comparator",
        "Cw_vbn_pre vbn_pre 0 30f",
        "",
        "* OUTPUT LOADS, AS IN COMPARATOR_DELAY",
        "Cwire_q q 0 5f",
        "Cwire_qb qb 0 5f",
        "Xffq clk q vdda 0 0 vdda vdda ffq sky130_fd_sc_hd__dfrtn_1",
        "Xffqb clk qb vdda 0 0 vdda vdda ffqb sky130_fd_sc_hd__dfrtn_1",
        "",
        ".control",
        "set num_threads=1",
        "save v(vdda) v(clk) v(p) v(n) v(q)",
        f"tran 5p {edges[-1] + PERIOD:.6g}",
        "let vdda = v(vdda)",
        "let clock = v(clk)",
        "let pin = v(p) - v(n)",
        "let q = v(q)",
    ] + table_lines(table, ["vdda", "clock", "pin", "q"]) + [".endc", ".end"]
    return "\n".join(lines) + "\n", edges


def frontend_lines(clocked, stimulus=(".param vid = 0", "Vid vid 0 {vid}")):
    """The whole front end as simulated in the converter, with its wires, and with its
    comparators in the clocked runs. The DC sweeps leave the comparators out: their gates
    draw no DC current, so the pins moved by 20 nV with them at ss_cold, and with them
    attached every DC point at ss and -40 C needed gmin stepping."""
    lines = [
        "* INPUT, EACH SIDE THROUGH 1 KOHM",
        *stimulus,
        f"Esrcp srcp 0 vol='{VCM_IN} + 0.5*v(vid)'",
        f"Esrcn srcn 0 vol='{VCM_IN} - 0.5*v(vid)'",
        f"Rsrcp srcp vinp {SOURCE}",
        f"Rsrcn srcn vinn {SOURCE}",
        "",
        "* FRONT END AND WIRES",
        "Xfe vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 " + " ".join(SECTION_NODES) + " vdda 0 pecwin_frontend",
    ]
    lines += [f"Cw_{node} {node} 0 {WIRE_LOAD}" for node in SECTION_NODES]
    if clocked:
        lines += ["", "* COMPARATORS", clock_source(TRIP_FIRST_EDGE), "Cw_vbn_pre vbn_pre 0 30f"]
        for k in range(7):
            lines += [f"Xcmp{k} sp{k} sn{k} clk vbn_pre q{k} qb{k} vdda 0 pecwin_comparator", f".nodeset v(q{k})=0"]
    return lines + [""]


def frontend_dc_deck(header, netlist, reference, table, code=DEFAULT_TRIM):
    lines = deck_head("model_thresholds front end", [header, netlist, reference], code) + frontend_lines(False)
    saved = ["v(vid)"] + [f"v({node})" for node in SECTION_NODES]
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        "save " + " ".join(saved),
        f"dc Vid {-FRONTEND_SPAN} {FRONTEND_SPAN} {FRONTEND_STEP}",
        "let vid = v(vid)",
    ]
    lines += [f"let pin{k} = v(sp{k}) - v(sn{k})" for k in range(7)]
    lines += table_lines(table, ["vid"] + [f"pin{k}" for k in range(7)]) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frontend_fine_deck(header, netlist, reference, centres, tables, code=DEFAULT_TRIM):
    """DC sweep of each comparator's pin difference around its searched trip point."""
    lines = deck_head("model_thresholds fine sweeps", [header, netlist, reference], code) + frontend_lines(False)
    saved = ["v(vid)"] + [f"v({node})" for node in SECTION_NODES]
    lines += [".control", "set num_threads=1", "option klu", "save " + " ".join(saved)]
    for k, (centre, table) in enumerate(zip(centres, tables)):
        lines += [
            f"dc Vid {centre - FINE_WINDOW:.9g} {centre + FINE_WINDOW:.9g} {FINE_STEP:g}",
            "let vid = v(vid)",
            f"let pin = v(sp{k}) - v(sn{k})",
        ] + table_lines(table, ["vid", "pin"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_edges():
    """Rising clock edges of the trip search, one row a comparator: its lead edges, then
    its decisions."""
    per = TRIP_LEAD_EDGES + TRIP_DECISIONS
    return (TRIP_FIRST_EDGE + PERIOD * np.arange(7 * per)).reshape(7, per)


def halving_steps(window, decisions):
    """Search steps from half the window, each half the one before."""
    return [window / 2 ** (d + 1) for d in range(decisions)]


def trip_steps():
    return halving_steps(TRIP_WINDOW, TRIP_DECISIONS)


def step_points(edges, steps):
    """PWL points of the current that moves a search integrator by each step after each edge."""
    points = [(0, 0)]
    for edge, step in zip(edges, steps):
        current = STEP_CAPACITANCE * step / (STEP_STOP - STEP_START)
        points += [(edge + STEP_START, 0), (edge + STEP_START + STEP_EDGE, current),
                   (edge + STEP_STOP, current), (edge + STEP_STOP + STEP_EDGE, 0)]
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + ")"


def frontend_search_deck(header, netlist, reference, zeros, table, code=DEFAULT_TRIM):
    """Trip points of all seven comparators in the whole front end, searched in turn in one
    transient. The input is the pin zero of the comparator under search plus its own ideal
    integrator, which steps after each of its decisions, up while the comparator decides low
    and down while it decides high. After the last step the input jumps to the next pin zero."""
    edges = trip_edges()
    base, windows, steps = [(0, zeros[0])], [[(0, 1 if k == 0 else 0)] for k in range(7)], []
    for k in range(7):
        if k:
            jump = edges[k - 1][-1]
            base += [(jump + STEP_START, zeros[k - 1]), (jump + STEP_STOP, zeros[k])]
            windows[k - 1] += [(jump + STEP_START, 1), (jump + STEP_STOP, 0)]
            windows[k] += [(jump + STEP_START, 0), (jump + STEP_STOP, 1)]
        steps.append(step_points(edges[k][TRIP_LEAD_EDGES:], trip_steps()))

    stimulus = ["Vbase base 0 " + pwl(base)]
    for k in range(7):
        stimulus += [
            f"Vwindow{k} window{k} 0 {pwl(windows[k])}",
            f"Vstep{k} step{k} 0 {pwl(steps[k])}",
            f"Co{k} o{k} 0 {STEP_CAPACITANCE:g}",
            f"Ro{k} o{k} 0 1e12",
            f"Bo{k} 0 o{k} I = v(step{k}) * (1 - 2*v(q{k})/v(vdda))",
        ]
    stimulus.append("Evid vid 0 vol='v(base) + " + " + ".join(f"v(window{k})*v(o{k})" for k in range(7)) + "'")

    lines = deck_head("model_thresholds trip search", [header, netlist, reference], code)
    lines += frontend_lines(True, stimulus)
    saved = ["v(vdda)"] + [f"v(sp{k}) v(sn{k}) v(q{k}) v(o{k})" for k in range(7)]
    columns = ["vdda"] + [f"{name}{k}" for name in ("pin", "q", "o") for k in range(7)]
    lines += [
        ".control",
        "set num_threads=1",
        "option klu",
        "save " + " ".join(saved),
        f"tran {TRIP_MAX_STEP:g} {edges[-1][-1] + STEP_STOP + 2 * STEP_EDGE:.6g}",
        "let vdda = v(vdda)",
    ]
    lines += [f"let pin{k} = v(sp{k}) - v(sn{k})" for k in range(7)]
    lines += [f"let {name}{k} = v({name}{k})" for name in ("q", "o") for k in range(7)]
    lines += table_lines(table, columns) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trip_search(table, zeros):
    """Trip point at the pins and final input of every comparator of a trip search."""
    names = ["time", "vdda"] + [f"{name}{k}" for name in ("pin", "q", "o") for k in range(7)]
    columns = read_wrdata(table, names, min_rows=100)[1]
    time = columns["time"]
    half = float(np.mean(columns["vdda"])) / 2
    trips, centres = [], []
    for k, edges in enumerate(trip_edges()):
        decided = edges[TRIP_LEAD_EDGES:]
        try:
            pins = sample(time, columns[f"pin{k}"], decided - READ_BEFORE_EDGE)
            high = sample(time, columns[f"q{k}"], decided + DECISION_READ) > half
            trips.append(search_trip(pins, high))
        except MeasureError as error:
            raise MeasureError(f"comparator {k}: {error}") from None
        centres.append(zeros[k] + float(columns[f"o{k}"][-1]))
    return trips, centres


# RUNS


def project_file(*parts):
    return os.path.abspath(os.path.join(*parts))


def nominal_header(header, folder):
    """A copy of the header with the mismatch switch off, for the nominal block runs."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{header} has no single mismatch switch")
    path = os.path.join(folder, "header_nominal.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ac_columns(path, nodes):
    header, columns = read_wrdata(path, ["frequency"] + [f"{node}_{part}" for node in nodes
                                                         for part in ("re", "im")], min_rows=4)
    responses = {node: columns[f"{node}_re"] + 1j * columns[f"{node}_im"] for node in nodes}
    return columns["frequency"], responses


def block_figures(header, netlist, folder, code=DEFAULT_TRIM):
    """Follower, section and comparator figures of the model, each from its own block run,
    with the sections at one trim code."""
    reference = project_file("benches", "ibias_reference.spice")
    buffer = project_file("ip", "pecwin_buffer.spice")
    section = project_file("ip", "pecwin_section.spice")
    figures = {"vcm_in": VCM_IN}

    # FOLLOWERS
    table = fresh(os.path.join(folder, "block_follower.txt"))
    run_deck(folder, "block_follower", follower_deck(header, netlist, reference, buffer, section, table, code))
    columns = read_wrdata(table, ["vdiff", "fp", "fn"], min_rows=5)[1]
    follower = follower_fit(columns["vdiff"], columns["fp"], columns["fn"])
    figures.update({key: follower[key] for key in ("af", "a2", "a3")})

    # SECTIONS
    raw = fresh(os.path.join(folder, "block_sections.raw"))
    tables = [fresh(os.path.join(folder, f"block_sections_{side}.txt")) for side in ("a", "b")]
    run_deck(folder, "block_sections", slice_deck(header, netlist, section, reference, follower["f0"], raw, tables, code))
    voltages = read_operating_point(raw)
    nodes = [f"{side}{k}" for k in range(4) for side in ("sp", "sn")]
    frequency, drive_a = ac_columns(tables[0], nodes)
    _, drive_b = ac_columns(tables[1], nodes)
    drops, currents, fits = {}, {}, {}
    for k in range(4):
        for side, units, source, own, opposite in (("sp", pair_units(k)[0], f"vtp{k}", drive_a, drive_b),
                                                   ("sn", pair_units(k)[1], f"vtn{k}", drive_b, drive_a)):
            node = f"{side}{k}"
            current = operating_current(voltages, source)
            if node not in voltages:
                raise MeasureError(f"no {node} in the section operating point")
            drops.setdefault(units, []).append(follower["f0"] - voltages[node])
            currents.setdefault(units, []).append(current)
            fits.setdefault(units, []).append(section_fit(frequency, own[node], opposite[node]))
    for units in UNIT_COUNTS:
        figures[f"drop_{units}"] = float(np.mean(drops[units]))
        for key in ("ts", "tm", "g"):
            figures[f"{key}_{units}"] = float(np.mean([fit[key] for fit in fits[units]]))
    misfit = max(fit["misfit"] for pool in fits.values() for fit in pool)

    # COMPARATOR
    # Every comparator meets the same section common mode at its trip point, because
    # n+ + n- is 8 for each. Its pins see the four-unit section's resistance.
    common = follower["f0"] - figures["drop_4"]
    resistance = float(np.mean(drops[4]) / np.mean(currents[4]))
    table = fresh(os.path.join(folder, "block_comparator.txt"))
    deck, edges, _ = comparator_deck(header, netlist, reference, 1, common, resistance,
                                     -TRIP_SPAN, TRIP_SPAN, TRIP_STEP, table)
    run_deck(folder, "block_comparator", deck)
    trip = read_bank(table, 1, edges)[0]
    figures["trip"] = float(trip)

    table = fresh(os.path.join(folder, "block_decision.txt"))
    deck, edges = decision_deck(header, netlist, reference, common, resistance, trip, table)
    run_deck(folder, "block_decision", deck)
    figures["decision"] = read_decision(table, edges, trip)

    if "vbn_pre" not in voltages:
        raise MeasureError("no vbn_pre in the section operating point")
    extra = {"f0": follower["f0"], "follower_residual": follower["residual"], "common": common,
             "vbn": voltages["vbn_pre"],
             "resistance": resistance, "fit_misfit": misfit,
             "section_current": float(np.mean(currents[4]))}
    return figures, extra


def operating_current(voltages, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in voltages:
            return abs(voltages[name])
    raise MeasureError(f"no current of {source} in the operating point")


def read_bank(table, count, edges):
    names = ["time", "vdda"] + [f"pin{i}" for i in range(count)] + [f"q{i}" for i in range(count)]
    columns = read_wrdata(table, names, min_rows=10)[1]
    half = float(np.mean(columns["vdda"])) / 2
    pins = [columns[f"pin{i}"] for i in range(count)]
    decisions = [columns[f"q{i}"] for i in range(count)]
    return bank_trips(columns["time"], pins, decisions, edges[LEAD_EDGES:], half)


def read_decision(table, edges, trip):
    """Slower of the last two decisions, one rising and one falling, each after a
    decision of the opposite sign."""
    columns = read_wrdata(table, ["time", "vdda", "clock", "pin", "q"], min_rows=10)[1]
    time = columns["time"]
    half = float(np.mean(columns["vdda"])) / 2
    levels = decision_levels(trip)
    delays = []
    for index in (len(edges) - 2, len(edges) - 1):
        edge, rising = edges[index], levels[index] > trip
        pin = sample(time, columns["pin"], [edge - READ_BEFORE_EDGE])[0]
        if abs(pin - levels[index]) > DRIVE_TOLERANCE:
            raise MeasureError(f"the pins hold {(pin - trip) * 1e3:.2f} mV from the trip point at an edge")
        delays.append(delay_after(time, columns["clock"], columns["q"], edge, half, rising))
    return float(max(delays))


def transistor_thresholds(header, netlist, folder, code=DEFAULT_TRIM):
    """Input at which each comparator's pin difference in the whole front end equals its
    own trip point, that trip point searched in a clocked run."""
    reference = project_file("benches", "ibias_reference.spice")
    table = fresh(os.path.join(folder, "frontend_dc.txt"))
    run_deck(folder, "frontend_dc", frontend_dc_deck(header, netlist, reference, table, code))
    names = ["vid"] + [f"pin{k}" for k in range(7)]
    columns = read_wrdata(table, names, min_rows=100)[1]
    zeros = [crossing(columns["vid"], columns[f"pin{k}"], 0.0) for k in range(7)]

    table = fresh(os.path.join(folder, "frontend_trips.txt"))
    run_deck(folder, "frontend_trips", frontend_search_deck(header, netlist, reference, zeros, table, code))
    trips, centres = read_trip_search(table, zeros)

    tables = [fresh(os.path.join(folder, f"frontend_fine{k}.txt")) for k in range(7)]
    run_deck(folder, "frontend_fine", frontend_fine_deck(header, netlist, reference, centres, tables, code))
    thresholds = []
    for k in range(7):
        fine = read_wrdata(tables[k], ["vid", "pin"], min_rows=5)[1]
        try:
            thresholds.append(crossing(fine["vid"], fine["pin"], trips[k]))
        except MeasureError as error:
            raise MeasureError(f"comparator {k}: {error}") from None
    return thresholds, trips, zeros


def model_thresholds(folder, params):
    names = [f"threshold_{k}" for k in range(7)]
    found = run_model(folder, "pecwin_model_thresholds", "model/pecwin_model_thresholds.sv", params, names)
    return [found[name] for name in names]


# COMMAND


def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasureError as error:
        print(f"model_thresholds: {error}", file=sys.stderr)
        return 2

    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    try:
        code = trim_code()
        figures, extra = block_figures(header, netlist, folder, code)
        params = write_params(os.path.join(folder, "model.params"), figures, MODEL_KEYS,
                              f"block figures at {corner}, model_thresholds")
        model = model_thresholds(folder, params)
        transistors, trips, zeros = transistor_thresholds(header, netlist, folder, code)
        worst_k, worst = max_error_lsb(model, transistors)
    except (MeasureError, OSError) as error:
        print(f"model_thresholds: {error}", file=sys.stderr)
        return 1

    print(f"* Ck trim code {code}")
    print(f"* block figures in {params}; follower level {extra['f0']:.4f} V, fit within "
          f"{extra['follower_residual'] * 1e6:.1f} uV")
    print(f"* comparator at {extra['common']:.4f} V common mode through {extra['resistance']:.0f} Ohm, "
          f"section current {extra['section_current'] * 1e6:.2f} uA, H(s) fits within {extra['fit_misfit']:.3f}")
    print(f"af = {figures['af']:.5f}")
    print(f"a3 = {figures['a3']:.4g}")
    for units in UNIT_COUNTS:
        print(f"drop_{units}_mv = {figures[f'drop_{units}'] * 1e3:.3f}")
    for units in UNIT_COUNTS:
        print(f"* {units} units: ts {figures[f'ts_{units}'] * 1e12:.1f} ps, tm {figures[f'tm_{units}'] * 1e12:.0f} ps, "
              f"g {figures[f'g_{units}']:.3f}")
    print(f"trip_mv = {figures['trip'] * 1e3:.3f}")
    print(f"decision_ns = {figures['decision'] * 1e9:.3f}")
    for k in range(7):
        print(f"* comparator {k}: pin zero at {zeros[k] * 1e3:.2f} mV, own trip point {trips[k] * 1e3:.3f} mV at its pins")
        print(f"threshold_{k}_mv = {transistors[k] * 1e3:.3f}")
        print(f"model_threshold_{k}_mv = {model[k] * 1e3:.3f}")
    print(f"* largest difference at comparator {worst_k}")
    print(f"max_error_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
