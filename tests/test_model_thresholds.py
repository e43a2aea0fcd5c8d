import contextlib
import importlib.util
import io
import math
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ngspice_batch  # noqa: E402

spec = importlib.util.spec_from_file_location("model_thresholds", os.path.join(ROOT, "scripts", "model_thresholds.py"))
model_thresholds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_thresholds)

MeasureError = model_thresholds.MeasureError


def section_responses(frequency, ts, tm, g, gain=0.99):
    """Responses of a section node to its own and to the opposite follower."""
    s = 2j * math.pi * np.asarray(frequency)
    own = gain / (1 + s * ts)
    opposite = -gain * s * g * ts / ((1 + s * ts) * (1 + s * tm))
    return own, opposite


class FollowerFitTest(unittest.TestCase):
    VDIFF = np.arange(-0.15, 0.1501, 0.005)

    def outputs(self, f0=1.107, af=0.9226, a2=0.05, a3=-0.9):
        def level(u):
            return f0 + af * u + a2 * u ** 2 + a3 * u ** 3
        return level(self.VDIFF / 2), level(-self.VDIFF / 2)

    def test_known_polynomial(self):
        fp, fn = self.outputs()
        fit = model_thresholds.follower_fit(self.VDIFF, fp, fn)
        self.assertAlmostEqual(fit["f0"], 1.107, places=9)
        self.assertAlmostEqual(fit["af"], 0.9226, places=9)
        self.assertAlmostEqual(fit["a2"], 0.05, places=6)
        self.assertAlmostEqual(fit["a3"], -0.9, places=5)
        self.assertLess(fit["residual"], 1e-9)

    def test_swapped_followers_fail(self):
        fp, fn = self.outputs()
        with self.assertRaises(MeasureError):
            model_thresholds.follower_fit(self.VDIFF, fn, fp)

    def test_step_in_the_sweep_fails(self):
        fp, fn = self.outputs()
        fp = fp + 0.01 * (self.VDIFF > 0.05)
        with self.assertRaises(MeasureError):
            model_thresholds.follower_fit(self.VDIFF, fp, fn)

    def test_too_few_points_fail(self):
        with self.assertRaises(MeasureError):
            model_thresholds.follower_fit([0.0, 0.01], [1.1, 1.105], [1.1, 1.095])


class SectionFitTest(unittest.TestCase):
    FREQUENCY = np.logspace(math.log10(2e7), math.log10(5e8), 29)

    def check(self, ts, tm, g):
        own, opposite = section_responses(self.FREQUENCY, ts, tm, g)
        fit = model_thresholds.section_fit(self.FREQUENCY, own, opposite)
        self.assertAlmostEqual(fit["ts"] / ts, 1, places=6)
        self.assertAlmostEqual(fit["tm"] / tm, 1, places=6)
        self.assertAlmostEqual(fit["g"], g, places=6)
        self.assertAlmostEqual(fit["gain"], 0.99, places=6)
        self.assertLess(fit["misfit"], 1e-9)

    def test_widest_section(self):
        self.check(135e-12, 0.8e-9, 0.77)

    def test_narrowest_section(self):
        self.check(25e-12, 1.05e-9, 0.95)

    def test_mirror_pole_faster_than_section(self):
        self.check(300e-12, 100e-12, 0.6)

    def test_fitted_response_matches(self):
        ts, tm, g = 135e-12, 0.8e-9, 0.77
        own, opposite = section_responses(self.FREQUENCY, ts, tm, g)
        response = model_thresholds.section_response(self.FREQUENCY, ts, tm, g)
        np.testing.assert_allclose(response * 0.99, own - opposite, rtol=1e-12)

    def test_swapped_drives_fail(self):
        own, opposite = section_responses(self.FREQUENCY, 135e-12, 0.8e-9, 0.77)
        with self.assertRaises(MeasureError):
            model_thresholds.section_fit(self.FREQUENCY, opposite, own)

    def test_opposite_sign_fails(self):
        own, opposite = section_responses(self.FREQUENCY, 135e-12, 0.8e-9, 0.77)
        with self.assertRaises(MeasureError):
            model_thresholds.section_fit(self.FREQUENCY, own, -opposite)

    def test_too_few_points_fail(self):
        own, opposite = section_responses(self.FREQUENCY[:3], 135e-12, 0.8e-9, 0.77)
        with self.assertRaises(MeasureError):
            model_thresholds.section_fit(self.FREQUENCY[:3], own, opposite)


