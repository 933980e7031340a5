import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import tdc
from bench.ngspice import SimulationError, read_table

PS = 1e-12
NS = 1e-9
VDD = 1.2


def ramp_wave(time, edges, rise=40 * PS, vdd=VDD, start_high=False):
    """A logic wave that toggles at each edge with a linear ramp centred on it."""
    level = vdd if start_high else 0.0
    wave = np.full_like(time, level)
    for at in edges:
        target = 0.0 if level else vdd
        fraction = np.clip((time - at) / rise + 0.5, 0.0, 1.0)
        wave = np.where(time >= at - rise / 2, level + (target - level) * fraction, wave)
        level = target
    return wave


def pulse_wave(time, pulses, rise=40 * PS, vdd=VDD):
    edges = []
    for first, width in pulses:
        edges += [first, first + width]
    return ramp_wave(time, edges, rise, vdd)


class Crossings(unittest.TestCase):
    def test_ramp_crossing_is_interpolated(self):
        time = np.linspace(0, 1 * NS, 11)
        wave = np.linspace(0, VDD, 11)
        self.assertAlmostEqual(tdc.crossings(time, wave, VDD / 2, True)[0], 0.5 * NS, delta=1e-15)
        self.assertEqual(tdc.crossings(time, wave, VDD / 2, False).size, 0)

    def test_direction_is_kept(self):
        time = np.linspace(0, 4 * NS, 4001)
        wave = ramp_wave(time, [1 * NS, 3 * NS])
        self.assertAlmostEqual(tdc.crossings(time, wave, VDD / 2, True)[0], 1 * NS, delta=0.5 * PS)
        self.assertAlmostEqual(tdc.crossings(time, wave, VDD / 2, False)[0], 3 * NS, delta=0.5 * PS)

    def test_garbled_wave_fails(self):
        time = np.linspace(0, 1 * NS, 11)
        wave = np.linspace(0, VDD, 11)
        wave[4] = np.nan
        with self.assertRaises(SimulationError):
            tdc.crossings(time, wave, VDD / 2, True)
        with self.assertRaises(SimulationError):
            tdc.crossings(time[::-1], wave, VDD / 2, True)
        with self.assertRaises(SimulationError):
            tdc.crossings(time[:5], wave, VDD / 2, True)


class Taps(unittest.TestCase):
    def line(self, delays, launch=1 * NS):
        time = np.arange(0, 3 * NS, 1 * PS)
        taps, at = [], launch + 100 * PS
        for delay in [0.0] + list(delays):
            at += delay
            taps.append(ramp_wave(time, [at, at + 1.5 * NS]))
        return time, taps

    def test_known_step(self):
        time, taps = self.line([30 * PS] * 8)
        times = tdc.tap_times(time, taps, [1 * NS], VDD)
        step, spread = tdc.step_spread(times)
        self.assertAlmostEqual(step, 30 * PS, delta=0.05 * PS)
        self.assertLess(spread, 1e-3)

    def test_twice_the_step_reads_twice(self):
        time, taps = self.line([60 * PS] * 8)
        step, _ = tdc.step_spread(tdc.tap_times(time, taps, [1 * NS], VDD))
        self.assertAlmostEqual(step, 60 * PS, delta=0.05 * PS)

    def test_spread_of_unequal_taps_in_both_orders(self):
        delays = [26, 34, 30, 30, 30, 30, 30, 30]
        want = np.std(delays, ddof=1) / np.mean(delays)
        for order in (delays, delays[::-1]):
            time, taps = self.line([d * PS for d in order])
            _, spread = tdc.step_spread(tdc.tap_times(time, taps, [1 * NS], VDD))
            self.assertAlmostEqual(spread, want, delta=0.002)

    def test_tap_that_never_switches_fails(self):
        time, taps = self.line([30 * PS] * 8)
        taps[5] = np.zeros_like(time)
        with self.assertRaises(SimulationError):
            tdc.tap_times(time, taps, [1 * NS], VDD)

    def test_taps_out_of_order_fail(self):
        with self.assertRaises(SimulationError):
            tdc.step_spread(np.array([[0, 30, 20, 60, 90]]) * PS)


