import contextlib
import importlib.util
import io
import math
import os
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
        copies = {units: section_mismatch.COPIES for units in section_mismatch.UNIT_COUNTS}
        deck = section_mismatch.sections_deck("h.spice", "n.spice", "s.spice", "r.spice", 1.2345, copies, "out.raw")
        self.assertIn(".include s.spice\n", deck)
        self.assertGreaterEqual(section_mismatch.COPIES, section_mismatch.MIN_COPIES)
        self.assertIn("Vtop top 0 1.234500\n", deck)
        self.assertIn("Xs7_000 top top s7_000 vbp_sec ck_trim0 ck_trim1 vdda 0 pecwin_section units=7\n", deck)
        self.assertEqual(deck.count(" pecwin_section units=7\n"), section_mismatch.COPIES)
        self.assertEqual(deck.count(" pecwin_section units="), 7 * section_mismatch.COPIES)
        self.assertEqual(deck.count(" 0 8f\n"), 7 * section_mismatch.COPIES)
        self.assertNotIn(" m=", deck)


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
