import contextlib
import io
import math
import sys
import tempfile
import types
import unittest
from pathlib import Path

from bench import model
from model import fit

loop_design = fit.loop_design

CASES = Path(__file__).resolve().parent / "cases"


def trace(errors, first_ns=120.0, period_ns=20.0):
    return [{"t_ns": first_ns + period_ns * index, "e_ps": error} for index, error in enumerate(errors)]


def table_of(lines):
    return {key: {code: f0 + kd * code for code in (0, 128, 255)} for key, (f0, kd) in lines.items()}


def known_lines():
    return {(stages, rings): (100.0 * rings / stages * 5 + 3, 0.1 * rings + 0.05 * stages)
            for stages in fit.STAGES for rings in fit.RINGS}


def params_of(lines):
    return {"ref_mhz": 50.0, "ratio": 12, "target_mhz": 600.0, "operating_stages": 5, "operating_rings": 5,
            "step_ps": 31.3, "div_delay_ps": 293.0, "start_delay_ps": 705.0, "retime_delay_ps": 433.0,
            "tdc_settle_ps": 2070.0, "update_delay_ps": 285.0, "drift_pct_per_c": -0.12,
            "dco": {key: value[:2] for key, value in lines.items()}}


class SettleTime(unittest.TestCase):
    def test_known_trace(self):
        # 19 cycles out, then in for 100 cycles; the 20th cycle is at 500 ns
        errors = [900.0 * (-1) ** k for k in range(19)] + [40.0] * 120
        self.assertAlmostEqual(fit.settle_time(trace(errors), 100.0, 3000.0), 0.4)

    def test_excursion_of_either_sign_restarts_the_hold(self):
        for sign in (1, -1):
            errors = [900.0] * 19 + [40.0] * 50 + [sign * 151.0] + [-40.0] * 120
            # the cycle after the excursion is number 71, at 120 + 70 * 20 ns
            self.assertAlmostEqual(fit.settle_time(trace(errors), 100.0, 4000.0), 1.42)

    def test_earlier_and_later_excursions_in_both_orders(self):
        first = [900.0] * 10 + [0.0] * 10 + [-300.0] + [0.0] * 150
        second = [-300.0] * 10 + [0.0] * 10 + [900.0] + [0.0] * 150
        for errors in (first, second):
            self.assertAlmostEqual(fit.settle_time(trace(errors), 100.0, 4000.0), 0.44)

    def test_quiet_spell_inside_calibration_is_not_lock(self):
        errors = [900.0] * 10 + [40.0] * 120 + [-180.0] + [40.0] * 120
        # the cycle after the excursion is number 132
        self.assertAlmostEqual(fit.settle_time(trace(errors), 100.0, 6000.0), 2.64)

    def test_end_time_cuts_the_trace(self):
        errors = [900.0] * 10 + [40.0] * 120 + [-180.0] + [40.0] * 120
        self.assertAlmostEqual(fit.settle_time(trace(errors), 100.0, 2600.0), 0.22)

    def test_threshold_is_inclusive(self):
        errors = [150.0] * 120
        self.assertAlmostEqual(fit.settle_time(trace(errors), 100.0, 3000.0), 0.02)

    def test_never_settling(self):
        errors = [200.0 * (-1) ** k for k in range(300)]
        self.assertIsNone(fit.settle_time(trace(errors), 100.0, 7000.0))

    def test_hold_cut_short_by_the_end_of_the_run(self):
        errors = [900.0] * 19 + [40.0] * 60
        self.assertIsNone(fit.settle_time(trace(errors), 100.0, 2000.0))

    def test_counts_from_the_start_time(self):
        errors = [40.0] * 200
        self.assertAlmostEqual(fit.settle_time(trace(errors), 1000.0, 5000.0), 0.02)