class Codes(unittest.TestCase):
    def test_expected_code_both_signs(self):
        self.assertEqual(tdc.expected_code(95 * PS, 30 * PS), (3, 1))
        self.assertEqual(tdc.expected_code(-95 * PS, 30 * PS), (3, 0))
        self.assertEqual(tdc.expected_code(15 * PS, 30 * PS), (0, 1))
        self.assertEqual(tdc.expected_code(-15 * PS, 30 * PS), (0, 0))

    def test_expected_code_catches_a_factor_of_two(self):
        self.assertEqual(tdc.expected_code(135 * PS, 30 * PS)[0], 4)
        self.assertEqual(tdc.expected_code(135 * PS, 60 * PS)[0], 2)

    def test_expected_code_saturates(self):
        self.assertEqual(tdc.expected_code(375 * PS, 30 * PS), (8, 1))
        self.assertEqual(tdc.expected_code(-3 * NS, 30 * PS), (8, 0))

    def test_code_check(self):
        good = [1, 1, 1, 0, 0, 0, 0, 0]
        self.assertFalse(tdc.code_wrong(good, 1, [1, 0, 1, 0, 0], 95 * PS, 30 * PS, 5))
        self.assertTrue(tdc.code_wrong(good, 0, [1, 0, 1, 0, 0], 95 * PS, 30 * PS, 5))
        self.assertTrue(tdc.code_wrong([1, 1, 0, 1, 0, 0, 0, 0], 1, [1, 0, 1, 0, 0], 95 * PS, 30 * PS, 5))
        self.assertTrue(tdc.code_wrong(good, 1, [0, 1, 1, 0, 0], 95 * PS, 30 * PS, 5))
        self.assertTrue(tdc.code_wrong(good, 1, [1, 0, 1, 0, 0], 95 * PS, 30 * PS, 6))
        self.assertTrue(tdc.code_wrong([1, 1, None, 0, 0, 0, 0, 0], 1, [1, 0, 1, 0, 0], 95 * PS, 30 * PS, 5))
        self.assertTrue(tdc.code_wrong(good, None, [1, 0, 1, 0, 0], 95 * PS, 30 * PS, 5))

    def test_count_too_large_fails(self):
        with self.assertRaises(SimulationError):
            tdc.code_wrong([0] * 8, 1, [1] * 5, 15 * PS, 30 * PS, 32)

    def test_levels(self):
        self.assertEqual(tdc.level(1.1, VDD), 1)
        self.assertEqual(tdc.level(0.1, VDD), 0)
        self.assertIsNone(tdc.level(0.6, VDD))
        with self.assertRaises(SimulationError):
            tdc.level(float("nan"), VDD)


class Count(unittest.TestCase):
    period = 1 / 600e6
    delay = 300 * PS

    def grid(self, div_pin):
        """dco_clk edges with one exactly the divider's delay ahead of div_pin."""
        return div_pin - self.delay + np.arange(-30, 30) * self.period

    def count(self, error, delay=None):
        div_pin = 40 * NS
        edges = self.grid(div_pin)
        return tdc.count_divided(edges, self.delay if delay is None else delay, div_pin - error, div_pin,
                                 250 * PS)

    def test_edge_that_made_the_divided_edge_is_not_counted(self):
        # 0.3 ns with the reference first counts nothing, not the one period it would read with that edge
        self.assertEqual(self.count(0.3 * NS), 0)
        self.assertEqual(self.count(-0.3 * NS), 0)

    def test_whole_periods_for_both_signs(self):
        for periods, want in ((1.5, 1), (2.5, 2), (10.5, 10), (21.5, 21)):
            self.assertEqual(self.count(periods * self.period), want)
            self.assertEqual(self.count(-periods * self.period), want)

    def test_delay_is_not_dropped(self):
        # read without the divider delay, the causing edge falls inside a window of 0.6 periods
        self.assertEqual(self.count(0.6 * self.period), 0)
        self.assertEqual(self.count(0.6 * self.period, delay=0.0), 1)

    def test_edge_near_the_reference_end_fails(self):
        with self.assertRaises(SimulationError):
            self.count(1.05 * self.period)
        with self.assertRaises(SimulationError):
            self.count(-0.95 * self.period)

    def test_negative_delay_fails(self):
        with self.assertRaises(SimulationError):
            self.count(0.3 * NS, delay=-1 * PS)


