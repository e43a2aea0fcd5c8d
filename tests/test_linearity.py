import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import linearity  # noqa: E402

# code 2 is 10 mV wide, code 3 40 mV wide, the rest 25 mV
LEVELS = [-0.075, -0.050, -0.040, 0.000, 0.025, 0.050, 0.075]


def quantise(value, levels=LEVELS):
    return sum(value >= level for level in levels)


def ramp_codes(step=linearity.RAMP_STEP, start=-0.13, points=13001):
    return [quantise(start + step * i) for i in range(points)]


def sine_codes(amplitude=linearity.SINE_AMPLITUDE, points=65536, cycles=1031):
    return [quantise(amplitude * math.sin(2 * math.pi * cycles * i / points)) for i in range(points)]


class Transitions(unittest.TestCase):
    def check_rows(self, rows, lsb):
        self.assertAlmostEqual(lsb, 0.025, delta=0.05e-3)
        dnl = {code: value for code, value, _ in rows}
        self.assertAlmostEqual(dnl[1], 0.0, delta=0.01)
        self.assertAlmostEqual(dnl[2], -0.6, delta=0.01)
        self.assertAlmostEqual(dnl[3], 0.6, delta=0.01)
        inl = {code: value for code, _, value in rows}
        # the centres of codes 2 and 3 lie 7.5 mV low of the end-point line
        self.assertAlmostEqual(inl[2], -0.3, delta=0.01)
        self.assertAlmostEqual(inl[3], -0.3, delta=0.01)
        self.assertAlmostEqual(inl[4], 0.0, delta=0.01)
        self.assertAlmostEqual(inl[6], 0.0, delta=0.01)

    def test_ramp_known_levels(self):
        levels = linearity.ramp_transitions(ramp_codes(), linearity.RAMP_STEP, -0.13)
        for found, known in zip(levels, LEVELS):
            self.assertAlmostEqual(found, known, delta=30e-6)
        self.check_rows(*reversed(linearity.dnl_inl(levels)))

    def test_sine_known_levels(self):
        levels = linearity.sine_transitions(sine_codes())
        for found, known in zip(levels, LEVELS):
            self.assertAlmostEqual(found, known, delta=0.1e-3)
        self.check_rows(*reversed(linearity.dnl_inl(levels)))

    def test_wrong_step_scales_lsb(self):
        levels = linearity.ramp_transitions(ramp_codes(), 2 * linearity.RAMP_STEP, -0.13)
        lsb, _ = linearity.dnl_inl(levels)
        self.assertAlmostEqual(lsb, 0.050, delta=0.1e-3)

    def test_sign_of_dnl_follows_width(self):
        # the same widths in the other order swap the signs of codes 2 and 3
        mirrored = [-level for level in reversed(LEVELS)]
        levels = linearity.ramp_transitions(
            [quantise(-0.13 + linearity.RAMP_STEP * i, mirrored) for i in range(13001)],
            linearity.RAMP_STEP, -0.13)
        dnl = {code: value for code, value, _ in linearity.dnl_inl(levels)[1]}
        self.assertAlmostEqual(dnl[4], 0.6, delta=0.01)
        self.assertAlmostEqual(dnl[5], -0.6, delta=0.01)

    def test_end_code_missing_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.ramp_transitions([1, 2, 3, 7, 7])

    def test_outer_order_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.dnl_inl([0.075, 0, 0, 0, 0, 0, -0.075])


class Reading(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_codes(self):
        inputs, codes = linearity.read_codes(self.write("# header\n-0.1 0\n0.1 7\n"))
        self.assertEqual(codes, [0, 7])
        self.assertEqual(inputs, [-0.1, 0.1])

    def test_missing_file_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.read_codes("/nonexistent/codes.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.read_codes(self.write("-0.1 0\n0.0 three\n"))

    def test_code_out_of_range_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.read_codes(self.write("-0.1 0\n0.1 8\n"))

    def test_empty_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.read_codes(self.write("# nothing\n"))


if __name__ == "__main__":
    unittest.main()
