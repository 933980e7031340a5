import re
import unittest

import numpy as np

from bench import blocks

PS = 1e-12
NS = 1e-9
VDD = 1.2


def trapezoid(edges, rise, fall, start_high=False, step=1 * PS, tail=1 * NS):
    """Samples of a clock whose ramps start at the given times, alternately up and down."""
    times, volts = [0.0], [VDD if start_high else 0.0]
    level = volts[0]
    for edge in edges:
        ramp = rise if level == 0.0 else fall
        level = VDD - level
        times += [edge, edge + ramp]
        volts += [VDD - level, level]
    times.append(edges[-1] + tail)
    volts.append(level)
    grid = np.arange(0.0, times[-1], step)
    return grid, np.interp(grid, times, volts)


def clock_edges(count, period, start=1 * NS):
    return start + period * np.arange(count)


class CountErrors(unittest.TestCase):
    period = 1.667 * NS

    def divided_after(self, clock, indices, delay=0.3 * NS):
        return clock[np.asarray(indices) - 1] + delay

    def test_right_count_has_no_error(self):
        for ratio in (8, 9, 12):
            clock = clock_edges(2 * ratio + 2, self.period)
            divided = self.divided_after(clock, [ratio, 2 * ratio])
            self.assertEqual(blocks.count_errors(clock, divided, ratio), 0)

    def test_one_edge_late_is_caught(self):
        clock = clock_edges(26, self.period)
        divided = self.divided_after(clock, [13, 25])
        self.assertEqual(blocks.count_errors(clock, divided, 12), 4)

    def test_twice_the_ratio_is_caught(self):
        clock = clock_edges(50, self.period)
        divided = self.divided_after(clock, [24, 48])
        self.assertEqual(blocks.count_errors(clock, divided, 12), 2)

    def test_half_the_ratio_is_caught(self):
        clock = clock_edges(26, self.period)
        divided = self.divided_after(clock, [6, 12, 18, 24])
        self.assertEqual(blocks.count_errors(clock, divided, 12), 2)

    def test_missing_and_extra_edges(self):
        clock = clock_edges(26, self.period)
        self.assertEqual(blocks.count_errors(clock, self.divided_after(clock, [12]), 12), 1)
        self.assertEqual(blocks.count_errors(clock, self.divided_after(clock, [12, 24, 24]) + [0, 0, 0.1 * NS], 12), 1)
        self.assertEqual(blocks.count_errors(clock, [], 12), 2)

    def test_edge_before_the_first_clock_edge_is_an_error(self):
        clock = clock_edges(26, self.period)
        divided = np.concatenate(([0.5 * NS], self.divided_after(clock, [12, 24])))
        self.assertEqual(blocks.count_errors(clock, divided, 12), 1)

    def test_edges_after_the_last_clock_edge_are_not_judged(self):
        clock = clock_edges(20, self.period)
        divided = self.divided_after(clock, [12, 20])
        self.assertEqual(blocks.count_errors(clock, divided, 12), 0)
        self.assertEqual(blocks.count_errors(clock, self.divided_after(clock, [12, 19]), 12), 1)

    def test_input_that_cannot_be_judged_raises(self):
        clock = clock_edges(26, self.period)
        with self.assertRaises(ValueError):
            blocks.count_errors(clock[:12], [], 12)
        with self.assertRaises(ValueError):
            blocks.count_errors(clock[::-1], [], 12)
        with self.assertRaises(ValueError):
            blocks.count_errors(clock, [np.nan], 12)
        with self.assertRaises(ValueError):
            blocks.count_errors(clock, [], 0)
        with self.assertRaises(ValueError):
            blocks.count_errors(clock, [], 8.5)


class CauseDelays(unittest.TestCase):
    def test_delay_from_the_causing_edge(self):
        clock = clock_edges(30, 2 * NS)
        divided = clock[[7, 15, 23]] + 0.3 * NS
        np.testing.assert_allclose(blocks.cause_delays(clock, divided), 0.3 * NS, rtol=1e-9)

    def test_edge_before_the_clock_raises(self):
        with self.assertRaises(ValueError):
            blocks.cause_delays(clock_edges(10, 2 * NS), [0.5 * NS])