class DividerLag(unittest.TestCase):
    def test_known_lag(self):
        clock = 10 * NS + np.arange(15) / 600e6
        divided = np.array([clock[11] + 293 * PS])
        self.assertAlmostEqual(tdc.divider_lag(clock, divided, 10 * NS), 293 * PS, delta=1e-15)

    def test_no_divided_edge_fails(self):
        clock = 10 * NS + np.arange(15) / 600e6
        with self.assertRaises(SimulationError):
            tdc.divider_lag(clock, np.array([5 * NS]), 10 * NS)
        with self.assertRaises(SimulationError):
            tdc.divider_lag(np.array([]), np.array([12 * NS]), 10 * NS)


class Settle(unittest.TestCase):
    def test_known_settle(self):
        time = np.arange(0, 4 * NS, 1 * PS)
        wave = ramp_wave(time, [1.3 * NS], rise=100 * PS)
        # band edge at 10% of the supply: the ramp reaches 90% 40 ps after its centre
        self.assertAlmostEqual(tdc.settle_time(time, wave, 1 * NS, 3 * NS, VDD), 340 * PS, delta=1 * PS)

    def test_glitch_counts(self):
        time = np.arange(0, 4 * NS, 1 * PS)
        wave = ramp_wave(time, [1.2 * NS, 1.6 * NS], rise=40 * PS)
        self.assertAlmostEqual(tdc.settle_time(time, wave, 1 * NS, 3 * NS, VDD), 616 * PS, delta=1 * PS)

    def test_quiet_output(self):
        time = np.arange(0, 4 * NS, 1 * PS)
        self.assertEqual(tdc.settle_time(time, np.full_like(time, VDD), 1 * NS, 3 * NS, VDD), 0.0)

    def test_output_left_between_rails(self):
        time = np.arange(0, 4 * NS, 1 * PS)
        wave = np.full_like(time, 0.5 * VDD)
        self.assertAlmostEqual(tdc.settle_time(time, wave, 1 * NS, 3 * NS, VDD), 2 * NS)

    def test_span_outside_the_wave_fails(self):
        time = np.arange(0, 4 * NS, 1 * PS)
        with self.assertRaises(SimulationError):
            tdc.settle_time(time, np.zeros_like(time), 1 * NS, 5 * NS, VDD)


class Pulses(unittest.TestCase):
    def test_widths_in_both_orders(self):
        time = np.arange(0, 10 * NS, 1 * PS)
        for widths in ([150, 280], [280, 150]):
            wave = pulse_wave(time, [(2 * NS, widths[0] * PS), (6 * NS, widths[1] * PS)])
            found = tdc.pulse_widths(time, wave, VDD)
            self.assertEqual(found.size, 2)
            self.assertAlmostEqual(found.min(), 150 * PS, delta=0.5 * PS)
            self.assertAlmostEqual(found.max(), 280 * PS, delta=0.5 * PS)

    def test_power_of_a_known_current(self):
        time = np.linspace(0, 10 * NS, 101)
        current = np.full_like(time, -10e-6)
        self.assertAlmostEqual(tdc.mean_power(time, current, VDD, 2 * NS, 8 * NS), 12e-6, delta=1e-12)
        self.assertAlmostEqual(tdc.mean_power(time, -current, VDD, 2 * NS, 8 * NS), -12e-6, delta=1e-12)
        with self.assertRaises(SimulationError):
            tdc.mean_power(time, current, VDD, 2 * NS, 12 * NS)


