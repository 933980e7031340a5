import math
import subprocess
import tempfile
import unittest
from pathlib import Path

from bench import logic
from bench.logic import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
UNIT = CASES / "logic_unit.params"
PERIOD_NS = 20.0

# plant gain of logic_unit.params with 5 stages and any ring count at ratio 12
G_UNIT = 0.6e6 / (30e-12 * 600e6 * 50e6)


def cycle_line(index, time_ns, error_ps, word=128.0, rings=6, stages=5, lock=0, state=3, temp_c=0.0):
    return (f"cycle {index} t_ns {time_ns:.3f} e_ps {error_ps:.3f} word {word:.4f} fine {int(word)} "
            f"rings {rings} stages {stages} lock {lock} state {state} temp_c {temp_c:.3f}")


def trace_text(cycles, events, gain=G_UNIT, status=1, end_ns=None, windows=()):
    """A harness trace: cycles as dicts of cycle_line's arguments, events as (name, t_ns), windows as
    (t_ns, steps, period)."""
    lines = []
    merged = [(spec["time_ns"], cycle_line(index, **spec)) for index, spec in enumerate(cycles)]
    merged += [(time, f"event {name} t_ns {time:.3f}") for name, time in events]
    merged += [(time, f"window steps {steps} period {period:.4f} t_ns {time:.3f}") for time, steps, period in windows]
    lines = [line for _, line in sorted(merged, key=lambda entry: entry[0])]
    end = end_ns if end_ns is not None else (cycles[-1]["time_ns"] + 10 if cycles else 0)
    lines.append(f"event end t_ns {end:.3f}")
    lines.append(f"regs status {status} codes 0 ring_step 2667 mantissa 2 exponent 3 "
                 f"gain {round(gain * 4096)}")
    lines.append("model/pll_tb.sv:200: $finish called at 40000000000 (1fs)")
    return "\n".join(lines) + "\n"


def cycles_from(start_ns, stop_ns, **fields):
    """Cycles every reference period; a field may be a function of time in ns."""
    made = []
    time = start_ns
    while time <= stop_ns:
        made.append({name: value(time) if callable(value) else value for name, value in fields.items()}
                    | {"time_ns": time})
        time += PERIOD_NS
    return made


def cold_cycles(settle_ns, stop_ns, lock_ns=None, **fields):
    lock_ns = settle_ns + 640 if lock_ns is None else lock_ns
    fields.setdefault("error_ps", lambda t: 2000.0 if t < settle_ns else 30.0)
    fields.setdefault("lock", lambda t: int(t >= lock_ns))
    return cycles_from(1100, stop_ns, **fields)


def judge(rule, text, ratio=12, **extra):
    return rule(logic.parse_trace(text), logic.Params(UNIT), ratio, **extra)


