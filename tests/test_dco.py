import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import dco
from bench.ngspice import SimulationError

NS = 1e-9
PS = 1e-12
VDD = 1.2


def square(time, hertz, delay=0.0, edge=30 * PS, vdd=VDD):
    """A clock that rises at delay + n / hertz, with linear edges of the given width."""
    phase = np.mod(time - delay, 1 / hertz) * hertz
    period = 1 / hertz
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    wave = vdd * (rise - fall)
    return np.where(time < delay, 0.0, wave)


def linear_table(per_ring=None, span=1.5, offset=0.0):
    """f = per_ring[s] * (rings + span * code / 255) + offset, for every stage and ring count."""
    per_ring = per_ring or {7: 70.0, 5: 100.0, 3: 160.0}
    return {(s, k): {c: per_ring[s] * (k + span * c / 255) + offset for c in dco.SWEEP_CODES}
            for s in dco.STAGES for k in dco.RINGS}


class Crossings(unittest.TestCase):
    def test_ramp_crossing_time(self):
        time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
        wave = np.array([0.0, 0.0, 1.2, 1.2])
        self.assertAlmostEqual(dco.crossings(time, wave, 0.6, True)[0], 1.5 * NS, delta=1e-6 * PS)
        self.assertEqual(dco.crossings(time, wave, 0.6, False).size, 0)

    def test_directions_are_not_swapped(self):
        time = np.linspace(0, 10 * NS, 20001)
        wave = square(time, 500e6, delay=0.3 * NS, edge=20 * PS)
        rising = dco.crossings(time, wave, 0.6, True)
        falling = dco.crossings(time, wave, 0.6, False)
        self.assertAlmostEqual(rising[0], 0.31 * NS, delta=0.5 * PS)
        self.assertAlmostEqual(falling[0], 1.31 * NS, delta=0.5 * PS)

    def test_garbled_inputs_fail(self):
        time = np.array([0.0, 1.0, 2.0]) * NS
        with self.assertRaises(SimulationError):
            dco.crossings(time, [0.0, np.nan, 1.0], 0.6)
        with self.assertRaises(SimulationError):
            dco.crossings(time[::-1], [0.0, 0.5, 1.0], 0.6)
        with self.assertRaises(SimulationError):
            dco.crossings(time, [0.0, 1.0], 0.6)
        with self.assertRaises(SimulationError):
            dco.crossings([], [], 0.6)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        edges = 0.5 * NS + np.arange(40) / 600e6
        hertz, first, last = dco.frequency(edges, 0, 100 * NS)
        self.assertAlmostEqual(hertz / 600e6, 1, delta=1e-9)
        self.assertAlmostEqual(first, edges[0])
        self.assertAlmostEqual(last, edges[-1])

    def test_quiet_time_is_left_out(self):
        edges = np.concatenate([[0.5, 1.5, 2.5], 3.0 + 0.5 * np.arange(6)]) * NS
        hertz, first, _ = dco.frequency(edges, 0, 100 * NS, settle=0, periods=3, quiet=2.8 * NS)
        self.assertAlmostEqual(first, 3.0 * NS)
        self.assertAlmostEqual(hertz, 2e9, delta=1.0)
        hertz, _, _ = dco.frequency(edges, 0, 100 * NS, settle=0, periods=3, quiet=0.0)
        self.assertLess(hertz, 1.9e9)

    def test_settling_edges_are_left_out(self):
        edges = np.cumsum([2.0, 2.0, 1.0, 1.0, 1.0, 1.0, 1.0]) * NS
        hertz, _, _ = dco.frequency(edges, 0, 100 * NS, settle=2, periods=3)
        self.assertAlmostEqual(hertz, 1e9, delta=1.0)

    def test_window_bounds(self):
        edges = np.arange(100) * NS
        hertz, first, last = dco.frequency(edges, 10.5 * NS, 20.5 * NS, settle=1, periods=3)
        self.assertAlmostEqual(first, 12 * NS)
        self.assertAlmostEqual(last, 20 * NS)
        self.assertAlmostEqual(hertz, 1e9, delta=1.0)

    def test_short_window_fails(self):
        edges = np.arange(5) * NS
        with self.assertRaises(dco.ShortWindow):
            dco.frequency(edges, -1 * NS, 10 * NS, settle=2, periods=3)
        with self.assertRaises(dco.ShortWindow):
            dco.frequency([], 0, 1)

    def test_frequency_of_a_sampled_clock(self):
        time = np.linspace(0, 30 * NS, 60001)
        wave = square(time, 437e6, delay=1.1 * NS)
        edges = dco.crossings(time, wave, VDD / 2, True)
        hertz, _, _ = dco.frequency(edges, 1 * NS, 30 * NS)
        self.assertAlmostEqual(hertz / 437e6, 1, delta=1e-5)

    def test_steps_per_period(self):
        time = np.linspace(0, 10 * NS, 1001)
        self.assertAlmostEqual(dco.steps_per_period(time, 2 * NS, 6 * NS, 4), 100, delta=0.5)
        with self.assertRaises(SimulationError):
            dco.steps_per_period(time, 6 * NS, 2 * NS, 4)


