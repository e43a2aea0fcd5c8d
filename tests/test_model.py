import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "pecwin_adc_model.sv")
ENCODER = os.path.join(ROOT, "rtl", "pecwin_encoder.sv")

# Section drops of 10 mV a unit plus a 5 mV head on a unity follower put comparator k
# at exactly (k - 3) 20 mV.
LINEAR = ["vcm_in 0.6", "af 1", "a2 0", "a3 0", "trip 0", "decision 0.5e-9"]
LINEAR += [f"drop_{n} {0.005 + 0.010 * n}" for n in range(1, 8)]
LINEAR += [f"ts_{n} 100e-12" for n in range(1, 8)]
LINEAR += [f"tm_{n} 300e-12" for n in range(1, 8)]
LINEAR += [f"g_{n} 0.6" for n in range(1, 8)]


def run_top(top_file, top, lines, work):
    binary = os.path.join(work, top)
    subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, ENCODER,
                    os.path.join(ROOT, "model", top_file)], check=True)
    params = os.path.join(work, "figures.params")
    with open(params, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}"],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures


class ModelThresholds(unittest.TestCase):
    def test_known_thresholds(self):
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_model_thresholds.sv", "pecwin_model_thresholds", LINEAR, work)
        self.assertEqual(status, 0)
        for k in range(7):
            self.assertAlmostEqual(figures[f"threshold_{k}"], (k - 3) * 0.020, delta=2e-6)
            self.assertAlmostEqual(figures[f"ramp_threshold_{k}"], (k - 3) * 0.020, delta=0.1e-3)

    def test_gain_and_trip_move_thresholds(self):
        # a follower gain of 0.5 doubles every threshold, and a trip of +4 mV at the pins
        # moves each one up by 8 mV at the input
        lines = [line for line in LINEAR if not line.startswith(("af ", "trip "))]
        lines += ["af 0.5", "trip 0.004"]
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_model_thresholds.sv", "pecwin_model_thresholds", lines, work)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["threshold_0"], -0.120 + 0.008, delta=5e-6)
        self.assertAlmostEqual(figures["threshold_6"], 0.120 + 0.008, delta=5e-6)

    def test_missing_section_figure_fails(self):
        lines = [line for line in LINEAR if not line.startswith("tm_4 ")]
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_model_thresholds.sv", "pecwin_model_thresholds", lines, work)
        self.assertNotEqual(status, 0)
        self.assertNotIn("threshold_0", figures)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as work:
            status, _ = run_top("pecwin_model_thresholds.sv", "pecwin_model_thresholds",
                                LINEAR + ["af"], work)
        self.assertNotEqual(status, 0)


def yield_lines(thresholds, sigma_comparator, converters=40):
    lines = list(LINEAR)
    lines += [f"threshold_{k} {value}" for k, value in enumerate(thresholds)]
    lines += [f"sigma_section_{k} 0" for k in range(7)]
    lines += [f"sigma_comparator {sigma_comparator}", f"converters {converters}", "seed 1"]
    return lines


class ModelYield(unittest.TestCase):
    NOMINAL = [(k - 3) * 0.025 for k in range(7)]

    def test_no_mismatch_yields_all(self):
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_yield.sv", "pecwin_yield", yield_lines(self.NOMINAL, 0), work)
        self.assertEqual(status, 0)
        self.assertEqual(figures["yield_pct"], 100.0)
        self.assertLess(abs(figures["worst_dnl_lsb"]), 0.05)

    def test_swapped_threshold_yields_none(self):
        # comparator 2 at +25 mV: the majority suppresses comparator 3 as a bubble, so code 2
        # spans two LSB and code 4 is missed
        swapped = list(self.NOMINAL)
        swapped[2] = 0.025
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_yield.sv", "pecwin_yield", yield_lines(swapped, 0), work)
        self.assertEqual(status, 0)
        self.assertEqual(figures["yield_pct"], 0.0)

    def test_wide_mismatch_lowers_yield(self):
        # 10 mV of threshold sigma on a 25 mV LSB: about 83% of sorted draws keep every
        # |DNL| below 1, so 40 converters read between 60 and 97%
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_yield.sv", "pecwin_yield", yield_lines(self.NOMINAL, 0.010), work)
        self.assertEqual(status, 0)
        self.assertGreater(figures["yield_pct"], 60.0)
        self.assertLess(figures["yield_pct"], 97.5)

    def test_missing_sigma_fails(self):
        lines = [line for line in yield_lines(self.NOMINAL, 0) if not line.startswith("sigma_comparator")]
        with tempfile.TemporaryDirectory() as work:
            status, figures = run_top("pecwin_yield.sv", "pecwin_yield", lines, work)
        self.assertNotEqual(status, 0)
        self.assertNotIn("yield_pct", figures)


if __name__ == "__main__":
    unittest.main()