class SweepLimit(unittest.TestCase):
    ratio = 8

    def sweep(self, periods=10, start=1e9, stop=2e9):
        count = self.ratio * periods + 2
        frequencies = start + (stop - start) * np.arange(count) / (count - 2)
        return np.concatenate(([1 * NS], 1 * NS + np.cumsum(1 / frequencies[:-1]))), frequencies

    def test_miscount_ends_the_sweep_at_the_last_good_period(self):
        clock, frequencies = self.sweep()
        good = [self.ratio * k for k in range(1, 6)]
        divided = clock[np.array(good + [49, 57]) - 1] + 0.2 * NS
        limit, miscounted = blocks.sweep_limit(clock, divided, self.ratio)
        self.assertTrue(miscounted)
        self.assertAlmostEqual(limit, frequencies[38], delta=1e3)

    def test_extra_edge_is_a_miscount(self):
        clock, frequencies = self.sweep()
        indices = [self.ratio * k for k in range(1, 11)] + [43]
        divided = np.sort(clock[np.array(indices) - 1] + 0.2 * NS)
        limit, miscounted = blocks.sweep_limit(clock, divided, self.ratio)
        self.assertTrue(miscounted)
        self.assertAlmostEqual(limit, frequencies[38], delta=1e3)

    def test_halved_count_fails_in_the_first_period(self):
        clock, _ = self.sweep()
        divided = clock[np.arange(4, 81, 4) - 1] + 0.2 * NS
        self.assertEqual(blocks.sweep_limit(clock, divided, self.ratio), (0.0, True))

    def test_clean_sweep_reports_its_top_as_open(self):
        clock, frequencies = self.sweep()
        divided = clock[np.arange(8, 81, 8) - 1] + 0.2 * NS
        limit, miscounted = blocks.sweep_limit(clock, divided, self.ratio)
        self.assertFalse(miscounted)
        self.assertAlmostEqual(limit, frequencies[78], delta=1e3)

    def test_too_short_a_sweep_raises(self):
        clock, _ = self.sweep()
        with self.assertRaises(ValueError):
            blocks.sweep_limit(clock[:8], [], self.ratio)


class Retime(unittest.TestCase):
    period = 1.667 * NS

    def test_periods_from_divided_to_retimed(self):
        clock = clock_edges(40, self.period)
        divided = clock[[11, 23]] + 0.28 * NS
        retimed = divided + 1.25 * self.period
        np.testing.assert_allclose(blocks.retime_periods(clock, divided, retimed), 1.25, rtol=1e-9)

    def test_missing_retimed_edge_raises(self):
        clock = clock_edges(40, self.period)
        divided = clock[[11, 23]] + 0.28 * NS
        with self.assertRaises(ValueError):
            blocks.retime_periods(clock, divided, divided[:1] + self.period)

    def test_retimed_edges_counted_between_divided_edges(self):
        divided = np.array([10, 30, 50]) * NS
        self.assertEqual(blocks.retime_errors(divided, divided + 2 * NS), 0)
        self.assertEqual(blocks.retime_errors(divided, np.sort(np.append(divided + 2 * NS, 35 * NS))), 1)
        self.assertEqual(blocks.retime_errors(divided, divided[:2] + 2 * NS), 1)
        self.assertEqual(blocks.retime_errors(divided, np.append(5 * NS, divided + 2 * NS)), 1)
        with self.assertRaises(ValueError):
            blocks.retime_errors([], divided)


class Transitions(unittest.TestCase):
    def test_rise_and_fall_are_told_apart(self):
        time, volts = trapezoid(clock_edges(6, 0.833 * NS), rise=50 * PS, fall=100 * PS)
        rises = blocks.transition_times(time, volts, 0.1 * VDD, 0.9 * VDD, rising=True)
        falls = blocks.transition_times(time, volts, 0.1 * VDD, 0.9 * VDD, rising=False)
        np.testing.assert_allclose(rises, 40 * PS, atol=1.5 * PS)
        np.testing.assert_allclose(falls, 80 * PS, atol=1.5 * PS)

    def test_worst_rise_in_either_order(self):
        edges = clock_edges(4, 0.833 * NS)
        for ramps in ((50 * PS, 100 * PS), (100 * PS, 50 * PS)):
            times, volts = [0.0], [0.0]
            for edge, ramp in zip(edges[0::2], ramps):
                times += [edge, edge + ramp, edge + 0.4 * NS, edge + 0.42 * NS]
                volts += [0.0, VDD, VDD, 0.0]
            time = np.arange(0.0, edges[-1] + 1 * NS, PS)
            rises = blocks.transition_times(time, np.interp(time, times, volts), 0.1 * VDD, 0.9 * VDD)
            np.testing.assert_allclose(rises, [0.8 * ramp for ramp in ramps], atol=1.5 * PS)
            self.assertAlmostEqual(max(rises), 80 * PS, delta=1.5 * PS)

    def test_flat_or_reversed_levels_raise(self):
        time = np.arange(0, 1 * NS, PS)
        with self.assertRaises(ValueError):
            blocks.transition_times(time, np.zeros(time.size), 0.1 * VDD, 0.9 * VDD)
        with self.assertRaises(ValueError):
            blocks.transition_times(time, np.zeros(time.size), 0.9 * VDD, 0.1 * VDD)


class Duty(unittest.TestCase):
    def test_duty_and_its_complement(self):
        period = 1.667 * NS
        edges = np.sort(np.concatenate((clock_edges(6, period), clock_edges(6, period) + 0.4 * period)))
        time, volts = trapezoid(edges, 20 * PS, 20 * PS)
        np.testing.assert_allclose(blocks.duty_cycles(time, volts, VDD / 2), 0.4, atol=0.002)
        np.testing.assert_allclose(blocks.duty_cycles(time, VDD - volts, VDD / 2), 0.6, atol=0.002)

    def test_missing_edges_raise(self):
        time, volts = trapezoid([1 * NS], 20 * PS, 20 * PS)
        with self.assertRaises(ValueError):
            blocks.duty_cycles(time, volts, VDD / 2)


