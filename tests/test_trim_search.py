import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import frontend_ac
import trim_search
from ngspice_batch import MeasureError

FREQUENCY = np.logspace(6, 10.3, 200)


def pole(corner_hz):
    """A single pole whose -1 dB point lies at corner_hz."""
    f3 = corner_hz / np.sqrt(10 ** 0.1 - 1)
    return 1 / np.sqrt(1 + (FREQUENCY / f3) ** 2)


def peaked(f0, q):
    s = 1j * FREQUENCY / f0
    return np.abs(1 / (s * s + s / q + 1))


class RisingTest(unittest.TestCase):
    def test_rising_codes_count_from_code_zero(self):
        self.assertEqual(trim_search.rising_codes([0.4, 0.5, 0.6, 0.7]), 4)
        self.assertEqual(trim_search.rising_codes([0.4, 0.6, 0.5, 0.7]), 2)
        self.assertEqual(trim_search.rising_codes([0.7, 0.6, 0.5, 0.4]), 1)

    def test_a_tie_is_no_rise(self):
        self.assertEqual(trim_search.rising_codes([0.4, 0.5, 0.5, 0.7]), 2)

    def test_no_codes_fail(self):
        with self.assertRaises(MeasureError):
            trim_search.rising_codes([])

    def test_fewest_over_the_nodes_in_both_orders(self):
        # bits swapped in one section: weight 2 at code 1, weight 1 at code 2
        good = [0.40, 0.55, 0.70, 0.85]
        swapped = [0.40, 0.70, 0.55, 0.85]
        self.assertEqual(trim_search.trim_steps({"sp0": good, "sn0": swapped}), ("sn0", 2))
        self.assertEqual(trim_search.trim_steps({"sn0": swapped, "sp0": good}), ("sn0", 2))

    def test_nodes_with_unequal_code_counts_fail(self):
        with self.assertRaises(MeasureError):
            trim_search.trim_steps({"sp0": [0.4, 0.5, 0.6, 0.7], "sn0": [0.4, 0.5, 0.6]})

    def test_no_nodes_fail(self):
        with self.assertRaises(MeasureError):
            trim_search.trim_steps({})


class ChoiceTest(unittest.TestCase):
    def test_nearest_code_and_its_error(self):
        code, error = trim_search.choose([0.40, 0.50, 0.60, 0.70], 0.58)
        self.assertEqual(code, 2)
        self.assertAlmostEqual(error, 0.02)

    def test_error_is_a_magnitude_on_either_side(self):
        code, error = trim_search.choose([0.75, 0.95], 0.58)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(error, 0.17)
        code, error = trim_search.choose([0.20, 0.30], 0.58)
        self.assertEqual(code, 1)
        self.assertAlmostEqual(error, 0.28)

    def test_choice_does_not_depend_on_the_order_of_nearby_codes(self):
        self.assertEqual(trim_search.choose([0.55, 0.62], 0.58)[0], 0)
        self.assertEqual(trim_search.choose([0.62, 0.55], 0.58)[0], 1)

    def test_no_codes_fail(self):
        with self.assertRaises(MeasureError):
            trim_search.choose([], 0.58)


class FiguresTest(unittest.TestCase):
    def columns(self, slow_node, slow_hz, peaked_node):
        columns = {name: pole(600e6) for name in frontend_ac.SECTION_NODES}
        columns[slow_node] = pole(slow_hz)
        columns[peaked_node] = peaked(2e9, 1.0)
        columns["fp"] = pole(900e6)
        columns["fn"] = pole(950e6)
        return columns

    def test_worst_nodes_and_mean_g(self):
        ratios = {name: 0.6 for name in frontend_ac.SECTION_NODES}
        ratios["sp2"] = 0.46
        ratios["sn5"] = 0.74
        figures = trim_search.code_figures(FREQUENCY, self.columns("sn0", 300e6, "sp6"), ratios)
        self.assertEqual(figures["bw_node"], "sn0")
        self.assertAlmostEqual(figures["bw"] / 1e6, 300, delta=3)
        self.assertEqual(figures["peak_node"], "sp6")
        self.assertAlmostEqual(figures["peak"], 1.25, delta=0.05)
        self.assertAlmostEqual(figures["follower_bw"] / 1e6, 900, delta=9)
        self.assertEqual((figures["g_low_node"], figures["g_high_node"]), ("sp2", "sn5"))
        self.assertAlmostEqual(figures["g_mean"], 0.6)

    def test_missing_node_fails(self):
        columns = self.columns("sn0", 300e6, "sp6")
        del columns["sn3"]
        with self.assertRaises(MeasureError):
            trim_search.code_figures(FREQUENCY, columns, {name: 0.6 for name in frontend_ac.SECTION_NODES})
        ratios = {name: 0.6 for name in frontend_ac.SECTION_NODES}
        del ratios["sp1"]
        with self.assertRaises(MeasureError):
            trim_search.code_figures(FREQUENCY, self.columns("sn0", 300e6, "sp6"), ratios)


class CommandTest(unittest.TestCase):
    """The command on stand-in runs, one result for each code."""

    def run_main(self, means):
        def run_code(folder, header, netlist, reference, code):
            ratios = {name: means[code] for name in frontend_ac.SECTION_NODES}
            figures = {"bw": 500e6 + code * 10e6, "bw_node": "sn0", "peak": 0.5 + 0.1 * code,
                       "peak_node": "sp6", "follower_bw": 900e6, "g_mean": means[code],
                       "g_low": means[code], "g_low_node": "sp0", "g_high": means[code],
                       "g_high_node": "sn0"}
            return figures, ratios

        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(".subckt pecwin_frontend a b\n.ends\n")
            environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder}
            output, errors = io.StringIO(), io.StringIO()
            with mock.patch.dict(os.environ, environment), mock.patch.object(trim_search, "run_code", run_code), \
                    mock.patch.object(trim_search, "G_TARGET", 0.58), \
                    contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = trim_search.main()
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)
        return status, figures, errors.getvalue()

    def test_prints_the_chosen_code(self):
        status, figures, _ = self.run_main([0.40, 0.55, 0.70, 0.85])
        self.assertEqual(status, 0)
        self.assertEqual(figures["chosen_code"], "1")
        self.assertEqual(figures["trim_steps"], "4")
        self.assertEqual(figures["g_error"], "0.030")
        self.assertEqual(figures["chosen_peaking_db"], "0.600")
        self.assertEqual(figures["chosen_bw_1db_mhz"], "510.00")

    def test_fails_when_no_code_is_near_the_target(self):
        status, figures, errors = self.run_main([0.70, 0.85, 1.00, 1.15])
        self.assertEqual(status, 1)
        self.assertEqual(figures["g_error"], "0.120")
        self.assertIn("no code within", errors)

    def test_netlist_without_the_front_end_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(".subckt pecwin_bias a b\n.ends\n")
            environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder}
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(trim_search.main(), 1)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(trim_search.main(), 2)


if __name__ == "__main__":
    unittest.main()
