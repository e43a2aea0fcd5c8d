import contextlib
import importlib.util
import io
import math
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ngspice_batch  # noqa: E402
import model_thresholds  # noqa: E402

spec = importlib.util.spec_from_file_location("yield_bench", os.path.join(ROOT, "scripts", "yield.py"))
yield_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_bench)

MeasureError = yield_bench.MeasureError
NOMINAL = [(k - 3) * 0.025 for k in range(7)]


def unit_spread(count):
    """A fixed spread of zero mean and a sample sigma of exactly one."""
    values = np.sin(np.arange(count) * 2.399963)
    values -= values.mean()
    return values / np.std(values, ddof=1)


def typical_figures():
    figures = {}
    with open(os.path.join(ROOT, "model", "pecwin_typical.params")) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                figures[words[0]] = float(words[1])
    return figures


class SearchTest(unittest.TestCase):
    def test_steps_halve_from_half_the_span(self):
        steps = yield_bench.search_steps()
        self.assertEqual(len(steps), yield_bench.SEARCH_DECISIONS)
        self.assertAlmostEqual(steps[0], yield_bench.SEARCH_SPAN / 2)
        self.assertAlmostEqual(steps[1], steps[0] / 2)
        self.assertLess(steps[-1], 0.1e-3)

    def test_trips_inside_the_span(self):
        pins = 4.3e-3 * unit_spread(100)
        np.testing.assert_array_equal(yield_bench.search_trips(pins), pins)

    def test_trip_at_either_end_of_the_span_fails(self):
        for end in (yield_bench.SEARCH_SPAN, -yield_bench.SEARCH_SPAN):
            pins = 4.3e-3 * unit_spread(100)
            pins[37] = end * (1 - 2 ** -yield_bench.SEARCH_DECISIONS)
            with self.assertRaises(MeasureError):
                yield_bench.search_trips(pins)

    def test_too_few_comparators_fail(self):
        with self.assertRaises(MeasureError):
            yield_bench.search_trips(4.3e-3 * unit_spread(99))

    def test_deck_of_separate_comparators_with_their_own_steps(self):
        deck = yield_bench.search_deck("h.spice", "n.spice", 50, 50, 1.2241, 3062, 0.8023, "t.txt")
        self.assertEqual(deck.count(" pecwin_comparator\n"), 50)
        self.assertTrue("X50 p50 n50 clk vbn_hold q50 qb50 vdda 0 pecwin_comparator\n" in deck)
        self.assertTrue("X99 p99 n99 clk vbn_hold q99 qb99 vdda 0 pecwin_comparator\n" in deck)
        self.assertFalse("X49 " in deck or "X100 " in deck)
        self.assertTrue("Bo99 0 o99 I = v(step) * (1 - 2*v(q99)/v(vdda))\n" in deck)
        self.assertIn(" pin50 ", deck)
        self.assertTrue("Vhold vbn_hold 0 0.802300\n" in deck)
        self.assertFalse(" m=" in deck)
        points = re.search(r"^Vstep step 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
        values = [float(value) for value in points[1::2]]
        self.assertEqual(len(values), 1 + 4 * yield_bench.SEARCH_DECISIONS)
        # each step's charge on the integrator is that step of the search
        model = yield_bench.model
        self.assertAlmostEqual(values[2] * (model.STEP_STOP - model.STEP_START)
                               / model.STEP_CAPACITANCE, yield_bench.SEARCH_SPAN / 2)
        self.assertAlmostEqual(values[6], values[2] / 2)


class BankTest(unittest.TestCase):
    def test_decks_cover_every_comparator_once(self):
        size = yield_bench.COMPARATORS // yield_bench.COMPARATOR_DECKS
        self.assertEqual(size * yield_bench.COMPARATOR_DECKS, yield_bench.COMPARATORS)
        names = []
        for deck in range(yield_bench.COMPARATOR_DECKS):
            text = yield_bench.search_deck("h.spice", "n.spice", deck * size, size, 1.2, 3000, 0.8, "t.txt")
            names += re.findall(r"^X(\d+) ", text, re.MULTILINE)
        self.assertEqual(sorted(int(name) for name in names), list(range(yield_bench.COMPARATORS)))

    def test_each_deck_on_its_own_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(os.path.join(CASES, "header_mismatch.spice")) as source, open(header, "w") as target:
                target.write(source.read())
            table = {}

            def run(run_folder, name, text):
                include = re.search(r"^\.include (\S+)$", text, re.MULTILINE).group(1)
                with open(include) as handle:
                    table[name] = re.search(r"seed=(\d+)", handle.read()).group(1)
                numbers = [int(number) for number in re.findall(r"^X(\d+) ", text, re.MULTILINE)]
                path = re.search(r"wrdata (\S+)", text).group(1)
                draw = np.random.default_rng(7).standard_normal(100)
                spread = 4.3e-3 * draw[numbers[0]:numbers[0] + len(numbers)]
                with open(path, "w") as handle:
                    handle.write(" ".join(f"pin{i}" for i in numbers) + "\n")
                    for row in range(12):
                        handle.write(" ".join(f"{value * min(row, 8) / 8:.9g}" for value in spread) + "\n")

            with mock.patch.object(yield_bench, "run_deck", side_effect=run):
                trips, closest = yield_bench.comparator_bank(header, "n.spice", folder, 1.2, 3000, 0.8)
        # after the seven section decks, seed 1 times 100 plus the deck number
        self.assertEqual(table, {f"comparator_bank{deck}": str(107 + deck)
                                 for deck in range(yield_bench.COMPARATOR_DECKS)})
        self.assertEqual(len(trips), 100)
        np.testing.assert_allclose(trips, 4.3e-3 * np.random.default_rng(7).standard_normal(100), atol=1e-12)
        self.assertGreater(closest, yield_bench.REPEAT_AGREEMENT)

    def test_decks_that_repeat_one_draw_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(os.path.join(CASES, "header_mismatch.spice")) as source, open(header, "w") as target:
                target.write(source.read())

            def run(run_folder, name, text):
                numbers = [int(number) for number in re.findall(r"^X(\d+) ", text, re.MULTILINE)]
                path = re.search(r"wrdata (\S+)", text).group(1)
                spread = 4.3e-3 * np.random.default_rng(7).standard_normal(len(numbers))
                with open(path, "w") as handle:
                    handle.write(" ".join(f"pin{i}" for i in numbers) + "\n")
                    for _ in range(12):
                        handle.write(" ".join(f"{value:.9g}" for value in spread) + "\n")

            with mock.patch.object(yield_bench, "run_deck", side_effect=run), self.assertRaises(MeasureError):
                yield_bench.comparator_bank(header, "n.spice", folder, 1.2, 3000, 0.8)


class ClosestDecksTest(unittest.TestCase):
    def test_known_distance_in_both_orders(self):
        a = [1.0e-3, -2.0e-3, 3.0e-3]
        b = [1.2e-3, 4.0e-3, 2.5e-3]   # 6 mV from a at its second comparator
        c = [-1.0e-3, -1.0e-3, 3.9e-3]  # 2 mV from a, 5 mV from b
        for groups in ([a, b, c], [c, b, a], [b, a, c]):
            self.assertAlmostEqual(yield_bench.closest_decks(groups), 2.0e-3, delta=1e-12)

    def test_repeated_draw_fails(self):
        a = list(4.3e-3 * np.random.default_rng(7).standard_normal(10))
        b = list(4.3e-3 * np.random.default_rng(8).standard_normal(10))
        near = [value + 0.1e-3 for value in a]  # the same draw, one search step apart
        for groups in ([a, b, a], [near, b, a], [b, a, near]):
            with self.assertRaises(MeasureError):
                yield_bench.closest_decks(groups)

    def test_garbled_decks_fail(self):
        a = [1.0e-3, -2.0e-3, 3.0e-3]
        for groups in ([a], [a, a[:2]], [a, [1.0e-3, float("nan"), 2.0e-3]], [[], []]):
            with self.assertRaises(MeasureError):
                yield_bench.closest_decks(groups)


class SectionPairTest(unittest.TestCase):
    SIGMAS = {1: 0.6e-3, 2: 0.9e-3, 3: 1.2e-3, 4: 1.5e-3, 5: 1.8e-3, 6: 2.1e-3, 7: 2.4e-3}

    def test_known_worst_pair_from_the_section_draw(self):
        copies = {units: 120 for units in yield_bench.sections.UNIT_COUNTS}
        voltages = {"top": 1.2}
        for units in yield_bench.sections.UNIT_COUNTS:
            for copy, drop in enumerate(units * 0.0116 + self.SIGMAS[units] * unit_spread(120)):
                voltages[yield_bench.sections.node_name(units, copy)] = 1.2 - drop
        pairs = yield_bench.sections.measure(voltages, 0.9, copies)[2]
        k, worst = yield_bench.worst_section_pair(pairs)
        # comparators 0 and 6 pair the 1- and 7-unit sections, and the first is named
        self.assertEqual(k, 0)
        self.assertAlmostEqual(worst, math.hypot(0.6e-3, 2.4e-3) / 0.9, delta=1e-9)
        lines = yield_bench.section_lines(pairs)
        self.assertIn("worst_section_pair_comparator = 0", lines)
        self.assertIn(f"worst_section_pair_mv = {math.hypot(0.6, 2.4) / 0.9:.4f}", lines)
        self.assertIn(f"sigma_section_3_mv = {math.hypot(1.5, 1.5) / 0.9:.4f}", lines)

    def test_worst_in_both_orders(self):
        pairs = [2.1e-3, 2.6e-3, 2.3e-3, 2.2e-3, 2.3e-3, 2.5e-3, 2.4e-3]
        self.assertEqual(yield_bench.worst_section_pair(pairs), (1, 2.6e-3))
        self.assertEqual(yield_bench.worst_section_pair(pairs[::-1]), (5, 2.6e-3))
        self.assertIn("worst_section_pair_mv = 2.6000", yield_bench.section_lines(pairs[::-1]))
        self.assertIn("worst_section_pair_comparator = 5", yield_bench.section_lines(pairs[::-1]))

    def test_garbled_pairs_fail(self):
        good = [2.1e-3, 2.6e-3, 2.3e-3, 2.2e-3, 2.3e-3, 2.5e-3, 2.4e-3]
        for pairs in (good[:6], good + [2.0e-3], good[:3] + [float("nan")] + good[4:],
                      good[:3] + [0.0] + good[4:], good[:3] + [-2.2e-3] + good[4:], good[:3] + ["2.2"] + good[4:]):
            with self.assertRaises(MeasureError, msg=str(pairs)):
                yield_bench.worst_section_pair(pairs)
            with self.assertRaises(MeasureError, msg=str(pairs)):
                yield_bench.section_lines(pairs)

    def test_garbled_operating_point_fails(self):
        with self.assertRaises(MeasureError):
            yield_bench.sections.read_operating_point(os.path.join(CASES, "section_mismatch_garbled_raw.txt"))


class SigmaTest(unittest.TestCase):
    def test_known_sigma_referred_to_the_input(self):
        trips = 0.2e-3 + 4.3e-3 * unit_spread(100)
        self.assertAlmostEqual(yield_bench.comparator_sigma(trips, 0.925), 4.3e-3 / 0.925, delta=1e-12)

    def test_nominal_draw_fails(self):
        with self.assertRaises(MeasureError):
            yield_bench.comparator_sigma(np.full(100, 0.2e-3), 0.925)

    def test_too_few_comparators_fail(self):
        with self.assertRaises(MeasureError):
            yield_bench.comparator_sigma(4.3e-3 * unit_spread(60), 0.925)


class ParamsTest(unittest.TestCase):
    def test_every_key_of_the_yield_top(self):
        figures = yield_bench.yield_figures(typical_figures(), NOMINAL, 4.7e-3, [2.5e-3] * 7)
        with tempfile.TemporaryDirectory() as folder:
            path = model_thresholds.write_params(os.path.join(folder, "yield.params"), figures,
                                                 model_thresholds.MODEL_KEYS + model_thresholds.YIELD_KEYS, "test")
            with open(path) as handle:
                text = handle.read()
        self.assertIn("threshold_0 -0.075\n", text)
        self.assertIn("sigma_comparator 0.0047\n", text)
        self.assertIn("sigma_section_6 0.0025\n", text)
        self.assertIn(f"converters {yield_bench.CONVERTERS}\n", text)
        self.assertIn(f"seed {yield_bench.SEED}\n", text)

    def test_model_output(self):
        with open(os.path.join(CASES, "yield_output.txt")) as handle:
            found = model_thresholds.parse_model_output(handle.read(), ["yield_pct", "monotonic", "converters"])
        self.assertEqual(found, {"yield_pct": 96.8, "monotonic": 1000, "converters": 1000})


class ModelYieldTest(unittest.TestCase):
    def run_yield(self, thresholds, sigma):
        figures = yield_bench.yield_figures(typical_figures(), thresholds, sigma, [0.0] * 7)
        figures["converters"] = 40
        with tempfile.TemporaryDirectory() as folder, contextlib.chdir(ROOT):
            params = model_thresholds.write_params(os.path.join(folder, "yield.params"), figures,
                                                   model_thresholds.MODEL_KEYS + model_thresholds.YIELD_KEYS,
                                                   "test")
            return yield_bench.run_yield(folder, params)

    def test_small_sigma_yields_every_converter(self):
        found = self.run_yield(NOMINAL, 1e-3)
        self.assertEqual(found["converters"], 40)
        self.assertEqual(found["yield_pct"], 100.0)

    def test_wide_outer_code_fails_at_either_end(self):
        # an outer comparator 50 mV out leaves its code three LSB wide, 1.25 LSB of DNL,
        # so each converter's ramp must reach past its drawn outer thresholds
        for k, threshold in ((0, -0.125), (6, 0.125)):
            thresholds = list(NOMINAL)
            thresholds[k] = threshold
            found = self.run_yield(thresholds, 1e-3)
            self.assertEqual(found["monotonic"], 40)
            self.assertEqual(found["yield_pct"], 0.0)
            self.assertAlmostEqual(found["worst_dnl_lsb"], 1.25, delta=0.1)

    def test_swapped_comparator_fails_most_converters(self):
        # comparator 2 at +25 mV leaves code 2 two LSB wide, and only the converters
        # that draw it a little narrower keep their DNL under 1 LSB
        thresholds = list(NOMINAL)
        thresholds[2] = 0.025
        found = self.run_yield(thresholds, 1e-3)
        self.assertLess(found["yield_pct"], 50.0)


class CommandTest(unittest.TestCase):
    def test_unset_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(yield_bench.main(), 0)

    def test_failed_simulation_prints_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(os.path.join(CASES, "header_mismatch.spice")) as source, open(header, "w") as target:
                target.write(source.read())
            environment = {
                "SIGNOFF_HEADER": header,
                "SIGNOFF_NETLIST": os.path.join(folder, "missing.spice"),
                "SIGNOFF_DIR": folder,
            }
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output), \
                    contextlib.redirect_stderr(io.StringIO()), \
                    mock.patch.object(ngspice_batch.subprocess, "run", return_value=mock.Mock(returncode=1)):
                status = yield_bench.main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output.getvalue())


if __name__ == "__main__":
    unittest.main()
