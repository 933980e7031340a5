import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build/model/pll_tb.vvp"
RESET_TEST = ROOT / "tb/reset_test.sv"
CASES = ROOT / "tests/cases"
TYPICAL = ROOT / "model/typ.params"
CORNERS = {"slow": ROOT / "model/slow.params", "fast": ROOT / "model/fast.params"}

LOCK_PS = 150.0
HOLD_NS = 2000.0
COLD_START_US = 25.0
RELOCK_US = 5.0
GAIN_TOLERANCE = 0.15
SETTLED_NS = 5000.0
SETTLED_LSB = 16.0
FREQUENCY_TOLERANCE = 0.005
AVERAGED_CYCLES = 50
MAX_GAP_NS = 60.0
PERIOD_NS = 20.0

# A safety net only: every run ends at its own +run_us, and a run cut off here is a failure.
SIMULATION_SECONDS = 300

PHASES_PS = (0, 7100, 14300)
G_SWEEP = ("0.30", "0.65", "1.5", "2.4", "3.0")
SETTLE_PS = (2700, 4900)

EVENTS = {"enable", "standby", "wake", "ratio", "reset", "lock", "unlock", "cal_fail", "end"}
CYCLE_KEYS = ("cycle", "t_ns", "e_ps", "word", "fine", "rings", "stages", "lock", "state", "temp_c")
CYCLE_TYPES = (int, float, float, float, int, int, int, int, int, float)
REGISTER_KEYS = ("status", "codes", "ring_step", "mantissa", "exponent", "gain")
WINDOW_KEYS = ("steps", "period", "t_ns")
LARGEST_WINDOW = 7
STATUS_LOCK = 1 << 0
STATUS_CAL_FAIL = 1 << 1

