import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import encoder_bench as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMETERS = os.path.join(CASES, "encoder_bench.params")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ParseTest(unittest.TestCase):
    def test_passing_log(self):
        totals = bench.parse_totals(case("encoder_bench_pass.log"))
        self.assertEqual(totals, {"failures": 0, "unknown_outputs": 0, "conversions": 4297})

    def test_failing_log(self):
        totals = bench.parse_totals(case("encoder_bench_failing.log"))
        self.assertEqual(totals, {"failures": 77, "unknown_outputs": 4, "conversions": 4297})

    def test_reported_lines_keep_failures_only(self):
        lines = bench.reported_lines(case("encoder_bench_failing.log"))
        self.assertEqual(len(lines), 4)
        self.assertTrue(lines[1].startswith("FAIL at 17775.000 ns"))
        self.assertFalse(any("=" in line for line in lines))

    def test_garbled_total_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_totals(case("encoder_bench_garbled.log"))

    def test_missing_totals_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_totals(case("encoder_bench_truncated.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_totals("")

    def test_negative_count_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_totals("failures = -1\nunknown_outputs = 0\nconversions = 10\n")

    def test_total_printed_twice_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_totals("failures = 0\nfailures = 3\nunknown_outputs = 0\nconversions = 10\n")

    def test_no_conversion_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_totals("failures = 0\nunknown_outputs = 0\nconversions = 0\n")

    def test_other_figures_are_ignored(self):
        text = "decision = 4.3e-10\nfailures = 2\nunknown_outputs = 0\nconversions = 10\n"
        self.assertEqual(bench.parse_totals(text)["failures"], 2)


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_case(self, source):
        return bench.run(self.folder, [os.path.join(CASES, source)], PARAMETERS)

    def test_totals_of_a_run(self):
        totals = bench.parse_totals(self.run_case("encoder_bench_totals.sv"))
        self.assertEqual(totals, {"failures": 1, "unknown_outputs": 2, "conversions": 30})
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "encoder_bench.log")))

    def test_fatal_simulation_fails(self):
        with self.assertRaises(bench.BenchError):
            self.run_case("encoder_bench_fatal.sv")

    def test_error_in_simulation_fails(self):
        with self.assertRaises(bench.BenchError):
            self.run_case("encoder_bench_error.sv")

    def test_compile_error_fails(self):
        with self.assertRaises(bench.BenchError):
            self.run_case("encoder_bench_pass.log")

    def test_missing_source_fails(self):
        with self.assertRaises(bench.BenchError):
            self.run_case("no_such_bench.sv")

    def test_missing_parameters_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.run(self.folder, [os.path.join(CASES, "encoder_bench_totals.sv")],
                      os.path.join(CASES, "no_such.params"))

    def test_main_fails_without_model(self):
        here = os.getcwd()
        empty = tempfile.mkdtemp()
        out, err = io.StringIO(), io.StringIO()
        try:
            os.chdir(empty)
            with redirect_stdout(out), redirect_stderr(err):
                status = bench.main(["encoder_bench.py", self.folder])
        finally:
            os.chdir(here)
            shutil.rmtree(empty)
        self.assertEqual(status, 1)
        self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
