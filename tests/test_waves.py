import unittest

import numpy as np

from bench import waves

PS = 1e-12
NS = 1e-9
REFERENCE_PERIOD = 20 * NS
RATIO = 12
OUTPUT_PERIOD = REFERENCE_PERIOD / RATIO


def clock(mid_edges, rise_time, high, sample_times):
    """Trapezoidal clock whose edges pass high / 2 at the given times, starting low."""
    corners_t, corners_v = [sample_times[0]], [0.0]
    level = 0.0
    for edge in mid_edges:
        target = high - level
        corners_t += [edge - rise_time / 2, edge + rise_time / 2]
        corners_v += [level, target]
        level = target
    corners_t.append(sample_times[-1])
    corners_v.append(level)
    return np.interp(sample_times, corners_t, corners_v)


def uneven_times(stop, low, high, seed=5):
    steps = np.random.default_rng(seed).uniform(low, high, int(2 * stop / low))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


class Edges(unittest.TestCase):
    def setUp(self):
        self.time = uneven_times(20 * NS, 3 * PS, 11 * PS)
        self.rising = 0.5 * NS + 2 * NS * np.arange(10)
        self.falling = self.rising + 1 * NS
        mids = np.sort(np.concatenate((self.rising, self.falling)))
        self.volts = clock(mids, 100 * PS, 1.2, self.time)

    def test_square_wave_rising(self):
        found = waves.edges(self.time, self.volts, 0.6)
        np.testing.assert_allclose(found, self.rising, rtol=0, atol=1e-3 * PS)

    def test_square_wave_falling(self):
        found = waves.edges(self.time, self.volts, 0.6, rising=False)
        np.testing.assert_allclose(found, self.falling, rtol=0, atol=1e-3 * PS)

    def test_level_off_centre(self):
        # at 0.3 V the crossing is a quarter of the way up a 100 ps edge
        found = waves.edges(self.time, self.volts, 0.3)
        np.testing.assert_allclose(found, self.rising - 25 * PS, rtol=0, atol=1e-3 * PS)

    def test_ringing_counts_once(self):
        time = np.array([0, 1.0, 1.1, 1.15, 1.25, 1.4, 1.5, 1.6, 2.0]) * NS
        volts = np.array([0, 0, 0.63, 0.58, 1.2, 0.57, 1.2, 0.63, 0.63])
        found = waves.edges(time, volts, 0.6)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 1.15 * NS + 0.02 / 0.62 * 0.1 * NS, delta=1e-6 * PS)
        self.assertEqual(len(waves.edges(time, volts, 0.6, rising=False)), 0)

    def test_ringing_counted_without_hysteresis(self):
        time = np.array([0, 1.0, 1.1, 1.15, 1.25, 2.0]) * NS
        volts = np.array([0, 0, 0.63, 0.58, 1.2, 1.2])
        self.assertEqual(len(waves.edges(time, volts, 0.6, hysteresis=0.01)), 2)

    def test_starting_high_is_no_edge(self):
        time = np.array([0, 1, 1.1, 2, 2.1, 3]) * NS
        volts = np.array([1.2, 1.2, 0, 0, 1.2, 1.2])
        np.testing.assert_allclose(waves.edges(time, volts, 0.6), [2.05 * NS], rtol=0, atol=1e-6 * PS)
        np.testing.assert_allclose(waves.edges(time, volts, 0.6, rising=False), [1.05 * NS], rtol=0, atol=1e-6 * PS)

    def test_bad_input_raises(self):
        time, volts = self.time, self.volts
        cases = {
            "empty": ([], []),
            "one sample": ([0.0], [0.0]),
            "mismatched": (time, volts[:-1]),
            "decreasing time": (time[::-1], volts),
            "not a number": (time, np.where(time > 5 * NS, np.nan, volts)),
            "two-dimensional": (np.vstack((time, time)), np.vstack((volts, volts))),
            "text": (["a", "b"], [0.0, 1.0]),
            "missing": (None, volts),
        }
        for name, (t, v) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                waves.edges(t, v, 0.6)


class Window(unittest.TestCase):
    def test_half_open(self):
        np.testing.assert_array_equal(waves.window([1.0, 2.0, 3.0, 4.0], 2.0, 4.0), [2.0, 3.0])

    def test_reversed_window_raises(self):
        with self.assertRaises(ValueError):
            waves.window([1.0, 2.0], 3.0, 2.0)