class Stimulus(unittest.TestCase):
    def test_edges_cross_half_swing_at_their_times(self):
        points = tdc.pulses([(2 * NS, 1 * NS), (5 * NS, 1 * NS)], VDD)
        time = np.array([at for at, _ in points])
        wave = np.array([value for _, value in points])
        self.assertTrue(np.allclose(tdc.crossings(time, wave, VDD / 2, True), [2 * NS, 5 * NS], atol=1e-15))
        self.assertTrue(np.allclose(tdc.crossings(time, wave, VDD / 2, False), [3 * NS, 6 * NS], atol=1e-15))

    def test_overlapping_pulses_fail(self):
        with self.assertRaises(SimulationError):
            tdc.pulses([(2 * NS, 1 * NS), (2.5 * NS, 1 * NS)], VDD)

    def test_marks_are_merged(self):
        kept = tdc.marks([(0.0, 1 * NS, 100 * PS), (0.5 * NS, 0.7 * NS, 30 * PS)])
        self.assertTrue(all(b - a > 5 * PS for a, b in zip(kept, kept[1:])))
        self.assertAlmostEqual(kept[0], 100 * PS)
        self.assertIn(0.53 * NS, [round(at, 15) for at in kept])

    def test_short_steps_cover_the_sampling_flops(self):
        for delta in (-0.3 * NS, 0.1 * NS, 2.5 * NS):
            plan = tdc.Plan(VDD, {"ref": 0.0, "div": 0.0, "start": 50 * PS, "stop": 400 * PS, "dco": 0.0})
            window = plan.window(5 * NS, delta, 20 * PS)
            kept = np.array(tdc.marks(plan.spans))
            inside = kept[(kept > window["stop"] - 0.3 * NS) & (kept < window["stop"] + 450 * PS)]
            self.assertLessEqual(np.diff(inside).max(), 20.5 * PS)
            self.assertGreater(inside[-1], window["stop"] + 420 * PS)
            # after the flops have settled, the steps are the strobe's, three times longer
            later = (window["stop"] + 460 * PS, window["stop"] + tdc.STROBE_SPAN[1])
            coarse = kept[(kept > later[0]) & (kept < later[1])]
            self.assertGreaterEqual(coarse.size, 2)
            self.assertLess(coarse.size, (later[1] - later[0]) / (40 * PS))