class CrossingTest(unittest.TestCase):
    X = np.arange(-0.15, 0.1501, 0.001)

    def test_rising_line(self):
        self.assertAlmostEqual(model_thresholds.crossing(self.X, 0.9 * (self.X + 0.0253), -0.0002),
                               -0.0253 - 0.0002 / 0.9, places=12)

    def test_falling_line(self):
        self.assertAlmostEqual(model_thresholds.crossing(self.X, -2 * (self.X - 0.05), 0.0), 0.05, places=12)

    def test_exact_grid_point(self):
        self.assertAlmostEqual(model_thresholds.crossing(self.X, self.X - self.X[40], 0.0), self.X[40], places=12)

    def test_two_crossings_fail(self):
        with self.assertRaises(MeasureError):
            model_thresholds.crossing(self.X, self.X ** 2 - 0.01 ** 2, 0.0)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.crossing(self.X, self.X + 1.0, 0.0)


class RampTripTest(unittest.TestCase):
    PINS = np.arange(-2e-3, 2.01e-3, 0.4e-3)

    def test_midpoint_of_the_step(self):
        decisions = self.PINS > 0.5e-3
        self.assertAlmostEqual(model_thresholds.ramp_trip(self.PINS, decisions), 0.6e-3, places=12)

    def test_chatter_keeps_the_last_low(self):
        decisions = np.array([False] * 4 + [True, False, True, False] + [True] * 3)
        self.assertAlmostEqual(model_thresholds.ramp_trip(self.PINS, decisions), 1.0e-3, places=12)

    def test_wide_chatter_fails(self):
        decisions = np.array([False, True] + [False] * 6 + [True] * 3)
        with self.assertRaises(MeasureError):
            model_thresholds.ramp_trip(self.PINS, decisions)

    def test_high_at_the_start_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.ramp_trip(self.PINS, self.PINS > -3e-3)

    def test_never_high_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.ramp_trip(self.PINS, self.PINS > 3e-3)

    def test_falling_ramp_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.ramp_trip(self.PINS[::-1], self.PINS > 0.5e-3)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            model_thresholds.ramp_trip(self.PINS, (self.PINS > 0.5e-3)[:-1])


class BankTest(unittest.TestCase):
    TABLE = os.path.join(CASES, "model_thresholds_bank.txt")

    def test_each_comparator_at_its_own_pins(self):
        edges, _ = model_thresholds.ramp_edges(-1e-3, 1e-3, 0.2e-3)
        trips = model_thresholds.read_bank(self.TABLE, 2, edges)
        # pins read 50 ps before each edge, 2 uV down the ramp, plus each one's own shift
        self.assertAlmostEqual(trips[0], 0.3e-3 - 2e-6 + 3e-6, delta=1e-9)
        self.assertAlmostEqual(trips[1], -0.5e-3 - 2e-6 - 2e-6, delta=1e-9)

    def test_missing_comparator_fails(self):
        edges, _ = model_thresholds.ramp_edges(-1e-3, 1e-3, 0.2e-3)
        with self.assertRaises(MeasureError):
            model_thresholds.read_bank(self.TABLE, 3, edges)

    def test_run_shorter_than_the_ramp_fails(self):
        edges, _ = model_thresholds.ramp_edges(-1e-3, 2e-3, 0.2e-3)
        with self.assertRaises(MeasureError):
            model_thresholds.read_bank(self.TABLE, 2, edges)

    def test_ramp_edges(self):
        edges, levels = model_thresholds.ramp_edges(-1e-3, 1e-3, 0.2e-3)
        self.assertEqual(len(edges), model_thresholds.LEAD_EDGES + 11)
        self.assertAlmostEqual(levels[0], -1e-3)
        self.assertAlmostEqual(levels[-1], 1e-3)
        self.assertAlmostEqual(edges[1] - edges[0], model_thresholds.PERIOD)


