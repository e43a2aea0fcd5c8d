import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import power_blocks_post as post  # noqa: E402

SUPPLY = 1.8
# current into each supply source, negative while it delivers
CURRENTS = {"bias": -60e-6, "followers": -700e-6, "sections": -140e-6,
            "comparators": -400e-6, "clock": -50e-6, "encoder": -80e-6}


def synthetic_table(currents=CURRENTS, settle=30e-9, ramp=480e-9, tail=20e-9, step=0.1e-9):
    time = np.arange(0.0, settle + ramp + tail, step)
    vid = np.clip(-0.13 + 0.26 * (time - settle) / ramp, -0.13, 0.13)
    clock = np.where(np.mod(time, 5e-9) < 2.5e-9, 0.0, SUPPLY)
    table = {"time": time, "vid": vid, "clk": clock}
    for name, current in currents.items():
        table[name] = np.full_like(time, current)
    # a burst outside the ramp must not count
    table["comparators"][time < settle] *= 10
    return table


def write_table(folder, table, names=None):
    names = names or ["time", "vid", "clk"] + list(post.GROUPS)
    with open(os.path.join(folder, "power_blocks.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_main(folder):
    out = io.StringIO()
    with redirect_stdout(out), redirect_stderr(io.StringIO()):
        status = post.main(["power_blocks_post.py", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


class PowerTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.saved_vdd = os.environ.pop("SIGNOFF_VDD", None)

    def tearDown(self):
        shutil.rmtree(self.folder)
        if self.saved_vdd is not None:
            os.environ["SIGNOFF_VDD"] = self.saved_vdd

    def test_known_powers_and_sum(self):
        write_table(self.folder, synthetic_table())
        status, figures = run_main(self.folder)
        self.assertEqual(status, 0)
        for name, current in CURRENTS.items():
            self.assertAlmostEqual(figures[f"power_{name}_mw"], -current * SUPPLY * 1e3, places=3)
        self.assertAlmostEqual(figures["power_sum_mw"], -sum(CURRENTS.values()) * SUPPLY * 1e3, places=3)

    def test_groups_keep_their_names(self):
        swapped = dict(CURRENTS, bias=CURRENTS["encoder"], encoder=CURRENTS["bias"])
        write_table(self.folder, synthetic_table(swapped))
        _, figures = run_main(self.folder)
        self.assertAlmostEqual(figures["power_bias_mw"], 0.144, places=3)
        self.assertAlmostEqual(figures["power_encoder_mw"], 0.108, places=3)

    def test_supply_that_sinks_fails(self):
        write_table(self.folder, synthetic_table(dict(CURRENTS, sections=140e-6)))
        status, figures = run_main(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        names = ["time", "vid", "clk"] + [name for name in post.GROUPS if name != "clock"]
        write_table(self.folder, synthetic_table(), names)
        self.assertEqual(run_main(self.folder)[0], 1)

    def test_missing_file_fails(self):
        self.assertEqual(run_main(self.folder), (1, {}))

    def test_garbled_file_fails(self):
        write_table(self.folder, synthetic_table())
        path = os.path.join(self.folder, "power_blocks.txt")
        with open(path) as handle:
            lines = handle.readlines()
        lines[5] = lines[5].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assertEqual(run_main(self.folder)[0], 1)

    def test_other_corner_supply_fails(self):
        write_table(self.folder, synthetic_table())
        os.environ["SIGNOFF_VDD"] = "1.62"
        try:
            self.assertEqual(run_main(self.folder)[0], 1)
        finally:
            del os.environ["SIGNOFF_VDD"]


if __name__ == "__main__":
    unittest.main()
