#!/usr/bin/env python3
"""DNL and INL of the model from code-density histograms of a slow ramp and a sine."""

import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 8
RAMP_STEP = 20e-6         # pecwin_linearity.sv
SINE_AMPLITUDE = 0.11


class LinearityError(Exception):
    pass


# READING


def read_codes(path):
    """Input and code of every conversion written by the linearity top."""
    if not os.path.isfile(path):
        raise LinearityError(f"{path}: no such file")
    inputs, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                value, code = float(fields[0]), int(fields[1])
            except ValueError:
                raise LinearityError(f"{path}:{number}: garbled line '{line.strip()}'") from None
            if not 0 <= code < CODES or not math.isfinite(value):
                raise LinearityError(f"{path}:{number}: code or input out of range")
            inputs.append(value)
            codes.append(code)
    if not codes:
        raise LinearityError(f"{path}: no conversions")
    return inputs, codes


# TRANSITIONS


def histogram(codes):
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the input does not reach both end codes")
    return counts


def ramp_transitions(codes, step=RAMP_STEP, start=0.0):
    """Transition levels from the counts of a uniform ramp that starts below code 1."""
    counts = histogram(codes)
    levels, total = [], 0
    for code in range(CODES - 1):
        total += counts[code]
        levels.append(start + step * total)
    return levels


def sine_transitions(codes, amplitude=SINE_AMPLITUDE):
    """Transition levels of a zero-centred sine from its cumulative code density."""
    counts = histogram(codes)
    conversions = sum(counts)
    levels, total = [], 0
    for code in range(CODES - 1):
        total += counts[code]
        levels.append(-amplitude * math.cos(math.pi * total / conversions))
    return levels


def dnl_inl(levels):
    """DNL of inner codes 1..6 and INL of their centres, on the end-point LSB."""
    if len(levels) != CODES - 1:
        raise LinearityError(f"{len(levels)} transitions, {CODES - 1} expected")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise LinearityError("outer transitions out of order")
    rows = []
    for code in range(1, CODES - 1):
        width = levels[code] - levels[code - 1]
        centre = 0.5 * (levels[code] + levels[code - 1])
        ideal = levels[0] + (code - 0.5) * lsb
        rows.append((code, width / lsb - 1.0, (centre - ideal) / lsb))
    return lsb, rows


# RUNS


def run_model(params, mode, draw, codes_path, work):
    binary = os.path.join(work, "pecwin_linearity")
    if not os.path.isfile(binary):
        subprocess.run(["iverilog", "-g2012", "-o", binary,
                        os.path.join(ROOT, "model", "pecwin_adc_model.sv"),
                        os.path.join(ROOT, "rtl", "pecwin_encoder.sv"),
                        os.path.join(ROOT, "model", "pecwin_linearity.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+mode={mode}",
                             f"+draw={draw}", f"+out={codes_path}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise LinearityError(f"model run failed: {result.stdout[-400:]} {result.stderr[-400:]}")


def measure(codes_path, mode):
    inputs, codes = read_codes(codes_path)
    if mode == "ramp":
        levels = ramp_transitions(codes, RAMP_STEP, inputs[0])
    else:
        levels = sine_transitions(codes)
    return levels, dnl_inl(levels)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="model figures with the yield sigmas")
    parser.add_argument("--name", required=True, help="run name, for example ss_cold")
    parser.add_argument("--draw", type=int, default=1, help="seed of the drawn offsets, 0 for none")
    parser.add_argument("--out", required=True, help="folder for codes and tables")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    try:
        for mode in ("ramp", "sine"):
            codes_path = os.path.join(args.out, f"codes_{mode}_{args.name}.txt")
            run_model(args.params, mode, args.draw, codes_path, args.out)
            levels, (lsb, rows) = measure(codes_path, mode)
            table = os.path.join(args.out, f"dnl_{mode}_{args.name}.txt")
            with open(table, "w") as handle:
                handle.write("code dnl inl\n")
                for code, dnl, inl in rows:
                    handle.write(f"{code} {dnl:.4f} {inl:.4f}\n")
            print(f"{args.name} {mode}: LSB {lsb * 1e3:.3f} mV, transitions "
                  + " ".join(f"{level * 1e3:.2f}" for level in levels) + " mV")
            print(f"{args.name} {mode}: worst DNL {max((r[1] for r in rows), key=abs):+.3f} LSB, "
                  f"worst INL {max((r[2] for r in rows), key=abs):+.3f} LSB")
    except (LinearityError, subprocess.CalledProcessError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
