import math
import unittest

import numpy as np

from bench import setting
from bench.ngspice import SimulationError

NS = 1e-9
PS = 1e-12
MHZ = 1e6
TARGET = 600 * MHZ

# mid-code frequencies in MHz by (stages, rings), each ring adding a step
TABLE = {
    (7, ring): 70.0 * ring + 15 for ring in range(1, 7)
} | {
    (5, ring): 100.0 * ring + 23 for ring in range(1, 7)
} | {
    (3, ring): 170.0 * ring + 40 for ring in range(1, 7)
}


def table_measure(table, calls=None):
    def measure(stages, rings):
        if calls is not None:
            calls.append((stages, rings))
        return table[(stages, rings)] * MHZ
    return measure


def square_wave(frequency, stop, step=1 * PS, delay=1 * NS, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = (time - delay) * frequency
    volts = np.where((time > delay) & (phase % 1 < 0.5), vdd, 0.0)
    return time, volts


class CodeParams(unittest.TestCase):
    def test_codes(self):
        params = setting.code_params(5, 4, 0xA5)
        self.assertEqual([params[f"sel{bit}"] for bit in range(3)], [0, 1, 0])
        self.assertEqual([params[f"ring{bit}"] for bit in range(6)], [1, 1, 1, 1, 0, 0])
        self.assertEqual([params[f"fine{bit}"] for bit in range(8)], [1, 0, 1, 0, 0, 1, 0, 1])
        self.assertEqual(setting.code_params(3, 1, 0)["sel0"], 1)
        self.assertEqual(setting.code_params(7, 6, 255)["sel2"], 1)

    def test_bad_codes(self):
        for stages, rings, fine in ((4, 6, 128), (5, 0, 128), (5, 7, 128), (5, 6, 256), (5, 6, -1), (5, 6, 1.5),
                                    (5, True, 128)):
            with self.subTest(stages=stages, rings=rings, fine=fine), self.assertRaises(ValueError):
                setting.code_params(stages, rings, fine)


class BandSearch(unittest.TestCase):
    def test_five_stages_nearest_above(self):
        # 7 stages reach 435 MHz only; at 5 stages 5 rings give 523 and 6 give 623
        calls = []
        self.assertEqual(setting.band_search(table_measure(TABLE, calls), TARGET), (5, 6))
        self.assertEqual(calls[:2], [(7, 6), (5, 6)])
        self.assertNotIn((3, 6), calls)

    def test_nearest_below_and_above(self):
        # the same pair of ring counts, once with the lower nearer and once with the upper
        lower = dict(TABLE) | {(5, 5): 590.0, (5, 6): 640.0}
        upper = dict(TABLE) | {(5, 5): 560.0, (5, 6): 610.0}
        self.assertEqual(setting.band_search(table_measure(lower), TARGET), (5, 5))
        self.assertEqual(setting.band_search(table_measure(upper), TARGET), (5, 6))

    def test_first_stage_count_that_reaches(self):
        seven = dict(TABLE) | {(7, ring): 110.0 * ring for ring in range(1, 7)}
        calls = []
        self.assertEqual(setting.band_search(table_measure(seven, calls), TARGET), (7, 5))
        self.assertEqual(calls[0], (7, 6))
        self.assertTrue(all(stages == 7 for stages, _ in calls))

    def test_three_stages(self):
        slow = dict(TABLE) | {(5, ring): 90.0 * ring for ring in range(1, 7)}
        self.assertEqual(setting.band_search(table_measure(slow), TARGET), (3, 3))

    def test_one_ring(self):
        fast = dict(TABLE) | {(7, ring): 650.0 + ring for ring in range(1, 7)}
        self.assertEqual(setting.band_search(table_measure(fast), TARGET), (7, 1))

    def test_nothing_reaches(self):
        slow = {key: value / 4 for key, value in TABLE.items()}
        with self.assertRaises(SimulationError):
            setting.band_search(table_measure(slow), TARGET)

    def test_garbled_measure(self):
        for value in (math.nan, -600.0, 0.0):
            garbled = dict(TABLE) | {(5, 6): value}
            with self.subTest(value=value), self.assertRaises(ValueError):
                setting.band_search(table_measure(garbled), TARGET)

    def test_missing_point(self):
        missing = {key: value for key, value in TABLE.items() if key != (5, 3)}
        with self.assertRaises(KeyError):
            setting.band_search(table_measure(missing), TARGET)


class Line(unittest.TestCase):
    def test_exact_line(self):
        f0, kd = setting.fit_line([64, 128, 192], [538.4e6, 576.8e6, 615.2e6])
        self.assertAlmostEqual(f0 / MHZ, 500.0, places=6)
        self.assertAlmostEqual(kd / MHZ, 0.6, places=9)

    def test_least_squares_in_any_order(self):
        codes = [64, 128, 192]
        values = [540e6, 576e6, 616e6]
        expected = (501.0e6 + 1e6 / 3, 0.59375e6)
        for order in ([0, 1, 2], [2, 0, 1]):
            f0, kd = setting.fit_line([codes[i] for i in order], [values[i] for i in order])
            self.assertAlmostEqual(f0 / expected[0], 1, places=9)
            self.assertAlmostEqual(kd / expected[1], 1, places=9)

    def test_bad_lines(self):
        cases = {
            "one code": ([128], [576e6]),
            "same code twice": ([128, 128], [576e6, 577e6]),
            "lengths differ": ([64, 128], [540e6]),
            "not finite": ([64, 128], [540e6, math.nan]),
            "falling": ([64, 128], [600e6, 560e6]),
            "negative": ([64, 128], [-1e6, 560e6]),
            "text": (["a", 128], [540e6, 576e6]),
        }
        for name, (codes, values) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                setting.fit_line(codes, values)

    def test_second_code(self):
        self.assertEqual(setting.second_code(590 * MHZ, TARGET), 192)
        self.assertEqual(setting.second_code(610 * MHZ, TARGET), 64)

    def test_third_code(self):
        self.assertEqual(setting.third_code(500e6, 0.6e6, [128, 192], TARGET), 167)
        self.assertIsNone(setting.third_code(500e6, 0.6e6, [128, 167], TARGET))
        self.assertIsNone(setting.third_code(400e6, 0.6e6, [128, 192], TARGET))
        self.assertIsNone(setting.third_code(650e6, 0.6e6, [128, 64], TARGET))


class OperatingPoint(unittest.TestCase):
    def dco(self, bend=0.0, hints=None):
        def measure(stages, rings, fine, least):
            mid = TABLE[(stages, rings)] * MHZ
            value = mid + 0.6e6 * (fine - 128) + bend * (fine - 128) ** 2
            if hints is not None:
                hints.append((least, value))
            return value
        return measure

    def test_linear_dco(self):
        point = setting.operating_point(self.dco(), TARGET)
        self.assertEqual((point["stages"], point["rings"]), (5, 6))
        # 623 MHz at 128 and 0.6 MHz per LSB put 600 MHz at code 89.67
        self.assertAlmostEqual(point["kd"] / MHZ, 0.6, places=6)
        self.assertAlmostEqual(point["f0"] / MHZ, 623 - 0.6 * 128, places=4)
        self.assertEqual(point["word"], round((600 - point["f0"] / MHZ) / 0.6 * 16))
        self.assertEqual(point["codes"], [128, 64, 90])
        self.assertLess(point["residual"], 1.0)
        self.assertEqual(list(point["points"])[:2], [(7, 6, 128), (5, 6, 128)])

    def test_bent_dco_uses_third_code(self):
        point = setting.operating_point(self.dco(bend=2e3), TARGET)
        self.assertEqual(len(point["codes"]), 3)
        self.assertGreater(point["residual"], 1e3)

    def test_every_run_is_sized_for_its_frequency(self):
        hints = []
        setting.operating_point(self.dco(hints=hints), TARGET)
        self.assertTrue(all(least < value for least, value in hints))

    def test_slowest(self):
        points = {(5, 6, 128): 620e6}
        self.assertAlmostEqual(setting.slowest({}, 7, 6, 128, TARGET), 360e6)
        self.assertAlmostEqual(setting.slowest(points, 5, 3, 128, TARGET), 0.8 * 310e6)
        self.assertAlmostEqual(setting.slowest(points, 5, 6, 64, TARGET), 0.9 * 620e6)

    def test_word_out_of_range(self):
        def weak(stages, rings, fine, least):
            return TABLE[(stages, rings)] * MHZ + 0.01e6 * (fine - 128)
        with self.assertRaises(SimulationError):
            setting.operating_point(weak, TARGET)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        self.assertAlmostEqual(setting.frequency(1 * NS + np.arange(6) / (600 * MHZ)) / MHZ, 600, places=6)
        self.assertAlmostEqual(setting.frequency(1 * NS + np.arange(9) / (300 * MHZ)) / MHZ, 300, places=6)

    def test_from_a_waveform(self):
        time, volts = square_wave(600 * MHZ, 12 * NS)
        rises = setting.waves.window(setting.waves.edges(time, volts, 0.6), 3 * NS, 12 * NS)
        self.assertAlmostEqual(setting.frequency(rises) / (600 * MHZ), 1, delta=2e-4)

    def test_too_few_or_bad_edges(self):
        with self.assertRaises(SimulationError):
            setting.frequency(1 * NS + np.arange(4) / (600 * MHZ))
        with self.assertRaises(SimulationError):
            setting.frequency([])
        with self.assertRaises(ValueError):
            setting.frequency((1 * NS + np.arange(6) / (600 * MHZ))[::-1])
        with self.assertRaises(ValueError):
            setting.frequency([1e-9, 2e-9, math.nan, 4e-9, 5e-9, 6e-9])

    def test_longer_stop(self):
        # two edges 2.5 ns apart after a 3 ns start: five periods from the first edge
        rises = np.array([3.5, 6.0]) * NS
        self.assertAlmostEqual(setting.longer_stop(rises, 3 * NS, 12 * NS) / NS, 3.5 + 4.5 * 2.5, places=9)
        self.assertAlmostEqual(setting.longer_stop(np.array([4.0]) * NS, 3 * NS, 12 * NS) / NS, 39.0, places=9)
        self.assertAlmostEqual(setting.longer_stop(np.array([]), 3 * NS, 12 * NS) / NS, 39.0, places=9)
        # enough room already: the stop stays
        self.assertAlmostEqual(setting.longer_stop(np.array([3.1, 3.2]) * NS, 3 * NS, 12 * NS) / NS, 12.0, places=9)


class Reference(unittest.TestCase):
    def test_edges_with_shift(self):
        edges = setting.reference_edges(5 * NS, 20 * NS, 2, 50 * PS, 90 * NS)
        np.testing.assert_allclose(edges, np.array([5, 25, 45, 65.05, 85.05]) * NS, rtol=0, atol=1e-15)
        edges = setting.reference_edges(5 * NS, 20 * NS, 2, -650 * PS, 90 * NS)
        np.testing.assert_allclose(edges, np.array([5, 25, 45, 64.35, 84.35]) * NS, rtol=0, atol=1e-15)

    def test_bad_edges(self):
        cases = {
            "half a period": (5 * NS, 20 * NS, 2, 10 * NS, 90 * NS),
            "no hold edge": (5 * NS, 20 * NS, 0, 0.0, 90 * NS),
            "nothing after release": (5 * NS, 20 * NS, 2, 0.0, 50 * NS),
            "negative period": (5 * NS, -20 * NS, 2, 0.0, 90 * NS),
            "not finite": (5 * NS, 20 * NS, 2, math.nan, 90 * NS),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                setting.reference_edges(*arguments)

    def test_pwl(self):
        points = setting.reference_pwl([5 * NS, 25.05 * NS], 20 * NS, 1.2, 100 * PS)
        expected = [(0, 0), (4.95, 0), (5.05, 1.2), (14.95, 1.2), (15.05, 0),
                    (25.0, 0), (25.1, 1.2), (34.999, 1.2), (35.1, 0)]
        self.assertEqual(len(points), len(expected))
        for (time, volts), (ns, level) in zip(points, expected):
            self.assertAlmostEqual(time / NS, ns, delta=2e-3)
            self.assertEqual(volts, level)

    def test_bad_pwl(self):
        with self.assertRaises(ValueError):
            setting.reference_pwl([5 * NS, 15.05 * NS], 20 * NS, 1.2)
        with self.assertRaises(ValueError):
            setting.reference_pwl([0.01 * NS, 20 * NS], 20 * NS, 1.2)
        with self.assertRaises(ValueError):
            setting.reference_pwl([25 * NS, 5 * NS], 20 * NS, 1.2)

    def test_source_line(self):
        line = setting.pwl_source("vref", "refsrc", [(0.0, 0.0), (1e-9, 1.2)])
        self.assertEqual(line, "vref refsrc 0 pwl(0.000000e+00 0 1.000000e-09 1.2)\n")

    def test_hold_fall_and_shift(self):
        self.assertAlmostEqual(setting.hold_fall(2, first=5 * NS) / NS, 35.0, places=9)
        self.assertAlmostEqual(setting.hold_fall(3, first=5 * NS) / NS, 55.0, places=9)
        self.assertAlmostEqual(setting.hold_fall(1, first=5 * NS, period=10 * NS) / NS, 10.0, places=9)
        self.assertAlmostEqual(setting.reference_shift(20.35 * NS, 300 * PS) / PS, 50.0, places=6)
        self.assertAlmostEqual(setting.reference_shift(20.35 * NS, -300 * PS) / PS, 650.0, places=6)
        with self.assertRaises(SimulationError):
            setting.reference_shift(31 * NS, 300 * PS)


class Restart(unittest.TestCase):
    PERIOD = 1 / (600 * MHZ)

    def edges(self, div_delay=270 * PS, retime=410 * PS, early_dco=None):
        ref = np.array([5, 25, 45, 65, 85]) * NS
        dco = 45 * NS + 200 * PS + self.PERIOD * np.arange(30)
        if early_dco is not None:
            dco = np.concatenate(([early_dco], dco))
        div = dco[[12, 24]] + div_delay
        dig = dco[[13, 25]] + retime
        return ref, 35 * NS, dco, div, dig

    def test_known_delays(self):
        timing = setting.restart_delays(*self.edges())
        self.assertAlmostEqual(timing["release"] / NS, 45.0, places=9)
        self.assertAlmostEqual(timing["first_dco"] / PS, 200.0, places=6)
        self.assertAlmostEqual(timing["latency"] / PS, 200 + 12 * self.PERIOD / PS + 270, places=6)
        self.assertAlmostEqual(timing["div_delay"] / PS, 270.0, places=6)
        self.assertAlmostEqual(timing["retime_delay"] / PS, 410.0, places=6)

    def test_retime_over_a_period(self):
        timing = setting.restart_delays(*self.edges(retime=2000 * PS))
        self.assertAlmostEqual(timing["retime_delay"] / PS, 2000.0, places=6)

    def test_ring_running_before_release(self):
        for time in (20 * NS, 40 * NS):
            with self.subTest(time=time), self.assertRaises(SimulationError):
                setting.restart_delays(*self.edges(early_dco=time))

    def test_settled_frequency(self):
        dco = 50 * NS + np.concatenate((np.arange(40) * 1.67 * NS, 40 * 1.67 * NS + np.arange(20) * 1.68 * NS))
        self.assertAlmostEqual(setting.settled_frequency(dco, 50 * NS, after=70 * NS) / MHZ, 1e3 / 1.68, places=6)
        with self.assertRaises(SimulationError):
            setting.settled_frequency(dco, 50 * NS, after=95 * NS)

    def test_recentre(self):
        point = {"stages": 5, "rings": 5, "f0": 500e6, "kd": 0.6e6, "word": 2048 + 5}
        timing = {"latency": 20.3 * NS, "first_dco": 200 * PS}
        moved, timed = setting.recentre(point, timing, 574e6)
        self.assertAlmostEqual(moved["f0"] / MHZ, 574 - 0.6 * 128, places=6)
        self.assertEqual(moved["word"], round((600 - 497.2) / 0.6 * 16))
        self.assertEqual(moved["early_f0"], 500e6)
        shift = 12 / (497.2e6 + 0.6e6 * 171) - 12 / 574e6
        self.assertAlmostEqual(timed["latency"] / PS, (20.3 * NS + shift) / PS, places=6)
        self.assertEqual(timed["first_dco"], 200 * PS)
        # a ring that settles on its own line keeps its word and latency
        point = dict(point, word=2667)
        same, kept = setting.recentre(point, timing, 500e6 + 0.6e6 * 166)
        self.assertEqual(same["word"], 2667)
        self.assertAlmostEqual(kept["latency"], timing["latency"], places=18)

    def test_recentre_out_of_range(self):
        point = {"stages": 5, "rings": 5, "f0": 500e6, "kd": 0.6e6, "word": 2048}
        with self.assertRaises(SimulationError):
            setting.recentre(point, {"latency": 20 * NS}, 700e6)
        with self.assertRaises(ValueError):
            setting.recentre(point, {"latency": 20 * NS}, math.nan)

    def test_missing_edges(self):
        ref, fall, dco, div, dig = self.edges()
        with self.assertRaises(SimulationError):
            setting.restart_delays(ref, fall, dco, div, dig[:0])
        with self.assertRaises(SimulationError):
            setting.restart_delays(ref, fall, dco, np.array([40 * NS]), dig)
        with self.assertRaises(ValueError):
            setting.restart_delays(ref, 90 * NS, dco, div, dig)
        with self.assertRaises(ValueError):
            setting.restart_delays(ref, fall, dco[::-1], div, dig)


if __name__ == "__main__":
    unittest.main()
