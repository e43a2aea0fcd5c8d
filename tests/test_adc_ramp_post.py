import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_ramp_post as post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 1.8
THRESHOLDS = [(k - 3) * 0.025 for k in range(7)]


def ideal_code(level, thresholds):
    return sum(1 for threshold in thresholds if level > threshold)


def synthetic_run(period=5e-9, settle=30e-9, ramp=2000e-9, tail=20e-9, span=0.13,
                  thresholds=THRESHOLDS, latency=1, idda=-1e-3, iddd=-0.5e-3, step=50e-12,
                  inverted=False):
    """Waveforms of an ideal converter: the code registered on the falling edge
    after rising edge n belongs to the input at rising edge n - latency, as in
    the circuit."""
    time = np.arange(0.0, settle + ramp + tail, step)
    vid = np.clip(-span + 2 * span * (time - settle) / ramp, -span, span)
    phase = np.mod(time - period / 2, period)
    clock = np.where(phase < period / 2, SUPPLY, 0.0)
    edges = np.arange(period / 2, time[-1], period)
    codes = np.zeros_like(time, dtype=int)
    for index, edge in enumerate(edges):
        source = index - latency
        if source < 0:
            continue
        level = np.interp(edges[source], time, vid)
        code = ideal_code(level, thresholds)
        codes[time >= edge + 0.6 * period] = 7 - code if inverted else code
    table = {
        "time": time, "vid": vid, "clk": clock,
        "code0": SUPPLY * (codes & 1), "code1": SUPPLY * ((codes >> 1) & 1),
        "code2": SUPPLY * ((codes >> 2) & 1),
        "over": SUPPLY * (codes == 7), "under": SUPPLY * (codes == 0),
        "idda": np.full_like(time, idda), "iddd": np.full_like(time, iddd),
    }
    return table


def write_table(folder, table):
    names = list(post.COLUMNS)
    with open(os.path.join(folder, "adc_ramp.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_main(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = post.main(["adc_ramp_post.py", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


class RampTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.saved_vdd = os.environ.pop("SIGNOFF_VDD", None)

    def tearDown(self):
        shutil.rmtree(self.folder)
        if self.saved_vdd is not None:
            os.environ["SIGNOFF_VDD"] = self.saved_vdd

    def test_ideal_converter(self):
        write_table(self.folder, synthetic_run())
        status, figures = run_main(self.folder)
        self.assertEqual(status, 0)
        self.assertEqual(figures["codes_in_order"], 8)
        self.assertEqual(figures["flag_errors"], 0)
        # 2000 ns ramp over 260 mV: 0.65 mV a conversion, so the midpoint
        # lies within 0.33 mV and a one-period latency slip moves it 0.65 mV
        for code in range(1, 8):
            self.assertAlmostEqual(figures[f"transition_{code}_mv"], 1e3 * THRESHOLDS[code - 1], delta=0.4)

    def test_wrong_latency_is_seen(self):
        write_table(self.folder, synthetic_run(latency=2))
        _, figures = run_main(self.folder)
        self.assertGreater(abs(figures["transition_4_mv"] - 0.0), 0.4)

    def test_doubled_lsb_moves_transitions(self):
        write_table(self.folder, synthetic_run(thresholds=[(k - 3) * 0.05 for k in range(7)], span=0.2))
        _, figures = run_main(self.folder)
        self.assertAlmostEqual(figures["transition_7_mv"], 150.0, delta=0.6)

    def test_inverted_sign_counts_nothing(self):
        write_table(self.folder, synthetic_run(inverted=True))
        _, figures = run_main(self.folder)
        self.assertEqual(figures["codes_in_order"], 0)

    def test_power_of_known_currents(self):
        write_table(self.folder, synthetic_run(idda=-1e-3, iddd=-0.5e-3))
        _, figures = run_main(self.folder)
        self.assertAlmostEqual(figures["power_mw"], 2.7, places=3)

    def test_power_sign(self):
        self.assertLess(post.average_power(np.array([0.0, 1.0]), [np.array([1e-3, 1e-3])], 1.8, 0.0, 1.0), 0)

    def test_power_window(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        current = np.array([-1.0, -1.0, -3.0, -3.0])
        self.assertAlmostEqual(post.average_power(time, [current], 1.0, 2.0, 3.0), 3.0)
        self.assertAlmostEqual(post.average_power(time, [current], 1.0, 0.0, 1.0), 1.0)
        with self.assertRaises(post.MeasureError):
            post.average_power(time, [current], 1.0, 2.0, 4.0)

    def test_missing_file_fails(self):
        status, figures = run_main(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_garbled_file_fails(self):
        shutil.copy(os.path.join(CASES, "adc_ramp_garbled.txt"), os.path.join(self.folder, "adc_ramp.txt"))
        status, figures = run_main(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        table = synthetic_run()
        names = [name for name in post.COLUMNS if name != "iddd"]
        with open(os.path.join(self.folder, "adc_ramp.txt"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in zip(*(table[name] for name in names)):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        status, _ = run_main(self.folder)
        self.assertEqual(status, 1)

    def status_at_vdd(self, vdd):
        write_table(self.folder, synthetic_run())
        os.environ["SIGNOFF_VDD"] = vdd
        try:
            status, _ = run_main(self.folder)
        finally:
            del os.environ["SIGNOFF_VDD"]
        return status

    def test_other_corner_supply_fails(self):
        self.assertEqual(self.status_at_vdd("1.62"), 1)

    def test_garbled_corner_supply_fails(self):
        self.assertEqual(self.status_at_vdd("1.8V"), 1)

    def test_own_corner_supply_passes(self):
        self.assertEqual(self.status_at_vdd("1.8"), 0)

    def test_output_between_rails_fails(self):
        table = synthetic_run()
        table["code1"] = np.full_like(table["time"], 0.9)
        write_table(self.folder, table)
        status, _ = run_main(self.folder)
        self.assertEqual(status, 1)


class OrderTest(unittest.TestCase):
    def test_in_order(self):
        self.assertEqual(post.codes_in_order([0, 0, 1, 2, 2, 3, 4, 5, 6, 7, 7]), 8)

    def test_missing_code(self):
        self.assertEqual(post.codes_in_order([0, 1, 2, 4, 5, 6, 7]), 3)

    def test_swapped_codes(self):
        self.assertEqual(post.codes_in_order([0, 1, 2, 4, 3, 5, 6, 7]), 3)

    def test_fold_back_after_seven(self):
        self.assertEqual(post.codes_in_order([0, 1, 2, 3, 4, 5, 6, 7, 6, 7]), 7)

    def test_not_from_zero(self):
        self.assertEqual(post.codes_in_order([1, 2, 3, 4, 5, 6, 7]), 0)

    def test_reversed(self):
        self.assertEqual(post.codes_in_order([7, 6, 5, 4, 3, 2, 1, 0]), 0)


if __name__ == "__main__":
    unittest.main()
