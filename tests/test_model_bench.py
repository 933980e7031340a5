import contextlib
import io
import math
import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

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
            "tdc_settle_ps": 1070.0, "update_delay_ps": 285.0, "drift_pct_per_c": -0.12,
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
        self.assertEqual(regs["track_kp"], 1242)
        self.assertEqual(regs["track_ki"], 958)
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
            "no cycles": "event enable t_ns 1\nevent end t_ns 2\nregs status 1 codes 1 ring_step 1 track_kp 1 "
                         "track_ki 1 gain 1\n",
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
        del lines[(5, 5)]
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


class Subsets(unittest.TestCase):
    def test_measured_settings_only(self):
        good = params_of(fit.fit_lines(table_of(known_lines())))
        lines = {key: value for key, value in good["dco"].items() if key[0] == 5 and key[1] >= 4}
        fit.check_params(dict(good, dco=lines))
        # the mid-code frequency must still rise over the ring counts that are there
        with self.assertRaises(fit.FitError):
            fit.check_params(dict(good, dco={**lines, (5, 6): (100.0, 0.5)}))

    def test_curve_and_drift_round_trip(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        params.update(startup_pct=0.166, startup_ns=39.4, curve={(5, 5): [(0, 560.0), (97, 650.0), (98, 651.2)]})
        text = fit.format_params(params, "fitted by bench/model.py at the typ corner")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.params"
            path.write_text(text)
            again = fit.read_params(path)
        self.assertEqual(again["curve"], params["curve"])
        self.assertEqual((again["startup_pct"], again["startup_ns"]), (0.166, 39.4))

    def test_garbled_curve_or_drift_fails(self):
        good = params_of(fit.fit_lines(table_of(known_lines())))
        for change in ({"curve": {(5, 5): [(97, 650.0)]}}, {"curve": {(9, 5): [(97, 650.0), (98, 651.0)]}},
                       {"curve": {(5, 5): [(97, 650.0), (300, 651.0)]}}, {"startup_pct": 0.2},
                       {"startup_pct": 0.2, "startup_ns": -1.0}, {"startup_pct": math.nan, "startup_ns": 40.0}):
            with self.subTest(change), self.assertRaises(fit.FitError):
                fit.check_params(dict(good, **change))


def drifting_edges(frequency, pct, tau, count, ripple=0.0):
    """Edges of a ring at f (1 + pct / 100 exp(-t / tau)) from zero, with a 12-period phase ripple in s."""
    cycles = np.arange(count, dtype=float)
    time = cycles / frequency
    for _ in range(40):
        gained = frequency * (time + pct / 100 * tau * -np.expm1(-time / tau))
        time -= (gained - cycles) / (frequency * (1 + pct / 100 * np.exp(-time / tau)))
    return time + ripple * np.sin(2 * np.pi * cycles / 12)


class StartupDrift(unittest.TestCase):
    def test_known_drift(self):
        pct, ns, frequency, residual = fit.startup_drift(drifting_edges(600e6, 0.17, 40e-9, 61))
        self.assertAlmostEqual(pct, 0.17, delta=0.002)
        self.assertAlmostEqual(ns, 40.0, delta=0.5)
        self.assertAlmostEqual(frequency / 600e6, 1.0, delta=1e-7)
        self.assertLess(residual, 1e-6)

    def test_sign_and_size(self):
        for pct in (0.34, -0.34, 0.085):
            with self.subTest(pct):
                found, ns, _, _ = fit.startup_drift(drifting_edges(400e6, pct, 20e-9, 61))
                self.assertAlmostEqual(found, pct, delta=0.005)
                self.assertAlmostEqual(ns, 20.0, delta=0.5)

    def test_ripple_of_the_divider(self):
        pct, ns, frequency, _ = fit.startup_drift(drifting_edges(600e6, 0.17, 40e-9, 61, ripple=0.3e-12))
        self.assertAlmostEqual(pct, 0.17, delta=0.02)
        self.assertAlmostEqual(ns, 40.0, delta=6.0)
        self.assertAlmostEqual(frequency / 600e6, 1.0, delta=5e-5)

    def test_no_drift(self):
        pct, _, frequency, _ = fit.startup_drift(np.arange(60) / 500e6)
        self.assertAlmostEqual(pct, 0.0, delta=1e-6)
        self.assertAlmostEqual(frequency, 500e6, delta=1.0)

    def test_unsettled_short_or_garbled_runs_fail(self):
        with self.assertRaises(fit.FitError):
            fit.startup_drift(drifting_edges(600e6, 0.17, 400e-9, 61))
        with self.assertRaises(fit.FitError):
            fit.startup_drift(np.arange(15) / 500e6)
        edges = np.arange(60) / 500e6
        edges[30] = edges[29]
        with self.assertRaises(fit.FitError):
            fit.startup_drift(edges)
        edges[30] = math.nan
        with self.assertRaises(fit.FitError):
            fit.startup_drift(edges)

    def test_settled_frequency_takes_the_drift_out(self):
        edges = drifting_edges(600e6, 0.5, 20e-9, 40)
        for first, last in ((2, 6), (20, 38)):
            with self.subTest(first):
                measured = (last - first) / (edges[last] - edges[first])
                settled = fit.settled_frequency(edges[first], edges[last], last - first, (0.5, 20.0))
                self.assertGreater(measured, settled)
                self.assertAlmostEqual(settled / 600e6, 1.0, delta=1e-9)
        self.assertAlmostEqual(fit.settled_frequency(1e-9, 11e-9, 5, (0.0, 1.0)), 5e8, delta=1e-3)
        with self.assertRaises(fit.FitError):
            fit.settled_frequency(11e-9, 1e-9, 5, (0.5, 20.0))


def mids(values):
    return lambda stages, rings: values[(stages, rings)]


class BandSearch(unittest.TestCase):
    # seven stages reach 600 MHz only at six rings; five stages at four
    VALUES = {**{(7, rings): 110.0 * rings for rings in fit.RINGS}, **{(5, rings): 160.0 * rings for rings in fit.RINGS},
              **{(3, rings): 250.0 * rings for rings in fit.RINGS}}

    def test_exact_comparisons(self):
        tried, chosen = fit.band_search(mids(self.VALUES), 600.0, 0.0)
        self.assertEqual(chosen, {(7, 5)})
        self.assertEqual(tried, {(7, 6), (7, 3), (7, 4), (7, 5)})
        tried, chosen = fit.band_search(mids(self.VALUES), 700.0, 0.0)
        self.assertEqual(chosen, {(5, 4)})
        self.assertEqual(tried, {(7, 6), (5, 6), (5, 3), (5, 5), (5, 4)})

    def test_nearer_count_in_both_orders(self):
        values = {**self.VALUES, (5, 4): 720.0, (5, 3): 500.0}
        self.assertEqual(fit.band_search(mids(values), 700.0, 0.0)[1], {(5, 4)})
        values = {**self.VALUES, (5, 4): 900.0, (5, 3): 690.0}
        self.assertEqual(fit.band_search(mids(values), 700.0, 0.0)[1], {(5, 3)})

    def test_close_comparisons_go_both_ways(self):
        # 660 MHz at seven stages and six rings lies 1% under 666.7 MHz
        values = {**self.VALUES, (7, 6): 660.0}
        tried, chosen = fit.band_search(mids(values), 666.7, 2 / 64)
        self.assertEqual(fit.band_search(mids(values), 666.7, 0.0)[1], {(5, 4)})
        self.assertIn((7, 6), chosen)
        self.assertIn((5, 4), chosen)
        self.assertLessEqual({(5, 6), (7, 3), (7, 5)}, tried)

    def test_no_setting_reaches(self):
        tried, chosen = fit.band_search(mids(self.VALUES), 2000.0, 0.0)
        self.assertEqual(chosen, set())
        self.assertEqual(tried, {(7, 6), (5, 6), (3, 6)})


class DeckFiles(unittest.TestCase):
    def test_windows_from_the_parameters(self):
        values = model.read_deck_params(CASES / "model_deck")
        codes, bounds = model.deck_windows(values)
        self.assertEqual(codes, [0, 128, 255])
        self.assertEqual(bounds, [6e-10, 8.74114250594586e-09, 1.4955865055396906e-08, 2.052077254420175e-08])

    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            text = (CASES / "model_deck" / "params.spice").read_text()
            (Path(folder) / "params.spice").write_text(text.replace(".param code2=128", ".param code2 128"))
            with self.assertRaises(model.SimulationError):
                model.read_deck_params(folder)
            (Path(folder) / "params.spice").write_text(text.replace(".param start2=", ".param begin2="))
            with self.assertRaises(KeyError):
                model.deck_windows(model.read_deck_params(folder))
            with self.assertRaises(FileNotFoundError):
                model.read_deck_params(Path(folder) / "absent")

    def test_schedule(self):
        params, bounds = model.schedule([96, 97, 98], [600.0, 601.0, 602.0], 4)
        self.assertEqual([params[f"code{index}"] for index in range(1, 8)], [96, 97, 98, 98, 98, 98, 98])
        self.assertEqual(bounds[:3], [params["release"], params["start2"], params["start3"]])
        self.assertAlmostEqual(params["tmax"], 1 / (602e6 * model.dco.STEPS))
        # the first window holds its settling edge and four periods, the others wait out the code change
        self.assertAlmostEqual(bounds[1] - bounds[0], model.dco.MARGIN * 6 / 600e6)
        self.assertAlmostEqual(bounds[2] - bounds[1], model.dco.QUIET + model.dco.MARGIN * 5 / 601e6)
        self.assertGreater(params["start4"], params["tstop"])
        params, bounds = model.schedule([97], [600.0], 2, first_ns=100.0)
        self.assertAlmostEqual(bounds[1] - bounds[0], 100e-9)
        with self.assertRaises(model.SimulationError):
            model.schedule(list(range(8)), [600.0] * 8, 4)


def write_run(folder, codes, frequencies, drift, first_window=None, slope=0.0, release=0.6e-9, delay=0.7e-9):
    """A run of the DCO bench's deck with known edges: codes in turn at the given settled frequencies,
    with the start-up drift (percent, s) and a slope (a fraction a second) from the first edge.
    Returns the window bounds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pct, tau = drift
    lengths = [first_window or 1.3e-9 + 6 / frequencies[0]]
    lengths += [model.dco.QUIET + 6 / hertz for hertz in frequencies[1:]]
    starts = list(release + np.cumsum([0.0] + lengths[:-1]))
    stop = release + sum(lengths)
    first = release + delay

    # phase in cycles from the first edge, exact for the drift, piece by piece over the windows
    def phase(time):
        total, rates = 0.0, list(zip(starts, frequencies))
        for index, (start, hertz) in enumerate(rates):
            end = rates[index + 1][0] if index + 1 < len(rates) else math.inf
            low, high = max(start, first), min(end, time)
            if high > low:
                total += hertz * (high - low + pct / 100 * tau * (math.exp(-(low - first) / tau)
                                                                    - math.exp(-(high - first) / tau))
                                  + slope * ((high - first) ** 2 - (low - first) ** 2) / 2)
        return total

    edges, count = [first], 1
    while True:
        low, high = edges[-1], edges[-1] + 2 / min(frequencies)
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle) < count else (low, middle)
        if high > stop:
            break
        edges.append(high)
        count += 1
    # a trapezoid at 1.2 V with 10 ps ramps, sampled every 5 ps and at every ramp corner
    ramp, vdd = 10e-12, 1.2
    corners = [(0.0, 0.0)]
    for rise, fall in zip(edges, [(a + b) / 2 for a, b in zip(edges, edges[1:] + [edges[-1] + 1 / frequencies[-1]])]):
        corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    grid = np.union1d(np.arange(0.0, stop, 5e-12), [time for time, _ in corners if time < stop])
    clock = np.interp(grid, *zip(*corners))
    reference = np.interp(grid, [0.0, release - 50e-12, release + 50e-12, stop], [0.0, 0.0, vdd, vdd])
    hold = np.interp(grid, [0.0, release - 0.5e-9, release - 0.45e-9, stop], [vdd, vdd, 0.0, 0.0])
    np.savetxt(folder / model.dco.WAVES, np.column_stack((grid, clock, reference, hold, np.zeros_like(grid))))
    values = {"release": release, "tstop": stop, "tmax": 5e-12}
    for index in range(model.dco.WINDOWS):
        values[f"code{index + 1}"] = codes[min(index, len(codes) - 1)]
        if index:
            values[f"start{index + 1}"] = starts[index] if index < len(codes) else stop + 1e-9 * index
    (folder / "params.spice").write_text("".join(f".param {key}={value}\n" for key, value in values.items()))
    return starts + [stop]


class KnownRun(unittest.TestCase):
    CODES = (0, 128, 255)
    HERTZ = (500e6, 600e6, 700e6)

    def test_window_frequencies_take_out_the_drift(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "s5_r5"
            bounds = write_run(run, self.CODES, self.HERTZ, (0.5, 20e-9))
            found = model.window_frequencies(run, 1.2, list(self.CODES), bounds, 2, (0.5, 20.0))
        for (code, measured, settled, _), hertz in zip(found, self.HERTZ):
            with self.subTest(code):
                # measured within 20 ns of the first edge, the ring runs 0.2 to 0.5 percent fast
                self.assertGreater(measured / hertz - 1, 0.001)
                self.assertAlmostEqual(settled / hertz, 1.0, delta=2e-6)

    def test_settled_sweep_from_the_run_files(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = types.SimpleNamespace(folder=Path(folder), vdd=1.2)
            bounds = write_run(Path(folder) / "s5_r5", self.CODES, self.HERTZ, (0.5, 20e-9))
            found = model.window_frequencies(Path(folder) / "s5_r5", 1.2, list(self.CODES), bounds, 2, (0.0, 1.0))
            measured = {code: hertz / 1e6 for code, hertz, _, _ in found}
            settled = model.settled_sweep(corner, 5, 5, measured, (0.5, 20.0))
            for code, hertz in zip(self.CODES, self.HERTZ):
                self.assertAlmostEqual(settled[code], hertz / 1e6, delta=0.002)
            # a sweep that the files do not hold, or no files at all, fails
            with self.assertRaises(model.SimulationError):
                model.settled_sweep(corner, 5, 5, {**measured, 128: measured[128] * 1.001}, (0.5, 20.0))
            with self.assertRaises(model.SimulationError):
                model.settled_sweep(corner, 5, 4, measured, (0.5, 20.0))

    def test_repeated_code_takes_out_a_slow_drift(self):
        codes = [170, 169, 171, 164, 163, 165, 170]
        hertz = [400e6, 399.4e6, 401.1e6, 396e6, 395.5e6, 396.6e6, 400e6]
        saved = model.run_codes
        with tempfile.TemporaryDirectory() as folder:
            # the ring slows by 0.3% in 100 ns on top of the start-up drift that the bench knows
            bounds = write_run(folder, codes, hertz, (0.2, 40e-9), slope=-0.003 / 100e-9)
            model.run_codes = lambda *args, **keywords: (Path(folder), bounds)
            try:
                corner = types.SimpleNamespace(vdd=1.2)
                points, rate = model.measure_codes(corner, None, 7, 3, codes, hertz, "curve", (0.2, 40.0))
                plain = model.window_frequencies(folder, 1.2, codes, bounds, model.CURVE_PERIODS, (0.2, 40.0))
            finally:
                model.run_codes = saved
        self.assertAlmostEqual(rate * 100e-9, -0.003, delta=0.0002)
        for code, value in zip(codes, hertz):
            self.assertAlmostEqual(points[code] / points[170], value / 400e6, delta=1e-5)
        # without the repeated code the slope would show as a step of a fifth of an LSB between runs
        steps = {code: settled for code, _, settled, _ in plain[:-1]}
        self.assertGreater(abs(steps[171] / steps[170] - 401.1 / 400), 2e-4)
        with self.assertRaises(model.SimulationError):
            model.measure_codes(types.SimpleNamespace(vdd=1.2), None, 7, 3, codes[:-1], hertz[:-1], "curve", (0.2, 40.0))

    def test_start_up_drift_from_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            bounds = write_run(Path(folder), (97,), (600e6,), (0.17, 40e-9), first_window=100e-9)
            _, edges, first = model.ring_edges(folder, 1.2)
        self.assertAlmostEqual(first, 1.3e-9, delta=1e-15)
        pct, ns, hertz, _ = fit.startup_drift(edges[(edges >= first) & (edges < bounds[1])])
        self.assertAlmostEqual(pct, 0.17, delta=0.01)
        self.assertAlmostEqual(ns, 40.0, delta=4.0)
        self.assertAlmostEqual(hertz / 600e6, 1.0, delta=5e-6)


class CurveRuns(unittest.TestCase):
    def test_a_new_run_replaces_the_points_around_its_base(self):
        runs = []

        def measure(corner, kit, stages, rings, codes, expected, name, startup):
            runs.append(codes)
            return {code: 500.0 + code for code in codes[:-1]}, 0.0

        fitted = model.Fitted(None, None, types.SimpleNamespace(table={}), (0.2, 40.0))
        fitted.mhz = lambda stages, rings, code: 400.0 + code
        fitted.add_local(7, 5, {95: 1.0, 96: 2.0, 97: 3.0, 160: 4.0})
        saved = model.measure_codes
        model.measure_codes = measure
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                fitted.curve_run(7, 5, [98, 164, 30])
        finally:
            model.measure_codes = saved
        self.assertEqual(runs, [[98, 97, 99, 100, 98], [164, 163, 165, 166, 164], [30, 29, 31, 32, 30]])
        self.assertEqual(fitted.local[(7, 5)],
                         {code: 500.0 + code for code in (29, 30, 31, 32, 97, 98, 99, 100, 163, 164, 165, 166)})


    def test_sweep_points_near_the_curve_are_left_out(self):
        fitted = model.Fitted(None, None, types.SimpleNamespace(table={(7, 4): {}}), (0.2, 40.0))
        fitted.settled[(7, 4)] = {0: 346.0, 128: 449.05, 255: 537.0}
        fitted.add_local(7, 4, {129: 449.1, 130: 449.8, 131: 450.6})
        self.assertEqual(fitted.measured(7, 4), [(0, 346.0), (129, 449.1), (130, 449.8), (131, 450.6), (255, 537.0)])
        fitted.local[(7, 4)] = {140: 457.0, 141: 457.8}
        self.assertEqual([code for code, _ in fitted.measured(7, 4)], [0, 128, 140, 141, 255])


class FakeModel:
    """Mid-code frequencies and codes of lines, as Fitted gives them."""

    def __init__(self, lines):
        self.lines = lines

    def mhz(self, stages, rings, code):
        f0, kd = self.lines[(stages, rings)]
        return f0 + kd * code

    def code(self, stages, rings, mhz):
        f0, kd = self.lines[(stages, rings)]
        return (mhz - f0) / kd


class Reached(unittest.TestCase):
    # 100 MHz a ring at the mid code, 0.8 MHz an LSB, seven stages only reach 600 MHz
    LINES = {**{(7, rings): (100.0 * rings - 102.4, 0.8) for rings in fit.RINGS},
             **{(5, rings): (130.0 * rings - 102.4, 0.8) for rings in fit.RINGS},
             **{(3, rings): (170.0 * rings - 102.4, 0.8) for rings in fit.RINGS}}

    def test_learning_neighbour_and_kept_setting(self):
        # 430 MHz: the search ends on four rings at code 165.5, and learning goes up to five rings at
        # code 40.5, which seven stages' search never tries
        used, kept = model.reached(FakeModel(self.LINES), 8.6, -0.12)
        self.assertEqual(kept, (7, 4))
        self.assertIn((7, 5), used)
        # 370 MHz: four rings at code 90.5, learning goes down to three rings at code 215.5
        used, kept = model.reached(FakeModel(self.LINES), 7.4, -0.12)
        self.assertEqual(kept, (7, 4))
        self.assertEqual(used, {(7, 6), (7, 3), (7, 4)})

    def test_the_nearer_neighbour_is_kept(self):
        # 440 MHz: the search ends on four rings at code 178, and five rings at 2 MHz an LSB put it at code 98
        lines = {**self.LINES, (7, 5): (500.0 - 2.0 * 128, 2.0)}
        _, kept = model.reached(FakeModel(lines), 8.8, -0.12)
        self.assertEqual(kept, (7, 5))
        _, kept = model.reached(FakeModel(self.LINES), 8.8, -0.12)
        self.assertEqual(kept, (7, 4))

    def test_move_neighbour_after_drift(self):
        # 385 MHz: four rings at code 109.25, learning goes down, and 20 C of warming at -1 %/C
        # moves the code to 229.5, past S / 2 + 16 - MOVE_MARGIN = 70.5 from the centre
        used, kept = model.reached(FakeModel(self.LINES), 7.7, -1.0)
        self.assertEqual(kept, (7, 4))
        self.assertIn((7, 5), used)
        used, _ = model.reached(FakeModel(self.LINES), 7.7, -0.12)
        self.assertNotIn((7, 5), used)

    def test_unreachable_target_fails(self):
        with self.assertRaises(model.SimulationError):
            model.reached(FakeModel(self.LINES), 40, -0.12)

    def test_learned_rings(self):
        self.assertEqual(model.learned_rings(3, True), 4)
        self.assertEqual(model.learned_rings(3, False), 2)
        self.assertEqual(model.learned_rings(6, True), 5)
        self.assertEqual(model.learned_rings(1, False), 2)


class ClosedLoop(unittest.TestCase):
    def test_design_gain_gives_the_design_figures(self):
        alpha = 0.105
        kpg, kig, _, _ = loop_design.tracking(2.0e6, 0.4, alpha, 50e6)
        gain = 0.771
        words = loop_design.gain_words(kpg / gain, kig / gain)
        bandwidth, peaking = fit.closed_loop(words["kp"], words["ki"], gain, alpha, 50e6)
        self.assertAlmostEqual(bandwidth, 2.0, delta=0.02)
        self.assertAlmostEqual(peaking, 0.4, delta=0.02)
        # twice the plant gain must show
        double, _ = fit.closed_loop(words["kp"], words["ki"], 2 * gain, alpha, 50e6)
        self.assertGreater(double, 3.0)

    def test_bad_words_fail(self):
        for kp, ki in ((0, 958), (1242, 0), (70000, 958), (1242.5, 958)):
            with self.subTest((kp, ki)), self.assertRaises(fit.FitError):
                fit.closed_loop(kp, ki, 0.77, 0.1, 50e6)
        with self.assertRaises(fit.FitError):
            fit.closed_loop(60000, 958, 3.0, 0.1, 50e6)

    def test_plant_gain_and_update_fraction(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        kd = params["dco"][(5, 5)][1]
        self.assertAlmostEqual(fit.plant_gain(params, 5, 5, 12), kd * 1e6 / (31.3e-12 * 600e6 * 50e6))
        self.assertAlmostEqual(fit.plant_gain(params, 5, 5, 8) / fit.plant_gain(params, 5, 5, 12), 1.5)
        # one DCO period plus retime less divider delay plus the update path, over 20 ns
        expected = (1 / 600e6 + (433.0 - 293.0 + 285.0) * 1e-12) * 50e6
        self.assertAlmostEqual(fit.update_fraction(params, 12), expected)

    def test_gain_from_the_points_around_the_code(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        params["curve"] = {(5, 5): [(0, 400.0), (97, 599.0), (98, 600.2), (99, 601.0), (164, 650.0), (165, 650.5)]}
        kd = params["dco"][(5, 5)][1]
        # around code 98 the slope of 97 to 99 is 1 MHz an LSB; near 165 only two points lie within reach
        self.assertAlmostEqual(fit.local_slope(params, 5, 5, 98), 1.0, places=9)
        self.assertAlmostEqual(fit.local_slope(params, 5, 5, 166), 0.5, places=9)
        self.assertAlmostEqual(fit.local_slope(params, 5, 5, 130), kd, places=9)
        self.assertAlmostEqual(fit.plant_gain(params, 5, 5, 12, 98) / fit.plant_gain(params, 5, 5, 12), 1.0 / kd)
        with self.assertRaises(fit.FitError):
            fit.plant_gain(params, 5, 9, 12, 98)
        with self.assertRaises(fit.FitError):
            fit.plant_gain(params, 5, 9, 12)

    def test_codes_register_chooses_the_line(self):
        params = params_of(fit.fit_lines(table_of(known_lines())))
        words = loop_design.gain_words(0.2 / 0.8, 0.00238 / 0.8)
        regs = {"codes": (2 << 12) | (5 << 8) | 131, "track_kp": words["kp"], "track_ki": words["ki"],
                "gain": 3277}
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
            self.assertAlmostEqual(alpha, (1 / 600e6 + 425e-12) * 50e6)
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
    """fit_corner with every simulation replaced: lines from known_lines, a settled sweep 0.1% under
    the measured one, and settled points near the operating codes 0.2 MHz over their line."""

    def run_fit(self):
        lines = known_lines()
        self.temps, self.swept, self.curves = [], [], []

        def simulate(corner, kit, table, stages, rings, codes, name, temp=None):
            self.temps.append(temp)
            if name.startswith("s"):
                self.swept.append((stages, rings))
            f0, kd = lines[(stages, rings)]
            scale = 1 - 0.0012 * 20 if temp is not None else 1.0
            return [{"code": code, "mhz": (f0 + kd * code) * scale} for code in codes]

        def settled_sweep(corner, stages, rings, measured, startup):
            self.assertEqual(startup, (0.17, 40.0))
            return {code: value * 0.999 for code, value in measured.items()}

        def measure_codes(corner, kit, stages, rings, codes, expected, name, startup):
            self.curves.append((stages, rings, tuple(codes)))
            f0, kd = lines[(stages, rings)]
            return {code: f0 + kd * code + 0.2 for code in codes}, 0.0

        def startup_run(corner, kit, stages, rings, code, expected):
            f0, kd = lines[(stages, rings)]
            return (0.17, 40.0), {value: f0 + kd * value + 0.2 for value in (code - 1, code, code + 1)}, 1e-4

        timing = {"div_delay": 293e-12, "first_dco": 705e-12, "retime_delay": 433e-12, "latency": 1e-9}
        saved = (model.dco.simulate, model.setting.tdc_step, model.setting.restart, model.settled_sweep,
                 model.measure_codes, model.startup_run)
        model.dco.simulate = simulate
        model.setting.tdc_step = lambda corner: 31.3e-12
        model.setting.restart = lambda corner, point: dict(timing, point=point)
        model.settled_sweep, model.measure_codes, model.startup_run = settled_sweep, measure_codes, startup_run
        try:
            with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
                corner = types.SimpleNamespace(folder=Path(folder), name="typ", temp=25.0, vdd=1.2,
                                               kit=lambda: Path(folder) / "kit.spice")
                result = model.fit_corner(corner)
        finally:
            (model.dco.simulate, model.setting.tdc_step, model.setting.restart, model.settled_sweep,
             model.measure_codes, model.startup_run) = saved
        return lines, result

    def test_blocks_reach_the_parameter_file_in_their_units(self):
        lines, (params, report, point) = self.run_fit()
        self.assertEqual([temp for temp in self.temps if temp is not None], [45.0])
        self.assertAlmostEqual(params["drift_pct_per_c"], -0.12, places=9)
        self.assertAlmostEqual(params["step_ps"], 31.3)
        self.assertAlmostEqual(params["div_delay_ps"], 293.0)
        self.assertAlmostEqual(params["start_delay_ps"], 705.0)
        self.assertAlmostEqual(params["retime_delay_ps"], 433.0)
        self.assertEqual((params["startup_pct"], params["startup_ns"]), (0.17, 40.0))
        # the restart and the noise budget keep the line through the sweep as measured
        f0, kd = lines[(point["stages"], point["rings"])]
        self.assertEqual((point["stages"], point["rings"]), (5, 5))
        self.assertEqual(point["word"], round((600 - f0) / kd * 16))
        self.assertAlmostEqual(point["f0"], f0 * 1e6, delta=1.0)

    def test_only_reached_settings_are_measured(self):
        lines, (params, report, point) = self.run_fit()
        self.assertEqual(len(self.swept), len(set(self.swept)))
        self.assertLess(len(self.swept), 18)
        self.assertEqual(set(params["dco"]), set(self.swept))
        self.assertEqual(sorted(report["used"]), sorted(set(report["used"])))
        self.assertLessEqual(set(report["used"]), set(self.swept))

    def test_settings_without_points_near_their_code_keep_the_settled_line(self):
        lines, (params, _, _) = self.run_fit()
        plain = [key for key in params["dco"] if key not in params["curve"]]
        self.assertTrue(plain)
        for key in plain:
            self.assertAlmostEqual(params["dco"][key][0], lines[key][0] * 0.999, places=6)
            self.assertAlmostEqual(params["dco"][key][1], lines[key][1] * 0.999, places=9)

    def test_curves_where_the_loop_settles(self):
        lines, (params, _, _) = self.run_fit()
        self.assertIn((5, 5), params["curve"])
        for key, points in params["curve"].items():
            f0, kd = lines[key]
            self.assertGreaterEqual(len(points), 5)
            # their line is the line through the points near the code, 0.2 MHz over the known one
            self.assertAlmostEqual(params["dco"][key][0], f0 + 0.2, places=6)
            self.assertAlmostEqual(params["dco"][key][1], kd, places=9)
            for code in (0, 255):
                self.assertAlmostEqual(dict(points)[code], (f0 + kd * code) * 0.999, places=6)
        for stages, rings, codes in self.curves:
            self.assertEqual(codes[0], codes[-1])
            self.assertEqual(len(codes), len(set(codes)) + 1)
        # every ratio's target lies between two measured codes next to each other
        for ratio in model.RATIOS:
            target = ratio * model.REF_MHZ
            settled = [key for key, points in params["curve"].items()
                       if any(abs(mhz - target) < 2 * params["dco"][key][1] for _, mhz in points)]
            self.assertTrue(settled, ratio)

if __name__ == "__main__":
    unittest.main()
