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

spec = importlib.util.spec_from_file_location("section_mismatch", os.path.join(ROOT, "scripts", "section_mismatch.py"))
section_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(section_mismatch)

MeasureError = section_mismatch.MeasureError


def unit_spread(count):
    """A fixed spread of zero mean and a sample sigma of exactly one."""
    values = np.sin(np.arange(count) * 2.399963)
    values -= values.mean()
    return values / np.std(values, ddof=1)


def independent_spreads(count, number=2):
    """Fixed spreads of zero mean and unit sample sigma that do not correlate at all."""
    spreads = []
    for seed in range(1, number + 1):
        values = np.random.default_rng(seed).standard_normal(count)
        values -= values.mean()
        for other in spreads:
            values -= other * np.dot(other, values) / np.dot(other, other)
        spreads.append(values / np.std(values, ddof=1))
    return spreads


def operating_point(sigmas, copies, top=1.2, drop_per_unit=0.0116):
    """Node voltages of sections whose drops have the given sigma for each unit count."""
    voltages = {"top": top}
    for units in section_mismatch.UNIT_COUNTS:
        drops = units * drop_per_unit + sigmas[units] * unit_spread(copies)
        for copy, drop in enumerate(drops):
            voltages[section_mismatch.node_name(units, copy)] = top - drop
    return voltages


class OperatingPointTest(unittest.TestCase):
    def test_reads_every_node(self):
        voltages = section_mismatch.read_operating_point(os.path.join(CASES, "section_mismatch_op_raw.txt"))
        self.assertEqual(sorted(voltages), ["s1_000", "s1_001", "s7_000", "s7_001", "top"])
        self.assertAlmostEqual(voltages["top"], 1.2)
        self.assertAlmostEqual(voltages["s7_001"], 1.1092)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            section_mismatch.read_operating_point(os.path.join(CASES, "no_such_op.raw"))

    def test_truncated_values_fail(self):
        with self.assertRaises(MeasureError):
            section_mismatch.read_operating_point(os.path.join(CASES, "section_mismatch_truncated_raw.txt"))

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            section_mismatch.read_operating_point(os.path.join(CASES, "section_mismatch_garbled_raw.txt"))

    def test_sweep_is_not_an_operating_point(self):
        with open(os.path.join(CASES, "section_mismatch_op_raw.txt")) as handle:
            text = handle.read().replace("No. Points: 1", "No. Points: 3")
        with tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False) as handle:
            handle.write(text)
        try:
            with self.assertRaises(MeasureError):
                section_mismatch.read_operating_point(handle.name)
        finally:
            os.remove(handle.name)


class FollowerTest(unittest.TestCase):
    TABLE = os.path.join(CASES, "section_mismatch_follower.txt")

    def test_gain_and_level_from_table(self):
        af, level = section_mismatch.follower(section_mismatch.read_table(self.TABLE, ["vdiff", "fp", "fn"]))
        self.assertAlmostEqual(af, 0.93, places=6)
        self.assertAlmostEqual(level, 1.245, places=6)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            section_mismatch.read_table(self.TABLE, ["vdiff", "fp", "fn", "sp0"])

    def test_gain_and_level(self):
        diff = np.array([-0.01, 0.0, 0.01])
        columns = {"vdiff": diff, "fp": 1.25 + 0.465 * diff, "fn": 1.25 - 0.465 * diff}
        af, level = section_mismatch.follower(columns)
        self.assertAlmostEqual(af, 0.93, places=6)
        self.assertAlmostEqual(level, 1.25, places=6)

    def test_swapped_outputs_fail(self):
        diff = np.array([-0.01, 0.0, 0.01])
        columns = {"vdiff": diff, "fp": 1.25 - 0.465 * diff, "fn": 1.25 + 0.465 * diff}
        with self.assertRaises(MeasureError):
            section_mismatch.follower(columns)

    def test_other_sweep_fails(self):
        diff = np.array([-0.02, 0.0, 0.02])
        columns = {"vdiff": diff, "fp": 1.25 + 0.465 * diff, "fn": 1.25 - 0.465 * diff}
        with self.assertRaises(MeasureError):
            section_mismatch.follower(columns)