class PhaseErrors(unittest.TestCase):
    def setUp(self):
        self.ref = 1e-6 + REFERENCE_PERIOD * np.arange(40)

    def test_late_divided_clock_is_positive(self):
        errors = waves.phase_errors(self.ref, self.ref + 37 * PS, REFERENCE_PERIOD)
        np.testing.assert_allclose(errors, 37 * PS, rtol=0, atol=1e-6 * PS)

    def test_early_divided_clock_is_negative(self):
        errors = waves.phase_errors(self.ref, self.ref - 50 * PS, REFERENCE_PERIOD)
        np.testing.assert_allclose(errors, -50 * PS, rtol=0, atol=1e-6 * PS)

    def test_each_edge_its_own_error(self):
        offsets = 300 * PS * np.cos(np.arange(40) / 3)
        errors = waves.phase_errors(self.ref, self.ref + offsets, REFERENCE_PERIOD)
        np.testing.assert_allclose(errors, offsets, rtol=0, atol=1e-6 * PS)

    def test_extra_divided_edges_are_ignored_beyond_half_a_period(self):
        div = np.sort(np.concatenate((self.ref + 37 * PS, [self.ref[0] - 15 * NS, self.ref[-1] + 15 * NS])))
        errors = waves.phase_errors(self.ref, div, REFERENCE_PERIOD)
        np.testing.assert_allclose(errors, 37 * PS, rtol=0, atol=1e-6 * PS)

    def test_ambiguous_pairing_raises(self):
        div = self.ref + 37 * PS
        cases = {
            "missing divided edge": np.delete(div, 7),
            "two divided edges": np.sort(np.append(div, self.ref[7] + 3 * NS)),
            "no divided edges": [],
            "unsorted": div[::-1],
        }
        for name, edges in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                waves.phase_errors(self.ref, edges, REFERENCE_PERIOD)

    def test_bad_period_raises(self):
        for period in (0.0, -REFERENCE_PERIOD, float("nan")):
            with self.subTest(period=period), self.assertRaises(ValueError):
                waves.phase_errors(self.ref, self.ref, period)


