import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bench import flow, logic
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


class Cells(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(flow.synthesis_cells(case("flow_synth_stat_good.txt")), 2187)

    def test_garbled_or_empty_fails(self):
        for text in (case("flow_synth_stat_garbled.txt"), ""):
            with self.assertRaises(FlowError):
                flow.synthesis_cells(text)

    def test_second_count_fails(self):
        text = case("flow_synth_stat_good.txt")
        with self.assertRaises(FlowError):
            flow.synthesis_cells(text + "     2187 3.12E+04 cells\n")


class Annotation(unittest.TestCase):
    def test_known_share(self):
        self.assertAlmostEqual(flow.annotated_pct(case("flow_activity_good.rpt")), 0.8, places=9)

    def test_share_follows_the_vcd_count(self):
        self.assertAlmostEqual(flow.annotated_pct("vcd 9920\nunannotated 80\n"), 99.2, places=9)

    def test_garbled_or_empty_fails(self):
        for name in ("flow_activity_garbled.rpt", "flow_activity_unread.rpt"):
            with self.subTest(name), self.assertRaises(FlowError):
                flow.annotated_pct(case(name))
        with self.assertRaises(FlowError):
            flow.annotated_pct("")

    def test_wrapped_count_fails(self):
        with self.assertRaises(FlowError):
            flow.annotated_pct(f"vcd 80\nunannotated {2 ** 64 - 5}\n")

    def test_clock_off_its_rate_fails(self):
        flow.vcd_clock_check(case("flow_power_good.log"))
        for text in (case("flow_power_off_rate.log"), ""):
            with self.assertRaises(FlowError):
                flow.vcd_clock_check(text)


def cycles(times_ns, lock):
    return [logic.Cycle(index, time, 0.0, 128.0, 128, 4, 5, lock(time), 0, 0.0)
            for index, time in enumerate(times_ns)]


class ActivityWindow(unittest.TestCase):
    def trace(self, lock_ns, unlock_ns=None, end_ns=35000.0):
        trace = logic.Trace()
        trace.cycles = cycles(range(20, int(end_ns), 20),
                              lambda time: int(time >= lock_ns and (unlock_ns is None or time < unlock_ns)))
        trace.events = [("enable", 220.0), ("lock", lock_ns)]
        if unlock_ns is not None:
            trace.events.append(("unlock", unlock_ns))
        trace.events.append(("end", end_ns))
        return trace

    def test_locked_run_passes(self):
        flow.activity_window(self.trace(20500.0), 30000.0)

    def test_late_lock_fails(self):
        with self.assertRaises(FlowError):
            flow.activity_window(self.trace(31000.0), 30000.0)

    def test_lost_lock_fails(self):
        for unlock in (25000.0, 32000.0):
            with self.subTest(unlock), self.assertRaises(FlowError):
                flow.activity_window(self.trace(20500.0, unlock), 30000.0)

    def test_run_ending_before_the_dump_fails(self):
        with self.assertRaises(FlowError):
            flow.activity_window(self.trace(20500.0, end_ns=29000.0), 30000.0)


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        self.reports = self.work / flow.REPORTS
        self.logs = self.work / flow.LOGS
        self.reports.mkdir(parents=True)
        self.logs.mkdir(parents=True)

    def place_every_report(self):
        shutil.copy(CASES / "flow_timing_good.log", self.work / "timing.log")
        shutil.copy(CASES / "flow_power_good.log", self.work / "power.log")
        shutil.copy(CASES / "flow_route_good.json", self.logs / "5_2_route.json")
        shutil.copy(CASES / "flow_power_good.rpt", self.reports / "logic_power.rpt")
        shutil.copy(CASES / "flow_synth_stat_good.txt", self.reports / "synth_stat.txt")
        shutil.copy(CASES / "flow_activity_good.rpt", self.reports / "logic_activity.rpt")

    def test_every_figure_from_known_reports(self):
        self.place_every_report()
        values = flow.figures(self.work)
        self.assertEqual(values["setup_slack_ns"], 1.2345)
        self.assertEqual(values["hold_slack_ns"], 0.08)
        self.assertEqual(values["violations"], 5)
        self.assertEqual(values["core_area_um2"], 385000.0)
        self.assertEqual(values["cells"], 2187)
        self.assertAlmostEqual(values["power_mw"], 0.4123, places=6)
        self.assertAlmostEqual(values["annotated_pct"], 0.8, places=9)

    def test_missing_reports_give_no_figure(self):
        values = flow.figures(self.work)
        self.assertEqual(set(values), {"setup_slack_ns", "hold_slack_ns", "violations", "core_area_um2", "cells",
                                       "power_mw", "annotated_pct"})
        self.assertTrue(all(value is None for value in values.values()))

    def test_missing_route_metrics_give_no_violations(self):
        shutil.copy(CASES / "flow_timing_good.log", self.work / "timing.log")
        values = flow.figures(self.work)
        self.assertIsNone(values["violations"])
        self.assertEqual(values["setup_slack_ns"], 1.2345)

    def test_missing_synthesis_report_gives_no_cells(self):
        self.place_every_report()
        (self.reports / "synth_stat.txt").unlink()
        values = flow.figures(self.work)
        self.assertIsNone(values["cells"])
        self.assertEqual(values["hold_slack_ns"], 0.08)

    def test_power_without_a_clean_vcd_read_is_missing(self):
        self.place_every_report()
        shutil.copy(CASES / "flow_power_off_rate.log", self.work / "power.log")
        self.assertIsNone(flow.figures(self.work)["power_mw"])
        (self.work / "power.log").unlink()
        self.assertIsNone(flow.figures(self.work)["power_mw"])

    def test_missing_annotation_report_gives_no_share(self):
        self.place_every_report()
        (self.reports / "logic_activity.rpt").unlink()
        self.assertIsNone(flow.figures(self.work)["annotated_pct"])


class Folder(unittest.TestCase):
    def test_signoff_folder_needs_header_and_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* header\n")
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(header)}
            with mock.patch.dict("os.environ", environment, clear=True), self.assertRaises(FlowError):
                flow.work_folder()
            environment["SIGNOFF_NETLIST"] = str(Path(folder) / "missing.spice")
            with mock.patch.dict("os.environ", environment, clear=True), self.assertRaises(FlowError):
                flow.work_folder()
            environment["SIGNOFF_NETLIST"] = str(header)
            with mock.patch.dict("os.environ", environment, clear=True):
                self.assertEqual(flow.work_folder(), Path(folder) / "flow")

    def test_own_folder_outside_signoff(self):
        with mock.patch.dict("os.environ", {}, clear=True):
            self.assertEqual(flow.work_folder(), flow.ROOT / "build/flow")


if __name__ == "__main__":
    unittest.main()
