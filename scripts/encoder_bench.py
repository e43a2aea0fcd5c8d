#!/usr/bin/env python3
"""Compile the encoder testbench with Icarus, run it on the model and print its totals."""

import os
import re
import subprocess
import sys

SOURCES = ("model/pecwin_adc_model.sv", "rtl/pecwin_encoder.sv", "benches/encoder_bench.sv")
PARAMETERS = "model/pecwin_typical.params"
TOTALS = ("failures", "unknown_outputs", "conversions")
REPORTED = ("FAIL ", "UNKNOWN ", "further failures", "threshold of comparator")


class BenchError(Exception):
    pass


# PARSING

def parse_totals(text):
    """The three totals of a testbench log, each printed once as a whole number."""
    totals = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in TOTALS:
            continue
        name, value = match.groups()
        if name in totals:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        totals[name] = int(value)
    missing = [name for name in TOTALS if name not in totals]
    if missing:
        raise BenchError(f"no total for {', '.join(missing)}")
    if totals["conversions"] == 0:
        raise BenchError("the testbench checked no conversion")
    return totals


def simulator_errors(text):
    """Lines in which Icarus or the model reports an error."""
    return [line for line in text.splitlines() if re.match(r"\s*(ERROR|FATAL)\b", line)]


def reported_lines(text):
    return [line for line in text.splitlines() if line.startswith(REPORTED)]


# RUN

def run(folder, sources=SOURCES, parameters=PARAMETERS):
    """Compile and simulate in folder, and return the simulation log."""
    for path in list(sources) + [parameters]:
        if not os.path.isfile(path):
            raise BenchError(f"missing input {path}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "encoder_bench.vvp")
    log = os.path.join(folder, "encoder_bench.log")
    if os.path.exists(image):
        os.remove(image)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + list(sources),
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", image, f"+params={parameters}"],
                               capture_output=True, text=True)
    text = simulated.stdout + simulated.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}, see {log}")
    errors = simulator_errors(text)
    if errors:
        raise BenchError(f"the simulation reported errors, see {log}: {errors[0].strip()}")
    return text


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/encoder_bench")
    try:
        text = run(folder)
        totals = parse_totals(text)
    except (BenchError, OSError) as error:
        print(f"encoder_bench: {error}", file=sys.stderr)
        return 1

    for line in reported_lines(text):
        print(line)
    for name in TOTALS:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