class LockError(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        cases = [
            ([-5, 3, 1], 5),
            ([1, 3, -5], 5),
            ([7, -2, 0], 7),
            ([0, -2, 7], 7),
            ([-7, 6], 7),
            ([6, -7], 7),
        ]
        for values, expected in cases:
            with self.subTest(values=values):
                self.assertAlmostEqual(waves.lock_error(np.array(values) * PS), expected * PS, delta=1e-9 * PS)

    def test_empty_raises(self):
        with self.assertRaises(ValueError):
            waves.lock_error([])


class Tie(unittest.TestCase):
    def test_known_modulation(self):
        count = np.arange(240)
        modulation = 2 * PS * np.sin(2 * np.pi * count / RATIO + 0.7) + 5 * PS
        found = waves.tie(3 * NS + count * OUTPUT_PERIOD + modulation, OUTPUT_PERIOD)
        np.testing.assert_allclose(found, modulation - modulation.mean(), rtol=0, atol=1e-4 * PS)
        self.assertAlmostEqual(found.mean(), 0, delta=1e-6 * PS)

    def test_ramp_is_kept(self):
        count = np.arange(120)
        found = waves.tie(count * OUTPUT_PERIOD * (1 + 1e-4), OUTPUT_PERIOD)
        step = OUTPUT_PERIOD * 1e-4
        np.testing.assert_allclose(found, (count - count.mean()) * step, rtol=0, atol=1e-4 * PS)
        self.assertGreater(found[-1], 0)

    def test_bad_edges_raise(self):
        edges = np.arange(120) * OUTPUT_PERIOD
        cases = {
            "missing edge": (np.delete(edges, 50), OUTPUT_PERIOD),
            "extra edge": (np.sort(np.append(edges, edges[50] + OUTPUT_PERIOD / 3)), OUTPUT_PERIOD),
            "period doubled": (edges, 2 * OUTPUT_PERIOD),
            "period halved": (edges, OUTPUT_PERIOD / 2),
            "one edge": (edges[:1], OUTPUT_PERIOD),
            "no edges": ([], OUTPUT_PERIOD),
        }
        for name, (values, period) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                waves.tie(values, period)


class TiePeakToPeak(unittest.TestCase):
    def test_extremes_in_either_order(self):
        cases = [
            ([5, 0, -1], 6),
            ([-1, 0, 5], 6),
            ([0, 5, -1], 6),
            ([3, -4], 7),
            ([-4, 3], 7),
        ]
        for values, expected in cases:
            with self.subTest(values=values):
                self.assertAlmostEqual(waves.tie_pp(np.array(values) * PS), expected * PS, delta=1e-9 * PS)

    def test_bad_input_raises(self):
        for values in ([], [1.0, float("nan")], None):
            with self.subTest(values=values), self.assertRaises(ValueError):
                waves.tie_pp(values)


class Spur(unittest.TestCase):
    # 2 ps of TIE at the reference rate on a 600 MHz clock: phi = 2 pi 2 ps / 1.667 ns = 7.54 mrad,
    # so the spur is 20 log10(3.77e-3) = -48.47 dBc
    EXPECTED = -48.473

    def run_spur(self, amplitude, cycles, extra=None, output_period=OUTPUT_PERIOD):
        count = np.arange(int(cycles * RATIO))
        modulation = amplitude * np.sin(2 * np.pi * count / RATIO + 0.7)
        if extra is not None:
            modulation = modulation + extra(count)
        edges = 1 * NS + count * OUTPUT_PERIOD + modulation
        values = waves.tie(edges, OUTPUT_PERIOD)
        return waves.spur_dbc(edges, values, REFERENCE_PERIOD, output_period)

    def test_known_spur(self):
        self.assertAlmostEqual(self.run_spur(2 * PS, 10), self.EXPECTED, delta=0.01)

    def test_double_amplitude_adds_six_db(self):
        self.assertAlmostEqual(self.run_spur(4 * PS, 10), self.EXPECTED + 6.021, delta=0.01)

    def test_other_tones_are_not_the_spur(self):
        def harmonic(count):
            return 20 * PS * np.cos(4 * np.pi * count / RATIO) + 10 * PS * np.sin(np.pi * count / RATIO)
        self.assertAlmostEqual(self.run_spur(2 * PS, 10, harmonic), self.EXPECTED, delta=0.01)

    def test_partial_cycle_is_dropped(self):
        self.assertAlmostEqual(self.run_spur(2 * PS, 2.5), self.EXPECTED, delta=0.01)

    def test_fewer_than_two_cycles_raises(self):
        with self.assertRaises(ValueError):
            self.run_spur(2 * PS, 23 / RATIO)

    def test_wrong_output_period_raises(self):
        for period in (2 * OUTPUT_PERIOD, OUTPUT_PERIOD / 2, REFERENCE_PERIOD / 11.5):
            with self.subTest(period=period), self.assertRaises(ValueError):
                self.run_spur(2 * PS, 10, output_period=period)

    def test_no_spur_raises(self):
        edges = np.arange(48) * OUTPUT_PERIOD
        with self.assertRaises(ValueError):
            waves.spur_dbc(edges, np.zeros(48), REFERENCE_PERIOD, OUTPUT_PERIOD)

    def test_mismatched_lengths_raise(self):
        edges = np.arange(48) * OUTPUT_PERIOD
        with self.assertRaises(ValueError):
            waves.spur_dbc(edges, np.ones(47) * PS, REFERENCE_PERIOD, OUTPUT_PERIOD)


class MeanPower(unittest.TestCase):
    def test_constant_supply(self):
        time = np.linspace(0, 1e-6, 11)
        power = waves.mean_power(time, np.full(11, 1.2), np.full(11, -2e-3), 0, 1e-6)
        self.assertAlmostEqual(power, 2.4e-3, delta=1e-12)

    def test_ramp_with_unaligned_window(self):
        time = uneven_times(1e-6, 1e-9, 7e-9)
        amps = -4e-3 * time / 1e-6
        power = waves.mean_power(time, np.full(time.size, 1.2), amps, 0.25e-6, 0.75e-6)
        self.assertAlmostEqual(power, 2.4e-3, delta=1e-12)

    def test_time_weighted_not_sample_weighted(self):
        # dense samples at 1 mA, sparse ones at 3 mA: a plain sample mean would read near 1 mA
        time = np.concatenate((np.linspace(0, 0.5e-6, 501), np.linspace(0.5e-6 + 1e-12, 1e-6, 6)))
        amps = np.where(time <= 0.5e-6, -1e-3, -3e-3)
        volts = np.full(time.size, 1.2)
        self.assertAlmostEqual(waves.mean_power(time, volts, amps, 0.1e-6, 0.9e-6), 2.4e-3, delta=1e-8)
        self.assertAlmostEqual(waves.mean_power(time, volts, amps, 0.1e-6, 0.6e-6), 1.68e-3, delta=1e-8)

    def test_current_of_the_wrong_sign_raises(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(ValueError):
            waves.mean_power(time, np.full(11, 1.2), np.full(11, 2e-3), 0, 1e-6)

    def test_bad_window_or_data_raises(self):
        time = np.linspace(0, 1e-6, 11)
        volts, amps = np.full(11, 1.2), np.full(11, -2e-3)
        cases = {
            "starts before the data": (time, volts, amps, -1e-9, 0.5e-6),
            "stops after the data": (time, volts, amps, 0.5e-6, 1.1e-6),
            "reversed": (time, volts, amps, 0.6e-6, 0.5e-6),
            "mismatched": (time, volts[:-1], amps, 0, 1e-6),
            "empty": ([], [], [], 0, 1e-6),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                waves.mean_power(*arguments)


class ModelError(unittest.TestCase):
    def test_known_ratio_and_argument_order(self):
        transistors = np.array([2, -2, 2, -2]) * PS
        model = np.array([1, -1, 1, -1]) * PS
        self.assertAlmostEqual(waves.model_error(transistors, model), 0.5, delta=1e-12)
        self.assertAlmostEqual(waves.model_error(model, transistors), 1.0, delta=1e-12)

    def test_bad_input_raises(self):
        cases = {
            "mismatched": ([1.0, 2.0], [1.0]),
            "silent transistors": ([0.0, 0.0], [1.0, 1.0]),
            "empty": ([], []),
        }
        for name, (transistors, model) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                waves.model_error(transistors, model)


if __name__ == "__main__":
    unittest.main()