class Windows(unittest.TestCase):
    """A synthetic run with one window of known code read through check_windows on its done edge."""

    divider_delay = 300 * PS

    def run_window(self, delta, code, lead, coarse, dco_edges, late=0.0, strobe_delay=2 * NS, strobes=None,
                   changes=(), length=40 * NS):
        """changes: (time, code) pairs at which a later strobe loads another thermometer code."""
        step = 30 * PS
        plan = tdc.Plan(VDD, {"ref": 0.0, "div": 0.0, "start": 50 * PS, "stop": 50 * PS, "dco": 0.0})
        window = plan.window(2 * NS, delta, 40 * PS)
        time = np.arange(0, length, 2 * PS)
        data = {"time": time}
        ref, div = window["ref"], window["div"]
        end = window["stop"] + 200 * PS
        data["ref"] = pulse_wave(time, [(ref, 3 * NS)])
        data["div"] = pulse_wave(time, [(div, 1.5 * NS)])
        data["start"] = pulse_wave(time, [(window["start"], end - window["start"])])
        data["stop"] = pulse_wave(time, [(window["stop"], 200 * PS)])
        data["dco_clk"] = pulse_wave(time, [(at, 0.8 * NS) for at in dco_edges]) if dco_edges else np.zeros_like(time)
        if strobes is None:
            strobes = [end + strobe_delay]
        data["capture"] = pulse_wave(time, [(at, 1 * NS) for at in strobes])
        data["done"] = VDD - data["capture"]
        settle = end + strobe_delay + 150 * PS + late
        bits = [1] * code + [0] * (8 - code)
        for index, bit in enumerate(bits):
            edges = [settle] if bit else []
            for at, later in changes:
                if int(index < later) != bit:
                    edges.append(at)
                    bit = int(index < later)
            data[f"therm{index}"] = ramp_wave(time, edges)
        data["tlead"] = ramp_wave(time, [settle]) if lead else np.zeros_like(time)
        for index in range(5):
            on = (coarse >> index) & 1
            data[f"coarse{index}"] = ramp_wave(time, [settle]) if on else np.zeros_like(time)
        return tdc.check_windows(data, plan, step, VDD, self.divider_delay)

    def test_right_code_passes_for_both_signs(self):
        for delta, lead in ((95 * PS, 1), (-95 * PS, 0)):
            wrong, results = self.run_window(delta, 3, lead, 0, [])
            self.assertEqual(wrong, [])
            self.assertAlmostEqual(results[0]["settle"], 166 * PS, delta=2 * PS)
            self.assertAlmostEqual(results[0]["strobe"] - results[0]["end"], 2 * NS, delta=2 * PS)
            self.assertAlmostEqual(results[0]["done"] - results[0]["strobe"], 1 * NS, delta=2 * PS)

    def test_wrong_sign_code_or_count_is_caught(self):
        self.assertEqual(len(self.run_window(95 * PS, 3, 0, 0, [])[0]), 1)
        self.assertEqual(len(self.run_window(95 * PS, 2, 1, 0, [])[0]), 1)
        self.assertEqual(len(self.run_window(95 * PS, 3, 1, 1, [])[0]), 1)

    def test_count_of_a_long_window(self):
        period = 1 / 600e6
        delta = 5.5 * period
        cause = 2 * NS + delta - self.divider_delay
        edges = [cause - k * period for k in range(6, -1, -1)]
        self.assertEqual(self.run_window(delta, 8, 1, 5, edges)[0], [])
        self.assertEqual(len(self.run_window(delta, 8, 1, 6, edges)[0]), 1)
        self.assertEqual(len(self.run_window(delta, 8, 1, 4, edges)[0]), 1)

    def test_reference_first_by_less_than_a_period_reads_no_period(self):
        period = 1 / 600e6
        delta = 0.3 * NS
        cause = 2 * NS + delta - self.divider_delay
        edges = [cause - k * period for k in range(2, -1, -1)]
        self.assertEqual(self.run_window(delta, 8, 1, 0, edges)[0], [])
        self.assertEqual(len(self.run_window(delta, 8, 1, 1, edges)[0]), 1)

    def test_output_settled_after_the_done_edge_is_wrong(self):
        # the done edge comes 1 ns after the strobe, the outputs 1.15 ns after it
        wrong, results = self.run_window(95 * PS, 3, 1, 0, [], late=1 * NS)
        self.assertEqual(len(wrong), 1)
        self.assertTrue(results[0]["bad"])
        wrong, _ = self.run_window(95 * PS, 3, 1, 0, [], late=0.7 * NS)
        self.assertEqual(wrong, [])

    def test_missing_strobe_is_an_error(self):
        wrong, results = self.run_window(95 * PS, 3, 1, 0, [], strobes=[])
        self.assertEqual(len(wrong), 1)
        self.assertTrue(np.isnan(results[0]["done"]))

    def test_second_strobe_is_an_error(self):
        # a second strobe clocks the loop twice on one comparison, with or without a new code
        end = 2 * NS + 95 * PS + 50 * PS + 200 * PS
        wrong, _ = self.run_window(95 * PS, 3, 1, 0, [], strobes=[end + 2 * NS, end + 6 * NS],
                                   changes=[(end + 6.15 * NS, 5)])
        self.assertEqual(len(wrong), 1)
        wrong, _ = self.run_window(95 * PS, 3, 1, 0, [], strobes=[end + 2 * NS, end + 6 * NS])
        self.assertEqual(len(wrong), 1)

    def test_missing_window_fails(self):
        step = 30 * PS
        plan = tdc.Plan(VDD, {"ref": 0.0, "div": 0.0, "start": 50 * PS, "stop": 50 * PS, "dco": 0.0})
        plan.window(2 * NS, 95 * PS, 40 * PS)
        time = np.arange(0, 30 * NS, 2 * PS)
        data = {name: np.zeros_like(time) for name in tdc.COLUMNS}
        data["time"] = time
        with self.assertRaises(SimulationError):
            tdc.check_windows(data, plan, step, VDD, 300 * PS)

    def test_run_that_ends_at_the_done_edge_fails(self):
        # the done edge rises at 5.345 ns and the run ends 50 ps later, inside the hold time
        with self.assertRaises(SimulationError):
            self.run_window(95 * PS, 3, 1, 0, [], length=5.395 * NS)


