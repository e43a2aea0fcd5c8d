import contextlib
import importlib.util
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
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
    SCHEMATIC = "\n".join([
        ".subckt pecwin_section top opp out vbp_sec vdda vssa units=1",
        "XRa top out vssa sky130_fd_pr__res_high_po w=0.69 l=2",
        "XCk mi opp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2",
        ".ends",
    ])
    FLAT = "\n".join([
        ".subckt pecwin_frontend vinp vinn fp_out",
        "X0 xsn0_mi fp sky130_fd_pr__cap_mim_m3_1 l=2.5",
        "+ w=2.5u",
        "X1 xsn0_out xsn0_mi vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=0.7",
        "X2 xsp0_mi fn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5",
        "C0 fp vssa 12.5f",
        ".ends",
    ])

    def test_removes_every_ck(self):
        stripped = frontend_ac.without_ck(self.FLAT)
        self.assertNotIn("cap_mim", stripped)
        self.assertNotIn("w=2.5u", stripped)
        self.assertIn("X1 xsn0_out", stripped)
        self.assertIn("C0 fp vssa 12.5f", stripped)
        self.assertIn("XRa", frontend_ac.without_ck(self.SCHEMATIC))

    def test_netlist_without_ck_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.without_ck(self.SCHEMATIC.replace("XCk", "* XCk"))

    def test_scaled_ck_area(self):
        scaled = frontend_ac.scaled_ck(self.FLAT, 0.64)
        self.assertIn("X0 xsn0_mi fp sky130_fd_pr__cap_mim_m3_1 l=2 w=2u", scaled)
        self.assertIn("X2 xsp0_mi fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2", scaled)
        self.assertIn("w=5 l=0.7", scaled)

    def test_scaled_ck_without_size_fails(self):
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.scaled_ck(self.SCHEMATIC.replace(" l=2.2", ""), 1.2)
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.scaled_ck(self.SCHEMATIC.replace("w=2.2", "w=big"), 1.2)
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.scaled_ck(self.SCHEMATIC, 0)

    def test_holds_frontend(self):
        self.assertTrue(frontend_ac.holds_frontend(self.FLAT))
        self.assertFalse(frontend_ac.holds_frontend(self.SCHEMATIC))


class CancellationTest(unittest.TestCase):
    OMEGA = 2 * np.pi * 1e6
    TS = 250e-12

    def section(self, g, own, opposite):
        s = 1j * self.OMEGA
        return (own - s * g * self.TS * opposite) / (1 + s * self.TS)

    def drives(self, g_p, g_n):
        runs = []
        for fp, fn in ((0.93 + 0.001j, 0.01), (0.02, 0.92 - 0.002j)):
            run = {"fp": fp, "fn": fn}
            run["sp0"] = self.section(g_p, fp, fn)
            run["sn0"] = self.section(g_n, fn, fp)
            runs.append(run)
        return runs

    def test_known_ratio_on_each_half(self):
        runs = self.drives(0.55, 0.85)
        self.assertAlmostEqual(frontend_ac.cancellation("fp", "fn", "sp0", runs), 0.55, places=4)
        self.assertAlmostEqual(frontend_ac.cancellation("fn", "fp", "sn0", runs), 0.85, places=4)

    def test_same_phase_ck_reads_negative(self):
        runs = self.drives(-0.4, 0.7)
        self.assertAlmostEqual(frontend_ac.cancellation("fp", "fn", "sp0", runs), -0.4, places=4)

    def test_halves_follow_the_node_name(self):
        self.assertEqual(frontend_ac.node_halves("sp3"), ("fp", "fn"))
        self.assertEqual(frontend_ac.node_halves("sn3"), ("fn", "fp"))

    def test_drives_that_do_not_separate_fail(self):
        runs = self.drives(0.6, 0.6)
        runs[1] = dict(runs[0])
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.cancellation("fp", "fn", "sp0", runs)

    def test_node_without_pole_fails(self):
        runs = [{"fp": 1.0, "fn": 0.0, "sp0": 1.0 + 0.01j}, {"fp": 0.0, "fn": 1.0, "sp0": 0.0}]
        with self.assertRaises(frontend_ac.MeasureError):
            frontend_ac.cancellation("fp", "fn", "sp0", runs)


class CommandTest(unittest.TestCase):
    def assert_no_figures(self, netlist_text=None):
        """Run the command on a netlist (or none at all) and expect a failure."""
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            if netlist_text is not None:
                with open(netlist, "w") as handle:
                    handle.write(netlist_text)
            environment = {
                "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                "SIGNOFF_NETLIST": netlist,
                "SIGNOFF_DIR": folder,
            }
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output), \
                    contextlib.redirect_stderr(io.StringIO()):
                status = frontend_ac.main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output.getvalue())

    def test_missing_netlist_prints_no_figures(self):
        self.assert_no_figures()

    def test_netlist_without_frontend_fails(self):
        self.assert_no_figures(NetlistTest.SCHEMATIC)

    def test_unset_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(frontend_ac.main(), 0)

    def test_one_sided_decks(self):
        deck = frontend_ac.deck("h.spice", "n.spice", "r.spice", "out.txt", "n")
        self.assertIn("Vsp sp cm dc 0 ac 0\n", deck)
        self.assertIn("Vsn sn cm dc 0 ac 1\n", deck)
        self.assertIn("let sn0_im = imag(v(sn0))", deck)
        self.assertIn("let fp_re = real(v(xfe.fp))", deck)

    def test_deck_drives_both_sides_in_opposite_phase(self):
        deck = frontend_ac.deck("h.spice", "n.spice", "r.spice", "out.txt")
        self.assertIn("Vsp sp cm dc 0 ac 0.5\n", deck)
        self.assertIn("Vsn sn cm dc 0 ac 0.5 180\n", deck)
        self.assertIn("Rsp sp vinp 1k", deck)
        self.assertEqual(deck.count("pecwin_comparator"), 7)
        self.assertIn("Cw_sn0 sn0 0 8f\n", deck)
        self.assertEqual(deck.count(" 0 8f\n"), 14)
        self.assertTrue(np.all([f"let {name} = mag(" in deck for name in frontend_ac.SECTION_NODES]))


if __name__ == "__main__":
    unittest.main()
