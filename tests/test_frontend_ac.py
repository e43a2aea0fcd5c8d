import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("frontend_ac", os.path.join(ROOT, "scripts", "frontend_ac.py"))
frontend_ac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frontend_ac)

RESPONSES = os.path.join(CASES, "frontend_ac_responses.txt")
COLUMNS = ["pole_600", "pole_1200", "peaked_q1", "flat"]


class ReadingTest(unittest.TestCase):
    def test_reads_every_column(self):
        frequency, columns = frontend_ac.read_table(RESPONSES, COLUMNS)
        self.assertAlmostEqual(frequency[0], 1e6)
        self.assertAlmostEqual(frequency[-1], 2e10, delta=1e6)
        self.assertEqual(sorted(columns), sorted(COLUMNS))
        self.assertAlmostEqual(columns["flat"][10], 0.5)

    def test_missing_file_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.read_table(os.path.join(CASES, "no_such_table.txt"), COLUMNS)

    def test_missing_node_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.read_table(RESPONSES, COLUMNS + ["sn0"])

    def test_garbled_values_fail(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.read_table(os.path.join(CASES, "frontend_ac_garbled.txt"), ["sp0", "sn0"])

    def test_short_row_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.read_table(os.path.join(CASES, "frontend_ac_short_row.txt"), ["sp0", "sn0"])

    def test_empty_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            path = handle.name
        try:
            with self.assertRaises(frontend_ac.MeasureError):
                frontend_ac.read_table(path, ["sp0"])
        finally:
            os.remove(path)


class MeasureTest(unittest.TestCase):
    def setUp(self):
        self.frequency, self.columns = frontend_ac.read_table(RESPONSES, COLUMNS)

    def test_single_pole_corner(self):
        # -1 dB of a single pole falls at 0.509 of its corner
        bandwidth = frontend_ac.bandwidth_1db(self.frequency, self.columns["pole_600"])
        self.assertAlmostEqual(bandwidth / 305.3e6, 1.0, delta=0.02)
        bandwidth = frontend_ac.bandwidth_1db(self.frequency, self.columns["pole_1200"])
        self.assertAlmostEqual(bandwidth / 610.6e6, 1.0, delta=0.02)

    def test_normalised_to_own_low_frequency_gain(self):
        scaled = 0.37 * self.columns["pole_600"]
        bandwidth = frontend_ac.bandwidth_1db(self.frequency, scaled)
        self.assertAlmostEqual(bandwidth / 305.3e6, 1.0, delta=0.02)

    def test_single_pole_has_no_peaking(self):
        self.assertEqual(frontend_ac.peaking(self.columns["pole_600"]), 0.0)

    def test_peak_of_second_order(self):
        # Q = 1 peaks at Q / sqrt(1 - 1/(4 Q^2)), 1.249 dB
        self.assertAlmostEqual(frontend_ac.peaking(self.columns["peaked_q1"]), 1.249, delta=0.03)

    def test_flat_response_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.bandwidth_1db(self.frequency, self.columns["flat"])

    def test_rising_response_fails(self):
        rising = 1 / self.columns["pole_600"]
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.bandwidth_1db(self.frequency, rising)


class WorstTest(unittest.TestCase):
    def test_lowest_bandwidth_in_both_orders(self):
        self.assertEqual(frontend_ac.worst({"sp0": 400e6, "sn0": 300e6}, min), ("sn0", 300e6))
        self.assertEqual(frontend_ac.worst({"sn0": 300e6, "sp0": 400e6}, min), ("sn0", 300e6))

    def test_highest_peaking_in_both_orders(self):
        self.assertEqual(frontend_ac.worst({"sp0": 0.2, "sn0": 0.7}, max), ("sn0", 0.7))
        self.assertEqual(frontend_ac.worst({"sn0": 0.7, "sp0": 0.2}, max), ("sn0", 0.7))

    def test_judge_over_nodes(self):
        frequency, columns = frontend_ac.read_table(RESPONSES, COLUMNS)
        nodes = {"wide": columns["pole_1200"], "narrow": columns["pole_600"], "peaked": columns["peaked_q1"]}
        (node, bandwidth), (peak_node, peak) = frontend_ac.judge(frequency, nodes)
        self.assertEqual(node, "narrow")
        self.assertAlmostEqual(bandwidth / 305.3e6, 1.0, delta=0.02)
        self.assertEqual(peak_node, "peaked")
        self.assertGreater(peak, 1.0)

    def test_no_nodes_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.worst({}, min)


class NetlistTest(unittest.TestCase):
    NETLIST = "\n".join([
        ".subckt pecwin_section top opp out vbp_sec vdda vssa units=1",
        "XRa top out vssa sky130_fd_pr__res_high_po w=0.69 l=2",
        "XCk mi opp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2",
        ".ends",
        ".subckt other a b",
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
        ".ends",
    ])

    def test_removes_ck_of_the_section_only(self):
        stripped = frontend_ac.without_ck(self.NETLIST)
        self.assertNotIn("XCk", stripped)
        self.assertIn("XRa", stripped)
        self.assertIn("XC1", stripped)

    def test_section_without_ck_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.without_ck(self.NETLIST.replace("XCk", "* XCk"))


class CommandTest(unittest.TestCase):
    def test_missing_netlist_prints_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {
                "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                "SIGNOFF_NETLIST": os.path.join(folder, "missing.spice"),
                "SIGNOFF_DIR": folder,
            }
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output), \
                    contextlib.redirect_stderr(io.StringIO()):
                status = frontend_ac.main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output.getvalue())

    def test_unset_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(frontend_ac.main(), 0)

    def test_deck_drives_both_sides_in_opposite_phase(self):
        deck = frontend_ac.deck("h.spice", "n.spice", "f.spice", "r.spice", "out.txt")
        self.assertIn("Vsp sp cm dc 0 ac 0.5\n", deck)
        self.assertIn("Vsn sn cm dc 0 ac 0.5 180\n", deck)
        self.assertIn("Rsp sp vinp 1k", deck)
        self.assertEqual(deck.count("pecwin_comparator"), 7)
        self.assertIn("Cw_sn0 sn0 0 8f\n", deck)
        self.assertEqual(deck.count(" 0 8f\n"), 14)
        self.assertTrue(np.all([f"let {name} = mag(" in deck for name in frontend_ac.SECTION_NODES]))


if __name__ == "__main__":
    unittest.main()