class Settle(unittest.TestCase):
    def test_exponential_settles_at_the_known_time(self):
        tau = 50 * NS
        time = np.linspace(0, 1e-6, 20001)
        start = 20 * NS
        volts = np.where(time < start, 0.0, 1.19 * (1 - np.exp(-(time - start) / tau)))
        expected = tau * np.log(1.19 / 2e-3)
        self.assertAlmostEqual(blocks.settle_time(time, volts, start, 2e-3), expected, delta=0.2 * NS)
        self.assertAlmostEqual(blocks.settle_time(time, volts, start, 4e-3), expected - tau * np.log(2), delta=0.2 * NS)

    def test_unsettled_or_garbled_data_raises(self):
        time = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(ValueError):
            blocks.settle_time(time, time * 1e5, 0.0, 2e-3)
        with self.assertRaises(ValueError):
            blocks.settle_time(time, np.ones(time.size), 2e-6, 2e-3)
        with self.assertRaises(ValueError):
            blocks.settle_time(time, np.ones(10), 0.0, 2e-3)
        with self.assertRaises(ValueError):
            blocks.settle_time(time, np.full(time.size, np.nan), 0.0, 2e-3)


class PeakToPeak(unittest.TestCase):
    def test_ripple_after_start(self):
        time = np.linspace(0, 30 * NS, 3001)
        volts = 1.19 + 6e-3 * np.sin(2 * np.pi * 6e9 * time) - np.where(time < 10 * NS, 0.5, 0.0)
        self.assertAlmostEqual(blocks.peak_to_peak(time, volts, 20 * NS), 12e-3, delta=0.1e-3)

    def test_no_samples_or_garbled_raise(self):
        time = np.linspace(0, 30 * NS, 301)
        with self.assertRaises(ValueError):
            blocks.peak_to_peak(time, np.ones(time.size), 40 * NS)
        with self.assertRaises(ValueError):
            blocks.peak_to_peak(time, np.ones(10), 0.0)
        with self.assertRaises(ValueError):
            blocks.peak_to_peak(time, np.full(time.size, np.nan), 0.0)


class Capacitance(unittest.TestCase):
    def test_capacitance_from_impedance(self):
        omega = 2 * np.pi * 50e6
        for resistance in (np.inf, 3.3):
            admittance = 1 / resistance + 1j * omega * 20e-12
            self.assertAlmostEqual(blocks.capacitance(1 / admittance, 50e6), 20e-12, delta=1e-16)
        self.assertLess(blocks.capacitance(1j * omega * 1e-9, 50e6), 0)

    def test_zero_impedance_raises(self):
        with self.assertRaises(ValueError):
            blocks.capacitance(0, 50e6)


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


class Stimulus(unittest.TestCase):
    def rising(self, text, name, after=0.0):
        time, volts = pwl_points(text, name)
        up = np.flatnonzero(np.diff(volts) > 0)
        return time[up][time[up] >= after]

    def test_count_run_has_the_judged_clock_edges(self):
        for ratio in (8, 12):
            text, segments, stop = blocks.count_stimulus(VDD, ratio, restart=False)
            rises = self.rising(text, "vclock")
            self.assertEqual(rises.size, 2 * ratio + 2)
            self.assertAlmostEqual(np.diff(rises).mean(), blocks.REFERENCE_PERIOD / ratio, delta=1e-15)
            self.assertGreater(rises[0], segments[0][0])
            self.assertLess(rises[-1], segments[0][1])
            self.assertGreater(stop, segments[0][1])

    def test_restart_stops_high_under_hold_and_restarts_falling(self):
        text, segments, _ = blocks.count_stimulus(VDD, 12, restart=True)
        clock_time, clock_volts = pwl_points(text, "vclock")
        hold_time, hold_volts = pwl_points(text, "vhold")
        hold_rise = hold_time[np.flatnonzero(np.diff(hold_volts) > 0)[0]]
        self.assertEqual(np.interp(hold_rise, clock_time, clock_volts), VDD)
        restart = segments[1][0]
        self.assertEqual(np.interp(restart, clock_time, clock_volts), VDD)
        self.assertLess(np.interp(restart - 0.5 * NS, hold_time, hold_volts), VDD / 2)
        self.assertEqual(self.rising(text, "vclock", after=restart).size, 12 + 2)

    def test_sweep_rises_in_frequency(self):
        text, segment, _ = blocks.sweep_stimulus(VDD)
        rises = self.rising(text, "vclock")
        frequencies = 1 / np.diff(rises)
        self.assertAlmostEqual(frequencies[0], blocks.SWEEP_START, delta=1e6)
        self.assertAlmostEqual(frequencies[-2], blocks.SWEEP_STOP, delta=2e7)
        self.assertTrue(np.all(np.diff(frequencies) > 0))


if __name__ == "__main__":
    unittest.main()
