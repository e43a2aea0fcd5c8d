import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots as plots  # noqa: E402
import frontend_ac  # noqa: E402
import section_mismatch  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
MeasureError = plots.MeasureError

CODE_TABLE = """code  first input (mV)  last input (mV)  conversions
   0            -128.6            -77.2           20
   1             -74.5            -52.8            9
   2             -50.1            -25.7           10
   3             -23.0             -1.3            9
   4               1.4             23.0            9
   5              25.8             50.1           10
   6              52.8             74.5            9
   7              77.2            128.7           20
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)


class CodeTableTest(Folder):
    def test_reads_runs_and_transitions(self):
        rows = plots.read_code_table(write(self.folder, "code_table.txt", CODE_TABLE))
        self.assertEqual(len(rows), 8)
        self.assertEqual(rows[1], (1, -74.5, -52.8, 9))
        edges = plots.transitions(rows)
        self.assertEqual([edge[:2] for edge in edges], [(k, k + 1) for k in range(7)])
        self.assertAlmostEqual(edges[0][2], -75.85)
        self.assertAlmostEqual(edges[3][2], 0.05)
        self.assertAlmostEqual(edges[6][2], 75.85)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_code_table(os.path.join(self.folder, "code_table.txt"))

    def test_garbled_row_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_code_table(write(self.folder, "t.txt", CODE_TABLE.replace("-52.8", "x")))
        with self.assertRaises(MeasureError):
            plots.read_code_table(write(self.folder, "t.txt", CODE_TABLE.replace("   9\n", "\n", 1)))

    def test_input_that_falls_fails(self):
        swapped = CODE_TABLE.replace("-74.5            -52.8", "-52.8            -74.5")
        with self.assertRaises(MeasureError):
            plots.read_code_table(write(self.folder, "t.txt", swapped))

    def test_not_a_code_table_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_code_table(write(self.folder, "t.txt", "frequency sp0\n1e6 0.4\n"))


class SampleTest(Folder):
    def sample(self, number, text, seed=None):
        folder = os.path.join(self.folder, f"ss_cold_sample_{number}")
        os.makedirs(folder)
        write(folder, "run.log", text)
        write(folder, "run.sp", f"* run\n.option seed={number if seed is None else seed}\n.temp -40\n")

    def test_values_in_sample_order(self):
        self.sample(10, "offset_mv = -1.5\nsource_trip_mv = -75\n")
        self.sample(2, "offset_mv = 4.25\n")
        self.sample(1, "note\noffset_mv = 2.2865829348e+00\n")
        values, seeds = plots.read_samples(self.folder, "ss_cold", "offset_mv")
        np.testing.assert_allclose(values, [2.2865829348, 4.25, -1.5])
        self.assertEqual(seeds, [1, 2, 10])

    def test_other_corner_is_not_read(self):
        self.sample(1, "offset_mv = 1\n")
        with self.assertRaises(MeasureError):
            plots.read_samples(self.folder, "ss_hot", "offset_mv")

    def test_sample_without_figure_fails(self):
        self.sample(1, "offset_mv = 1\n")
        self.sample(2, "comparator_offset: trip point not found\n")
        with self.assertRaises(MeasureError):
            plots.read_samples(self.folder, "ss_cold", "offset_mv")

    def test_garbled_figure_fails(self):
        self.sample(1, "offset_mv = 1.2.3\n")
        with self.assertRaises(MeasureError):
            plots.read_samples(self.folder, "ss_cold", "offset_mv")

    def test_repeated_figure_fails(self):
        with self.assertRaises(MeasureError):
            plots.figure_value("offset_mv = 1\noffset_mv = 2\n", "offset_mv")

    def test_figure_name_is_whole(self):
        self.assertEqual(plots.figure_value("source_trip_mv = 3\nmv = 1\n", "mv"), 1.0)

    def test_seed(self):
        path = write(self.folder, "header.spice", "* tt\n.option seed=7 \n.temp 27\n")
        self.assertEqual(plots.read_seed(path), 7)
        with self.assertRaises(MeasureError):
            plots.read_seed(write(self.folder, "other.spice", "* tt\n.temp 27\n"))


class DropsTest(Folder):
    def test_round_trip_from_section_mismatch(self):
        pools = {units: units * 0.0116 + 1e-3 * np.sin(np.arange(5) + units) for units in range(1, 8)}
        path = os.path.join(self.folder, "section_drops.txt")
        section_mismatch.write_drops(path, pools)
        read = plots.read_drops(path)
        for units in range(1, 8):
            np.testing.assert_allclose(read[units], pools[units] * 1e3, atol=1e-6)

    def test_missing_unit_count_fails(self):
        text = "units drop_mv\n" + "".join(f"{units} {units * 11.6 + k}\n" for units in range(1, 7) for k in range(3))
        with self.assertRaises(MeasureError):
            plots.read_drops(write(self.folder, "d.txt", text))

    def test_garbled_drop_fails(self):
        text = "units drop_mv\n" + "".join(f"{units} {units * 11.6 + k}\n" for units in range(1, 8) for k in range(3))
        with self.assertRaises(MeasureError):
            plots.read_drops(write(self.folder, "d.txt", text.replace("23.2", "2x3")))
        with self.assertRaises(MeasureError):
            plots.read_drops(write(self.folder, "d.txt", text.replace("1 11.6\n", "9 11.6\n")))
        with self.assertRaises(MeasureError):
            plots.read_drops(write(self.folder, "d.txt", text.replace("units drop_mv", "units drop_v")))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_drops(os.path.join(self.folder, "section_drops.txt"))


class LinearityTest(Folder):
    def test_with_and_without_header(self):
        body = "1 0.10 0.05\n2 -0.20 -0.05\n3 0.05 0.00\n"
        for text in (body, "code dnl inl\n" + body):
            codes, dnl, inl = plots.read_linearity(write(self.folder, "dnl_tt.txt", text))
            np.testing.assert_array_equal(codes, [1, 2, 3])
            np.testing.assert_allclose(dnl, [0.10, -0.20, 0.05])
            np.testing.assert_allclose(inl, [0.05, -0.05, 0.00])

    def test_garbled_fails(self):
        for text in ("1 0.1 0.05\n2 -0.2\n", "1 0.1 0.05\n2 x 0.1\n", "2 0.1 0.1\n1 0.1 0.1\n", "1 0.1 nan\n2 0 0\n"):
            with self.assertRaises(MeasureError):
                plots.read_linearity(write(self.folder, "dnl_tt.txt", text))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            plots.read_linearity(os.path.join(self.folder, "dnl_tt.txt"))


class AcTest(Folder):
    def table(self, name, corners):
        frequency = np.logspace(6, 10, 161)
        names = frontend_ac.SECTION_NODES
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write("frequency " + " ".join(names) + "\n")
            for f in frequency:
                values = [0.46 / np.sqrt(1 + (f / corners.get(node, 2e9)) ** 2) for node in names]
                handle.write(f"{f:.7e} " + " ".join(f"{value:.7e}" for value in values) + "\n")
        return os.path.join(self.folder, name)

    def test_node_with_the_lowest_bandwidth_in_both_orders(self):
        for narrow, other in (("sp6", "sn0"), ("sn0", "sp6")):
            with_ck = self.table("with_ck.txt", {narrow: 0.9e9, other: 1.2e9})
            without_ck = self.table("without_ck.txt", {narrow: 0.6e9, other: 0.5e9})
            node, (_, _, bandwidth), (_, _, bandwidth_nock) = plots.farthest_node(with_ck, without_ck)
            self.assertEqual(node, narrow)
            # -1 dB of a single pole falls at 0.509 of its corner
            self.assertAlmostEqual(bandwidth / (0.509 * 0.9e9), 1.0, delta=0.02)
            self.assertAlmostEqual(bandwidth_nock / (0.509 * 0.6e9), 1.0, delta=0.02)

    def test_missing_table_fails(self):
        with_ck = self.table("with_ck.txt", {"sp6": 0.9e9})
        with self.assertRaises(MeasureError):
            plots.farthest_node(with_ck, os.path.join(self.folder, "without_ck.txt"))


class TrimTest(Folder):
    table = AcTest.table

    def write_codes(self, corners_by_code, g_by_code):
        for code, corners in enumerate(corners_by_code):
            self.table(f"code{code}.txt", corners)
        with open(os.path.join(self.folder, "command.log"), "w") as handle:
            for code, g in enumerate(g_by_code):
                handle.write(f"g_mean_code{code} = {g}\n")

    def test_farthest_node_at_the_default_code_and_its_figures(self):
        # sn0 is the slowest node at code 1 only, so the node follows the default code
        self.write_codes([{"sp6": 0.8e9}, {"sn0": 0.9e9, "sp6": 1.1e9}, {"sp6": 1.0e9}, {"sp6": 1.2e9}],
                         [0.40, 0.55, 0.70, 0.85])
        node, responses = plots.trim_responses(self.folder)
        self.assertEqual(node, "sn0")
        self.assertEqual(len(responses), 4)
        self.assertAlmostEqual(responses[1][2] / (0.509 * 0.9e9), 1.0, delta=0.02)
        self.assertAlmostEqual(responses[0][2] / (0.509 * 2e9), 1.0, delta=0.02)
        self.assertEqual([response[4] for response in responses], [0.40, 0.55, 0.70, 0.85])
        self.assertEqual(responses[3][3], 0.0)

    def test_missing_code_table_fails(self):
        self.write_codes([{"sp6": 0.8e9}] * 4, [0.4, 0.5, 0.6, 0.7])
        os.remove(os.path.join(self.folder, "code3.txt"))
        with self.assertRaises(MeasureError):
            plots.trim_responses(self.folder)

    def test_missing_g_fails(self):
        self.write_codes([{"sp6": 0.8e9}] * 4, [0.4, 0.5, 0.6])
        with self.assertRaises(MeasureError):
            plots.trim_responses(self.folder)


class NetlistKindTest(Folder):
    def test_kinds(self):
        write(self.folder, "cells.spice", "* The cells\n* pecwin_frontend, extracted by Magic\n"
              ".subckt pecwin_frontend vinp vinn\n.ends\n")
        self.assertEqual(plots.netlist_kind(self.folder), "extracted front end")
        write(self.folder, "cells.spice", "* The cells\n.subckt pecwin_frontend vinp vinn\n.ends\n")
        self.assertEqual(plots.netlist_kind(self.folder), "schematic front end")

    def test_no_front_end_fails(self):
        write(self.folder, "cells.spice", ".subckt pecwin_bias ibias\n.ends\n")
        with self.assertRaises(MeasureError):
            plots.netlist_kind(self.folder)
        with self.assertRaises(MeasureError):
            plots.netlist_kind(os.path.join(self.folder, "nowhere"))


if __name__ == "__main__":
    unittest.main()
