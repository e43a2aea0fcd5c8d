import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import encoder_flow as flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


class CornerSlackTest(unittest.TestCase):
    def test_known_report(self):
        slack = flow.read_corner_slack(case("encoder_flow_corner_slack.rpt"))
        self.assertEqual(slack["slow"], {"setup": -2.8488, "hold": 1.0039})
        self.assertEqual(slack["fast"], {"setup": 0.5881, "hold": 0.2774})

    def test_worst_of_both_corners(self):
        slack = flow.read_corner_slack(case("encoder_flow_corner_slack.rpt"))
        self.assertEqual(flow.worst_slack(slack, "setup"), ("slow", -2.8488))
        self.assertEqual(flow.worst_slack(slack, "hold"), ("fast", 0.2774))

    def test_worst_in_the_other_order(self):
        slack = flow.read_corner_slack(case("encoder_flow_corner_slack_swapped.rpt"))
        self.assertEqual(flow.worst_slack(slack, "setup"), ("fast", -0.25))
        self.assertEqual(flow.worst_slack(slack, "hold"), ("slow", 0.15))

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_corner_slack(case("no_such.rpt"))

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_corner_slack(case("encoder_flow_corner_slack_garbled.rpt"))

    def test_truncated_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_corner_slack(case("encoder_flow_corner_slack_truncated.rpt"))

    def test_block_without_paths_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_corner_slack(case("encoder_flow_corner_slack_no_paths.rpt"))


class RouteTest(unittest.TestCase):
    def violations(self, name):
        path = case(name)
        return flow.route_violations(flow.read_json(path), path)

    def test_clean_route(self):
        self.assertEqual(self.violations("encoder_flow_route.json"), 0)

    def test_drc_and_antenna_add(self):
        self.assertEqual(self.violations("encoder_flow_route_violations.json"), 4)

    def test_garbled_metrics_fail(self):
        with self.assertRaises(flow.FlowError):
            self.violations("encoder_flow_route_garbled.json")

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            self.violations("encoder_flow_final.json")

    def test_missing_metrics_fail(self):
        with self.assertRaises(flow.FlowError):
            self.violations("no_such.json")


class FiguresTest(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.logs = os.path.join(self.work, "logs", flow.PLATFORM, flow.DESIGN, "base")
        self.reports = os.path.join(self.work, "reports", flow.PLATFORM, flow.DESIGN, "base")
        os.makedirs(self.logs)
        os.makedirs(self.reports)

    def tearDown(self):
        shutil.rmtree(self.work)

    def lay_out(self, route="encoder_flow_route.json", final="encoder_flow_final.json",
                corners="encoder_flow_corner_slack.rpt"):
        for source, folder, name in ((route, self.logs, "5_2_route.json"),
                                     (final, self.logs, "6_report.json"),
                                     (corners, self.reports, "6_corner_slack.rpt")):
            if source:
                shutil.copy(case(source), os.path.join(folder, name))

    def test_figures_of_a_finished_flow(self):
        self.lay_out()
        result = flow.figures(self.work)
        self.assertEqual(result["route_violations"], 0)
        self.assertEqual(result["setup_slack_ns"], -2.8488)
        self.assertEqual(result["hold_slack_ns"], 0.2774)

    def test_reports_of_another_run_fail(self):
        self.lay_out(final="encoder_flow_final_other_run.json")
        with self.assertRaises(flow.FlowError):
            flow.figures(self.work)

    def test_missing_corner_report_fails(self):
        self.lay_out(corners=None)
        with self.assertRaises(flow.FlowError):
            flow.figures(self.work)

    def test_missing_route_metrics_fail(self):
        self.lay_out(route=None)
        with self.assertRaises(flow.FlowError):
            flow.figures(self.work)

    def test_main_fails_without_flow(self):
        saved = os.environ.pop("FLOW_HOME", None)
        out, err = io.StringIO(), io.StringIO()
        try:
            with redirect_stdout(out), redirect_stderr(err):
                status = flow.main(["encoder_flow.py", self.work])
        finally:
            if saved is not None:
                os.environ["FLOW_HOME"] = saved
        self.assertEqual(status, 1)
        self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
