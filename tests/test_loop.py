import csv
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from bench import loop, pairing
from bench.ngspice import SimulationError, check

NS = 1e-9
PS = 1e-12

POINT = {"stages": 5, "rings": 6, "f0": 523.2e6, "kd": 0.6e6, "word": 2048}
TIMING = {"latency": 20.35 * NS, "first_dco": 200 * PS, "div_delay": 150 * PS, "retime_delay": 60 * PS}

TRACE_TEXT = """\
Initial Transient Solution
 Reference value :  3.00126e-08loop_logic 53066 edge=1 preset=1 live=0 therm=00001111 tlead=1 coarse=0 answers=-1 word=2048 fine=128
loop_logic 73066 edge=2 preset=0 live=0 therm=00001111 tlead=1 coarse=0 answers=9 word=2048 fine=128
loop_logic 93066 edge=3 preset=0 live=1 therm=11111111 tlead=0 coarse=0 answers=9 word=2069 fine=129
No. of Data Rows : 15195
"""


DETECTOR = {"step": 30 * PS, "capture": 4.71 * NS}


class ModelParams(unittest.TestCase):
    def test_fitted_values(self):
        params = loop.model_params(POINT, DETECTOR, TIMING)
        self.assertAlmostEqual(params["start_delay_ps"], 200.0, places=6)
        self.assertAlmostEqual(params["div_delay_ps"], 150.0, places=6)
        self.assertAlmostEqual(params["retime_delay_ps"], 60.0, places=6)
        self.assertAlmostEqual(params["step_ps"], 30.0, places=9)
        self.assertAlmostEqual(params["tdc_settle_ps"], 4710.0, places=6)
        self.assertAlmostEqual(params["ref_mhz"], 50.0, places=9)
        self.assertAlmostEqual(params["target_mhz"], 600.0, places=9)
        self.assertEqual(params["dco"], {(5, 6): (523.2, 0.6)})

    def test_model_latency(self):
        # 12 periods at 523.2 + 0.6 * 128 = 600 MHz are 20 ns, plus the start and divider delays
        params = loop.model_params(POINT, DETECTOR, TIMING)
        self.assertAlmostEqual(loop.model_latency(params, 2048) / PS, 20350.0, places=3)
        # the preset drives the integer code, so a fraction of an LSB does not move it
        self.assertAlmostEqual(loop.model_latency(params, 2048 + 15) / PS, 20350.0, places=3)
        self.assertLess(loop.model_latency(params, 2048 + 16), loop.model_latency(params, 2048))


class LogicModel(unittest.TestCase):
    def test_model_line(self):
        text = loop.logic_model({"fine": 2048, "rings": 6}, delay=200 * PS)
        self.assertTrue(text.startswith('.model logic d_cosim simulation="ivlng" delay=200p\n'))
        self.assertIn('sim_args=["loop_logic.vvp" "+fine=2048" "+rings=6" "+trace=1"]', text)


