import unittest

import numpy as np

from bench import pairing

PS = 1e-12
NS = 1e-9
PERIOD = 20 * NS
STEP = 30 * PS
LIMIT = 200 * PS
START_DELAY = 60 * PS
STOP_DELAY = 80 * PS
VDD = 1.2

REF = 0.5 * NS + PERIOD * np.arange(20)
HOLD_RISE = 30 * NS
HOLD_FALL = 90 * NS
RELEASE = REF[5]

# lead and lag, saturated, under half a step, and two edges past the ten pairings
ERRORS = np.array([40, -75, 120, -250, 300, 5, -10, 20, -600, 2]) * PS
EXTRA = np.array([15, -15]) * PS


def divided(errors=ERRORS):
    offsets = np.concatenate((errors, EXTRA))
    return REF[6:6 + offsets.size] + offsets


def pfd(ref, div, step=STEP):
    """Start and stop edges and latched codes of a behavioural PFD and TDC that see every edge given."""
    events = sorted([(time, "ref") for time in ref] + [(time, "div") for time in div])
    starts, stops, codes = [], [], []
    first = None
    for time, kind in events:
        if first is None:
            first = (time, kind)
            starts.append(time + START_DELAY)
        elif kind != first[1]:
            stops.append(time + STOP_DELAY)
            count = min(8, int((time - first[0]) // step))
            codes.append([stops[-1], [1] * count + [0] * (8 - count), int(first[1] == "ref")])
            first = None
    return np.array(starts), np.array(stops), codes


def reader(codes, stop_time=400 * NS):
    """tdc_reader over waveforms that change 300 ps after each stop edge with 40 ps ramps."""
    times, levels = [0.0], [[0] * 9]
    for stop, bits, lead in codes:
        times += [stop + 280 * PS, stop + 320 * PS]
        levels += [levels[-1], list(bits) + [lead]]
    times.append(stop_time)
    levels.append(levels[-1])
    volts = VDD * np.array(levels, dtype=float).T
    return pairing.tdc_reader(times, volts[:8], volts[8], VDD)


def good_release(errors=ERRORS, step=STEP):
    div = divided(errors)
    return pfd(REF[REF > RELEASE], div, step)


def check(starts, stops, read_tdc, errors=ERRORS, step=STEP):
    pairs = pairing.pairings(REF, divided(errors), HOLD_FALL, 10, PERIOD)
    return pairing.check_pairings(pairs, RELEASE, starts, stops, HOLD_RISE, HOLD_FALL, read_tdc, step, LIMIT)


def failing_pairings(failures):
    return {int(line.split()[1]) for line in failures if line.startswith("pairing ")}


class ReleaseEdge(unittest.TestCase):
    def test_first_edge_after_hold_fall(self):
        self.assertEqual(pairing.release_edge(REF, HOLD_FALL), REF[5])
        self.assertEqual(pairing.release_edge(REF, REF[5] - 1 * PS), REF[5])
        self.assertEqual(pairing.release_edge(REF, REF[5] + 1 * PS), REF[6])

    def test_edge_at_hold_fall_is_not_the_release(self):
        self.assertEqual(pairing.release_edge(REF, REF[5]), REF[6])

    def test_no_edge_after_hold_fall_raises(self):
        with self.assertRaisesRegex(ValueError, "no reference edge"):
            pairing.release_edge(REF, REF[-1] + 1 * NS)

    def test_bad_input_raises(self):
        cases = {
            "empty": ([], HOLD_FALL),
            "unsorted": (REF[::-1], HOLD_FALL),
            "repeated edge": (np.sort(np.append(REF, REF[3])), HOLD_FALL),
            "not finite": (np.where(REF > 50 * NS, np.nan, REF), HOLD_FALL),
            "missing": (None, HOLD_FALL),
            "text": (["a", "b"], HOLD_FALL),
            "two-dimensional": (np.vstack((REF, REF)), HOLD_FALL),
            "hold fall missing": (REF, None),
            "hold fall text": (REF, "90n"),
            "hold fall not finite": (REF, float("nan")),
        }
        for name, (edges, hold_fall) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                pairing.release_edge(edges, hold_fall)


class Pairings(unittest.TestCase):
    def test_kth_with_kth_after_the_release_edge(self):
        pairs = pairing.pairings(REF, divided(), HOLD_FALL, 10, PERIOD)
        self.assertEqual(len(pairs), 10)
        np.testing.assert_array_equal([r for r, _ in pairs], REF[6:16])
        np.testing.assert_allclose([d - r for r, d in pairs], ERRORS, rtol=0, atol=1e-6 * PS)

    def test_count_is_honoured(self):
        pairs = pairing.pairings(REF, divided(), HOLD_FALL, 3, PERIOD)
        self.assertEqual([r for r, _ in pairs], list(REF[6:9]))

    def test_divided_edge_not_after_the_release_edge_raises(self):
        for time in (60 * NS, 95 * NS, RELEASE):
            with self.subTest(time=time), self.assertRaisesRegex(ValueError, "not held"):
                pairing.pairings(REF, np.sort(np.append(divided(), time)), HOLD_FALL, 10, PERIOD)

    def test_too_few_edges_raise(self):
        cases = {
            "divided": (REF, divided(), 13),
            "reference": (REF[:12], divided(), 10),
        }
        for name, (ref, div, count) in cases.items():
            with self.subTest(name), self.assertRaisesRegex(ValueError, "needed"):
                pairing.pairings(ref, div, HOLD_FALL, count, PERIOD)

    def test_missing_or_extra_divided_edge_raises(self):
        div = divided()
        cases = {
            "missing": np.delete(div, 3),
            "extra": np.sort(np.append(div, REF[8] + 7 * NS)),
        }
        for name, edges in cases.items():
            with self.subTest(name), self.assertRaisesRegex(ValueError, "do not pair"):
                pairing.pairings(REF, edges, HOLD_FALL, 10, PERIOD)

    def test_bad_input_raises(self):
        div = divided()
        cases = {
            "no divided edges": (REF, [], 10, PERIOD),
            "unsorted divided edges": (REF, div[::-1], 10, PERIOD),
            "garbled divided edges": (REF, ["x"] * 12, 10, PERIOD),
            "missing reference edges": (None, div, 10, PERIOD),
            "zero count": (REF, div, 0, PERIOD),
            "fractional count": (REF, div, 2.5, PERIOD),
            "count as text": (REF, div, "10", PERIOD),
            "count as a flag": (REF, div, True, PERIOD),
            "zero period": (REF, div, 10, 0.0),
            "negative period": (REF, div, 10, -PERIOD),
            "period not finite": (REF, div, 10, float("nan")),
        }
        for name, (ref, edges, count, period) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                pairing.pairings(ref, edges, HOLD_FALL, count, period)


class Thermometer(unittest.TestCase):
    def test_count_of_ones(self):
        for count in range(9):
            with self.subTest(count=count):
                self.assertEqual(pairing.thermometer_count([1] * count + [0] * (8 - count)), count)
        self.assertEqual(pairing.thermometer_count([True, False, True, 0, 0, 0, 0, 0]), 2)

    def test_every_thermometer_passes(self):
        for count in range(9):
            with self.subTest(count=count):
                self.assertEqual(pairing.check_thermometer([1] * count + [0] * (8 - count)), [])

    def test_bubble_fails_and_names_the_tap(self):
        cases = {
            (1, 0, 1, 0, 0, 0, 0, 0): "therm1",
            (0, 1, 1, 0, 0, 0, 0, 0): "therm0",
            (1, 1, 1, 1, 0, 0, 0, 1): "therm4",
            (0, 0, 0, 0, 0, 0, 0, 1): "therm0",
        }
        for bits, tap in cases.items():
            with self.subTest(bits=bits):
                failures = pairing.check_thermometer(bits)
                self.assertEqual(len(failures), 1)
                self.assertIn(f"{tap} is low", failures[0])
                self.assertIn("".join(map(str, bits)), failures[0])

    def test_garbled_bits_raise(self):
        cases = {
            "empty": [],
            "missing": None,
            "two": [1, 2, 0, 0, 0, 0, 0, 0],
            "undecided": [1, None, 0, 0, 0, 0, 0, 0],
            "text": ["1", 0, 0, 0, 0, 0, 0, 0],
            "not finite": [1, float("nan"), 0, 0, 0, 0, 0, 0],
            "nested": [[1, 0], [0, 0]],
            "scalar": 5,
        }
        for name, bits in cases.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    pairing.thermometer_count(bits)
                with self.assertRaises(ValueError):
                    pairing.check_thermometer(bits)


class TdcReader(unittest.TestCase):
    def setUp(self):
        self.time = np.array([0, 1, 2, 3]) * NS
        self.therm = np.zeros((8, 4))
        self.therm[0] = [0, 1.2, 1.2, 1.2]
        self.therm[1] = [0, 0, 1.2, 1.2]
        self.tlead = np.array([1.2, 1.2, 0, 0])

    def test_levels_at_known_times(self):
        read = pairing.tdc_reader(self.time, self.therm, self.tlead, VDD)
        self.assertEqual(read(0.0), ([0] * 8, 1))
        self.assertEqual(read(1 * NS), ([1, 0, 0, 0, 0, 0, 0, 0], 1))
        self.assertEqual(read(3 * NS), ([1, 1, 0, 0, 0, 0, 0, 0], 0))

    def test_thresholds(self):
        # therm1 ramps from 0 to 1.2 V between 1 and 2 ns, tlead falls over the same time
        read = pairing.tdc_reader(self.time, self.therm, self.tlead, VDD)
        cases = [(1.29, 0, 1), (1.31, None, None), (1.5, None, None), (1.69, None, None), (1.71, 1, 0)]
        for at, bit, lead in cases:
            with self.subTest(at=at):
                bits, tlead = read(at * NS)
                self.assertEqual((bits[1], tlead), (bit, lead))

    def test_read_outside_the_data_raises(self):
        read = pairing.tdc_reader(self.time, self.therm, self.tlead, VDD)
        for at in (-1 * PS, 3 * NS + 1 * PS, float("nan"), None):
            with self.subTest(at=at), self.assertRaises(ValueError):
                read(at)

    def test_bad_waveforms_raise(self):
        cases = {
            "seven columns": (self.time, self.therm[:7], self.tlead, VDD),
            "short column": (self.time, [column[:3] for column in self.therm], self.tlead, VDD),
            "short tlead": (self.time, self.therm, self.tlead[:3], VDD),
            "decreasing time": (self.time[::-1], self.therm, self.tlead, VDD),
            "not finite": (self.time, np.where(self.therm > 1, np.nan, self.therm), self.tlead, VDD),
            "missing columns": (self.time, None, self.tlead, VDD),
            "zero supply": (self.time, self.therm, self.tlead, 0.0),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                pairing.tdc_reader(*arguments)


class CheckPairings(unittest.TestCase):
    def test_correct_sequence_passes(self):
        starts, stops, codes = good_release()
        self.assertEqual(len(stops), 12)
        self.assertEqual(check(starts, stops, reader(codes)), [])

    def test_sign_under_half_a_step_is_free(self):
        # pairings 6 and 7 are 5 ps and 10 ps, pairing 8 is 20 ps (0.67 step)
        starts, stops, codes = good_release()
        for index in (5, 6):
            codes[index][2] ^= 1
        self.assertEqual(check(starts, stops, reader(codes)), [])
        codes[7][2] ^= 1
        failures = check(starts, stops, reader(codes))
        self.assertEqual(failing_pairings(failures), {8})
        self.assertIn("tlead is 0 but the divided edge is late", failures[0])

    def test_sign_swapped_when_late(self):
        starts, stops, codes = good_release()
        codes[2][2] = 0
        failures = check(starts, stops, reader(codes))
        self.assertEqual(len(failures), 1)
        self.assertIn("pairing 3", failures[0])
        self.assertIn("tlead is 0 but the divided edge is late by 4.00 steps", failures[0])

    def test_sign_swapped_when_early(self):
        starts, stops, codes = good_release()
        codes[1][2] = 1
        failures = check(starts, stops, reader(codes))
        self.assertEqual(len(failures), 1)
        self.assertIn("pairing 2", failures[0])
        self.assertIn("tlead is 1 but the divided edge is early by 2.50 steps", failures[0])

    def test_sign_swapped_throughout(self):
        starts, stops, codes = good_release()
        for code in codes:
            code[2] ^= 1
        failures = check(starts, stops, reader(codes))
        self.assertEqual(failing_pairings(failures), {1, 2, 3, 4, 5, 8, 9})

    def test_count_within_a_step_of_the_decoded_error(self):
        # |d - r| of 2.03 steps reads 1 (as 1.5) or 2 (as 2.5); 0 and 3 are a step out
        error = 2.03 * STEP
        for count, good in ((0, False), (1, True), (2, True), (3, False)):
            bits = [1] * count + [0] * (pairing.TAPS - count)
            with self.subTest(count=count):
                failures = pairing._check_code((bits, 1), error, STEP)
                self.assertEqual(failures == [], good, failures)
        # 2.97 steps reads 2 or 3, never 1
        for count, good in ((1, False), (2, True), (3, True), (4, False)):
            bits = [1] * count + [0] * (pairing.TAPS - count)
            with self.subTest(count=count):
                failures = pairing._check_code((bits, 1), 2.97 * STEP, STEP)
                self.assertEqual(failures == [], good, failures)

    def test_count_doubled_fails(self):
        starts, stops, codes = good_release(step=STEP / 2)
        failures = check(starts, stops, reader(codes))
        self.assertEqual(failing_pairings(failures), {1, 2, 3})
        self.assertTrue(all("count is" in line for line in failures))

    def test_count_halved_fails(self):
        starts, stops, codes = good_release(step=STEP * 2)
        failures = check(starts, stops, reader(codes))
        self.assertEqual(failing_pairings(failures), {2, 3, 4, 5})
        self.assertIn("count is 4 where |d - r| is 8.33 steps, 8 at saturation", failures[2])

    def test_count_off_by_one_passes(self):
        starts, stops, codes = good_release()
        # 4.00 steps: 3 reads 3.5 and passes, 5 reads 5.5 and fails
        codes[2][1] = [1] * 3 + [0] * 5
        self.assertEqual(check(starts, stops, reader(codes)), [])
        codes[2][1] = [1] * 5 + [0] * 3
        self.assertEqual(failing_pairings(check(starts, stops, reader(codes))), {3})

    def test_bubble_fails(self):
        starts, stops, codes = good_release()
        codes[2][1] = [1, 1, 0, 1, 1, 0, 0, 0]
        failures = check(starts, stops, reader(codes))
        self.assertEqual(len(failures), 1)
        self.assertIn("pairing 3", failures[0])
        self.assertIn("not a thermometer", failures[0])

    def test_undecided_output_fails(self):
        starts, stops, codes = good_release()
        read = reader(codes)

        def half_settled(at):
            bits, tlead = read(at)
            return (bits[:3] + [None] + bits[4:], tlead) if at > stops[4] else (bits, tlead)

        failures = check(starts, stops, half_settled)
        self.assertEqual(failing_pairings(failures), {5, 6, 7, 8, 9, 10})
        self.assertIn("undecided (therm3)", failures[0])

    def test_stale_release_edge_with_late_divided_edge(self):
        starts, stops, codes = pfd(REF[REF >= RELEASE], divided())
        failures = check(starts, stops, reader(codes))
        self.assertIn(f"start edge at {(RELEASE + START_DELAY) * 1e9:.3f} ns on the release edge", failures[0])
        self.assertIn(1, failing_pairings(failures))
        self.assertTrue(any(line.startswith("pairing 1 ") and "count is 8" in line for line in failures))

    def test_stale_release_edge_with_early_divided_edge(self):
        errors = ERRORS.copy()
        errors[:2] = [-75 * PS, 120 * PS]
        starts, stops, codes = pfd(REF[REF >= RELEASE], divided(errors))
        failures = check(starts, stops, reader(codes), errors)
        self.assertIn("on the release edge", failures[0])
        self.assertTrue(any(line.startswith("pairing 1 ") and "tlead is 1 but the divided edge is early" in line
                            for line in failures))

    def test_stale_edge_through_hold(self):
        starts, stops, codes = pfd(REF[REF >= HOLD_RISE], divided())
        failures = check(starts, stops, reader(codes))
        self.assertIn("start edge at 40.560 ns while hold is high", failures[0])
        self.assertTrue(any(line.startswith("pairing 1 ") and "no start edge" in line for line in failures))

    def test_missing_stop_fails(self):
        starts, stops, codes = good_release()
        failures = check(starts, np.delete(stops, 3), reader(codes))
        self.assertEqual(len(failures), 1)
        self.assertIn("pairing 4", failures[0])
        self.assertIn("no stop edge", failures[0])

    def test_no_stop_at_all_fails_every_pairing(self):
        starts, _, codes = good_release()
        failures = check(starts, [], reader(codes))
        self.assertEqual(len(failures), 10)
        self.assertEqual(failing_pairings(failures), set(range(1, 11)))

    def test_extra_stop_between_pairings_fails(self):
        starts, stops, codes = good_release()
        extra = REF[9] + 10 * NS
        failures = check(starts, np.sort(np.append(stops, extra)), reader(codes))
        self.assertEqual(failures, [f"stop edge at {extra * 1e9:.3f} ns belongs to no pairing"])

    def test_second_stop_in_a_pairing_fails(self):
        starts, stops, codes = good_release()
        failures = check(starts, np.sort(np.append(stops, stops[5] + 50 * PS)), reader(codes))
        self.assertEqual(len(failures), 1)
        self.assertIn("pairing 6", failures[0])
        self.assertIn("2 stop edges", failures[0])

    def test_late_stop_fails(self):
        starts, stops, codes = good_release()
        stops[2] += 150 * PS
        failures = check(starts, stops, reader(codes))
        self.assertEqual(len(failures), 2)
        self.assertIn("pairing 3", failures[0])
        self.assertIn("no stop edge", failures[0])
        self.assertIn("belongs to no pairing", failures[1])

    def test_extra_start_fails(self):
        starts, stops, codes = good_release()
        failures = check(np.sort(np.append(starts, REF[12] + 5 * NS)), stops, reader(codes))
        self.assertEqual(len(failures), 1)
        self.assertIn("start edge", failures[0])
        self.assertIn("belongs to no pairing", failures[0])

    def test_edges_through_standby_fail(self):
        starts, stops, codes = good_release()
        cases = {
            50 * NS: "while hold is high",
            95 * NS: "after hold fell and before the release edge",
            RELEASE + 100 * PS: "on the release edge",
        }
        for time, words in cases.items():
            with self.subTest(words):
                failures = check(starts, np.sort(np.append(stops, time)), reader(codes))
                self.assertEqual(len(failures), 1)
                self.assertIn(words, failures[0])

    def test_edges_outside_the_run_are_ignored(self):
        starts, stops, codes = good_release()
        before_hold = [10 * NS, 20 * NS]
        self.assertEqual(check(np.concatenate((before_hold, starts)), np.concatenate((before_hold, stops)),
                               reader(codes)), [])

    def test_reading_past_the_data_raises(self):
        starts, stops, codes = good_release()
        with self.assertRaisesRegex(ValueError, "outside the data"):
            check(starts, stops, reader(codes[:10], stop_time=stops[9] + 500 * PS))

    def test_bad_input_raises(self):
        starts, stops, codes = good_release()
        read = reader(codes)
        pairs = pairing.pairings(REF, divided(), HOLD_FALL, 10, PERIOD)
        good = dict(pairs=pairs, release=RELEASE, start_edges=starts, stop_edges=stops, hold_rise=HOLD_RISE,
                    hold_fall=HOLD_FALL, read_tdc=read, step=STEP, limit=LIMIT)
        cases = {
            "no pairs": dict(pairs=[]),
            "ragged pairs": dict(pairs=[(1.0, 2.0), (3.0,)]),
            "pairs not finite": dict(pairs=[(r, np.nan) for r, _ in pairs]),
            "pairs out of order": dict(pairs=pairs[::-1]),
            "pair before the release edge": dict(pairs=[(RELEASE, RELEASE + 40 * PS)] + pairs[1:]),
            "hold falls before it rises": dict(hold_rise=HOLD_FALL + 1 * NS),
            "release before hold falls": dict(release=HOLD_FALL - 1 * NS),
            "release missing": dict(release=None),
            "stops missing": dict(stop_edges=None),
            "stops unsorted": dict(stop_edges=stops[::-1]),
            "starts garbled": dict(start_edges=["late"] * 3),
            "zero step": dict(step=0.0),
            "negative limit": dict(limit=-LIMIT),
            "reader not a function": dict(read_tdc=[0] * 8),
            "reader gives seven bits": dict(read_tdc=lambda at: (read(at)[0][:7], read(at)[1])),
            "reader gives a bad tlead": dict(read_tdc=lambda at: (read(at)[0], 2)),
            "reader gives garbage": dict(read_tdc=lambda at: "0110"),
            "reader gives a bad bit": dict(read_tdc=lambda at: ([1, 7, 0, 0, 0, 0, 0, 0], 1)),
        }
        for name, change in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                pairing.check_pairings(**{**good, **change})


if __name__ == "__main__":
    unittest.main()