class SampleTest(unittest.TestCase):
    def test_repeated_time_point(self):
        time = [0.0, 1e-9, 1e-9, 2e-9]
        self.assertAlmostEqual(model_thresholds.sample(time, [0.0, 1.0, 1.0, 3.0], [1.5e-9])[0], 2.0)

    def test_time_running_backwards_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.sample([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])


class DelayTest(unittest.TestCase):
    def waveforms(self, delay, rising):
        time = np.arange(0, 10e-9, 5e-12)
        clock = np.clip((time - 2e-9) / 80e-12, 0, 1) * 1.8
        step = np.clip((time - 2.02e-9 - delay) / 40e-12, 0, 1)
        output = 1.8 * (step if rising else 1 - step)
        return time, clock, output

    def test_rising_and_falling_decisions(self):
        for rising in (True, False):
            time, clock, output = self.waveforms(0.43e-9, rising)
            delay = model_thresholds.delay_after(time, clock, output, 2e-9, 0.9, rising)
            self.assertAlmostEqual(delay, 0.43e-9, delta=1e-12)

    def test_wrong_direction_fails(self):
        time, clock, output = self.waveforms(0.43e-9, True)
        with self.assertRaises(MeasureError):
            model_thresholds.delay_after(time, clock, output, 2e-9, 0.9, False)

    def test_no_clock_edge_fails(self):
        time, clock, output = self.waveforms(0.43e-9, True)
        with self.assertRaises(MeasureError):
            model_thresholds.delay_after(time, clock, output, 7e-9, 0.9, True)