# lines that vvp itself prints at the end of a run
VVP_NOTICE = re.compile(r"^(\S+:\d+: \$finish called at \d+ \(\w+\)|VCD info: .*)$")
SIMULATOR_ERROR = re.compile(r"\b(error|fatal|assert\w*)\b", re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cycle:
    index: int
    time_ns: float
    error_ps: float
    word: float
    fine: int
    rings: int
    stages: int
    lock: int
    state: int
    temp_c: float


@dataclass(frozen=True)
class Window:
    time_ns: float
    steps: int
    period: float


@dataclass
class Trace:
    cycles: list = field(default_factory=list)
    events: list = field(default_factory=list)
    registers: dict = field(default_factory=dict)
    windows: list = field(default_factory=list)

    def times(self, name, after=-math.inf):
        return [time for event, time in self.events if event == name and time > after]

    def first(self, name, after=-math.inf):
        times = self.times(name, after)
        return times[0] if times else None

    def between(self, start, stop=math.inf):
        return [cycle for cycle in self.cycles if start <= cycle.time_ns <= stop]

    def end_ns(self):
        return self.first("end")

    def window_at(self, time_ns):
        """The lock window in force at a time, or None before the first window line."""
        before = [window for window in self.windows if window.time_ns <= time_ns]
        return before[-1] if before else None


@dataclass(frozen=True)
class Verdict:
    passed: bool
    text: str
    gain_error: float = None


def number(text, kind):
    value = kind(text)
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_trace(text):
    """The agreed trace of one harness run; any other line, or a missing end or register line, raises."""
    trace = Trace()
    for number_of_line, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or VVP_NOTICE.match(line.strip()):
            continue
        try:
            if words[0] == "cycle":
                if len(words) != 2 * len(CYCLE_KEYS) or tuple(words[0::2]) != CYCLE_KEYS:
                    raise ValueError("fields")
                values = [number(word, kind) for word, kind in zip(words[1::2], CYCLE_TYPES)]
                cycle = Cycle(*values)
                if not (0 <= cycle.fine <= 255 and 1 <= cycle.rings <= 6 and cycle.stages in (3, 5, 7)
                        and cycle.lock in (0, 1)):
                    raise ValueError("range")
                if trace.cycles and cycle.time_ns < trace.cycles[-1].time_ns:
                    raise ValueError("time runs back")
                trace.cycles.append(cycle)
            elif words[0] == "event":
                if len(words) != 4 or words[1] not in EVENTS or words[2] != "t_ns":
                    raise ValueError("fields")
                trace.events.append((words[1], number(words[3], float)))
            elif words[0] == "window":
                if len(words) != 1 + 2 * len(WINDOW_KEYS) or tuple(words[1::2]) != WINDOW_KEYS:
                    raise ValueError("fields")
                window = Window(number(words[6], float), number(words[2], int), number(words[4], float))
                if not 0 <= window.steps <= LARGEST_WINDOW or window.period < 0:
                    raise ValueError("range")
                if trace.windows and window.time_ns < trace.windows[-1].time_ns:
                    raise ValueError("time runs back")
                trace.windows.append(window)
            elif words[0] == "regs":
                if len(words) != 1 + 2 * len(REGISTER_KEYS) or tuple(words[1::2]) != REGISTER_KEYS:
                    raise ValueError("fields")
                if trace.registers:
                    raise ValueError("second register line")
                trace.registers = {key: number(word, int) for key, word in zip(REGISTER_KEYS, words[2::2])}
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise BenchError(f"line {number_of_line} not understood ({error}): {line.strip()}") from None
    if trace.end_ns() is None:
        raise BenchError("no end event")
    if not trace.registers:
        raise BenchError("no register line")
    return trace


class Params:
    """The keys of a model parameter file that the checks need."""

    def __init__(self, path):
        self.path = Path(path)
        self.values = {"ref_mhz": 50.0, "step_ps": None, "drift_pct_per_c": 0.0}
        self.lines = {}
        try:
            text = self.path.read_text()
        except OSError as error:
            raise BenchError(f"parameter file: {error}") from None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "dco":
                    stages, rings, f0, kd = int(words[1]), int(words[2]), float(words[3]), float(words[4])
                    self.lines[(stages, rings)] = (f0, kd)
                elif words[0] in self.values:
                    self.values[words[0]] = float(words[1])
            except (IndexError, ValueError):
                raise BenchError(f"{self.path.name}: bad line: {line}") from None
        if self.values["step_ps"] is None or not self.lines:
            raise BenchError(f"{self.path.name}: no step_ps or no dco lines")

    def line(self, stages, rings, temp_c):
        """Offset and slope in MHz at a temperature offset, drift included."""
        if (stages, rings) not in self.lines:
            raise BenchError(f"{self.path.name}: no line for {stages} stages and {rings} rings")
        scale = 1 + self.values["drift_pct_per_c"] * temp_c / 100
        f0, kd = self.lines[(stages, rings)]
        return f0 * scale, kd * scale

    def frequency(self, stages, rings, word, temp_c=0.0):
        f0, kd = self.line(stages, rings, temp_c)
        return f0 + kd * word

    def plant_gain(self, stages, rings, ratio, temp_c=0.0):
        """TDC steps per fine LSB per reference cycle at one setting and temperature offset."""
        kd_hz = self.line(stages, rings, temp_c)[1] * 1e6
        ref_hz = self.values["ref_mhz"] * 1e6
        return kd_hz / (self.values["step_ps"] * 1e-12 * ratio * ref_hz * ref_hz)


# figures

def settle_ns(cycles, start_ns, window_ns=HOLD_NS, limit_ps=LOCK_PS):
    """First cycle at or after start_ns after which |e| stays within the limit for the window, or None."""
    run_start = None
    previous = None
    for cycle in cycles:
        if cycle.time_ns < start_ns:
            continue
        good = abs(cycle.error_ps) <= limit_ps
        if previous is not None and cycle.time_ns - previous.time_ns > MAX_GAP_NS:
            run_start = None
        if not good:
            run_start = None
        elif run_start is None:
            run_start = cycle
        if run_start is not None and cycle.time_ns - run_start.time_ns >= window_ns:
            return run_start.time_ns
        previous = cycle
    return None


def ring_moves(cycles):
    return sum(1 for before, after in zip(cycles, cycles[1:])
               if (before.rings, before.stages) != (after.rings, after.stages))


def setting_at(trace, time_ns):
    before = [cycle for cycle in trace.cycles if cycle.time_ns <= time_ns]
    if not before:
        raise BenchError(f"no cycle before {time_ns:.0f} ns")
    return before[-1]


def measured_gain(trace):
    return trace.registers["gain"] / 4096.0


def frequency_check(trace, params, ratio):
    """A failed verdict if the codes at the end do not give ratio times the reference."""
    cycle = trace.cycles[-1]
    tail = [other for other in trace.cycles[-AVERAGED_CYCLES:]
            if (other.stages, other.rings) == (cycle.stages, cycle.rings)]
    word = sum(other.word for other in tail) / len(tail)
    measured = params.frequency(cycle.stages, cycle.rings, word, cycle.temp_c)
    target = ratio * params.values["ref_mhz"]
    if abs(measured / target - 1) > FREQUENCY_TOLERANCE:
        return Verdict(False, f"codes give {measured:.1f} MHz at the end, not {target:g} MHz")
    return None


def require_end(trace, stop_ns, what):
    if trace.end_ns() < stop_ns:
        raise BenchError(f"run ends at {trace.end_ns() / 1000:.1f} us, before {what} can be decided")


def settle_check(trace, start_ns, limit_us, what):
    settled = settle_ns(trace.cycles, start_ns)
    if settled is None or settled - start_ns > limit_us * 1000:
        require_end(trace, start_ns + limit_us * 1000 + HOLD_NS, what)
        return None, Verdict(False, f"{what}: not within {LOCK_PS:g} ps for 2 us by {limit_us:g} us")
    return (settled - start_ns) / 1000, None


def gain_check(trace, params, ratio, lock_ns):
    """Whether the trim's G is within the tolerance, a text, and its relative error."""
    cycle = setting_at(trace, lock_ns)
    expected = params.plant_gain(cycle.stages, cycle.rings, ratio, cycle.temp_c)
    measured = measured_gain(trace)
    error = measured / expected - 1
    text = f"G {measured:.3f} against {expected:.3f} ({100 * error:+.1f}%, limit {100 * GAIN_TOLERANCE:g}%)"
    return abs(error) <= GAIN_TOLERANCE, text, error


def locked_phase(trace, params):
    """Failure text or None, and a summary, over the cycles with lock high.

    Lock means a phase within LOCK_PS whenever it is high: every such cycle has |e| within it, and the
    lock window in force spans no more than LOCK_PS of the case's own TDC step.
    """
    locked = [cycle for cycle in trace.cycles if cycle.lock]
    if not locked:
        return None, "lock never high"
    step_ps = params.values["step_ps"]
    widest = 0
    for cycle in locked:
        window = trace.window_at(cycle.time_ns)
        if window is None or window.steps == 0:
            return f"lock high at {cycle.time_ns / 1000:.2f} us with no lock window", ""
        widest = max(widest, window.steps)
        if window.steps * step_ps > LOCK_PS:
            return (f"lock window of {window.steps} steps is {window.steps * step_ps:.1f} ps at "
                    f"{cycle.time_ns / 1000:.2f} us (limit {LOCK_PS:g})", "")
    worst = max(locked, key=lambda cycle: abs(cycle.error_ps))
    if abs(worst.error_ps) > LOCK_PS:
        return (f"|e| {abs(worst.error_ps):.1f} ps with lock high at {worst.time_ns / 1000:.2f} us "
                f"(limit {LOCK_PS:g})"), ""
    return None, (f"locked |e| at most {abs(worst.error_ps):.1f} ps, window up to {widest} steps "
                  f"({widest * step_ps:.1f} ps)")


def trim_gain_error_pct(errors):
    """Worst |error| in percent of the trim's G over the trim cases; a case with no reading raises."""
    if not errors:
        raise BenchError("no trim case")
    if any(error is None for error in errors):
        raise BenchError("a trim case gave no reading of G")
    return 100 * max(abs(error) for error in errors)


# rules, one a case kind

def cold_start(trace, params, ratio, after_ns=-math.inf):
    enable = trace.first("enable", after_ns)
    if enable is None:
        raise BenchError("no enable event")
    settled, failed = settle_check(trace, enable, COLD_START_US, "cold start")
    if failed:
        return failed
    lock = trace.first("lock", enable)
    if lock is None or lock - enable > COLD_START_US * 1000:
        return Verdict(False, f"lock not declared by {COLD_START_US:g} us")
    if trace.first("cal_fail", enable) is not None or trace.registers["status"] & STATUS_CAL_FAIL:
        return Verdict(False, "cal_fail raised")
    good, text, error = gain_check(trace, params, ratio, lock)
    if not good:
        return Verdict(False, text, error)
    wrong = frequency_check(trace, params, ratio)
    if wrong:
        return Verdict(False, wrong.text, error)
    return Verdict(True, f"settled at {settled:.2f} us (limit {COLD_START_US:g}), {text}", error)


def between_settings(trace, params, ratio):
    lock = trace.first("lock")
    if lock is None:
        return Verdict(False, "lock never declared")
    moves = ring_moves(trace.between(lock))
    last = trace.cycles[-1].time_ns
    require_end(trace, lock + SETTLED_NS, "the code")
    tail = trace.between(last - SETTLED_NS)
    span = max(cycle.word for cycle in tail) - min(cycle.word for cycle in tail)
    text = f"{moves} ring moves after lock, word span {span:.1f} LSB over the last 5 us"
    if moves > 1:
        return Verdict(False, text + " (limit 1 move)")
    if span > SETTLED_LSB or not trace.cycles[-1].lock:
        return Verdict(False, text + f" (limit {SETTLED_LSB:g} LSB, locked at the end)")
    wrong = frequency_check(trace, params, ratio)
    if wrong:
        return wrong
    return Verdict(True, text)


def held_after(trace, lock_ns):
    """Failure text if lock is lost after lock_ns, else None."""
    unlock = trace.first("unlock", lock_ns)
    if unlock is not None:
        return f"lock lost at {unlock / 1000:.2f} us"
    dropped = [cycle for cycle in trace.between(lock_ns + MAX_GAP_NS) if not cycle.lock]
    if dropped:
        return f"lock low at {dropped[0].time_ns / 1000:.2f} us"
    return None


def ratio_change(trace, params, ratio, new_ratio):
    change = trace.first("ratio")
    if change is None:
        raise BenchError("no ratio event")
    if trace.first("lock") is None or trace.first("lock") > change:
        return Verdict(False, "no lock before the ratio change")
    settled, failed = settle_check(trace, change, COLD_START_US, "relock")
    if failed:
        return failed
    lock = trace.first("lock", change)
    if lock is None or lock - change > COLD_START_US * 1000:
        return Verdict(False, f"lock not declared by {COLD_START_US:g} us after the change")
    lost = held_after(trace, lock)
    if lost:
        return Verdict(False, lost)
    good, text, _ = gain_check(trace, params, new_ratio, lock)
    if not good:
        return Verdict(False, text)
    wrong = frequency_check(trace, params, new_ratio)
    if wrong:
        return wrong
    return Verdict(True, f"relocked at {(lock - change) / 1000:.2f} us, settled at {settled:.2f} us, {text}")


def standby_relock(trace, params, ratio):
    standby = trace.first("standby")
    wake = trace.first("wake")
    if standby is None or wake is None:
        raise BenchError("no standby or wake event")
    if trace.first("lock") is None or trace.first("lock") > standby:
        return Verdict(False, "no lock before standby")
    before = setting_at(trace, standby)
    settled, failed = settle_check(trace, wake, RELOCK_US, "relock")
    if failed:
        return failed
    if trace.first("cal_fail", wake) is not None:
        return Verdict(False, "cal_fail raised after wake")
    if not trace.cycles[-1].lock:
        return Verdict(False, f"settled at {settled:.2f} us but lock low at the end")
    wrong = frequency_check(trace, params, ratio)
    if wrong:
        return wrong
    return Verdict(True, f"relocked at {settled:.2f} us (limit {RELOCK_US:g}), word {before.word:.1f} "
                         f"with {before.rings} rings before standby")


def lock_held(trace, params, ratio, start_ns, low_c, high_c):
    if trace.first("lock") is None or trace.first("lock") > start_ns:
        return Verdict(False, "no lock before the ramp")
    cycles = trace.between(start_ns)
    if not cycles or min(c.temp_c for c in cycles) > low_c + 1 or max(c.temp_c for c in cycles) < high_c - 1:
        raise BenchError(f"the ramp did not cover {low_c:g} to {high_c:g} C")
    worst = max(abs(cycle.error_ps) for cycle in cycles)
    moves = ring_moves(cycles)
    text = f"worst |e| {worst:.1f} ps (limit {LOCK_PS:g}) over {moves} ring moves"
    lost = held_after(trace, start_ns)
    if lost:
        return Verdict(False, f"{lost}, {text}")
    wrong = frequency_check(trace, params, ratio)
    if wrong:
        return wrong
    if worst >= LOCK_PS or moves == 0:
        return Verdict(False, text)
    return Verdict(True, text)


def rings_out(trace, params, ratio):
    lock = trace.first("lock")
    if lock is None:
        return Verdict(False, "lock never declared")
    stages = setting_at(trace, lock).stages
    changed = [cycle for cycle in trace.between(lock) if cycle.stages != stages]
    if not changed:
        return Verdict(False, f"no whole search: stages stayed at {stages}")
    search = changed[0].time_ns
    unlock = trace.times("unlock", lock)
    start = unlock[0] if unlock and unlock[0] <= search else search
    relock = trace.first("lock", search)
    if relock is None or relock - start > COLD_START_US * 1000:
        return Verdict(False, f"no lock within {COLD_START_US:g} us of the whole search")
    if trace.first("cal_fail", start) is not None:
        return Verdict(False, f"cal_fail raised at {trace.first('cal_fail', start) / 1000:.2f} us")
    lost = held_after(trace, relock)
    if lost:
        return Verdict(False, lost)
    wrong = frequency_check(trace, params, ratio)
    if wrong:
        return wrong
    return Verdict(True, f"{stages} to {setting_at(trace, relock).stages} stages, relocked at "
                         f"{(relock - start) / 1000:.2f} us (limit {COLD_START_US:g}), held to the end")


def calibration_fails(trace, params, ratio):
    failed = trace.first("cal_fail")
    status = trace.registers["status"]
    if trace.first("lock") is not None or any(cycle.lock for cycle in trace.cycles) or status & STATUS_LOCK:
        return Verdict(False, "lock raised")
    if failed is None or not status & STATUS_CAL_FAIL:
        return Verdict(False, "cal_fail not raised")
    return Verdict(True, f"cal_fail at {failed / 1000:.2f} us, lock low")


def reset_restart(trace, params, ratio):
    reset = trace.first("reset")
    if reset is None:
        raise BenchError("no reset event")
    before = trace.between(-math.inf, reset)
    verdict = cold_start(trace, params, ratio, reset)
    where = f"reset at {reset / 1000:.2f} us"
    if not before:
        where += " before any cycle"
    elif reset - before[-1].time_ns > 2 * PERIOD_NS:
        where += f" after {(reset - before[-1].time_ns) / 1000:.2f} us of hold, state {before[-1].state} before"
    else:
        where += f" in state {before[-1].state}"
    return Verdict(verdict.passed, f"{where}, {verdict.text}")


# sequencer states of the status register
SEARCH_STATE = 2
CALIBRATE_STATE = 4
PARKED_CYCLES = 16


def sequence_times(trace):
    """Times in ns inside the band search, the ring-step learning and the gain trim of a cold start."""
    times = dict.fromkeys(("band_search", "learning", "trim"))
    calibrating = [cycle for cycle in trace.cycles if cycle.state == CALIBRATE_STATE]
    searching = [cycle for cycle in trace.cycles if cycle.state == SEARCH_STATE
                 and (not calibrating or cycle.time_ns < calibrating[0].time_ns)]
    if searching:
        times["band_search"] = (searching[0].time_ns + searching[-1].time_ns) / 2
    if not calibrating:
        return times
    first = calibrating[0]
    moved = [cycle for cycle in calibrating if (cycle.rings, cycle.stages) != (first.rings, first.stages)]
    if moved:
        times["learning"] = moved[0].time_ns + 10 * PERIOD_NS

    # the trim holds the word open-loop while it parks the phase, and a closed loop never does
    run = []
    for cycle in calibrating:
        run = run + [cycle] if run and cycle.word == run[-1].word else [cycle]
        if len(run) == PARKED_CYCLES:
            times["trim"] = run[PARKED_CYCLES // 2].time_ns
            break
    return times


# cases

@dataclass
class Case:
    name: str
    rule: object
    params: Path = TYPICAL
    ratio: int = 12
    run_us: float = 35.0
    plusargs: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)
    reference: str = None
    sequence: str = None
    trim_figure: bool = False

    def place(self, trace):
        """Reset time from the reference run's own sequence."""
        at_ns = sequence_times(trace)[self.sequence]
        if at_ns is None:
            raise BenchError(f"no {self.sequence.replace('_', ' ')} found in {self.reference}")
        at_us = round(at_ns / 1000, 3)
        self.plusargs["reset_us"] = at_us
        self.run_us = at_us + 35

    def arguments(self):
        params = self.params.relative_to(ROOT) if self.params.is_relative_to(ROOT) else self.params
        values = {"params": params, "ratio": self.ratio, "run_us": self.run_us, "windows": 1, "stale_error": 1,
                  **self.plusargs}
        return [f"+{key}={value}" for key, value in values.items()]

    def judge(self, trace):
        """The case's own rule, failed as well wherever lock broke its meaning."""
        params = Params(self.params)
        verdict = self.rule(trace, params, self.ratio, **self.extra)
        broken, summary = locked_phase(trace, params)
        if broken:
            return Verdict(False, f"{broken}; {verdict.text}", verdict.gain_error)
        return Verdict(verdict.passed, f"{verdict.text}; {summary}", verdict.gain_error)


def case_file(name):
    return CASES / f"logic_{name}.params"


def cases():
    found = []
    for gain in G_SWEEP:
        for phase in PHASES_PS:
            found.append(Case(f"cold_g{gain}_{phase}ps", cold_start, case_file(f"g{gain}"),
                              plusargs={"ref_phase_ps": phase}))
    for corner, path in CORNERS.items():
        if path.exists():
            for ratio in (8, 12):
                for phase in PHASES_PS:
                    found.append(Case(f"cold_{corner}_n{ratio}_{phase}ps", cold_start, path, ratio,
                                      plusargs={"ref_phase_ps": phase}))

    found.append(Case("between_550mhz", between_settings, ratio=11, run_us=60))

    for first, second in ((12, 8), (8, 12)):
        found.append(Case(f"ratio_{first}_to_{second}", ratio_change, ratio=first, run_us=70,
                          plusargs={"new_ratio": second, "ratio_us": 35}, extra={"new_ratio": second}))

    # a start 5 C off leaves the word about 20 LSB inside the upper or lower threshold at 550 MHz
    for side, start in (("high", -5), ("low", 5)):
        for drift in (20, -20):
            found.append(Case(f"standby_{side}_{drift:+d}c", standby_relock, case_file("drift_typ"), 11, 40,
                              {"temp_c": start, "standby_us": 30, "wake_us": 32, "temp_step_c": drift}))

    # The die ramps at 0.2 C/us, far faster than a real die, and slow enough for the tracking
    # loop to follow the -0.17 %/C drift inside the lock window.
    span = 165
    found.append(Case("warming", lock_held, case_file("drift_fast"), 10, 30 + span / 0.2 + 5,
                      {"temp_c": -65, "temp_rate": 0.2, "ramp_us": 30, "ramp_stop_c": 100},
                      {"start_ns": 30000, "low_c": -65, "high_c": 100}))
    found.append(Case("cooling", lock_held, case_file("drift_fast"), 10, 30 + span / 0.2 + 5,
                      {"temp_c": 100, "temp_rate": -0.2, "ramp_us": 30, "ramp_stop_c": -65},
                      {"start_ns": 30000, "low_c": -65, "high_c": 100}))
    found.append(Case("warming_and_cooling", lock_held, case_file("drift_fast"), 10, 30 + 2 * span / 0.2 + 5,
                      {"temp_c": -65, "temp_rate": 0.2, "ramp_us": 30, "ramp_stop_c": 100, "ramp_reverse": 1},
                      {"start_ns": 30000, "low_c": -65, "high_c": 100}))
    found.append(Case("rings_out", rings_out, case_file("slow20"), 12, 30 + 130 / 0.2 + 40,
                      {"temp_c": -65, "temp_rate": 0.2, "ramp_us": 30, "ramp_stop_c": 65, "hold_at_unlock": 1}))

    found.append(Case("cal_out_of_reach", calibration_fails, case_file("reach"), run_us=60))
    found.append(Case("cal_gain_low", calibration_fails, case_file("g0.05"), run_us=60))
    found.append(Case("cal_gain_high", calibration_fails, case_file("g10"), run_us=60))

    # the trim's reading of G at the least and largest gains with the done edge early and late
    for gain in ("0.30", "3.0"):
        for settle in SETTLE_PS:
            found.append(Case(f"trim_g{gain}_{settle}ps", cold_start, case_file(f"g{gain}"),
                              plusargs={"tdc_settle_ps": settle}, trim_figure=True))

    # At 550 MHz the learning has a neighbour inside the fine range at typical, and at 600 MHz it has none.
    found.append(Case("cold_typ_0ps", cold_start))
    for sequence in ("band_search", "learning", "trim"):
        found.append(Case(f"reset_{sequence}", reset_restart, ratio=11, reference="between_550mhz",
                          sequence=sequence))
    found.append(Case("reset_standby", reset_restart, ratio=11, run_us=66,
                      plusargs={"standby_us": 30, "wake_us": 45, "reset_us": 31}))
    return found


def simulate(arguments, harness=None, timeout=SIMULATION_SECONDS):
    """Output of one harness run; a missing harness, a time-out, an error line or a non-zero exit raises."""
    harness = harness or HARNESS
    if not Path(harness).exists():
        raise BenchError(f"{harness} is not built (make all)")
    try:
        done = subprocess.run(["vvp", "-n", str(harness), *map(str, arguments)], cwd=ROOT,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"no end after {timeout} s") from None
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if SIMULATOR_ERROR.search(line)]
    if done.returncode != 0 or errors:
        first = (errors or text.splitlines() or ["no output"])[0]
        raise BenchError(f"simulation failed (exit {done.returncode}, {len(errors)} error lines): {first}")
    return done.stdout


