import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import flow
from bench.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class Timing(unittest.TestCase):
    def test_known_report(self):
        results = flow.parse_results(case("flow_timing_good.log"))
        self.assertEqual(flow.worst_slack(results, "setup_ns"), 1.2345)
        self.assertEqual(flow.worst_slack(results, "hold_ns"), 0.08)
        self.assertEqual(flow.block_figure(results, "antenna_nets"), 2)
        self.assertEqual(flow.block_figure(results, "core_area_um2"), 385000.0)

    def test_worst_corner_in_both_orders(self):
        for slow, fast in ((0.3, -0.2), (-0.2, 0.3)):
            results = {("slow", "setup_ns"): slow, ("fast", "setup_ns"): fast}
            self.assertEqual(flow.worst_slack(results, "setup_ns"), -0.2)
            self.assertEqual(flow.worst_slack(results, "setup_ns", ("fast", "slow")), -0.2)

    def test_garbled_line_fails(self):
        with self.assertRaises(FlowError):
            flow.parse_results(case("flow_timing_garbled.log"))

    def test_missing_corner_fails(self):
        results = flow.parse_results(case("flow_timing_one_corner.log"))
        with self.assertRaises(FlowError):
            flow.worst_slack(results, "setup_ns")

    def test_untimed_design_fails(self):
        results = flow.parse_results(case("flow_timing_untimed.log"))
        with self.assertRaises(FlowError):
            flow.worst_slack(results, "hold_ns")

    def test_repeated_figure_fails(self):
        with self.assertRaises(FlowError):
            flow.parse_results("flow_result slow setup_ns 1.0\nflow_result slow setup_ns 2.0\n")


class Route(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(flow.route_drc_errors(case("flow_route_good.json")), 3)

    def test_garbled_or_cut_fails(self):
        for name in ("flow_route_garbled.json", "flow_route_cut.json"):
            with self.subTest(name), self.assertRaises(FlowError):
                flow.route_drc_errors(case(name))


class Power(unittest.TestCase):
    def test_known_total(self):
        self.assertAlmostEqual(flow.total_power_mw(case("flow_power_good.rpt")), 0.4123, places=6)

    def test_garbled_or_empty_fails(self):
        for text in (case("flow_power_garbled.rpt"), ""):
            with self.assertRaises(FlowError):
                flow.total_power_mw(text)


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        self.reports = self.work / "reports"
        self.logs = self.work / "logs"
        self.reports.mkdir()
        self.logs.mkdir()
        patches = [mock.patch.object(flow, "WORK", self.work), mock.patch.object(flow, "REPORTS", self.reports),
                   mock.patch.object(flow, "LOGS", self.logs), mock.patch.object(flow, "ROOT", self.work)]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)

    def test_every_figure_from_known_reports(self):
        shutil.copy(CASES / "flow_timing_good.log", self.work / "timing.log")
        shutil.copy(CASES / "flow_route_good.json", self.logs / "5_2_route.json")
        shutil.copy(CASES / "flow_power_good.rpt", self.reports / "logic_power.rpt")
        values = flow.figures()
        self.assertEqual(values["setup_slack_ns"], 1.2345)
        self.assertEqual(values["hold_slack_ns"], 0.08)
        self.assertEqual(values["violations"], 5)
        self.assertEqual(values["core_area_um2"], 385000.0)
        self.assertAlmostEqual(values["power_mw"], 0.4123, places=6)

    def test_missing_reports_give_no_figure(self):
        values = flow.figures()
        self.assertEqual(set(values), {"setup_slack_ns", "hold_slack_ns", "violations", "core_area_um2", "power_mw"})
        self.assertTrue(all(value is None for value in values.values()))

    def test_missing_route_metrics_give_no_violations(self):
        shutil.copy(CASES / "flow_timing_good.log", self.work / "timing.log")
        values = flow.figures()
        self.assertIsNone(values["violations"])
        self.assertEqual(values["setup_slack_ns"], 1.2345)


if __name__ == "__main__":
    unittest.main()