class Harness(unittest.TestCase):
    def test_parses_the_cold_start_case(self):
        cycles, events, regs = fit.parse_harness((CASES / "harness_cold.txt").read_text())
        self.assertEqual(len(cycles), 149)
        self.assertEqual(cycles[0]["e_ps"], -900.0)
        self.assertEqual(cycles[-1]["lock"], 1)
        self.assertEqual(fit.event_time(events, "enable"), 100.0)
        self.assertEqual(regs["mantissa"], 4)
        self.assertEqual(regs["exponent"], 3)
        self.assertAlmostEqual(model.locked_run(cycles, events, regs, 100.0, 3100.0), 0.4)

    def test_padded_numbers(self):
        text = (CASES / "harness_cold.txt").read_text().replace("cycle 1 t_ns", "cycle          1 t_ns   ")
        cycles, _, _ = fit.parse_harness(text)
        self.assertEqual(cycles[0]["k"], 1)
        self.assertEqual(cycles[0]["t_ns"], 120.0)

    def test_unlocked_status_gives_no_figure(self):
        cycles, events, regs = fit.parse_harness((CASES / "harness_cold.txt").read_text())
        self.assertIsNone(model.locked_run(cycles, events, dict(regs, status=0), 100.0, 3100.0))
        self.assertIsNone(model.locked_run(cycles, events, dict(regs, status=3), 100.0, 3100.0))
        self.assertIsNone(model.locked_run(cycles, events + [("unlock", 2000.0)], regs, 100.0, 3100.0))

    def test_garbled_and_missing_lines_fail(self):
        text = (CASES / "harness_cold.txt").read_text()
        broken = {
            "garbled cycle": text.replace("cycle 30 t_ns 700.000 e_ps", "cycle 30 t_ns 700.000 e_ps x"),
            "unknown line": text + "something else\n",
            "assertion": text + "assertion phase error unknown at t_ns 812.000\n",
            "unknown event": text.replace("event lock", "event locked"),
            "no regs": "\n".join(line for line in text.splitlines() if not line.startswith("regs")),
            "no end": text.replace("event end", "event lock"),
            "no cycles": "event enable t_ns 1\nevent end t_ns 2\nregs status 1 codes 1 ring_step 1 mantissa 1 "
                         "exponent 1 gain 1\n",
            "times out of order": text.replace("t_ns 700.000", "t_ns 600.000"),
            "empty": "",
        }
        for name, case in broken.items():
            with self.subTest(name), self.assertRaises(fit.HarnessError):
                fit.parse_harness(case)

    def test_missing_harness_fails(self):
        saved = model.HARNESS
        model.HARNESS = CASES / "absent.vvp"
        try:
            with self.assertRaises(model.BenchError):
                model.run_harness(CASES / "absent.params", 12, 1.0)
        finally:
            model.HARNESS = saved


class Worst(unittest.TestCase):
    def test_picks_the_largest_in_both_orders(self):
        self.assertEqual(fit.worst({8: 12.5, 12: 19.0}), (12, 19.0))
        self.assertEqual(fit.worst({8: 19.0, 12: 12.5}), (8, 19.0))
        self.assertEqual(fit.worst({(9, 20.0): 1.1, (9, -20.0): 3.2}), ((9, -20.0), 3.2))
        self.assertEqual(fit.worst({(9, 20.0): 3.2, (9, -20.0): 1.1}), ((9, 20.0), 3.2))

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.worst({8: 3.0, 9: None})
        with self.assertRaises(fit.FitError):
            fit.worst({})


class Lines(unittest.TestCase):
    def test_known_lines(self):
        lines = known_lines()
        fitted = fit.fit_lines(table_of(lines))
        for key, (f0, kd) in lines.items():
            self.assertAlmostEqual(fitted[key][0], f0, places=6)
            self.assertAlmostEqual(fitted[key][1], kd, places=9)
            self.assertLess(fitted[key][2], 1e-6)

    def test_residual_of_a_bent_line(self):
        table = table_of(known_lines())
        table[(5, 5)][128] += 3.0
        fitted = fit.fit_lines(table)
        # least squares over 0, 128 and 255 puts two thirds of a middle bump on the middle point
        self.assertAlmostEqual(fitted[(5, 5)][2], 2.0, delta=0.01)

    def test_falling_and_missing_points_fail(self):
        table = table_of(known_lines())
        table[(3, 2)] = {0: 300.0, 128: 250.0, 255: 200.0}
        with self.assertRaises(fit.FitError):
            fit.fit_lines(table)
        table = table_of(known_lines())
        del table[(7, 6)][255]
        with self.assertRaises(fit.FitError):
            fit.fit_lines(table)
        table = table_of(known_lines())
        table[(7, 6)][128] = math.nan
        with self.assertRaises(fit.FitError):
            fit.fit_lines(table)