class Power(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0, 10 * NS, 101)
        current = np.full_like(time, -1e-3)
        self.assertAlmostEqual(dco.mean_power(time, current, 1.19, 2 * NS, 7 * NS), 1.19e-3, delta=1e-9)

    def test_pulsed_current_between_samples(self):
        time = np.array([0.0, 1.0, 1.0 + 1e-6, 3.0, 3.0 + 1e-6, 4.0]) * NS
        current = np.array([0.0, 0.0, -2e-3, -2e-3, 0.0, 0.0])
        power = dco.mean_power(time, current, 1.0, 0.0, 4 * NS)
        self.assertAlmostEqual(power, 1e-3, delta=1e-8)

    def test_wrong_sign_or_interval_fails(self):
        time = np.linspace(0, 10 * NS, 101)
        with self.assertRaises(SimulationError):
            dco.mean_power(time, np.full_like(time, 1e-3), 1.19, 2 * NS, 7 * NS)
        with self.assertRaises(SimulationError):
            dco.mean_power(time, np.full_like(time, -1e-3), 1.19, 2 * NS, 12 * NS)
        with self.assertRaises(SimulationError):
            dco.mean_power(time, np.full(50, -1e-3), 1.19, 2 * NS, 7 * NS)


def step(time, at, rising, vdd=VDD, edge=50 * PS):
    """A single edge at the given time."""
    ramp = np.clip((time - at) / edge, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


class StartDelay(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 12 * NS, 24001)
        self.ref = square(self.time, 50e6, delay=0.8 * NS, edge=50 * PS)
        self.hold = step(self.time, 0.3 * NS, False)

    def test_known_delay(self):
        clk = square(self.time, 600e6, delay=1.5 * NS)
        launch, delay = dco.start_delay(self.time, self.ref, self.hold, clk, VDD)
        # half-swing points sit half an edge after each start: 25 ps on ref, 15 ps on the clock
        self.assertAlmostEqual(launch, 0.825 * NS, delta=1 * PS)
        self.assertAlmostEqual(delay, 0.69 * NS, delta=1 * PS)

    def test_hold_falling_while_ref_is_high_waits_a_period(self):
        ref = square(self.time, 250e6, delay=0.3 * NS, edge=50 * PS)
        hold = step(self.time, 0.8 * NS, False)
        clk = square(self.time, 600e6, delay=5.0 * NS)
        launch, delay = dco.start_delay(self.time, ref, hold, clk, VDD)
        self.assertAlmostEqual(launch, 4.325 * NS, delta=1 * PS)
        self.assertAlmostEqual(delay, 0.69 * NS, delta=1 * PS)
        early = square(self.time, 600e6, delay=1.0 * NS)
        with self.assertRaises(SimulationError):
            dco.start_delay(self.time, ref, hold, early, VDD)

    def test_clock_moving_before_the_reference_fails(self):
        clk = square(self.time, 600e6, delay=0.2 * NS)
        with self.assertRaises(SimulationError):
            dco.start_delay(self.time, self.ref, self.hold, clk, VDD)

    def test_swapped_signals_fail(self):
        clk = square(self.time, 600e6, delay=1.5 * NS)
        with self.assertRaises(SimulationError):
            dco.start_delay(self.time, clk, self.hold, self.ref, VDD)

    def test_first_edge_falling_fails(self):
        clk = VDD - square(self.time, 600e6, delay=1.5 * NS)
        clk[self.time < 1.5 * NS] = VDD
        with self.assertRaises(SimulationError):
            dco.start_delay(self.time, self.ref, self.hold, clk, VDD)

    def test_no_start_or_no_release_fails(self):
        with self.assertRaises(SimulationError):
            dco.start_delay(self.time, self.ref, self.hold, np.zeros_like(self.time), VDD)
        with self.assertRaises(SimulationError):
            dco.start_delay(self.time, self.ref, np.full_like(self.time, VDD), self.ref, VDD)


class StopDelay(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 12 * NS, 24001)
        self.hold = step(self.time, 6.0 * NS, True)
        self.period = 1 / 500e6

    def test_known_stop(self):
        clk = square(self.time, 500e6, delay=1.0 * NS, edge=20 * PS)
        clk[self.time > 7.5 * NS] = 0.0
        # the last edge is the cut at 7.5 ns, 1.475 ns after hold crosses half swing
        self.assertAlmostEqual(dco.stop_delay(self.time, self.hold, clk, VDD, self.period), 1.475 * NS, delta=2 * PS)

    def test_running_on_fails(self):
        clk = square(self.time, 500e6, delay=1.0 * NS)
        with self.assertRaises(SimulationError):
            dco.stop_delay(self.time, self.hold, clk, VDD, self.period)

    def test_resting_high_fails(self):
        clk = square(self.time, 500e6, delay=1.0 * NS, edge=20 * PS)
        clk[self.time > 6.5 * NS] = VDD
        with self.assertRaises(SimulationError):
            dco.stop_delay(self.time, self.hold, clk, VDD, self.period)

    def test_no_hold_rise_fails(self):
        clk = np.zeros_like(self.time)
        with self.assertRaises(SimulationError):
            dco.stop_delay(self.time, np.zeros_like(self.time), clk, VDD, self.period)


class Band(unittest.TestCase):
    def test_band_search_order(self):
        table = linear_table()
        # seven stages reach 470 MHz at six rings and mid code, so 450 stays there
        self.assertEqual(dco.band_setting(table, 450.0), (7, 6))
        self.assertEqual(dco.band_setting(table, 400.0), (7, 5))
        self.assertEqual(dco.band_setting(table, 600.0), (5, 5))
        self.assertEqual(dco.band_setting(table, 2000.0), (3, 6))

    def test_cover_of_linear_table(self):
        low, high = dco.cover(linear_table())
        self.assertAlmostEqual(low, 70.0)
        self.assertAlmostEqual(high, 160.0 * 7.5)

    def test_cover_with_gaps_picks_the_piece_over_the_band(self):
        # with half a ring of fine range the union breaks into 70-455, 480-560, 600-720 and beyond
        low, high = dco.cover(linear_table(span=0.5))
        self.assertAlmostEqual(low, 480.0)
        self.assertAlmostEqual(high, 560.0)

    def test_overlap_span_and_lsb_of_linear_table(self):
        table = linear_table()
        used = dco.used_settings(table)
        self.assertAlmostEqual(dco.overlap_pct(table, used), 50.0, places=6)
        self.assertEqual(used, [(5, 4), (5, 5), (7, 5), (7, 6)])
        # least range is a seven-stage one (105 MHz), largest step a five-stage one (100 MHz)
        self.assertAlmostEqual(dco.fine_span_pct(table, used), 105.0, places=6)
        self.assertAlmostEqual(dco.lsb_mhz(table, used), 100.0 * 1.5 / 255, places=9)

    def _two_pairs(self, low_first):
        table = linear_table(per_ring={7: 100.0, 5: 100.0, 3: 100.0})
        used = [(5, 4), (5, 5), (5, 6)]
        shrink = (5, 4) if low_first else (5, 5)
        table[shrink][255] = table[shrink][0] + 120.0
        return table, used

    def test_overlap_takes_the_least_in_either_order(self):
        for low_first in (True, False):
            table, used = self._two_pairs(low_first)
            self.assertAlmostEqual(dco.overlap_pct(table, used), 20.0, places=6)

    def test_span_takes_least_span_and_largest_step_in_either_order(self):
        for low_first in (True, False):
            table, used = self._two_pairs(low_first)
            self.assertAlmostEqual(dco.fine_span_pct(table, used), 120.0, places=6)
        for wide_first in (True, False):
            table = linear_table(per_ring={7: 100.0, 5: 100.0, 3: 100.0})
            stretched = (5, 5) if wide_first else (5, 6)
            for code in dco.SWEEP_CODES:
                table[stretched][code] += 25.0
                if stretched == (5, 5):
                    table[(5, 6)][code] += 25.0
            used = [(5, 4), (5, 5), (5, 6)]
            self.assertAlmostEqual(dco.fine_span_pct(table, used), 150.0 / 1.25, places=6)

    def test_lsb_takes_the_largest_in_either_order(self):
        for first in (True, False):
            table = linear_table(per_ring={7: 100.0, 5: 100.0, 3: 100.0})
            steep = (5, 4) if first else (5, 5)
            table[steep][255] = table[steep][0] + 255 * 0.8
            self.assertAlmostEqual(dco.lsb_mhz(table, [(5, 4), (5, 5)]), 0.8, places=9)

    def test_missing_or_bad_entries_fail(self):
        table = linear_table()
        del table[(5, 3)][128]
        with self.assertRaises(SimulationError):
            dco.used_settings(table)
        table = linear_table()
        table[(7, 2)][0] = float("nan")
        with self.assertRaises(SimulationError):
            dco.cover(table)
        table = linear_table()
        table[(3, 1)][255] = table[(3, 1)][0] - 1
        with self.assertRaises(SimulationError):
            dco.cover(table)
        with self.assertRaises(SimulationError):
            dco.overlap_pct(linear_table(), [])

    def test_own_step_and_fine_ratio_of_linear_table(self):
        table = linear_table()
        self.assertAlmostEqual(dco.own_step(table, 5, 4), 100.0, places=9)
        self.assertAlmostEqual(dco.own_step(table, 7, 2), 70.0, places=9)
        # six rings have no ring above, so their step is the one from five
        self.assertAlmostEqual(dco.own_step(table, 3, 6), 160.0, places=9)
        used = dco.used_settings(table)
        self.assertAlmostEqual(dco.fine_ratio(table, used), 1.5, places=9)

    def test_own_step_is_taken_at_mid_code_upwards(self):
        table = linear_table(per_ring={7: 100.0, 5: 100.0, 3: 100.0})
        table[(5, 5)][128] += 30.0
        self.assertAlmostEqual(dco.own_step(table, 5, 4), 130.0, places=9)
        self.assertAlmostEqual(dco.own_step(table, 5, 5), 70.0, places=9)
        self.assertAlmostEqual(dco.own_step(table, 5, 6), 70.0, places=9)

    def test_fine_ratio_takes_the_least_in_either_order(self):
        for narrow_first in (True, False):
            table = linear_table(per_ring={7: 100.0, 5: 100.0, 3: 100.0}, span=2.5)
            narrow = (5, 4) if narrow_first else (5, 5)
            table[narrow][255] = table[narrow][0] + 180.0
            self.assertAlmostEqual(dco.fine_ratio(table, [(5, 4), (5, 5)]), 1.8, places=9)
            self.assertAlmostEqual(dco.fine_ratio(table, [(5, 5), (5, 4)]), 1.8, places=9)

    def test_fine_ratio_of_missing_or_falling_settings_fails(self):
        table = linear_table()
        del table[(5, 5)][128]
        with self.assertRaises(SimulationError):
            dco.fine_ratio(table, [(5, 4)])
        table = linear_table()
        table[(5, 5)][128] = table[(5, 4)][128]
        with self.assertRaises(SimulationError):
            dco.fine_ratio(table, [(5, 4)])
        with self.assertRaises(SimulationError):
            dco.fine_ratio(linear_table(), [])

    def test_recentring_neighbours_are_used(self):
        table = linear_table()
        # 526 MHz sits at code 44 of five stages and five rings, so re-centring reaches four rings
        self.assertEqual(dco.used_settings(table, 526.0, 526.0), [(5, 4), (5, 5)])
        self.assertEqual(dco.used_settings(table, 560.0, 560.0), [(5, 5)])
        # 437 MHz sits at code 211 of seven stages and five rings, so six rings are used too
        self.assertEqual(dco.used_settings(table, 437.0, 437.0), [(7, 5), (7, 6)])
        with self.assertRaises(SimulationError):
            dco.overlap_pct(table, [(5, 5)])


class FineCurve(unittest.TestCase):
    def test_code_for_target(self):
        points = {0: 500.0, 128: 564.0, 255: 627.5}
        self.assertEqual(dco.code_for(points, 600.0), 200)
        self.assertEqual(dco.code_for(points, 450.0), 0)
        self.assertEqual(dco.code_for(points, 700.0), 255)

    def test_gain_codes(self):
        self.assertEqual(dco.gain_codes(135), (127, 143))
        self.assertEqual(dco.gain_codes(0), (1, 17))
        self.assertEqual(dco.gain_codes(255), (238, 254))
        below, above = dco.gain_codes(104)
        self.assertEqual(above - below, dco.GAIN_SPAN)
        self.assertNotIn(below, dco.LINEARITY_CODES)
        self.assertNotIn(above, dco.LINEARITY_CODES)

    def test_steepest_and_inl(self):
        points = {0: 500.0, 64: 540.0, 128: 570.0, 192: 595.0, 255: 615.0}
        self.assertAlmostEqual(dco.steepest_lsb(points), 40.0 / 64)
        line = 500.0 + 115.0 * 128 / 255
        self.assertAlmostEqual(dco.inl_pct(points), 100 * (570.0 - line) / 115.0, places=9)
        reordered = dict(reversed(list(points.items())))
        self.assertAlmostEqual(dco.steepest_lsb(reordered), 40.0 / 64)

    def test_falling_curve_fails(self):
        with self.assertRaises(SimulationError):
            dco.code_for({0: 500.0, 128: 490.0, 255: 520.0}, 505.0)
        with self.assertRaises(SimulationError):
            dco.steepest_lsb({0: 500.0, 128: 520.0, 255: 519.0})

    def test_drift_sign(self):
        self.assertAlmostEqual(dco.drift_pct_per_c(600.0, 588.0, 20.0), -0.1)
        self.assertAlmostEqual(dco.drift_pct_per_c(600.0, 612.0, -20.0), -0.1)
        with self.assertRaises(SimulationError):
            dco.drift_pct_per_c(600.0, 588.0, 0.0)


class Runs(unittest.TestCase):
    def test_schedule_gives_every_window_its_periods_and_steps(self):
        params, bounds = dco.schedule([0, 128, 255], [400.0, 450.0, 500.0])
        self.assertEqual(len(bounds), 4)
        for index, mhz in enumerate([400.0, 450.0, 500.0]):
            settle, quiet = dco.window_settling(index)
            periods = (bounds[index + 1] - bounds[index] - quiet) * mhz * 1e6
            self.assertGreaterEqual(periods, settle + dco.MEASURE_PERIODS + 1)
        self.assertEqual(dco.window_settling(0), (1, 0.0))
        self.assertEqual(dco.window_settling(1), (0, dco.QUIET))
        self.assertGreater(dco.QUIET, 1 * NS)
        self.assertGreaterEqual(1 / (500e6 * params["tmax"]), dco.MIN_STEPS)
        self.assertEqual([params[f"code{i}"] for i in range(1, 8)], [0, 128, 255, 255, 255, 255, 255])
        self.assertGreater(params["start4"], params["tstop"])
        self.assertGreater(params["hold_rise"], params["tstop"])
        self.assertLess(params["hold_fall"], params["ref_first"])
        with self.assertRaises(SimulationError):
            dco.schedule([], [])

    def test_prediction_from_measured_rings(self):
        table = linear_table()
        expected, measured = dco.predict({(5, 3): table[(5, 3)], (5, 4): table[(5, 4)]}, 5, 5, [0, 255], "typ")
        self.assertTrue(measured)
        self.assertAlmostEqual(expected[0], 500.0)
        self.assertAlmostEqual(expected[1], 650.0)
        _, measured = dco.predict({}, 7, 1, [0], "typ")
        self.assertFalse(measured)
        # a second ring adds the first ring's code-0 frequency at every code
        expected, _ = dco.predict({(5, 1): table[(5, 1)]}, 5, 2, [0, 255], "typ")
        self.assertAlmostEqual(expected[0], 200.0)
        self.assertAlmostEqual(expected[1], 350.0)

    def test_sweep_sizes_each_stage_count_from_its_own_runs(self):
        table = linear_table()
        seen = []

        def simulate(corner, kit, known, stages, rings, codes, name, temp=None):
            seen.append((stages, rings, sorted(known)))
            return [{"code": code, "mhz": table[(stages, rings)][0] + code, "mw": 1.0, "delay_ps": 1.0}
                    for code in codes]

        saved = dco.simulate
        dco.simulate = simulate
        try:
            swept, rows = dco.sweep(None, None)
        finally:
            dco.simulate = saved
        self.assertEqual(len(seen), len(dco.STAGES) * len(dco.RINGS))
        for stages, rings, known in seen:
            self.assertEqual(known, [(stages, ring) for ring in range(1, rings)])
        self.assertEqual(sorted(swept), sorted((s, r) for s in dco.STAGES for r in dco.RINGS))
        self.assertEqual(swept[(3, 2)][255] - swept[(3, 2)][0], 255)
        self.assertEqual([(row["stages"], row["rings"]) for row in rows[:3]], [(7, 1)] * 3)

    def test_split_by_frequency_spread(self):
        groups = dco.split([0, 128, 255], [100.0, 170.0, 250.0])
        self.assertEqual([codes for codes, _ in groups], [[0, 128], [255]])
        groups = dco.split([0, 128, 255], [500.0, 560.0, 620.0])
        self.assertEqual([codes for codes, _ in groups], [[0, 128, 255]])

    def test_measure_a_written_run(self):
        time = np.linspace(0, 40 * NS, 80001)
        clk = square(time, 500e6, delay=dco.RELEASE + 0.6 * NS)
        ref = square(time, 50e6, delay=dco.RELEASE, edge=50 * PS)
        hold = step(time, dco.RELEASE - 0.5 * NS, False)
        current = np.full_like(time, 1.5e-3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder)
            np.savetxt(path / dco.WAVES, np.column_stack([time, clk, ref, hold, current]))
            params, bounds = dco.schedule([0, 255], [500.0, 500.0])
            results = dco.measure(path, [0, 255], bounds, VDD)
            self.assertEqual([item["code"] for item in results], [0, 255])
            for item in results:
                self.assertAlmostEqual(item["mhz"], 500.0, delta=0.01)
                self.assertAlmostEqual(item["mw"], 1.5 * VDD, delta=1e-6)
                self.assertAlmostEqual(item["delay_ps"], 590.0, delta=1.0)

    def test_supply_current_sign_or_early_start_fails(self):
        time = np.linspace(0, 40 * NS, 80001)
        ref = square(time, 50e6, delay=dco.RELEASE, edge=50 * PS)
        hold = step(time, dco.RELEASE - 0.5 * NS, False)
        params, bounds = dco.schedule([0], [500.0])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder)
            clk = square(time, 500e6, delay=dco.RELEASE + 0.6 * NS)
            np.savetxt(path / dco.WAVES, np.column_stack([time, clk, ref, hold, np.full_like(time, -1.5e-3)]))
            with self.assertRaises(SimulationError):
                dco.measure(path, [0], bounds, VDD)
            late_ref = square(time, 50e6, delay=dco.RELEASE + dco.BUFFER_DELAY + 0.2 * NS, edge=50 * PS)
            late = square(time, 500e6, delay=dco.RELEASE + dco.BUFFER_DELAY + 0.8 * NS)
            np.savetxt(path / dco.WAVES, np.column_stack([time, late, late_ref, hold, np.full_like(time, 1.5e-3)]))
            with self.assertRaises(SimulationError):
                dco.measure(path, [0], bounds, VDD)

    def test_missing_or_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder)
            with self.assertRaises(SimulationError):
                dco.measure(path, [0], [dco.RELEASE, 20 * NS], VDD)
            (path / dco.WAVES).write_text("0 0 0 0\n1e-9 1.2 0 0\n")
            with self.assertRaises(SimulationError):
                dco.measure(path, [0], [dco.RELEASE, 20 * NS], VDD)
            (path / dco.WAVES).write_text("")
            with self.assertRaises(SimulationError):
                dco.measure(path, [0], [dco.RELEASE, 20 * NS], VDD)

    def test_coarse_time_steps_fail(self):
        time = np.linspace(0, 40 * NS, 801)
        clk = square(time, 500e6, delay=dco.RELEASE + 0.6 * NS, edge=100 * PS)
        ref = square(time, 50e6, delay=dco.RELEASE, edge=100 * PS)
        hold = step(time, dco.RELEASE - 0.5 * NS, False, edge=100 * PS)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder)
            np.savetxt(path / dco.WAVES, np.column_stack([time, clk, ref, hold, np.full_like(time, -1e-3)]))
            _, bounds = dco.schedule([0], [500.0])
            with self.assertRaises(dco.ShortWindow):
                dco.measure(path, [0], bounds, VDD)

    def test_temperature_of_the_drift_run(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "ngspice.log"
            log.write_text("Doing analysis at TEMP = 45.000000 and TNOM = 27.000000\n")
            dco.check_temperature(log, 45.0)
            with self.assertRaises(SimulationError):
                dco.check_temperature(log, 25.0)
            log.write_text("no analysis\n")
            with self.assertRaises(SimulationError):
                dco.check_temperature(log, 45.0)


if __name__ == "__main__":
    unittest.main()