class MeasureTest(unittest.TestCase):
    SIGMAS = {1: 0.6e-3, 2: 0.9e-3, 3: 1.2e-3, 4: 1.5e-3, 5: 1.8e-3, 6: 2.1e-3, 7: 2.4e-3}

    def test_known_sigmas(self):
        copies = {units: 120 for units in section_mismatch.UNIT_COUNTS}
        pools, sigmas, pairs = section_mismatch.measure(operating_point(self.SIGMAS, 120), 0.9, copies)
        for units in section_mismatch.UNIT_COUNTS:
            self.assertAlmostEqual(sigmas[units], self.SIGMAS[units], delta=1e-9)
            self.assertEqual(len(pools[units]), 120)
            self.assertAlmostEqual(np.mean(pools[units]), units * 0.0116, delta=1e-9)

        # comparator 0 pairs the 1- and 7-unit sections, divided by Af
        self.assertAlmostEqual(pairs[0], math.hypot(0.6e-3, 2.4e-3) / 0.9, delta=1e-9)
        self.assertAlmostEqual(pairs[3], math.hypot(1.5e-3, 1.5e-3) / 0.9, delta=1e-9)
        self.assertAlmostEqual(pairs[6], pairs[0], delta=1e-12)

    def test_pair_units(self):
        self.assertEqual([section_mismatch.pair_units(k) for k in range(7)],
                         [(1, 7), (2, 6), (3, 5), (4, 4), (5, 3), (6, 2), (7, 1)])

    def test_nominal_draw_fails(self):
        flat = {units: 0.0 for units in section_mismatch.UNIT_COUNTS}
        copies = {units: 120 for units in section_mismatch.UNIT_COUNTS}
        with self.assertRaises(MeasureError):
            section_mismatch.measure(operating_point(flat, 120), 0.9, copies)

    def test_missing_node_fails(self):
        copies = {units: 120 for units in section_mismatch.UNIT_COUNTS}
        voltages = operating_point(self.SIGMAS, 120)
        del voltages["s5_077"]
        with self.assertRaises(MeasureError):
            section_mismatch.measure(voltages, 0.9, copies)

    def test_missing_top_fails(self):
        copies = {units: 120 for units in section_mismatch.UNIT_COUNTS}
        voltages = operating_point(self.SIGMAS, 120)
        del voltages["top"]
        with self.assertRaises(MeasureError):
            section_mismatch.measure(voltages, 0.9, copies)

    def test_too_few_widest_sections_fail(self):
        copies = {units: 60 for units in section_mismatch.UNIT_COUNTS}
        with self.assertRaises(MeasureError):
            section_mismatch.measure(operating_point(self.SIGMAS, 60), 0.9, copies)


class WorstTest(unittest.TestCase):
    def test_largest_in_both_orders(self):
        self.assertEqual(section_mismatch.worst([2.0e-3, 3.1e-3, 2.5e-3]), (1, 3.1e-3))
        self.assertEqual(section_mismatch.worst([3.1e-3, 2.0e-3, 2.5e-3]), (0, 3.1e-3))
        self.assertEqual(section_mismatch.worst([2.0e-3, 2.5e-3, 3.1e-3]), (2, 3.1e-3))


