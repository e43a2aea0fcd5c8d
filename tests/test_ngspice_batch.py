import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from ngspice_batch import DEFAULT_TRIM, MeasureError, deck_head, include_lines, trim_code, trim_lines


class TrimTest(unittest.TestCase):
    def test_default_code_without_setting(self):
        self.assertEqual(trim_code({}), DEFAULT_TRIM)

    def test_code_from_the_run_parameter(self):
        self.assertEqual(trim_code({"SIGNOFF_CK_CODE": "2"}), 2)
        self.assertEqual(trim_code({"SIGNOFF_CK_CODE": "3.0"}), 3)

    def test_codes_outside_the_trim_fail(self):
        for text in ("4", "-1", "1.5", "one", ""):
            with self.assertRaises(MeasureError, msg=text):
                trim_code({"SIGNOFF_CK_CODE": text})

    def test_bits_follow_the_code(self):
        # code 2 sets ck_trim1 alone, so swapped bits would show
        lines = trim_lines(2)
        self.assertIn("Vtrim0 ck_trim0 0 {vdd*0}", lines)
        self.assertIn("Vtrim1 ck_trim1 0 {vdd*1}", lines)
        lines = trim_lines(1)
        self.assertIn("Vtrim0 ck_trim0 0 {vdd*1}", lines)
        self.assertIn("Vtrim1 ck_trim1 0 {vdd*0}", lines)

    def test_unknown_code_fails(self):
        with self.assertRaises(MeasureError):
            trim_lines(4)

    def test_deck_head_carries_the_trim(self):
        lines = deck_head("title", ["a.spice"], 3)
        self.assertEqual(lines[0], "title")
        self.assertIn(".include a.spice", lines)
        self.assertIn("Vtrim0 ck_trim0 0 {vdd*1}", lines)
        self.assertIn("Vtrim1 ck_trim1 0 {vdd*1}", lines)


class IncludeTest(unittest.TestCase):
    SECTION = ".subckt pecwin_section top opp out units=1\n.param ru = 564\nR1 top out {units*ru}\n.ends\n"

    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_file_already_in_the_netlist_is_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.write(folder, "cells.spice", ".SUBCKT pecwin_buffer a b\n.ends\n" + self.SECTION)
            section = self.write(folder, "pecwin_section.spice", self.SECTION)
            lines = include_lines([netlist, section])
        self.assertEqual(lines[0], f".include {netlist}")
        self.assertNotIn(f".include {section}", lines)

    def test_file_missing_from_the_netlist_is_included(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.write(folder, "cells.spice", ".subckt pecwin_frontend a b\n.ends\n")
            section = self.write(folder, "pecwin_section.spice", self.SECTION)
            self.assertEqual(include_lines([netlist, section]), [f".include {netlist}", f".include {section}"])
            # only a later copy is left out
            self.assertEqual(include_lines([section, netlist, section])[:2],
                             [f".include {section}", f".include {netlist}"])
            self.assertNotIn(f".include {section}", include_lines([section, netlist, section])[2:])

    def test_file_with_one_new_subcircuit_is_included(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.write(folder, "cells.spice", self.SECTION)
            both = self.write(folder, "both.spice", self.SECTION + ".subckt pecwin_buffer a b\n.ends\n")
            self.assertIn(f".include {both}", include_lines([netlist, both]))

    def test_unread_and_plain_files_are_included(self):
        with tempfile.TemporaryDirectory() as folder:
            header = self.write(folder, "header.spice", ".param vdd = 1.8\n")
            missing = os.path.join(folder, "missing.spice")
            self.assertEqual(include_lines([header, missing, header]),
                             [f".include {header}", f".include {missing}", f".include {header}"])


if __name__ == "__main__":
    unittest.main()