def search_table(path, trips, zeros, slope=0.93, swapped=False):
    """A trip search table of seven ideal comparators, each with pins at slope times its
    input from its pin zero and deciding high above its trip point, searched as the deck
    does. Inputs move only in the step slots, and the pins kick by 3 mV for 0.3 ns after
    every rising edge."""
    m = model_thresholds
    vdd = 1.62
    edges = m.trip_edges()
    times = sorted({0.0} | {edge + offset for edge in edges.ravel()
                            for offset in (-0.2e-9, 0.0, 0.02e-9, 0.28e-9, 0.3e-9, 0.35e-9, m.STEP_START,
                                           m.STEP_STOP)})
    times.append(edges[-1][-1] + m.STEP_STOP + 2 * m.STEP_EDGE)
    vid = [(0.0, zeros[0])]
    held = [[(0.0, 0.0)] for _ in range(7)]
    for k in range(7):
        level = zeros[k]
        for j, edge in enumerate(edges[k]):
            if j >= m.TRIP_LEAD_EDGES:
                high = slope * (level - zeros[k]) > trips[k]
                step = m.trip_steps()[j - m.TRIP_LEAD_EDGES]
                level += -step if high else step
            target = zeros[k + 1] if j == len(edges[k]) - 1 and k < 6 else level
            vid += [(edge + m.STEP_START, vid[-1][1]), (edge + m.STEP_STOP, target)]
        held[k].append((edges[k][-1] + m.STEP_STOP, level - zeros[k]))
    vid_times, vid_levels = zip(*vid)
    rows = []
    for time in times:
        level = float(np.interp(time, vid_times, vid_levels))
        row = [time, vdd]
        kick = 3e-3 if any(edge < time < edge + 0.3e-9 for edge in edges.ravel()) else 0.0
        row += [slope * (level - zeros[k]) + kick for k in range(7)]
        for k in range(7):
            # every comparator decides at every edge, from the pins at that edge
            past = [edge for edge in edges.ravel() if edge + 0.3e-9 < time]
            if past:
                at = float(np.interp(past[-1], vid_times, vid_levels))
                decided = slope * (at - zeros[k]) > trips[k]
            else:
                decided = False
            row.append(vdd * (decided != swapped))
        for k in range(7):
            times_k, values_k = zip(*held[k])
            row.append(float(np.interp(time, times_k, values_k)))
        rows.append(row)
    names = ["time", "vdda"] + [f"{name}{k}" for name in ("pin", "q", "o") for k in range(7)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


class SearchTripTest(unittest.TestCase):
    PINS = np.array([0.46e-3, -0.47e-3, 0.02e-3, 0.25e-3, 0.13e-3, 0.08e-3])
    HIGH = np.array([True, False, False, True, True, True])

    def test_midway_between_the_closest_decisions(self):
        self.assertAlmostEqual(model_thresholds.search_trip(self.PINS, self.HIGH), 0.05e-3, delta=1e-12)

    def test_closest_in_either_order(self):
        self.assertAlmostEqual(model_thresholds.search_trip(self.PINS[::-1], self.HIGH[::-1]), 0.05e-3,
                               delta=1e-12)
        order = [3, 0, 5, 1, 4, 2]
        self.assertAlmostEqual(model_thresholds.search_trip(self.PINS[order], self.HIGH[order]), 0.05e-3,
                               delta=1e-12)

    def test_one_sided_decisions_fail(self):
        for high in (np.ones(6, dtype=bool), np.zeros(6, dtype=bool)):
            with self.assertRaises(MeasureError):
                model_thresholds.search_trip(self.PINS, high)

    def test_low_above_high_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.search_trip(self.PINS, ~self.HIGH)

    def test_wide_bracket_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.search_trip([-0.06e-3, 0.06e-3], [False, True])

    def test_garbled_readings_fail(self):
        with self.assertRaises(MeasureError):
            model_thresholds.search_trip(self.PINS[:-1], self.HIGH)
        with self.assertRaises(MeasureError):
            model_thresholds.search_trip([0.02e-3, float("nan")], [False, True])


class TripSearchTest(unittest.TestCase):
    ZEROS = [-74.3e-3, -49.6e-3, -24.8e-3, 0.0, 24.8e-3, 49.6e-3, 74.3e-3]
    TRIPS = [-0.32e-3, -0.14e-3, 0.01e-3, 0.14e-3, 0.27e-3, 0.41e-3, 0.55e-3]
    SLOPE = 0.93

    def read(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trips.txt")
            search_table(path, options.pop("trips", self.TRIPS), self.ZEROS, self.SLOPE, **options)
            return model_thresholds.read_trip_search(path, self.ZEROS)

    def test_known_trip_points_and_inputs(self):
        trips, centres = self.read()
        # the last step is 1/64 of the 4 mV window at the input
        half = self.SLOPE * 2 * model_thresholds.TRIP_WINDOW / 2 ** (model_thresholds.TRIP_DECISIONS + 1)
        for k in range(7):
            self.assertAlmostEqual(trips[k], self.TRIPS[k], delta=half * 1.01)
            self.assertAlmostEqual(centres[k], self.ZEROS[k] + self.TRIPS[k] / self.SLOPE, delta=half * 1.01 / self.SLOPE)

    def test_swapped_decisions_fail(self):
        with self.assertRaises(MeasureError):
            self.read(swapped=True)

    def test_trip_outside_the_window_fails(self):
        trips = list(self.TRIPS)
        trips[4] = 2.5e-3
        with self.assertRaisesRegex(MeasureError, "comparator 4"):
            self.read(trips=trips)

    def test_missing_or_short_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trips.txt")
            with self.assertRaises(MeasureError):
                model_thresholds.read_trip_search(path, self.ZEROS)
            search_table(path, self.TRIPS, self.ZEROS, self.SLOPE)
            with open(path) as handle:
                lines = handle.readlines()
            with open(path, "w") as handle:
                handle.writelines(lines[: len(lines) // 2])
            with self.assertRaises(MeasureError):
                model_thresholds.read_trip_search(path, self.ZEROS)
            with open(path, "w") as handle:
                handle.writelines([lines[0].replace(" q3 ", " qb3 ")] + lines[1:])
            with self.assertRaises(MeasureError):
                model_thresholds.read_trip_search(path, self.ZEROS)


class ErrorTest(unittest.TestCase):
    TRANSISTORS = [-0.0758, -0.0505, -0.0253, 0.0, 0.0252, 0.0504, 0.0757]

    def test_largest_in_both_orders(self):
        model = list(self.TRANSISTORS)
        model[0] += 5e-3
        model[6] -= 2e-3
        k, error = model_thresholds.max_error_lsb(model, self.TRANSISTORS)
        self.assertEqual(k, 0)
        self.assertAlmostEqual(error, 0.2)
        model = list(self.TRANSISTORS)
        model[0] += 2e-3
        model[6] -= 5e-3
        k, error = model_thresholds.max_error_lsb(model, self.TRANSISTORS)
        self.assertEqual(k, 6)
        self.assertAlmostEqual(error, 0.2)

    def test_short_list_fails(self):
        with self.assertRaises(MeasureError):
            model_thresholds.max_error_lsb(self.TRANSISTORS[:6], self.TRANSISTORS)


class ParamsTest(unittest.TestCase):
    def figures(self):
        figures = {key: 1e-3 * (index + 1) for index, key in enumerate(model_thresholds.MODEL_KEYS)}
        figures["converters"] = 1000
        return figures

    def test_written_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = model_thresholds.write_params(os.path.join(folder, "model.params"), self.figures(),
                                                 model_thresholds.MODEL_KEYS + ["converters"], "test")
            with open(path) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[0], "# test")
        self.assertEqual([line.split()[0] for line in lines[1:]], model_thresholds.MODEL_KEYS + ["converters"])
        self.assertEqual(lines[1], "vcm_in 0.001")
        self.assertEqual(lines[-1], "converters 1000")

    def test_missing_key_fails(self):
        figures = self.figures()
        del figures["drop_7"]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            model_thresholds.write_params(os.path.join(folder, "model.params"), figures,
                                          model_thresholds.MODEL_KEYS, "test")

    def test_value_that_is_not_finite_fails(self):
        figures = self.figures()
        figures["af"] = float("nan")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            model_thresholds.write_params(os.path.join(folder, "model.params"), figures,
                                          model_thresholds.MODEL_KEYS, "test")

    def test_keys_of_the_model(self):
        self.assertEqual(len(model_thresholds.MODEL_KEYS), 4 + 28 + 2)
        self.assertIn("g_7", model_thresholds.MODEL_KEYS)
        self.assertIn("sigma_section_6", model_thresholds.YIELD_KEYS)

    def test_nominal_header(self):
        with tempfile.TemporaryDirectory() as folder:
            path = model_thresholds.nominal_header(os.path.join(CASES, "header_mismatch.spice"), folder)
            with open(path) as handle:
                text = handle.read()
        self.assertIn(".param MC_MM_SWITCH=0\n", text)
        self.assertIn(".option seed=1\n", text)

    def test_header_without_switch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model_thresholds.nominal_header(os.path.join(CASES, "section_mismatch_follower.txt"), folder)


class ModelOutputTest(unittest.TestCase):
    NAMES = [f"threshold_{k}" for k in range(7)]

    def read(self, name, names=None):
        with open(os.path.join(CASES, name)) as handle:
            return model_thresholds.parse_model_output(handle.read(), names or self.NAMES)

    def test_thresholds(self):
        found = self.read("model_output.txt")
        self.assertEqual(sorted(found), sorted(self.NAMES))
        self.assertAlmostEqual(found["threshold_0"], -0.074864)
        self.assertAlmostEqual(found["threshold_6"], 0.074969)

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            self.read("model_output.txt", self.NAMES + ["yield_pct"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasureError):
            self.read("model_output_garbled.txt")

    def test_typical_design_values_in_icarus(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.chdir(ROOT):
            thresholds = model_thresholds.model_thresholds(folder, os.path.join("model", "pecwin_typical.params"))
        self.assertEqual(len(thresholds), 7)
        self.assertTrue(all(low < high for low, high in zip(thresholds, thresholds[1:])))
        self.assertAlmostEqual(thresholds[6] - thresholds[0], 0.150, delta=0.01)

    def test_missing_parameter_file_fails_in_icarus(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.chdir(ROOT), self.assertRaises(MeasureError):
            model_thresholds.model_thresholds(folder, os.path.join(folder, "no_such.params"))


class DeckTest(unittest.TestCase):
    def test_slice_holds_every_unit_count(self):
        deck = model_thresholds.slice_deck("h.spice", "n.spice", "s.spice", "r.spice", 1.107, "o.raw",
                                           ["a.txt", "b.txt"])
        units = [int(line.split("units=")[1]) for line in deck.splitlines() if "pecwin_section units=" in line]
        self.assertEqual(sorted(units), [1, 2, 3, 4, 4, 5, 6, 7])
        self.assertIn("Va a 0 dc 1.107000 ac {drive_a}\n", deck)
        self.assertEqual(deck.count(" pecwin_comparator\n"), 4)
        self.assertEqual(deck.count(" 0 8f\n"), 8)

    def test_ramp_of_separate_comparators(self):
        deck, edges, levels = model_thresholds.comparator_deck("h.spice", "n.spice", "r.spice", 2, 1.05, 2782,
                                                               -4e-3, 4e-3, 0.1e-3, "t.txt")
        self.assertEqual(deck.count(" pecwin_comparator\n"), 2)
        self.assertTrue("X1 p1 n1 clk vbn_pre q1 qb1 vdda 0 pecwin_comparator\n" in deck)
        self.assertFalse(" m=" in deck)
        self.assertTrue("tran 5e-11 " in deck)
        self.assertEqual(len(edges), model_thresholds.LEAD_EDGES + 81)
        self.assertAlmostEqual(levels[-1], 4e-3)

    def test_trip_search_of_every_comparator_in_turn(self):
        m = model_thresholds
        zeros = [(k - 3) * 0.025 for k in range(7)]
        deck = m.frontend_search_deck("h.spice", "n.spice", "r.spice", zeros, "t.txt")
        self.assertEqual(deck.count(" clk vbn_pre q"), 7)
        self.assertNotIn("Vid ", deck)
        self.assertNotIn(".param vid", deck)
        self.assertIn("Esrcp srcp 0 vol='0.6 + 0.5*v(vid)'\n", deck)
        self.assertIn("Bo6 0 o6 I = v(step6) * (1 - 2*v(q6)/v(vdda))\n", deck)
        self.assertIn("v(window3)*v(o3)", deck)
        self.assertIn("wrdata t.txt vdda pin0 ", deck)
        self.assertIn("option klu\n", deck)
        edges = m.trip_edges()
        self.assertEqual(edges.shape, (7, m.TRIP_LEAD_EDGES + m.TRIP_DECISIONS))
        self.assertAlmostEqual(edges[1][0] - edges[0][-1], m.PERIOD)

        def points(name):
            text = re.search(rf"^V{name} \S+ 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
            return [float(value) for value in text[0::2]], [float(value) for value in text[1::2]]

        # each step's charge is that step of the search, the first after the lead edge
        times, currents = points("step2")
        self.assertEqual(len(currents), 1 + 4 * m.TRIP_DECISIONS)
        self.assertAlmostEqual(times[1], edges[2][m.TRIP_LEAD_EDGES] + m.STEP_START, delta=1e-15)
        self.assertAlmostEqual(currents[2] * (m.STEP_STOP - m.STEP_START) / m.STEP_CAPACITANCE,
                               m.TRIP_WINDOW / 2)
        self.assertAlmostEqual(currents[6], currents[2] / 2)
        # the input jumps to comparator 3's zero after comparator 2's last edge
        times, levels = points("base")
        index = levels.index(zeros[3])
        self.assertAlmostEqual(times[index], edges[2][-1] + m.STEP_STOP, delta=1e-15)
        self.assertAlmostEqual(levels[index - 1], zeros[2])
        times, weights = points("window3")
        self.assertEqual(weights, [0, 0, 1, 1, 0])

    def test_fine_deck_sweeps_around_each_trip_point(self):
        centres = [(k - 3) * 0.025 + 1e-4 for k in range(7)]
        deck = model_thresholds.frontend_fine_deck("h.spice", "n.spice", "r.spice", centres,
                                                   [f"f{k}.txt" for k in range(7)])
        self.assertIn("dc Vid -0.0754 -0.0744 0.0001\n", deck)
        self.assertIn("wrdata f6.txt vid pin\n", deck)
        self.assertEqual(deck.count(" 0 8f\n"), 14)


class CommandTest(unittest.TestCase):
    def test_unset_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(model_thresholds.main(), 0)

    def test_failed_simulation_prints_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {
                "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                "SIGNOFF_NETLIST": os.path.join(folder, "missing.spice"),
                "SIGNOFF_DIR": folder,
            }
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(output), \
                    contextlib.redirect_stderr(io.StringIO()), \
                    mock.patch.object(ngspice_batch.subprocess, "run", return_value=mock.Mock(returncode=1)):
                status = model_thresholds.main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("=", output.getvalue())


if __name__ == "__main__":
    unittest.main()