class Parser(unittest.TestCase):
    def test_known_trace(self):
        text = trace_text(cold_cycles(5000, 8000), [("enable", 1000), ("lock", 5640)])
        trace = logic.parse_trace(text)
        self.assertEqual(len(trace.cycles), 346)
        self.assertEqual(trace.cycles[0].index, 0)
        self.assertEqual(trace.cycles[0].time_ns, 1100.0)
        self.assertEqual(trace.cycles[0].error_ps, 2000.0)
        self.assertEqual(trace.cycles[-1].error_ps, 30.0)
        self.assertEqual((trace.cycles[0].rings, trace.cycles[0].stages), (6, 5))
        self.assertEqual(trace.first("lock"), 5640.0)
        self.assertEqual(trace.end_ns(), 8010.0)
        self.assertEqual(trace.registers["gain"], 2731)
        self.assertEqual(trace.registers["status"], 1)

    def test_signs_and_fractions(self):
        text = trace_text([{"time_ns": 10.0, "error_ps": -45.5, "word": 200.0625}], [])
        cycle = logic.parse_trace(text).cycles[0]
        self.assertEqual(cycle.error_ps, -45.5)
        self.assertEqual(cycle.word, 200.0625)

    def test_garbled_lines(self):
        good = cycle_line(1, 20.0, 10.0)
        garbled = [
            good.replace(" lock 0", ""),
            good.replace("e_ps 10.000", "e_ps ten"),
            good.replace("e_ps 10.000", "e_ps nan"),
            good.replace("fine 128", "fine 300"),
            good.replace("stages 5", "stages 4"),
            good.replace("cycle 1 t_ns", "cycle 1 time"),
            good + " extra 1",
            "event lock",
            "event locked t_ns 10.0",
            "regs status 1 codes 0",
            "cycle",
            "assertion_failures 0",
        ]
        for line in garbled:
            with self.subTest(line=line), self.assertRaises(BenchError):
                logic.parse_trace(f"{line}\nevent end t_ns 30.0\nregs status 0 codes 0 ring_step 0 "
                                  "mantissa 0 exponent 0 gain 0\n")

    def test_missing_end_or_registers(self):
        text = trace_text(cold_cycles(5000, 8000), [("enable", 1000)])
        with self.assertRaises(BenchError):
            logic.parse_trace(text.replace("event end", "event enable"))
        with self.assertRaises(BenchError):
            logic.parse_trace("\n".join(line for line in text.splitlines() if not line.startswith("regs")))
        with self.assertRaises(BenchError):
            logic.parse_trace("")

    def test_time_running_back(self):
        lines = [cycle_line(0, 40.0, 1.0), cycle_line(1, 20.0, 1.0)]
        with self.assertRaises(BenchError):
            logic.parse_trace("\n".join(lines) + "\nevent end t_ns 50\nregs status 0 codes 0 ring_step 0 "
                              "mantissa 0 exponent 0 gain 0\n")

    def test_window_lines(self):
        trace = logic.parse_trace((CASES / "logic_lock_good.txt").read_text())
        self.assertEqual(trace.windows, [logic.Window(0.001, 0, 0.0), logic.Window(1010.0, 3, 45.5)])
        self.assertEqual(trace.window_at(1009.0).steps, 0)
        self.assertEqual(trace.window_at(1010.0).steps, 3)
        self.assertIsNone(trace.window_at(0.0))

    def test_garbled_window_lines(self):
        end = "event end t_ns 30.0\nregs status 0 codes 0 ring_step 0 mantissa 0 exponent 0 gain 0\n"
        garbled = [
            "window steps 3 period 45.5",
            "window steps 3 period 45.5 t_ns 10.0 extra 1",
            "window step 3 period 45.5 t_ns 10.0",
            "window steps three period 45.5 t_ns 10.0",
            "window steps 3 period nan t_ns 10.0",
            "window steps 8 period 45.5 t_ns 10.0",
            "window steps 3 period -1.0 t_ns 10.0",
            "window steps 3 period 45.5 t_ns 20.0\nwindow steps 2 period 45.5 t_ns 10.0",
        ]
        for line in garbled:
            with self.subTest(line=line), self.assertRaises(BenchError):
                logic.parse_trace(f"{line}\n{end}")
        with self.assertRaises(BenchError):
            logic.parse_trace((CASES / "logic_lock_garbled.txt").read_text())


class Figures(unittest.TestCase):
    def test_settle_known_answer(self):
        cycles = logic.parse_trace(trace_text(cold_cycles(5000, 9000), [])).cycles
        self.assertEqual(logic.settle_ns(cycles, 1000), 5000.0)
        # a single spike restarts the 2 us window
        spiked = cold_cycles(5000, 9000, error_ps=lambda t: 2000.0 if t < 5000 or t == 6000 else 30.0)
        self.assertEqual(logic.settle_ns(logic.parse_trace(trace_text(spiked, [])).cycles, 1000), 6020.0)

    def test_settle_edge_of_limit(self):
        cycles = logic.parse_trace(trace_text(cold_cycles(5000, 9000, error_ps=-150.0), [])).cycles
        self.assertEqual(logic.settle_ns(cycles, 1000), 1100.0)
        cycles = logic.parse_trace(trace_text(cold_cycles(5000, 9000, error_ps=150.5), [])).cycles
        self.assertIsNone(logic.settle_ns(cycles, 1000))

    def test_settle_needs_the_whole_window(self):
        cycles = logic.parse_trace(trace_text(cold_cycles(5000, 6980), [])).cycles
        self.assertIsNone(logic.settle_ns(cycles, 1000))

    def test_gap_breaks_the_window(self):
        cycles = [c for c in cold_cycles(5000, 9000) if not 5500 <= c["time_ns"] <= 5600]
        self.assertEqual(logic.settle_ns(logic.parse_trace(trace_text(cycles, [])).cycles, 1000), 5620.0)

    def test_plant_gain(self):
        params = logic.Params(UNIT)
        self.assertAlmostEqual(params.plant_gain(5, 6, 12), 0.6667, places=4)
        self.assertAlmostEqual(params.plant_gain(5, 6, 8), 1.0, places=6)
        self.assertAlmostEqual(params.plant_gain(3, 4, 8), 1.0 / 0.6, places=6)
        # 20 C warmer is 2.4% slower at fixed codes, so the LSB shrinks with it
        self.assertAlmostEqual(params.plant_gain(5, 6, 8, 20.0), 0.976, places=6)
        with self.assertRaises(BenchError):
            params.plant_gain(7, 6, 12)

    def test_params_missing_or_garbled(self):
        with self.assertRaises(BenchError):
            logic.Params(CASES / "nokit.params")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bad.params"
            path.write_text("step_ps 30\ndco 5 6 523.2\n")
            with self.assertRaises(BenchError):
                logic.Params(path)
            path.write_text("ref_mhz 50\ndco 5 6 523.2 0.6\n")
            with self.assertRaises(BenchError):
                logic.Params(path)

    def test_ring_moves(self):
        cycles = logic.parse_trace(trace_text(cycles_from(0, 1000, error_ps=0.0, rings=lambda t: 5 if t < 500 else 6,
                                                          stages=lambda t: 5 if t < 800 else 3), [])).cycles
        self.assertEqual(logic.ring_moves(cycles), 2)