class DeckTest(unittest.TestCase):
    def test_sections_are_separate_instances_at_the_follower_level(self):
        deck = section_mismatch.sections_deck("h.spice", "n.spice", "s.spice", "r.spice", 1.2345, 7,
                                              section_mismatch.COPIES, "out.raw")
        self.assertIn(".include s.spice\n", deck)
        self.assertGreaterEqual(section_mismatch.COPIES, section_mismatch.MIN_COPIES)
        self.assertIn("Vtop top 0 1.234500\n", deck)
        self.assertIn("Xs7_000 top top s7_000 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=7\n", deck)
        self.assertIn(f"v(s7_{section_mismatch.COPIES - 1:03d})", deck)
        self.assertEqual(deck.count(" pecwin_section units=7\n"), section_mismatch.COPIES)
        self.assertEqual(deck.count(" pecwin_section units="), section_mismatch.COPIES)
        self.assertEqual(deck.count(" 0 8f\n"), section_mismatch.COPIES)
        self.assertNotIn(" m=", deck)
        self.assertIn("option klu\nop\n", deck)

    def test_one_unit_count_a_deck(self):
        deck = section_mismatch.sections_deck("h.spice", "n.spice", "s.spice", "r.spice", 1.2, 3, 5, "out.raw")
        self.assertEqual(deck.count(" pecwin_section units=3\n"), 5)
        self.assertEqual(deck.count(" pecwin_section units="), 5)
        self.assertIn("Xs3_004 ", deck)
        self.assertNotIn("Xs3_005 ", deck)


class SeedTest(unittest.TestCase):
    HEADER = os.path.join(CASES, "header_mismatch.spice")

    def test_seed_of_the_run(self):
        self.assertEqual(section_mismatch.run_seed(self.HEADER), 1)

    def test_header_on_another_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            path = section_mismatch.seeded_header(self.HEADER, os.path.join(folder, "h.spice"), 13)
            with open(path) as handle:
                text = handle.read()
            self.assertEqual(section_mismatch.run_seed(path), 13)
        with open(self.HEADER) as handle:
            original = handle.read()
        self.assertEqual(text.replace("seed=13", "seed=1"), original)

    def test_header_without_one_seed_fails(self):
        with open(self.HEADER) as handle:
            text = handle.read()
        for garbled in (text.replace(".option seed=1\n", ""), text + ".option seed=2\n",
                        text.replace("seed=1", "seed=one")):
            with tempfile.TemporaryDirectory() as folder:
                header = os.path.join(folder, "header.spice")
                with open(header, "w") as handle:
                    handle.write(garbled)
                with self.assertRaises(MeasureError):
                    section_mismatch.run_seed(header)
                with self.assertRaises(MeasureError):
                    section_mismatch.seeded_header(header, os.path.join(folder, "h.spice"), 9)

    def test_no_two_decks_share_a_seed(self):
        decks = section_mismatch.SEEDS_PER_RUN
        seeds = [section_mismatch.deck_seed(seed, deck) for seed in range(1, 301) for deck in range(decks)]
        self.assertEqual(len(set(seeds)), len(seeds))
        self.assertTrue(set(seeds).isdisjoint(range(1, 100)))  # nor the own seed of the first 99 runs
        self.assertEqual(section_mismatch.deck_seed(2, 3), 203)
        for deck in (-1, decks):
            with self.assertRaises(MeasureError):
                section_mismatch.deck_seed(1, deck)


class DrawCorrelationTest(unittest.TestCase):
    def test_independent_decks_pass_with_their_largest_correlation(self):
        a, b, d = independent_spreads(214, 3)
        self.assertAlmostEqual(section_mismatch.draw_correlation([a, b]), 0.0, places=9)
        c = 0.02 + 1e-3 * (0.3 * a - 0.5 * b + math.sqrt(0.66) * d)  # correlates 0.3 with a, 0.5 with b
        for groups in ([a, b, c], [c, b, a], [b, c, a]):
            self.assertAlmostEqual(section_mismatch.draw_correlation(groups), 0.5, places=9)
        # c correlates 0.81 with d, which is taken for a repeated draw
        with self.assertRaises(MeasureError):
            section_mismatch.draw_correlation([a, c, d])

    def test_repeated_draw_fails_in_either_place(self):
        spread, other = independent_spreads(214)
        # a second unit count on the same seed draws the same devices, scaled and shifted,
        # and the 1- and 7-unit decks on one seed correlated 0.89 at ss_cold
        for groups in ([spread, other, 0.0116 + 1.4 * spread], [0.0116 + 1.4 * spread, other, spread],
                       [other, spread, 2 * spread],
                       [spread, other, 0.89 * spread + math.sqrt(1 - 0.89 ** 2) * other]):
            with self.assertRaises(MeasureError):
                section_mismatch.draw_correlation(groups)

    def test_garbled_draws_fail(self):
        spread = unit_spread(214)
        broken = spread.copy()
        broken[17] = float("nan")
        for groups in ([spread, broken], [broken, spread], [spread, np.full(214, 0.02)], [spread[:2], spread[:2]]):
            with self.assertRaises(MeasureError):
                section_mismatch.draw_correlation(groups)