# reset test

def ordered_sources(paths):
    """Packages first, because Icarus needs a package before the module that imports it."""
    paths = sorted(Path(path) for path in paths)
    return sorted(paths, key=lambda path: not re.search(r"^\s*package\b", path.read_text(), re.M))


def reset_unknowns(sources, folder, top="reset_test"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_test.vvp"
    sources = [RESET_TEST, *ordered_sources(sources)]
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources)],
                           cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"reset test does not build: {(built.stderr.strip().splitlines() or [''])[0]}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True,
                          timeout=SIMULATION_SECONDS)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    counts = re.findall(r"^reset_unknowns (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(counts) != 1:
        raise BenchError(f"reset test ended without a count (exit {done.returncode})")
    return int(counts[0]), [line for line in done.stdout.splitlines() if line.startswith("unknown ")]


def signoff_files():
    """signoff hands every command bench its header and netlist; both must be readable."""
    if not os.environ.get("SIGNOFF_DIR"):
        folder = ROOT / "build/logic_bench"
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path:
            raise BenchError(f"{name} unset")
        Path(path).read_text()
    return Path(os.environ["SIGNOFF_DIR"])


def main(selected=()):
    started = time.monotonic()
    folder = signoff_files()
    failures = 0
    broken = False
    traces = {}
    trim_errors = []
    chosen = cases()
    if selected:
        names = set(selected) | {case.reference for case in chosen if case.name in selected}
        chosen = [case for case in chosen if case.name in names]
    for case in chosen:
        try:
            if case.reference:
                if case.reference not in traces:
                    raise BenchError(f"no trace of {case.reference}")
                case.place(traces[case.reference])
            text = simulate(case.arguments())
            (folder / f"{case.name}.log").write_text(text)
            traces[case.name] = parse_trace(text)
            verdict = case.judge(traces[case.name])
        except BenchError as error:
            verdict = Verdict(False, f"undecided: {error}")
            broken = True
        failures += not verdict.passed
        if case.trim_figure:
            trim_errors.append(verdict.gain_error)
        print(f"{case.name:<24} {'pass' if verdict.passed else 'fail'}  {verdict.text}", flush=True)

    try:
        unknowns, lines = reset_unknowns(sorted((ROOT / "rtl").glob("*.sv")), folder / "reset_test")
        for line in lines:
            print(f"reset test: {line}", file=sys.stderr)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        unknowns = None
        broken = True

    print(f"failures = {failures}")
    if any(case.trim_figure for case in chosen):
        try:
            print(f"trim_gain_error_pct = {trim_gain_error_pct(trim_errors):.2f}")
        except BenchError as error:
            print(f"trim gain error: {error}", file=sys.stderr)
            broken = True
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