class LockMeaning(unittest.TestCase):
    """Whenever lock is high, |e| within 150 ps and a window of at most 150 ps at the 30 ps step."""

    def check(self, errors=None, windows=((500.0, 3, 45.5),), lock_from=1000.0):
        errors = errors or {}
        cycles = cycles_from(900, 1400, error_ps=lambda t: errors.get(t, 30.0), lock=lambda t: int(t >= lock_from))
        trace = logic.parse_trace(trace_text(cycles, [], windows=windows))
        return logic.locked_phase(trace, logic.Params(UNIT))

    def test_known_answer(self):
        trace = logic.parse_trace((CASES / "logic_lock_good.txt").read_text())
        broken, summary = logic.locked_phase(trace, logic.Params(UNIT))
        self.assertIsNone(broken)
        self.assertEqual(summary, "locked |e| at most 61.2 ps, window up to 3 steps (90.0 ps)")

    def test_wide_window_fails(self):
        trace = logic.parse_trace((CASES / "logic_lock_wide.txt").read_text())
        broken, _ = logic.locked_phase(trace, logic.Params(UNIT))
        self.assertEqual(broken, "lock window of 6 steps is 180.0 ps at 1.04 us (limit 150)")

    def test_edge_of_limit(self):
        for error, passed in ((150.0, True), (-150.0, True), (150.5, False), (-150.5, False)):
            with self.subTest(error=error):
                broken, _ = self.check({1100: error})
                self.assertEqual(broken is None, passed, broken)

    def test_worst_in_both_orders(self):
        for errors, when in (({1100: 160.0, 1200: -170.0}, "1.20"), ({1100: -170.0, 1200: 160.0}, "1.10")):
            with self.subTest(errors=errors):
                broken, _ = self.check(errors)
                self.assertEqual(broken, f"|e| 170.0 ps with lock high at {when} us (limit 150)")
        for errors in ({1100: 120.0, 1200: -90.0}, {1100: -90.0, 1200: 120.0}):
            with self.subTest(errors=errors):
                broken, summary = self.check(errors)
                self.assertIsNone(broken)
                self.assertIn("at most 120.0 ps", summary)

    def test_lock_low_does_not_count(self):
        broken, summary = self.check({920: 900.0, 980: -400.0})
        self.assertIsNone(broken)
        self.assertIn("at most 30.0 ps", summary)

    def test_window_edge(self):
        broken, summary = self.check(windows=((500.0, 5, 80.0),))
        self.assertIsNone(broken)
        self.assertIn("5 steps (150.0 ps)", summary)
        broken, _ = self.check(windows=((500.0, 6, 80.0),))
        self.assertIn("6 steps is 180.0 ps", broken)

    def test_window_in_force(self):
        broken, _ = self.check(windows=((500.0, 3, 45.5), (1200.0, 6, 91.0)))
        self.assertEqual(broken, "lock window of 6 steps is 180.0 ps at 1.20 us (limit 150)")
        broken, summary = self.check(windows=((500.0, 6, 91.0), (990.0, 3, 45.5)))
        self.assertIsNone(broken)
        self.assertIn("window up to 3 steps", summary)

    def test_no_window(self):
        broken, _ = self.check(windows=())
        self.assertEqual(broken, "lock high at 1.00 us with no lock window")
        broken, _ = self.check(windows=((500.0, 0, 0.0),))
        self.assertEqual(broken, "lock high at 1.00 us with no lock window")

    def test_never_locked(self):
        self.assertEqual(self.check({1100: 900.0}, lock_from=2000.0), (None, "lock never high"))

    def test_case_takes_both_verdicts(self):
        good = logic.parse_trace((CASES / "logic_lock_good.txt").read_text())
        wide = logic.parse_trace((CASES / "logic_lock_wide.txt").read_text())
        passing = logic.Case("passing", lambda trace, params, ratio: logic.Verdict(True, "rule met"), UNIT)
        failing = logic.Case("failing", lambda trace, params, ratio: logic.Verdict(False, "rule missed"), UNIT)
        verdict = passing.judge(good)
        self.assertTrue(verdict.passed, verdict.text)
        self.assertEqual(verdict.text, "rule met; locked |e| at most 61.2 ps, window up to 3 steps (90.0 ps)")
        verdict = passing.judge(wide)
        self.assertFalse(verdict.passed)
        self.assertTrue(verdict.text.startswith("lock window of 6 steps is 180.0 ps"), verdict.text)
        self.assertFalse(failing.judge(good).passed)
        self.assertIn("+windows=1", passing.arguments())