class Capture(unittest.TestCase):
    def result(self, strobe_delay, delta=-95 * PS):
        ref = 2 * NS
        div = ref + delta
        end = max(ref, div) + 250 * PS
        strobe = end + strobe_delay
        return {"ref": ref, "div": div, "end": end, "strobe": strobe, "settle": 166 * PS, "done": strobe + 1 * NS}

    def test_known_figures(self):
        figures = tdc.capture_figures([self.result(2 * NS)])
        self.assertAlmostEqual(figures["strobe_ns"], 2.0, places=6)
        self.assertAlmostEqual(figures["settle_ns"], 0.166, places=6)
        self.assertAlmostEqual(figures["read_margin_ns"], 1.0 - 0.1 - 0.166, places=6)

    def test_done_follows_the_second_edge(self):
        # the reference is the second edge here, 250 ps before the end of the comparison
        figures = tdc.capture_figures([self.result(2 * NS)])
        self.assertAlmostEqual(figures["capture_ns"], 3.25, places=6)
        later = tdc.capture_figures([self.result(2 * NS, delta=95 * PS)])
        self.assertAlmostEqual(later["capture_ns"], 3.25, places=6)

    def test_mean_and_largest_in_both_orders(self):
        short, long = self.result(2 * NS), self.result(4 * NS)
        for order in ([short, long], [long, short]):
            figures = tdc.capture_figures(order)
            self.assertAlmostEqual(figures["capture_ns"], 4.25, places=6)
            self.assertAlmostEqual(figures["capture_max_ns"], 5.25, places=6)
            self.assertAlmostEqual(figures["strobe_ns"], 2.0, places=6)
            self.assertAlmostEqual(figures["strobe_max_ns"], 4.0, places=6)

    def test_no_captured_window_fails(self):
        result = self.result(2 * NS)
        result["done"] = math.nan
        with self.assertRaises(SimulationError):
            tdc.capture_figures([result])


class Files(unittest.TestCase):
    def test_missing_and_ragged_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                read_table(Path(folder) / "waves.txt", tdc.COLUMNS)
            path = Path(folder) / "waves.txt"
            path.write_text("0 1 2\n1e-9 1 2\n")
            with self.assertRaises(SimulationError):
                read_table(path, tdc.COLUMNS)

    def test_short_run_fails(self):
        data = {"time": np.linspace(0, 50 * NS, 11)}
        with self.assertRaises(SimulationError):
            tdc.covers(data, 80 * NS, "run")
        tdc.covers(data, 50 * NS, "run")


if __name__ == "__main__":
    unittest.main()