class Params(unittest.TestCase):
    def test_round_trip(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.params"
            path.write_text(fit.format_params(params, "fitted by bench/model.py at the typ corner"))
            self.assertTrue(path.read_text().startswith("# fitted by bench/model.py"))
            again = fit.read_params(path)
        self.assertEqual(again["step_ps"], 31.3)
        self.assertEqual(again["drift_pct_per_c"], -0.12)
        self.assertEqual(len(again["dco"]), 18)
        for key, value in params["dco"].items():
            self.assertAlmostEqual(again["dco"][key][0], value[0], places=6)

    def test_garbled_values_fail(self):
        good = params_of(fit.fit_lines(table_of(known_lines())))
        changes = [{"step_ps": math.nan}, {"step_ps": 300.0}, {"drift_pct_per_c": 2.0}, {"ratio": 11},
                   {"operating_rings": 7}]
        for change in changes:
            with self.subTest(change), self.assertRaises(fit.FitError):
                fit.check_params(dict(good, **change))
        missing = dict(good)
        del missing["tdc_settle_ps"]
        with self.assertRaises(fit.FitError):
            fit.check_params(missing)
        lines = dict(good["dco"])
        del lines[(3, 1)]
        with self.assertRaises(fit.FitError):
            fit.check_params(dict(good, dco=lines))
        lines = {**good["dco"], (5, 4): (900.0, 0.5)}
        with self.assertRaises(fit.FitError):
            fit.check_params(dict(good, dco=lines))

    def test_garbled_file_fails(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        text = fit.format_params(params, "case")
        with tempfile.TemporaryDirectory() as folder:
            for name, broken in (("short", text.replace("dco 5 5 ", "dco 5 ")),
                                 ("word", text.replace("step_ps 31.3", "step_ps fast")),
                                 ("unknown", text + "gain_ps 3\n")):
                path = Path(folder) / f"{name}.params"
                path.write_text(broken)
                with self.subTest(name), self.assertRaises(fit.FitError):
                    fit.read_params(path)
            with self.assertRaises(fit.FitError):
                fit.read_params(Path(folder) / "absent.params")

    def test_committed_corner_files(self):
        for corner in ("typ", "slow", "fast"):
            path = Path(__file__).resolve().parent.parent / "model" / f"{corner}.params"
            if corner != "typ" and not path.exists():
                continue
            with self.subTest(corner):
                text = path.read_text()
                if text.startswith("# fitted by bench/model.py"):
                    self.assertIn(f"at the {corner} corner", text.splitlines()[0])
                    fit.read_params(path)


def scale_gains(mantissa, exponent, fast=False):
    """Stand-in for loop_design.scale_gains where it is not there yet: Kp and KI per TDC step of a scale."""
    kp = (1 + mantissa / 8) * 2.0 ** -exponent
    return (2 * kp, 2 * kp / 64) if fast else (kp, kp / 128)


class ClosedLoop(unittest.TestCase):
    def setUp(self):
        if not hasattr(loop_design, "scale_gains"):
            loop_design.scale_gains = scale_gains
            self.addCleanup(delattr, loop_design, "scale_gains")

    def test_design_scale_gives_the_design_figures(self):
        # Kp G0 = 0.17 at G0 = 0.68 is the scale 1.0 2^-2
        kp, ki = loop_design.scale_gains(0, 2)
        gain = 0.68
        bandwidth, peaking = fit.closed_loop(0, 2, gain, 0.18, 50e6)
        expected = loop_design.bandwidth_peaking(kp * gain, ki * gain, 0.18, 50e6, latency=1)
        self.assertAlmostEqual(bandwidth, expected[0] / 1e6)
        self.assertAlmostEqual(peaking, expected[1])
        self.assertTrue(1.0 < bandwidth < 4.0, bandwidth)
        # twice the plant gain, or an exponent one lower, must show
        double, _ = fit.closed_loop(0, 2, 2 * gain, 0.18, 50e6)
        self.assertGreater(double, 1.5 * bandwidth)
        larger, _ = fit.closed_loop(0, 1, gain, 0.18, 50e6)
        self.assertAlmostEqual(larger, double)

    def test_no_scale_gains_fails(self):
        saved = loop_design.scale_gains
        del loop_design.scale_gains
        try:
            with self.assertRaises(fit.FitError):
                fit.closed_loop(0, 2, 0.68, 0.18, 50e6)
        finally:
            loop_design.scale_gains = saved

    def test_bad_scale_fails(self):
        for mantissa, exponent in ((8, 2), (2, -1), (2.5, 2), (True, 2), (2, 9)):
            with self.subTest((mantissa, exponent)), self.assertRaises(fit.FitError):
                fit.closed_loop(mantissa, exponent, 0.77, 0.1, 50e6)

    def test_plant_gain_and_update_fraction(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        kd = params["dco"][(5, 5)][1]
        self.assertAlmostEqual(fit.plant_gain(params, 5, 5, 12), kd * 1e6 / (31.3e-12 * 600e6 * 50e6))
        self.assertAlmostEqual(fit.plant_gain(params, 5, 5, 8) / fit.plant_gain(params, 5, 5, 12), 1.5)
        # second edge to the done edge plus the update path, over 20 ns
        expected = (2070.0 + 285.0) * 1e-12 * 50e6
        self.assertAlmostEqual(fit.update_fraction(params, 12), expected)

    def test_codes_register_chooses_the_line(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        if not hasattr(loop_design, "scale_gains"):
            loop_design.scale_gains = scale_gains
            self.addCleanup(delattr, loop_design, "scale_gains")
        regs = {"codes": (2 << 12) | (5 << 8) | 131, "mantissa": 2, "exponent": 3, "gain": 3277}
        with contextlib.redirect_stdout(io.StringIO()):
            five = model.loop_figures(params, regs, 12)
        regs["codes"] = (3 << 12) | (5 << 8) | 131
        with contextlib.redirect_stdout(io.StringIO()):
            seven = model.loop_figures(params, regs, 12)
        self.assertNotAlmostEqual(five[0], seven[0], places=2)
        regs["codes"] = (0 << 12) | (5 << 8)
        with self.assertRaises(model.BenchError):
            model.loop_figures(params, regs, 12)
        regs["codes"] = (2 << 12) | (7 << 8)
        with self.assertRaises(model.BenchError):
            model.loop_figures(params, regs, 12)


class Noise(unittest.TestCase):
    def run_budget(self, module):
        saved = sys.modules.get("noise.budget")
        sys.modules["noise.budget"] = module
        printed = io.StringIO()
        try:
            with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(printed):
                corner = types.SimpleNamespace(folder=folder, header="h.spice", netlist="n.spice", name="typ")
                params = params_of(fit.fit_lines(table_of(known_lines())))
                point = {"stages": 5, "rings": 5, "word": 2192, "f0": 497e6, "kd": 0.726e6}
                model.noise_figures(corner, params, point)
        finally:
            if saved is None:
                del sys.modules["noise.budget"]
            else:
                sys.modules["noise.budget"] = saved
        return printed.getvalue()

    def test_figures_are_printed(self):
        def budget(header, netlist, workdir, corner, step, alpha, point):
            self.assertEqual(corner.name, "typ")
            self.assertAlmostEqual(step, 31.3e-12)
            self.assertAlmostEqual(alpha, (2070e-12 + 285e-12) * 50e6)
            self.assertEqual(point["word"], 2192)
            return {"jitter_ps": 7.25, "osc_noise_delta_db": -1.5, "dither_ps": 6.1}
        text = self.run_budget(types.SimpleNamespace(noise_figures=budget))
        self.assertIn("jitter_ps = 7.25", text)
        self.assertIn("# noise dither_ps 6.1", text)
        self.assertIn("osc_noise_delta_db = -1.5", text)

    def test_missing_budget_or_figure_fails(self):
        with self.assertRaises(model.BenchError):
            self.run_budget(None)
        for figures in ({"jitter_ps": 7.25}, {"jitter_ps": "x", "osc_noise_delta_db": 0.0}, None):
            module = types.SimpleNamespace(noise_figures=lambda *args, answer=figures, **keywords: answer)
            with self.subTest(figures), self.assertRaises(model.BenchError):
                self.run_budget(module)


class FitCorner(unittest.TestCase):
    def test_blocks_reach_the_parameter_file_in_their_units(self):
        lines = known_lines()
        temps = []

        def simulate(corner, kit, table, stages, rings, codes, name, temp=None):
            temps.append(temp)
            f0, kd = lines[(stages, rings)]
            scale = 1 - 0.0012 * 20 if temp is not None else 1.0
            return [{"code": code, "mhz": (f0 + kd * code) * scale} for code in codes]

        timing = {"div_delay": 293e-12, "first_dco": 705e-12, "retime_delay": 433e-12, "latency": 1e-9}
        saved = (model.dco.simulate, model.setting.tdc_timing, model.setting.restart)
        model.dco.simulate = simulate
        model.setting.tdc_timing = lambda corner: {"step": 31.3e-12, "capture": 2.21e-9}
        model.setting.restart = lambda corner, point: dict(timing, point=point)
        try:
            with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
                corner = types.SimpleNamespace(folder=Path(folder), name="typ", temp=25.0, vdd=1.2,
                                               kit=lambda: Path(folder) / "kit.spice")
                params, fitted, point = model.fit_corner(corner)
        finally:
            model.dco.simulate, model.setting.tdc_timing, model.setting.restart = saved
        self.assertEqual([temp for temp in temps if temp is not None], [45.0])
        self.assertAlmostEqual(params["tdc_settle_ps"], 2210.0)
        self.assertAlmostEqual(params["drift_pct_per_c"], -0.12, places=9)
        self.assertAlmostEqual(params["step_ps"], 31.3)
        self.assertAlmostEqual(params["div_delay_ps"], 293.0)
        self.assertAlmostEqual(params["start_delay_ps"], 705.0)
        self.assertAlmostEqual(params["retime_delay_ps"], 433.0)
        self.assertAlmostEqual(params["dco"][(5, 5)][1], lines[(5, 5)][1])
        self.assertEqual(len(params["dco"]), 18)
        f0, kd = lines[(point["stages"], point["rings"])]
        self.assertEqual(point["word"], round((600 - f0) / kd * 16))
        self.assertAlmostEqual(point["f0"], f0 * 1e6, delta=1.0)


if __name__ == "__main__":
    unittest.main()