class DrawTest(unittest.TestCase):
    SIGMAS = {1: 0.6e-3, 2: 0.9e-3, 3: 1.2e-3, 4: 1.5e-3, 5: 1.8e-3, 6: 2.1e-3, 7: 2.4e-3}

    def run_draw(self, repeat):
        seeds = {}

        def run(folder, name, text):
            include = re.search(r"^\.include (\S+)$", text, re.MULTILINE).group(1)
            with open(include) as handle:
                seeds[name] = int(re.search(r"seed=(\d+)", handle.read()).group(1))
            if name == "follower":
                path = re.search(r"wrdata (\S+)", text).group(1)
                with open(path, "w") as handle:
                    handle.write("vdiff fp fn\n-0.01 1.24535 1.25465\n0 1.25 1.25\n0.01 1.25465 1.24535\n")
                return
            units = int(re.search(r"units=(\d)", text).group(1))
            spread = unit_spread(120) if repeat else np.random.default_rng(units).standard_normal(120)
            drops = units * 0.0116 + self.SIGMAS[units] * spread / np.std(spread, ddof=1)
            names = ["top"] + [section_mismatch.node_name(units, copy) for copy in range(120)]
            values = [1.25] + list(1.25 - drops)
            path = re.search(r"^write (\S+)$", text, re.MULTILINE).group(1)
            with open(path, "w") as handle:
                handle.write(f"Title: x\nPlotname: Operating Point\nNo. Variables: {len(names)}\nNo. Points: 1\n"
                             "Variables:\n")
                handle.write("".join(f"\t{i}\tv({n})\tvoltage\n" for i, n in enumerate(names)))
                handle.write("Values:\n 0" + "".join(f"\t{v:.12e}\n" for v in values))

        copies = {units: 120 for units in section_mismatch.UNIT_COUNTS}
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(section_mismatch, "run_deck", side_effect=run):
            header = os.path.join(folder, "header.spice")
            with open(os.path.join(CASES, "header_mismatch.spice")) as source, open(header, "w") as target:
                target.write(source.read().replace("seed=1", "seed=2"))
            return seeds, section_mismatch.draw(header, "n.spice", folder, copies)

    def test_one_deck_a_unit_count_on_its_own_seed(self):
        seeds, (af, level, pools, sigmas, pairs, correlation) = self.run_draw(repeat=False)
        self.assertEqual(seeds, {"follower": 2, **{f"sections_units{units}": 199 + units
                                                   for units in section_mismatch.UNIT_COUNTS}})
        self.assertAlmostEqual(af, 0.93, places=6)
        self.assertAlmostEqual(sigmas[7], 2.4e-3, delta=1e-9)
        self.assertAlmostEqual(pairs[0], math.hypot(0.6e-3, 2.4e-3) / 0.93, delta=1e-9)
        self.assertLess(correlation, section_mismatch.REPEATED_DRAW)

    def test_decks_that_repeat_one_draw_fail(self):
        with self.assertRaises(MeasureError):
            self.run_draw(repeat=True)


class CommandTest(unittest.TestCase):
    def test_unset_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(section_mismatch.main(), 0)

    def test_failed_simulation_prints_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {
                "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                "SIGNOFF_NETLIST": os.path.join(folder, "missing.spice"),
                "SIGNOFF_DIR": folder,
            }
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output), \
                    contextlib.redirect_stderr(io.StringIO()), \
                    mock.patch.object(ngspice_batch.subprocess, "run",
                                      return_value=mock.Mock(returncode=1)):
                status = section_mismatch.main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output.getvalue())


if __name__ == "__main__":
    unittest.main()