class ColdStart(unittest.TestCase):
    EVENTS = [("enable", 1000), ("lock", 15640)]

    def test_pass(self):
        verdict = judge(logic.cold_start, trace_text(cold_cycles(15000, 30000), self.EVENTS))
        self.assertTrue(verdict.passed, verdict.text)
        self.assertIn("settled at 14.00 us", verdict.text)

    def test_late(self):
        verdict = judge(logic.cold_start, trace_text(cold_cycles(26500, 30000), [("enable", 1000),
                                                                               ("lock", 20000)]))
        self.assertFalse(verdict.passed)
        self.assertIn("cold start", verdict.text)

    def test_no_lock(self):
        verdict = judge(logic.cold_start, trace_text(cold_cycles(15000, 30000, lock=0), [("enable", 1000)]))
        self.assertFalse(verdict.passed)
        self.assertIn("lock not declared", verdict.text)

    def test_lock_after_limit(self):
        verdict = judge(logic.cold_start, trace_text(cold_cycles(15000, 30000), [("enable", 1000),
                                                                               ("lock", 26100)]))
        self.assertFalse(verdict.passed)

    def test_cal_fail(self):
        events = self.EVENTS + [("cal_fail", 12000)]
        self.assertFalse(judge(logic.cold_start, trace_text(cold_cycles(15000, 30000), events)).passed)
        self.assertFalse(judge(logic.cold_start, trace_text(cold_cycles(15000, 30000), self.EVENTS,
                                                            status=3)).passed)

    def test_gain_both_sides(self):
        for factor, passed in ((1.14, True), (0.86, True), (1.16, False), (0.84, False), (2.0, False), (0.5, False)):
            with self.subTest(factor=factor):
                text = trace_text(cold_cycles(15000, 30000), self.EVENTS, gain=G_UNIT * factor)
                self.assertEqual(judge(logic.cold_start, text).passed, passed)

    def test_gain_follows_the_setting(self):
        # 3 stages and 4 rings have 1.0 MHz an LSB, so the trim must read 5/3 of the 5-stage gain
        cycles = cold_cycles(15000, 30000, rings=4, stages=3, word=61.33)
        self.assertTrue(judge(logic.cold_start, trace_text(cycles, self.EVENTS, gain=G_UNIT / 0.6)).passed)
        self.assertFalse(judge(logic.cold_start, trace_text(cycles, self.EVENTS, gain=G_UNIT)).passed)

    def test_frequency_both_sides(self):
        # 0.6 MHz an LSB: 2 LSB off 600 MHz is 0.2%, 12 LSB is 1.2%
        for word, passed in ((130.0, True), (126.0, True), (140.0, False), (116.0, False)):
            with self.subTest(word=word):
                verdict = judge(logic.cold_start, trace_text(cold_cycles(15000, 30000, word=word), self.EVENTS))
                self.assertEqual(verdict.passed, passed, verdict.text)
        verdict = judge(logic.cold_start, trace_text(cold_cycles(15000, 30000), self.EVENTS), 11)
        self.assertIn("600.0 MHz at the end, not 550 MHz", verdict.text)

    def test_undecided(self):
        with self.assertRaises(BenchError):
            judge(logic.cold_start, trace_text(cold_cycles(30000, 20000), self.EVENTS))
        with self.assertRaises(BenchError):
            judge(logic.cold_start, trace_text(cold_cycles(15000, 30000), [("lock", 15640)]))


