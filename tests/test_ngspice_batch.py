import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from ngspice_batch import DEFAULT_TRIM, MeasureError, deck_head, trim_code, trim_lines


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


if __name__ == "__main__":
    unittest.main()
