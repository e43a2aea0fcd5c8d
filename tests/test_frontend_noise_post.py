import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import frontend_noise_post as post  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "frontend_noise")

# Output rms of each source in the case, and the gains at 10 MHz
FOLLOWERS = math.hypot(1.2e-3, 0.5e-3)
SECTIONS = math.sqrt(2.0e-3 ** 2 + 1.0e-3 ** 2 + 0.4e-3 ** 2)
PREAMP_GAIN = 4.0 / math.sqrt(1 + 1e-4)
PINS_GAIN = 0.9 / math.sqrt(1 + 1e-4)
TOTAL = math.sqrt(FOLLOWERS ** 2 + SECTIONS ** 2 + 2.4e-3 ** 2 + 0.1e-3 ** 2 + 0.3e-3 ** 2 + 0.6e-3 ** 2)


def run_main(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = post.main(["frontend_noise_post.py", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        if not line.startswith("*"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


class CaseTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in os.listdir(CASE):
            shutil.copy(os.path.join(CASE, name), self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_figures(self):
        status, figures = run_main(self.folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["gain_preamp"], PREAMP_GAIN, places=3)
        self.assertAlmostEqual(figures["noise_uv"], TOTAL / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_pins_uv"], 0.25 * TOTAL / PINS_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_flicker_uv"], 0.1 * TOTAL / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_ip_uv"], math.sqrt(TOTAL ** 2 - 0.6e-3 ** 2) / PREAMP_GAIN * 1e6,
                               delta=0.5)

    def test_shares_by_block(self):
        _, figures = run_main(self.folder)
        self.assertAlmostEqual(figures["noise_followers_uv"], FOLLOWERS / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_sections_uv"], SECTIONS / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_preamplifier_uv"], 2.4e-3 / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_other_comparators_uv"], 0.1e-3 / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_bias_uv"], 0.3e-3 / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_bench_uv"], 0.6e-3 / PREAMP_GAIN * 1e6, delta=0.5)
        self.assertAlmostEqual(figures["noise_poly_uv"], 2.0e-3 / PREAMP_GAIN * 1e6, delta=0.5)

    def test_band_to_1ghz_of_white_density(self):
        _, figures = run_main(self.folder)
        expected = TOTAL * math.sqrt((1e9 - 1e6) / (1e10 - 1e6)) / PREAMP_GAIN * 1e6
        self.assertAlmostEqual(figures["noise_to_1ghz_uv"], expected, delta=0.01 * expected)

    def test_missing_raw_fails(self):
        os.remove(os.path.join(self.folder, "frontend_noise_pins_totals.txt"))
        status, figures = run_main(self.folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_netlist_fails(self):
        os.remove(os.path.join(self.folder, "cells.spice"))
        self.assertEqual(run_main(self.folder)[0], 1)

    def test_truncated_raw_fails(self):
        path = os.path.join(self.folder, "frontend_noise_preamp_totals.txt")
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(lines[:-3])
        self.assertEqual(run_main(self.folder)[0], 1)

    def test_garbled_gain_fails(self):
        path = os.path.join(self.folder, "frontend_noise_gain.txt")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("4.0000000e+00", "four", 1))
        self.assertEqual(run_main(self.folder)[0], 1)

    def test_spectrum_that_disagrees_with_the_total_fails(self):
        path = os.path.join(self.folder, "frontend_noise_preamp.txt")
        frequency, density = post.read_density(path)
        with open(path, "w") as handle:
            handle.write("frequency density\n")
            for f, d in zip(frequency, 2 * density):
                handle.write(f"{f:.7e} {d:.7e}\n")
        self.assertEqual(run_main(self.folder)[0], 1)


class SourceTest(unittest.TestCase):
    def test_totals_in_both_name_styles(self):
        values = {
            "onoise_total": 1.0,
            "onoise_total.m.x1.msky130_fd_pr__nfet_01v8": 0.3,
            "onoise_total.m.x1.msky130_fd_pr__nfet_01v8.id": 0.2,
            "onoise_total_r.x2.rbody": 0.4,
            "onoise_total_r.x2.rbody_thermal": 0.4,
            "onoise_total_rsrcp": 0.5,
            "onoise_total_rsrcp_thermal": 0.5,
            "inoise_total_rsrcp": 9.0,
        }
        self.assertEqual(post.source_totals(values), {
            "m.x1.msky130_fd_pr__nfet_01v8": 0.3, "r.x2.rbody": 0.4, "rsrcp": 0.5})

    def test_no_sources_fail(self):
        with self.assertRaises(post.MeasureError):
            post.source_totals({"onoise_total": 1.0})

    def test_place(self):
        self.assertEqual(post.place("m.xfe.x3.msky130_fd_pr__pfet_01v8"), ("xfe", "x3"))
        self.assertEqual(post.place("r.xfe.x10.x0.rbody"), ("xfe", "x10"))
        self.assertEqual(post.place("rsrcp"), ("rsrcp", None))
        self.assertEqual(post.place("m.xbias.msky130_fd_pr__nfet_01v8"), ("xbias", None))

    def test_schematic_front_end(self):
        frontend = post.subckt_instances("\n".join([
            ".subckt pecwin_frontend vinp vinn vbp_buf vbp_sec sp0 sn0 vdda vssa",
            "Xbuf vinp vinn vbp_buf fp fn vdda vssa pecwin_buffer",
            "Xsp0 fp fn sp0 vbp_sec vdda vssa pecwin_section units=1",
            ".ends"]), "pecwin_frontend")
        self.assertEqual(post.group("m.xfe.xbuf.xmfp.msky130_fd_pr__pfet_01v8_lvt", frontend), "followers")
        self.assertEqual(post.group("r.xfe.xsp0.xra.rbody", frontend), "sections")

    def test_load_source_belongs_to_the_followers(self):
        frontend = {"x2": (["fn", "vbp_buf", "vdda", "vdda"], "sky130_fd_pr__pfet_01v8"),
                    "x5": (["xsn0_mi", "vbp_sec", "vdda", "vdda"], "sky130_fd_pr__pfet_01v8")}
        self.assertEqual(post.frontend_group("x2", frontend), "followers")
        self.assertEqual(post.frontend_group("x5", frontend), "sections")

    def test_unknown_source_fails(self):
        with self.assertRaises(post.MeasureError):
            post.group("m.xstray.msky130_fd_pr__nfet_01v8", {})
        with self.assertRaises(post.MeasureError):
            post.group("m.xfe.x99.msky130_fd_pr__nfet_01v8", {"x1": (["a", "b", "c"], "m")})

    def test_shares_that_miss_the_total_fail(self):
        values = {"onoise_total": 1.0, "onoise_total_rsrcp": 0.5, "onoise_total_rsrcp_thermal": 0.5}
        with self.assertRaises(post.MeasureError):
            post.shares(values, {})

    def test_missing_subckt_fails(self):
        with self.assertRaises(post.MeasureError):
            post.subckt_instances(".subckt other a b\n.ends\n", "pecwin_frontend")


class BandTest(unittest.TestCase):
    def test_single_pole(self):
        # integral of d^2 / (1 + (f/fc)^2) is d^2 fc (atan(f2/fc) - atan(f1/fc))
        frequency = np.logspace(6, 10, 161)
        corner = 3e8
        density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
        expected = 10e-9 * math.sqrt(corner * (math.atan(1e10 / corner) - math.atan(1e6 / corner)))
        self.assertAlmostEqual(post.band_rms(frequency, density, 1e6, 1e10) / expected, 1.0, delta=0.01)

    def test_band_outside_the_sweep_fails(self):
        frequency = np.logspace(6, 9, 31)
        with self.assertRaises(post.MeasureError):
            post.band_rms(frequency, np.ones_like(frequency), 1e6, 1e10)

    def test_gain_at(self):
        frequency = np.array([1e6, 1e7, 1e8])
        self.assertAlmostEqual(post.gain_at(frequency, np.array([1.0, 2.0, 4.0]), 1e7), 2.0)
        with self.assertRaises(post.MeasureError):
            post.gain_at(frequency, np.array([1.0, 2.0, 4.0]), 1e9)


if __name__ == "__main__":
    unittest.main()