class TrimFigure(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for errors in ([0.02, -0.05, 0.01], [-0.05, 0.02, 0.01], [0.01, 0.02, 0.05]):
            with self.subTest(errors=errors):
                self.assertAlmostEqual(logic.trim_gain_error_pct(errors), 5.0)

    def test_missing_reading_fails(self):
        with self.assertRaises(BenchError):
            logic.trim_gain_error_pct([0.02, None])
        with self.assertRaises(BenchError):
            logic.trim_gain_error_pct([])

    def test_cold_start_carries_the_error(self):
        for factor in (1.08, 0.9):
            with self.subTest(factor=factor):
                text = trace_text(cold_cycles(15000, 30000), ColdStart.EVENTS, gain=G_UNIT * factor)
                verdict = judge(logic.cold_start, text)
                self.assertAlmostEqual(verdict.gain_error, factor - 1, delta=0.001)
        text = trace_text(cold_cycles(15000, 30000), ColdStart.EVENTS, gain=G_UNIT * 2)
        verdict = judge(logic.cold_start, text)
        self.assertFalse(verdict.passed)
        self.assertAlmostEqual(verdict.gain_error, 1.0, delta=0.001)

    def test_trim_cases(self):
        cases = [case for case in logic.cases() if case.trim_figure]
        settings = {(case.params.name, argument) for case in cases for argument in case.arguments()
                    if argument.startswith("+tdc_settle_ps=")}
        self.assertEqual(settings, {(f"logic_g{gain}.params", f"+tdc_settle_ps={settle}")
                                    for gain in ("0.30", "3.0") for settle in (2700, 4900)})
        for case in logic.cases():
            self.assertIn("+stale_error=1", case.arguments())


class BetweenSettings(unittest.TestCase):
    # 550 MHz is word 211.33 with 5 rings and 44.67 with 6
    def run_case(self, rings, word=None):
        word = word or (lambda t: 211.33 if rings(t) == 5 else 44.67)
        cycles = cold_cycles(15000, 60000, rings=rings, word=word)
        return judge(logic.between_settings, trace_text(cycles, [("enable", 1000), ("lock", 15640)]), 11)

    def test_one_move(self):
        verdict = self.run_case(lambda t: 5 if t < 20000 else 6)
        self.assertTrue(verdict.passed, verdict.text)

    def test_moving_back_and_forth(self):
        verdict = self.run_case(lambda t: 5 if t < 20000 or t > 40000 else 6)
        self.assertFalse(verdict.passed)
        self.assertIn("2 ring moves", verdict.text)

    def test_word_not_settled(self):
        self.assertFalse(self.run_case(lambda t: 5, lambda t: 211.33 + 20.0 * math.sin(t / 30.0)).passed)
        self.assertTrue(self.run_case(lambda t: 5, lambda t: 211.33 + 7.0 * math.sin(t / 30.0)).passed)


class RatioChange(unittest.TestCase):
    def trace(self, relock_ns, lose_ns=None, gain=G_UNIT * 1.5):
        def error(t):
            return 30.0 if 15000 <= t < 35000 or t >= relock_ns else 2000.0

        def locked(t):
            return int(15640 <= t < 35000 or (t >= relock_ns + 640 and (lose_ns is None or t < lose_ns)))

        events = [("enable", 1000), ("lock", 15640), ("ratio", 35000), ("unlock", 35100),
                  ("lock", relock_ns + 640)]
        if lose_ns:
            events.append(("unlock", lose_ns))
        # 400 MHz after the change is 4 rings at word 128
        cycles = cold_cycles(0, 70000, error_ps=error, lock=locked, rings=lambda t: 6 if t < 35000 else 4)
        return trace_text(cycles, events, gain=gain)

    def test_pass(self):
        verdict = judge(logic.ratio_change, self.trace(52000), 12, new_ratio=8)
        self.assertTrue(verdict.passed, verdict.text)

    def test_slow_relock(self):
        self.assertFalse(judge(logic.ratio_change, self.trace(61000), 12, new_ratio=8).passed)

    def test_lock_lost_after(self):
        self.assertFalse(judge(logic.ratio_change, self.trace(52000, lose_ns=65000), 12, new_ratio=8).passed)

    def test_stale_trim(self):
        verdict = judge(logic.ratio_change, self.trace(52000, gain=G_UNIT), 12, new_ratio=8)
        self.assertFalse(verdict.passed)
        self.assertIn("G 0.667 against 1.000", verdict.text)


class Standby(unittest.TestCase):
    def trace(self, relock_ns, first_lock=15640):
        def error(t):
            return 30.0 if 15000 <= t < 32000 or t >= relock_ns else 900.0

        cycles = [c for c in cold_cycles(0, 40000, error_ps=error, rings=5, word=211.33,
                                         lock=lambda t: int(first_lock <= t < 30000 or t >= relock_ns + 640))
                  if not 30000 < c["time_ns"] < 32100]
        events = [("enable", 1000), ("lock", first_lock), ("standby", 30000), ("wake", 32000),
                  ("lock", relock_ns + 640)]
        return trace_text(cycles, events)

    def test_pass(self):
        verdict = judge(logic.standby_relock, self.trace(34000), 11)
        self.assertTrue(verdict.passed, verdict.text)
        self.assertIn("relocked at 2.00 us", verdict.text)

    def test_slow(self):
        self.assertFalse(judge(logic.standby_relock, self.trace(37200), 11).passed)

    def test_no_lock_before(self):
        self.assertFalse(judge(logic.standby_relock, self.trace(34000, first_lock=31000), 11).passed)


class LockHeld(unittest.TestCase):
    EXTRA = {"start_ns": 30000, "low_c": -65, "high_c": 100}

    def trace(self, spikes=(), unlock=None, moves=True, top=100.0):
        def error(t):
            return spikes[t] if t in spikes else (2000.0 if t < 15000 else 40.0)

        def temperature(t):
            return -65.0 if t < 30000 else min(-65.0 + (t - 30000) * 0.2 / 1000, top)

        def rings(t):
            return 5 if t < 600000 or not moves else 6

        # 500 MHz at every temperature, the word following the drift
        def word(t):
            return (500.0 / (1 - 0.0012 * temperature(t)) - (323.2 + 100.0 * (rings(t) - 4))) / 0.6

        cycles = cold_cycles(15000, 860000, error_ps=error, temp_c=temperature, rings=rings, word=word)
        events = [("enable", 1000), ("lock", 15640)] + ([("unlock", unlock)] if unlock else [])
        return trace_text(cycles, events)

    def test_pass(self):
        verdict = judge(logic.lock_held, self.trace(), 10, **self.EXTRA)
        self.assertTrue(verdict.passed, verdict.text)
        self.assertIn("worst |e| 40.0 ps", verdict.text)

    def test_worst_in_both_orders(self):
        for spikes in ({400000: 160.0, 600000: 90.0}, {400000: 90.0, 600000: -160.0}):
            with self.subTest(spikes=spikes):
                verdict = judge(logic.lock_held, self.trace(spikes), 10, **self.EXTRA)
                self.assertFalse(verdict.passed)
                self.assertIn("worst |e| 160.0 ps", verdict.text)
        for spikes in ({400000: 120.0, 600000: 90.0}, {400000: 90.0, 600000: -120.0}):
            with self.subTest(spikes=spikes):
                verdict = judge(logic.lock_held, self.trace(spikes), 10, **self.EXTRA)
                self.assertTrue(verdict.passed)
                self.assertIn("worst |e| 120.0 ps", verdict.text)

    def test_unlock(self):
        self.assertFalse(judge(logic.lock_held, self.trace(unlock=500000), 10, **self.EXTRA).passed)

    def test_no_move(self):
        self.assertFalse(judge(logic.lock_held, self.trace(moves=False), 10, **self.EXTRA).passed)

    def test_range_not_covered(self):
        with self.assertRaises(BenchError):
            judge(logic.lock_held, self.trace(top=60.0), 10, **self.EXTRA)


class RingsOut(unittest.TestCase):
    def trace(self, relock_ns, lose_ns=None, stages_after=3, failed_ns=None):
        def locked(t):
            return int(15640 <= t < 100000 or (t >= relock_ns and (lose_ns is None or t < lose_ns)))

        # 600 MHz is 6 rings at word 128 with 5 stages, 4 rings at word 61.33 with 3
        def rings(t):
            return 6 if t < 101000 or stages_after == 5 else 4

        cycles = cold_cycles(15000, 200000, lock=locked, stages=lambda t: 5 if t < 101000 else stages_after,
                             rings=rings, word=lambda t: 128.0 if rings(t) == 6 else 61.33)
        events = [("enable", 1000), ("lock", 15640), ("unlock", 100000), ("lock", relock_ns)]
        if lose_ns:
            events.append(("unlock", lose_ns))
        if failed_ns:
            events.append(("cal_fail", failed_ns))
        return trace_text(cycles, events)

    def test_lock_pulse_before_the_search(self):
        text = self.trace(118000).replace("event lock t_ns 118000.000",
                                          "event lock t_ns 100040.000\nevent unlock t_ns 100060.000\n"
                                          "event lock t_ns 118000.000")
        verdict = judge(logic.rings_out, text)
        self.assertTrue(verdict.passed, verdict.text)
        self.assertIn("relocked at 18.00 us", verdict.text)

    def test_cal_fail_in_the_search(self):
        verdict = judge(logic.rings_out, self.trace(118000, failed_ns=115000))
        self.assertFalse(verdict.passed)
        self.assertIn("cal_fail raised at 115.00 us", verdict.text)

    def test_pass(self):
        verdict = judge(logic.rings_out, self.trace(118000))
        self.assertTrue(verdict.passed, verdict.text)
        self.assertIn("relocked at 18.00 us", verdict.text)

    def test_late(self):
        self.assertFalse(judge(logic.rings_out, self.trace(126000)).passed)

    def test_lost_after(self):
        self.assertFalse(judge(logic.rings_out, self.trace(118000, lose_ns=150000)).passed)

    def test_no_whole_search(self):
        verdict = judge(logic.rings_out, self.trace(118000, stages_after=5))
        self.assertFalse(verdict.passed)
        self.assertIn("no whole search", verdict.text)


class CalibrationFails(unittest.TestCase):
    def test_pass(self):
        text = trace_text(cold_cycles(60000, 60000, lock=0), [("enable", 1000), ("cal_fail", 20000)], status=2)
        self.assertTrue(judge(logic.calibration_fails, text).passed)

    def test_no_cal_fail(self):
        text = trace_text(cold_cycles(60000, 60000, lock=0), [("enable", 1000)], status=0)
        self.assertFalse(judge(logic.calibration_fails, text).passed)
        text = trace_text(cold_cycles(60000, 60000, lock=0), [("enable", 1000), ("cal_fail", 20000)], status=0)
        self.assertFalse(judge(logic.calibration_fails, text).passed)

    def test_lock_raised(self):
        text = trace_text(cold_cycles(15000, 60000), [("enable", 1000), ("cal_fail", 20000), ("lock", 15640)],
                          status=2)
        self.assertFalse(judge(logic.calibration_fails, text).passed)
        text = trace_text(cold_cycles(15000, 60000, lock=lambda t: int(t > 50000)),
                          [("enable", 1000), ("cal_fail", 20000)], status=2)
        self.assertFalse(judge(logic.calibration_fails, text).passed)


class ResetRestart(unittest.TestCase):
    def test_pass(self):
        cycles = cold_cycles(27000, 47000, error_ps=lambda t: 2000.0 if t < 27000 else 30.0)
        events = [("enable", 1000), ("reset", 12000), ("enable", 13000), ("lock", 27640)]
        verdict = judge(logic.reset_restart, trace_text(cycles, events))
        self.assertTrue(verdict.passed, verdict.text)
        self.assertIn("settled at 14.00 us", verdict.text)
        self.assertIn("reset at 12.00 us in state 3", verdict.text)

    def test_reset_under_hold(self):
        cycles = [c for c in cold_cycles(27000, 47000) if not 10000 < c["time_ns"] < 13100]
        events = [("enable", 1000), ("reset", 12000), ("enable", 13000), ("lock", 27640)]
        verdict = judge(logic.reset_restart, trace_text(cycles, events))
        self.assertIn("after 2.00 us of hold", verdict.text)

    def test_lock_only_before_reset(self):
        cycles = cold_cycles(8000, 47000, error_ps=lambda t: 30.0 if 8000 <= t < 12000 else 2000.0)
        events = [("enable", 1000), ("lock", 8640), ("reset", 12000), ("enable", 13000)]
        self.assertFalse(judge(logic.reset_restart, trace_text(cycles, events)).passed)

    def test_no_enable_after_reset(self):
        cycles = cold_cycles(8000, 47000)
        with self.assertRaises(BenchError):
            judge(logic.reset_restart, trace_text(cycles, [("enable", 1000), ("reset", 12000)]))


class SequenceTimes(unittest.TestCase):
    def trace(self, park=True):
        def state(t):
            return 2 if t < 8000 else (3 if t < 8200 else 4)

        def word(t):
            if park and 12000 <= t < 12640:
                return 150.0
            return 128.0 + (t % 100) / 16.0

        cycles = cycles_from(1000, 20000, error_ps=0.0, state=state, word=word,
                             rings=lambda t: 6 if t < 10000 else 5)
        return logic.parse_trace(trace_text(cycles, [("enable", 900)]))

    def test_known_times(self):
        times = logic.sequence_times(self.trace())
        self.assertAlmostEqual(times["band_search"], (1000 + 7980) / 2)
        self.assertAlmostEqual(times["learning"], 10200)
        self.assertAlmostEqual(times["trim"], 12160)

    def test_trim_before_learning(self):
        def word(t):
            return 150.0 if 9000 <= t < 9640 else 128.0 + (t % 100) / 16.0

        cycles = cycles_from(1000, 20000, error_ps=0.0, state=lambda t: 2 if t < 8000 else 4, word=word,
                             rings=lambda t: 6 if t < 10000 else 5)
        times = logic.sequence_times(logic.parse_trace(trace_text(cycles, [])))
        self.assertAlmostEqual(times["trim"], 9160)
        self.assertAlmostEqual(times["learning"], 10200)

    def test_no_trim(self):
        times = logic.sequence_times(self.trace(park=False))
        self.assertIsNone(times["trim"])
        self.assertAlmostEqual(times["learning"], 10200)
        case = [case for case in logic.cases() if case.name == "reset_trim"][0]
        with self.assertRaises(BenchError):
            case.place(self.trace(park=False))

    def test_placed_case(self):
        case = [case for case in logic.cases() if case.name == "reset_trim"][0]
        case.place(self.trace())
        self.assertIn("+reset_us=12.16", case.arguments())


class Simulation(unittest.TestCase):
    def build(self, folder, body):
        source = Path(folder) / "top.sv"
        source.write_text(f"module top; initial begin {body} end endmodule\n")
        program = Path(folder) / "top.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(source)], check=True)
        return program

    def test_missing_harness(self):
        with self.assertRaises(BenchError):
            logic.simulate([], harness=CASES / "nokit.vvp")

    def test_exit_and_error_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            good = self.build(folder, '$display("event end t_ns 1.0"); $finish;')
            self.assertIn("event end", logic.simulate([], harness=good))
            for body in ('$fatal(1, "stop");', '$error("bad phase"); $finish;'):
                with self.subTest(body=body), self.assertRaises(BenchError):
                    logic.simulate([], harness=self.build(folder, body))


class ResetTest(unittest.TestCase):
    def test_clean_and_broken(self):
        with tempfile.TemporaryDirectory() as folder:
            clean, _ = logic.reset_unknowns([CASES / "logic_reset_good.sv"], Path(folder) / "good")
            broken, lines = logic.reset_unknowns([CASES / "logic_reset_broken.sv"], Path(folder) / "broken")
        self.assertEqual(clean, 0)
        # cal_fail and the status register, in reset, at release and after the first edges
        self.assertEqual(broken, 6)
        self.assertIn("unknown cold_edges cal_fail 000000000000000x", lines)

    def test_no_design(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchError):
            logic.reset_unknowns([], folder)

    def test_no_count(self):
        # a design that ends the run before the test can print its count
        good = (CASES / "logic_reset_good.sv").read_text()
        with tempfile.TemporaryDirectory() as folder:
            stopped = Path(folder) / "stopped.sv"
            stopped.write_text(good.replace("    logic [1:0] control;",
                                            "    initial #100000 $finish;\n    logic [1:0] control;"))
            with self.assertRaises(BenchError):
                logic.reset_unknowns([stopped], Path(folder) / "run")

    def test_broken_copy_says_so(self):
        first = (CASES / "logic_reset_broken.sv").read_text().splitlines()[0]
        self.assertTrue(first.startswith("// deliberate test bug"))


class Cases(unittest.TestCase):
    PLUSARGS = {"params", "ratio", "run_us", "ref_phase_ps", "temp_c", "temp_rate", "ramp_us", "ramp_stop_c",
                "standby_us", "wake_us", "temp_step_c", "new_ratio", "ratio_us", "reset_us", "ramp_reverse",
                "hold_at_unlock", "windows", "stale_error", "tdc_settle_ps"}

    def test_cases(self):
        cases = logic.cases()
        names = [case.name for case in cases]
        self.assertEqual(len(names), len(set(names)))
        for case in cases:
            with self.subTest(case=case.name):
                self.assertTrue(case.params.exists())
                logic.Params(case.params)
                keys = {argument[1:].split("=")[0] for argument in case.arguments()}
                self.assertLessEqual(keys, self.PLUSARGS)
        gains = {case.params.name for case in cases if case.rule is logic.cold_start}
        self.assertLessEqual({"logic_g0.30.params", "logic_g0.65.params", "logic_g1.5.params",
                              "logic_g3.0.params"}, gains)

    def test_generated_files_are_current(self):
        import importlib.util
        spec = importlib.util.spec_from_file_location("logic_params", CASES / "logic_params.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        for path, content in module.files().items():
            with self.subTest(path=path.name):
                self.assertEqual(path.read_text(), content)

    def test_generated_gains(self):
        for name, gain in (("g0.30", 0.30), ("g0.65", 0.65), ("g1.5", 1.5), ("g3.0", 3.0)):
            with self.subTest(name=name):
                params = logic.Params(CASES / f"logic_{name}.params")
                keys = dict(line.split()[:2] for line in (CASES / f"logic_{name}.params").read_text().splitlines()
                            if line.startswith("operating_"))
                setting = (int(keys["operating_stages"]), int(keys["operating_rings"]))
                self.assertAlmostEqual(params.plant_gain(*setting, 12), gain, places=3)
                self.assertGreaterEqual(params.values["step_ps"], 15.0)


class HarnessWindow(unittest.TestCase):
    """Builds the harness and reads the lock window that the logic sets at two TDC steps."""

    SOURCES = ["model/model_params.sv", "model/dco_model.sv", "model/divider_model.sv", "model/dco_path_model.sv",
               "model/retime_model.sv", "model/pfd_tdc_model.sv", "model/pll_tb.sv"]

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.harness = Path(cls.folder.name) / "pll_tb.vvp"
        sources = cls.SOURCES + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
        subprocess.run(["iverilog", "-g2012", "-s", "pll_tb", "-o", str(cls.harness), *sources],
                       cwd=ROOT, check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_window_follows_the_step(self):
        # the first coarse count on the early side comes at T - d, which the measured period may not pass
        for name, steps in (("slow", 2), ("fast", 4), ("coarse", 1)):
            with self.subTest(name=name):
                path = CASES / f"logic_window_{name}.params"
                keys = dict(line.split()[:2] for line in path.read_text().splitlines()
                            if line.split() and line.split()[0] in ("step_ps", "div_delay_ps"))
                step, delay = float(keys["step_ps"]), float(keys["div_delay_ps"])
                early = (1e6 / (50 * 12) - delay) / step
                text = logic.simulate([f"+params={path}", "+ratio=12", "+run_us=30", "+windows=1"],
                                      harness=self.harness)
                window = logic.parse_trace(text).windows[-1]
                self.assertEqual(window.steps, steps)
                self.assertLessEqual(window.steps * step, 150.0)
                self.assertGreater(window.steps * step, 75.0)
                self.assertLessEqual(window.period, early)
                self.assertGreaterEqual(window.period, 0.75 * early)


if __name__ == "__main__":
    unittest.main()