class Trace(unittest.TestCase):
    def test_parse(self):
        entries = loop.parse_trace(TRACE_TEXT)
        self.assertEqual([word for _, _, word in entries], [2048, 2048, 2069])
        self.assertEqual([preset for _, preset, _ in entries], [1, 0, 0])
        self.assertAlmostEqual(entries[1][0] / NS, 73.066, places=9)

    def test_garbled(self):
        cases = {
            "empty": "",
            "unknown word": TRACE_TEXT.replace("word=2069", "word=x"),
            "cut line": TRACE_TEXT.replace(" word=2069 fine=129", ""),
            "old line without the pipeline": TRACE_TEXT.replace("edge=2 preset=0 live=0 ", "preset=0 "),
            "out of order": TRACE_TEXT.replace("loop_logic 93066", "loop_logic 63066"),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(SimulationError):
                loop.parse_trace(text)

    def test_words_at(self):
        trace = loop.parse_trace(TRACE_TEXT)
        times = np.array([33.0, 53.0, 60.0, 80.0, 100.0]) * NS
        self.assertEqual(loop.words_at(times, trace, 2000), [2000, 2000, 2048, 2048, 2069])

    def test_words_at_preset_is_used(self):
        trace = [(70 * NS, 0, 2100)]
        self.assertEqual(loop.words_at([50 * NS, 90 * NS], trace, 1999), [1999, 2100])

    def test_words_at_bad_input(self):
        trace = loop.parse_trace(TRACE_TEXT)
        with self.assertRaises(ValueError):
            loop.words_at([80 * NS, 60 * NS], trace, 2048)
        with self.assertRaises(ValueError):
            loop.words_at([80 * NS], [], 2048)


class HoldWindow(unittest.TestCase):
    REF = 65 * NS + 20 * NS * np.arange(41)

    def test_window(self):
        start, stop = loop.hold_window(self.REF, 8, 32)
        self.assertAlmostEqual(start / NS, 65 + 160, places=9)
        self.assertAlmostEqual(stop / NS, 65 + 800, places=9)
        start, stop = loop.hold_window(self.REF, 0, 4)
        self.assertAlmostEqual(start / NS, 65, places=9)
        self.assertAlmostEqual(stop / NS, 145, places=9)

    def test_short_or_bad(self):
        with self.assertRaises(ValueError):
            loop.hold_window(self.REF[:40], 8, 32)
        for settle, length in ((-1, 32), (8, 0), (8.5, 32), (True, 32)):
            with self.subTest(settle=settle, length=length), self.assertRaises(ValueError):
                loop.hold_window(self.REF, settle, length)
        with self.assertRaises(ValueError):
            loop.hold_window(self.REF[::-1], 8, 32)


class Align(unittest.TestCase):
    def test_first_cycles(self):
        transistors, model = loop.align(np.arange(41.0), np.arange(40.0) * 2, 40)
        self.assertEqual(transistors.size, 40)
        self.assertEqual(model[-1], 78.0)
        self.assertEqual(transistors[0], 0.0)

    def test_short_or_bad(self):
        with self.assertRaises(ValueError):
            loop.align(np.arange(41.0), np.arange(39.0), 40)
        with self.assertRaises(ValueError):
            loop.align(np.arange(39.0), np.arange(41.0), 40)
        with self.assertRaises(ValueError):
            loop.align([1.0, math.nan], [1.0, 2.0], 2)
        with self.assertRaises(ValueError):
            loop.align([1.0, 2.0], [1.0, 2.0], 0)


class Settled(unittest.TestCase):
    def test_known(self):
        self.assertEqual(loop.settled_from(np.array([300, 200, 100, 160, 50, 20]) * PS, 150 * PS), 5)
        self.assertEqual(loop.settled_from(np.array([300, -200, -100, -160, -50, 20]) * PS, 150 * PS), 5)
        self.assertEqual(loop.settled_from(np.array([10, -20, 30]) * PS, 150 * PS), 1)
        self.assertEqual(loop.settled_from(np.array([20, 160, 10]) * PS, 150 * PS), 3)

    def test_not_settled(self):
        self.assertIsNone(loop.settled_from(np.array([100, 50, 151]) * PS, 150 * PS))
        self.assertIsNone(loop.settled_from(np.array([100, 50, -151]) * PS, 150 * PS))
        with self.assertRaises(ValueError):
            loop.settled_from([], 150 * PS)


def pulses(time, spans, vdd=1.2):
    """A waveform high over each (rise, fall) span, with 20 ps ramps."""
    volts = np.zeros(time.size)
    for rise, fall in spans:
        volts = np.maximum(volts, np.clip(np.minimum(time - rise, fall - time) / (20 * PS) + 0.5, 0, 1))
    return vdd * volts


class HoldRelease(unittest.TestCase):
    STEP = 30 * PS

    def judge(self, data):
        return pairing.judge_release(data, 1.2, self.STEP, 10, 20 * NS, 600 * PS)

    def test_hold_driven_late(self):
        data = self.release(-130 * PS)
        data["hold"] = np.where(data["time"] < 0.4 * NS, 0.0, data["hold"])
        failures, first = self.judge(data)
        self.assertEqual(failures, [])
        self.assertAlmostEqual(first / PS, -130, delta=1.0)

    def release(self, error, stray_start=None, sign_wrong=False):
        """Hold high to 40 ns, release at 50 ns, then ten pairings with the divided edge late by error."""
        time = np.arange(0, 265 * NS, 5 * PS)
        ref = [(10 * NS + k * 20 * NS, 20 * NS + k * 20 * NS) for k in range(13)]
        div = [(70 * NS + k * 20 * NS + error, 71.5 * NS + k * 20 * NS + error) for k in range(10)]
        first = [min(r, d) for (r, _), (d, _) in zip(ref[3:], div)]
        last = [max(r, d) for (r, _), (d, _) in zip(ref[3:], div)]
        starts = [(t + 80 * PS, t + 300 * PS) for t in first]
        if stray_start is not None:
            starts.append((stray_start, stray_start + 200 * PS))
        stops = [(t + 80 * PS, t + 250 * PS) for t in last]
        count = min(8, int(abs(error) // self.STEP))
        late = int(error > 0) ^ int(sign_wrong)
        data = {"time": time, "ref": pulses(time, ref), "div": pulses(time, div),
                "hold": pulses(time, [(-1 * NS, 40 * NS)]),
                "start": pulses(time, sorted(starts)), "stop": pulses(time, stops),
                "tlead": pulses(time, [(last[0] + 400 * PS, 300 * NS)] if late else [])}
        for tap in range(8):
            data[f"therm{tap}"] = pulses(time, [(last[0] + 400 * PS, 300 * NS)] if tap < count else [])
        return data

    def test_clean_release_both_signs(self):
        for error in (130 * PS, -130 * PS):
            with self.subTest(error=error):
                failures, first = self.judge(self.release(error))
                self.assertEqual(failures, [])
                self.assertAlmostEqual(first / PS, error / PS, delta=1.0)

    def test_faults_are_counted(self):
        failures, _ = self.judge(self.release(130 * PS, stray_start=30 * NS))
        self.assertEqual(len(failures), 1)
        self.assertIn("while hold is high", failures[0])
        failures, _ = self.judge(self.release(130 * PS, sign_wrong=True))
        self.assertEqual(len(failures), 10)

    def test_hold_must_fall_once(self):
        data = self.release(130 * PS)
        data["hold"] = np.full(data["time"].size, 1.2)
        with self.assertRaises(ValueError):
            self.judge(data)


class FollowDelays(unittest.TestCase):
    def test_known(self):
        causes = np.array([10, 30, 50]) * NS
        effects = np.array([5, 10.1, 30.25, 50.05, 60]) * NS
        np.testing.assert_allclose(loop.follow_delays(causes, effects, 1 * NS) / PS, [100, 250, 50], atol=1e-6)

    def test_missing_or_late(self):
        causes = np.array([10, 30]) * NS
        with self.assertRaises(ValueError):
            loop.follow_delays(causes, np.array([10.1]) * NS, 1 * NS)
        with self.assertRaises(ValueError):
            loop.follow_delays(causes, np.array([10.1, 32]) * NS, 1 * NS)
        with self.assertRaises(ValueError):
            loop.follow_delays(causes, np.array([10.1, math.nan]) * NS, 1 * NS)


class Cycles(unittest.TestCase):
    def read(self, model=None):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cycles.csv"
            loop.write_cycles(path, np.array([300.0, -20.5]) * PS, [2048, 2069], model)
            with open(path, newline="") as handle:
                return list(csv.reader(handle))

    def test_both_runs(self):
        rows = self.read([(299.99, 2048), (-15.0, 2070)])
        self.assertEqual(rows[0], ["cycle", "transistor_ps", "model_ps", "transistor_word", "model_word"])
        self.assertEqual(rows[1], ["1", "300.000", "299.990", "2048", "2048"])
        self.assertEqual(rows[2], ["2", "-20.500", "-15.000", "2069", "2070"])

    def test_transistors_alone(self):
        self.assertEqual(self.read()[2], ["2", "-20.500", "", "2069", ""])


if __name__ == "__main__":
    unittest.main()


class Corners(unittest.TestCase):
    def run_bench(self, corner):
        import os
        import subprocess
        import sys
        with tempfile.TemporaryDirectory() as folder:
            environ = dict(os.environ, SIGNOFF_HEADER="/nokit/header.spice", SIGNOFF_NETLIST="/nokit/cells.spice",
                           SIGNOFF_DIR=folder, SIGNOFF_CORNER=corner, SIGNOFF_VDD="1.14", SIGNOFF_TEMP="125")
            done = subprocess.run([sys.executable, "bench/loop.py"], cwd=Path(__file__).resolve().parent.parent,
                                  env=environ, capture_output=True, text=True, timeout=60)
            return done, sorted(path.name for path in Path(folder).iterdir())

    def test_two_run_corners_fail_without_the_kit(self):
        for corner in ("typ", "slow", "fast", ""):
            with self.subTest(corner=corner):
                done, _ = self.run_bench(corner)
                self.assertEqual(done.returncode, 1)
                self.assertIn("ngspice exited", done.stderr)
                self.assertNotIn("lock_error_ps", done.stdout)
                self.assertNotIn("locked_errors", done.stdout)


READ_TEXT = """\
loop_logic 53066 edge=1 preset=1 live=0 therm=00000111 tlead=0 coarse=0 answers=-1 word=1529 fine=95
loop_logic 73066 edge=2 preset=0 live=0 therm=00000111 tlead=0 coarse=0 answers=-7 word=1529 fine=95
loop_logic 93066 edge=3 preset=0 live=1 therm=00000011 tlead=0 coarse=0 answers=-7 word=1517 fine=94
loop_logic 113066 edge=4 preset=0 live=1 therm=00000001 tlead=1 coarse=0 answers=-5 word=1520 fine=95
"""


def reads(signs, words, preset=1529):
    """Reads of three ones each, every word answering the read before it."""
    entries = []
    for index, (sign, word) in enumerate(zip(signs, [preset] + list(words))):
        answers = loop.decoded(3, signs[index - 1]) if index else -1
        entries.append((70 * NS + 20 * NS * index, int(index == 0), 3, sign, word, int(index >= 2), answers))
    return entries


class Reads(unittest.TestCase):
    def test_parse(self):
        entries = loop.parse_reads(READ_TEXT)
        self.assertEqual([entry[2] for entry in entries], [3, 3, 2, 1])
        self.assertEqual([entry[3] for entry in entries], [0, 0, 0, 1])
        self.assertEqual([entry[4] for entry in entries], [1529, 1529, 1517, 1520])
        self.assertEqual([entry[5] for entry in entries], [0, 0, 1, 1])
        self.assertEqual([entry[6] for entry in entries], [-1, -7, -7, -5])
        self.assertAlmostEqual(entries[3][0] / NS, 113.066, places=9)

    def test_decoded(self):
        self.assertEqual(loop.decoded(3, 1), 7)
        self.assertEqual(loop.decoded(3, 0), -7)
        self.assertEqual(loop.decoded(0, 0), -1)
        self.assertEqual(loop.decoded(8, 1), 17)

    def test_garbled(self):
        cases = {
            "empty": "",
            "unknown therm bit": READ_TEXT.replace("therm=00000011", "therm=0000x011"),
            "short therm": READ_TEXT.replace("therm=00000011", "therm=0011"),
            "unknown sign": READ_TEXT.replace("tlead=1", "tlead=x"),
            "unknown answer": READ_TEXT.replace("answers=-5", "answers=x"),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(SimulationError):
                loop.parse_reads(text)

    def test_reads_after(self):
        entries = loop.parse_reads(READ_TEXT)
        pairs = [(50 * NS, 50.1 * NS), (70.2 * NS, 70 * NS), (90 * NS, 90.05 * NS)]
        self.assertEqual([entry[4] for entry in loop.reads_after(pairs, entries)], [1529, 1529, 1517])

    def test_reads_after_missing_or_skipped(self):
        entries = loop.parse_reads(READ_TEXT)
        with self.assertRaises(ValueError):
            loop.reads_after([(120 * NS, 120.1 * NS)], entries)
        with self.assertRaises(ValueError):
            loop.reads_after([(50 * NS, 50.1 * NS), (90 * NS, 90.1 * NS)], entries)
        with self.assertRaises(ValueError):
            loop.reads_after([(50 * NS, 50.1 * NS)], [])


class EdgeCounts(unittest.TestCase):
    PERIOD = 20 * NS / 12

    def dco(self, count):
        return 49 * NS + self.PERIOD * np.arange(count)

    def test_known(self):
        dco = self.dco(12 * 4 + 3)
        div = dco[1::12][:4] + 150 * PS
        self.assertEqual(list(loop.edge_counts(dco, div)), [12, 12, 12])

    def test_a_lost_and_a_doubled_period(self):
        dco = self.dco(12 * 4 + 3)
        div = dco[1::12][:4] + 150 * PS
        self.assertEqual(list(loop.edge_counts(np.delete(dco, 20), div)), [12, 11, 12])
        self.assertEqual(list(loop.edge_counts(dco, div[::2])), [24])

    def test_bad_input(self):
        dco = self.dco(30)
        with self.assertRaises(ValueError):
            loop.edge_counts(dco, [dco[3]])
        with self.assertRaises(ValueError):
            loop.edge_counts(dco[::-1], [dco[3], dco[15]])
        with self.assertRaises(ValueError):
            loop.edge_counts(dco[5:], [dco[3], dco[15]])
        with self.assertRaises(ValueError):
            loop.edge_counts([math.nan, 1.0], [0.5, 0.7])


class LeadLatency(unittest.TestCase):
    def table(self, divided, hold=((-1 * NS, 40 * NS),)):
        """Reference edges every 20 ns from 10 ns, hold high to 40 ns, so the releasing edge is at 50 ns."""
        time = np.arange(0, 80 * NS, 5 * PS)
        ref = [(10 * NS + k * 20 * NS, 20 * NS + k * 20 * NS) for k in range(4)]
        div = [(edge, edge + 1.5 * NS) for edge in divided]
        return time, {"time": time, "ref": pulses(time, ref), "div": pulses(time, div), "hold": pulses(time, hold)}

    def test_known(self):
        for latency in (19.74 * NS, 20.3 * NS):
            with self.subTest(latency=latency):
                time, data = self.table([50 * NS + latency, 50 * NS + latency + 20 * NS])
                self.assertAlmostEqual(loop.lead_latency(time, data, 0.6) / PS, latency / PS, delta=1.0)

    def test_edge_before_the_release_is_not_counted(self):
        time, data = self.table([45 * NS, 69.5 * NS])
        self.assertAlmostEqual(loop.lead_latency(time, data, 0.6) / NS, 19.5, delta=0.001)

    def test_missing_edges_fail(self):
        time, data = self.table([45 * NS])
        with self.assertRaises(SimulationError):
            loop.lead_latency(time, data, 0.6)
        time, data = self.table([69.5 * NS], hold=((-1 * NS, 90 * NS),))
        with self.assertRaises(SimulationError):
            loop.lead_latency(time, data, 0.6)


class LockedDeckParams(unittest.TestCase):
    def test_pins_start_at_the_preset(self):
        params = loop.locked_deck_params({"stages": 3, "rings": 4, "word": 1866}, 271 * NS)
        self.assertEqual([params[f"sel{bit}"] for bit in range(3)], [1, 0, 0])
        self.assertEqual([params[f"ring{bit}"] for bit in range(6)], [1, 1, 1, 1, 0, 0])
        self.assertEqual(sum(params[f"fine{bit}"] << bit for bit in range(8)), 116)
        self.assertAlmostEqual(float(params["tstop"]), 271 * NS, delta=1 * PS)

    def test_bad_setting_fails(self):
        with self.assertRaises(ValueError):
            loop.locked_deck_params({"stages": 4, "rings": 4, "word": 1866}, 271 * NS)
        with self.assertRaises(ValueError):
            loop.locked_deck_params({"stages": 3, "rings": 4, "word": 4096}, 271 * NS)


class TenCycles(unittest.TestCase):
    STEP = 40 * PS
    ERRORS = np.array([-120, -150, -110, -70, -40, -20, -5, 5, 3, 1]) * PS
    SIGNS = [0, 0, 0, 0, 0, 0, 0, 1, 1, 1]
    WORDS = [1529, 1515, 1512, 1510, 1509, 1509, 1510, 1511, 1512]
    COUNTS = [12] * 10

    def check(self, errors=None, signs=None, words=None, counts=None, preset=1529):
        return loop.locked_check(self.ERRORS if errors is None else errors,
                                    reads(self.SIGNS if signs is None else signs,
                                          self.WORDS if words is None else words, preset),
                                    self.COUNTS if counts is None else counts, preset, self.STEP)

    def test_clean(self):
        figures = self.check()
        self.assertEqual(figures["locked_errors"], 0)
        self.assertEqual(figures["locked_count_min"], 12)
        self.assertEqual(figures["locked_count_max"], 12)
        self.assertAlmostEqual(figures["locked_judged_error_ps"], -150.0, places=6)
        self.assertAlmostEqual(figures["locked_correction_lsb"], -14 / 16, places=9)

    def test_late_edge_raises_the_word(self):
        figures = self.check(errors=-self.ERRORS, signs=[1 - sign for sign in self.SIGNS],
                             words=[2 * 1529 - word for word in self.WORDS])
        self.assertEqual(figures["locked_errors"], 0)
        self.assertAlmostEqual(figures["locked_correction_lsb"], 14 / 16, places=9)

    def test_swapped_correction(self):
        figures = self.check(words=[2 * 1529 - word for word in self.WORDS])
        self.assertEqual(figures["locked_correction_misses"], 1)
        self.assertEqual(figures["locked_errors"], 1)

    def test_swapped_read_sign(self):
        figures = self.check(signs=[1 - sign for sign in self.SIGNS])
        # four reads are at least one step out after the dropped one, and the correction stays right
        self.assertEqual(figures["locked_sign_misses"], 4)
        self.assertEqual(figures["locked_errors"], 4)

    def test_counts_worst_both_orders(self):
        for counts in ([11] + [12] * 8 + [24], [24] + [12] * 8 + [11]):
            with self.subTest(counts=counts):
                figures = self.check(counts=counts)
                self.assertEqual(figures["locked_count_misses"], 2)
                self.assertEqual(figures["locked_count_min"], 11)
                self.assertEqual(figures["locked_count_max"], 24)
        self.assertEqual(self.check(counts=[6] * 10)["locked_count_misses"], 10)

    def test_undecided_correction_is_a_miss(self):
        errors = self.ERRORS.copy()
        errors[1] = -30 * PS
        self.assertEqual(self.check(errors=errors)["locked_correction_misses"], 1)
        self.assertEqual(self.check(words=[1529, 1529] + self.WORDS[2:])["locked_correction_misses"], 1)

    def test_word_moved_before_the_third_edge(self):
        figures = self.check(words=[1520] + self.WORDS[1:])
        self.assertEqual(figures["locked_preset_misses"], 1)
        self.assertEqual(figures["locked_errors"], 1)
        # a correction on the second edge is one edge early
        figures = self.check(words=[1515] + self.WORDS[1:])
        self.assertEqual(figures["locked_preset_misses"], 1)
        self.assertEqual(figures["locked_correction_misses"], 0)

    def test_correction_of_another_sample_is_a_miss(self):
        entries = reads(self.SIGNS, self.WORDS)
        entries[2] = entries[2][:6] + (-5,)
        figures = loop.locked_check(self.ERRORS, entries, self.COUNTS, 1529, self.STEP)
        self.assertEqual(figures["locked_correction_misses"], 1)
        self.assertEqual(figures["locked_errors"], 1)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            self.check(errors=self.ERRORS[:9])
        with self.assertRaises(ValueError):
            self.check(counts=[])
        with self.assertRaises(ValueError):
            self.check(counts=[12.0] * 10)
        with self.assertRaises(ValueError):
            self.check(errors=np.append(self.ERRORS[:9], math.nan))
        with self.assertRaises(ValueError):
            loop.locked_check(self.ERRORS, [(0.0, 0, 3, 0, 1529, 1, -7)] * 10, self.COUNTS, 1529, self.STEP)
        with self.assertRaises(ValueError):
            self.check(errors=self.ERRORS[:2], counts=[12, 12])
        entries = reads(self.SIGNS, self.WORDS)
        entries[1] = entries[1][:5] + (1, -7)
        with self.assertRaises(ValueError):
            loop.locked_check(self.ERRORS, entries, self.COUNTS, 1529, self.STEP)


class SettleParams(unittest.TestCase):
    PARAMS = {"start_delay_ps": 700.0, "update_delay_ps": 285.0, "step_ps": 31.3}

    def test_bridges_taken_out(self):
        moved = loop.settle_params(self.PARAMS, adc=10 * PS, output=26 * PS)
        self.assertAlmostEqual(moved["start_delay_ps"], 664.0, places=9)
        self.assertAlmostEqual(moved["update_delay_ps"], 275.0, places=9)
        self.assertEqual(moved["step_ps"], 31.3)
        self.assertEqual(self.PARAMS["start_delay_ps"], 700.0)

    def test_too_short(self):
        with self.assertRaises(SimulationError):
            loop.settle_params(dict(self.PARAMS, start_delay_ps=20.0), adc=10 * PS, output=26 * PS)

    def test_model_line(self):
        text = loop.settle_model({"fine": 1529}, delay=1 * PS)
        self.assertTrue(text.startswith('.model settle d_cosim simulation="ivlng" delay=1p\n'))
        self.assertIn('sim_args=["loop_settle.vvp" "+fine=1529" "+trace=1"]', text)


class ShowRun(unittest.TestCase):
    def test_names_the_run(self):
        import contextlib
        import io
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            loop.show_run({"lock_error_ps": 41.25}, "settling run")
        self.assertEqual(out.getvalue(), "lock_error_ps = 41.25  (settling run)\n")
        with self.assertRaises(SimulationError):
            loop.show_run({"lock_error_ps": math.nan}, "settling run")


SHIM_TEXT = """\
Note: Dynamic gmin stepping completed
Error: time reversal (4.0339403e-08->4.033016683e-08) in Icarus Shim VPI!
 Reference value :  5.01083e-08Error: time reversal (5.5475966e-08->5.543497213e-08) in Icarus Shim VPI!
No. of Data Rows : 15195
"""


class ShimReversals(unittest.TestCase):
    def test_known(self):
        steps, kept = loop.shim_reversals(SHIM_TEXT, 50 * PS)
        self.assertEqual(len(steps), 2)
        self.assertAlmostEqual(steps[0] / PS, 9.23617, places=4)
        self.assertAlmostEqual(steps[1] / PS, 40.99387, places=4)
        self.assertNotIn("reversal", kept)
        self.assertIn(" Reference value :  5.01083e-08\n", kept)
        self.assertIn("No. of Data Rows : 15195", kept)

    def test_over_limit_or_forward(self):
        with self.assertRaises(SimulationError):
            loop.shim_reversals(SHIM_TEXT, 20 * PS)
        forward = "Error: time reversal (4.0e-08->4.001e-08) in Icarus Shim VPI!\n"
        with self.assertRaises(SimulationError):
            loop.shim_reversals(forward, 50 * PS)

    def test_garbled(self):
        with self.assertRaises(SimulationError):
            loop.shim_reversals("Error: time reversal (4.0e-08->) in Icarus Shim VPI!\n", 50 * PS)

    def test_other_errors_stay_in(self):
        _, kept = loop.shim_reversals(SHIM_TEXT + "Error: no such vector v(x)\n", 50 * PS)
        with self.assertRaises(SimulationError):
            check(kept)


class RemeasuredRestart(unittest.TestCase):
    def run_with(self, words):
        calls = []

        def restart(corner, point, settle=False):
            calls.append(point["word"])
            return dict(point, word=words[len(calls) - 1], f0=500e6 + len(calls)), {"latency": 19e-9}

        original = loop.setting.restart
        loop.setting.restart = restart
        try:
            point, timing = loop.remeasured_restart(None, {"word": 1824, "f0": 463e6})
        finally:
            loop.setting.restart = original
        return point, calls

    def test_preset_near_its_code_runs_once(self):
        point, calls = self.run_with([1830, 9999])
        self.assertEqual(calls, [1824])
        self.assertEqual(point["restart_runs"], 1)
        self.assertAlmostEqual(point["preset_moved_lsb"], 1830 / 16 - 114)
        self.assertEqual(point["early_f0"], 463e6)

    def test_moved_preset_is_measured_again(self):
        for first in (1857, 1790):
            with self.subTest(first=first):
                point, calls = self.run_with([first, first + 1])
                self.assertEqual(calls, [1824, first])
                self.assertEqual(point["restart_runs"], 2)
                self.assertEqual(point["word"], first + 1)
                self.assertAlmostEqual(point["preset_moved_lsb"], (first + 1) / 16 - (first >> 4))
