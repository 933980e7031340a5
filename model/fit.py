"""Parameter file of the loop model, and the figures read from the model harness."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import setting  # noqa: E402
import loop_design  # noqa: E402
import run_loop  # noqa: E402

STAGES = (3, 5, 7)
RINGS = (1, 2, 3, 4, 5, 6)
SCALARS = ("ref_mhz", "ratio", "target_mhz", "operating_stages", "operating_rings", "step_ps",
           "div_delay_ps", "start_delay_ps", "retime_delay_ps", "tdc_settle_ps", "update_delay_ps",
           "drift_pct_per_c")

# plausible ranges; a value outside one means a measurement went wrong
RANGES = {
    "step_ps": (5.0, 100.0),
    "div_delay_ps": (0.0, 2000.0),
    "start_delay_ps": (0.0, 5000.0),
    "retime_delay_ps": (0.0, 5000.0),
    "tdc_settle_ps": (500.0, 6000.0),
    "update_delay_ps": (0.0, 10000.0),
    "drift_pct_per_c": (-1.0, 1.0),
}

LOCK_PS = 150.0
HOLD_US = 2.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CYCLE = re.compile(
    rf"^cycle (\d+) t_ns ({NUMBER}) e_ps ({NUMBER}) word ({NUMBER}) fine (\d+) rings (\d+) stages (\d+) "
    rf"lock ([01]) state (\d+) temp_c ({NUMBER})$")
EVENT = re.compile(rf"^event (\w+) t_ns ({NUMBER})$")
REGS = re.compile(r"^regs status (\d+) codes (\d+) ring_step (\d+) mantissa (\d+) exponent (\d+) gain (\d+)$")
EVENTS = ("enable", "standby", "wake", "ratio", "reset", "lock", "unlock", "cal_fail", "end")
# lines that Icarus itself prints
SIMULATOR = re.compile(r"^(\S+:\d+: \$finish called at \d+ \(\S+\)|VCD info: .*)$")


class FitError(ValueError):
    pass


class HarnessError(ValueError):
    pass


# dco lines

def fit_lines(table, codes=(0, 128, 255)):
    """f0 and kd in MHz of every setting, from a table of {(stages, rings): {code: MHz}}.

    Returns {(stages, rings): (f0, kd, largest residual)}.
    """
    lines = {}
    for stages in STAGES:
        for rings in RINGS:
            points = table.get((stages, rings))
            if not points or any(code not in points for code in codes):
                raise FitError(f"no frequency for {stages} stages, {rings} rings at codes {codes}")
            values = [points[code] for code in codes]
            try:
                f0, kd = setting.fit_line(codes, values)
            except ValueError as error:
                raise FitError(f"{stages} stages, {rings} rings: {error}") from None
            residual = max(abs(value - (f0 + kd * code)) for code, value in zip(codes, values))
            lines[(stages, rings)] = (f0, kd, residual)
    return lines


def check_params(params):
    """Raises FitError for a missing, non-finite or implausible value of a parameter set."""
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise FitError(f"missing {' '.join(missing)}")
    for name in SCALARS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name} is {value!r}")
        low, high = RANGES.get(name, (-math.inf, math.inf))
        if not low <= value <= high:
            raise FitError(f"{name} = {value:g} outside {low:g} to {high:g}")
    lines = params.get("dco") or {}
    absent = [(s, r) for s in STAGES for r in RINGS if (s, r) not in lines]
    if absent:
        raise FitError(f"no dco line for {absent[0][0]} stages, {absent[0][1]} rings")
    for (stages, rings), (f0, kd) in lines.items():
        if not (math.isfinite(f0) and math.isfinite(kd) and f0 > 0 and kd > 0):
            raise FitError(f"dco line {stages} {rings}: f0 {f0} and kd {kd} must be positive")
    for stages in STAGES:
        mids = [lines[(stages, rings)][0] + 128 * lines[(stages, rings)][1] for rings in RINGS]
        if any(b <= a for a, b in zip(mids, mids[1:])):
            raise FitError(f"{stages} stages: the mid-code frequency does not rise with the ring count")
    if (int(params["operating_stages"]), int(params["operating_rings"])) not in lines:
        raise FitError("no dco line for the operating setting")
    if abs(params["target_mhz"] - params["ratio"] * params["ref_mhz"]) > 1e-6:
        raise FitError("target is not the ratio times the reference")


def format_params(params, first_line):
    check_params(params)
    lines = [f"# {first_line}"]
    lines += [f"{name} {float(params[name]):.9g}" for name in SCALARS]
    lines.append("# dco STAGES RINGS F0_MHZ KD_MHZ, with f = f0 + kd * fine")
    for (stages, rings), (f0, kd) in sorted(params["dco"].items()):
        lines.append(f"dco {stages} {rings} {f0:.9g} {kd:.9g}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """A parameter file as format_params writes it; anything else raises FitError."""
    try:
        params = run_loop.read_params(path)
    except run_loop.ModelError as error:
        raise FitError(str(error)) from None
    check_params(params)
    return params


def plant_gain(params, stages, rings, ratio):
    """Steps of phase per fine LSB per reference cycle at a setting and ratio."""
    try:
        kd = params["dco"][(stages, rings)][1]
    except KeyError:
        raise FitError(f"no dco line for {stages} stages, {rings} rings") from None
    fref = params["ref_mhz"] * 1e6
    return loop_design.plant_gain(kd * 1e6, params["step_ps"] * 1e-12, ratio * fref, fref)


def update_fraction(params, ratio):
    """Part of a reference period on the old code after the end of a comparison, as the gain design takes it."""
    fref = params["ref_mhz"] * 1e6
    return loop_design.update_fraction(fref, params["tdc_settle_ps"] * 1e-12, params["update_delay_ps"] * 1e-12)


def closed_loop(mantissa, exponent, gain, alpha, fref_hz):
    """Bandwidth in MHz and peaking in dB of the tracking loop with the logic's trimmed scale at plant gain G.

    The word reaches the DCO one whole period plus the fraction alpha after its comparison.
    """
    for name, value in (("mantissa", mantissa), ("exponent", exponent)):
        if isinstance(value, bool) or int(value) != value or not 0 <= value <= 7:
            raise FitError(f"{name} {value} is not a 3-bit value")
    if not hasattr(loop_design, "scale_gains"):
        raise FitError("loop_design has no scale_gains, so the trimmed scale has no gains")
    kp, ki = loop_design.scale_gains(int(mantissa), int(exponent))
    try:
        bandwidth, peaking = loop_design.bandwidth_peaking(kp * gain, ki * gain, alpha, fref_hz, latency=1)
    except loop_design.DesignError as error:
        raise FitError(str(error)) from None
    return bandwidth / 1e6, peaking


# harness output

def parse_harness(text):
    """Cycle lines, events and the final registers of one harness run.

    A line that the harness or Icarus would not print, a cycle out of order or a missing end raises.
    """
    cycles, events, regs = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        # %d without a width pads with spaces in Icarus
        line = " ".join(line.split())
        if not line or SIMULATOR.match(line):
            continue
        match = CYCLE.match(line)
        if match:
            fields = match.groups()
            cycles.append({"k": int(fields[0]), "t_ns": float(fields[1]), "e_ps": float(fields[2]),
                           "word": float(fields[3]), "fine": int(fields[4]), "rings": int(fields[5]),
                           "stages": int(fields[6]), "lock": int(fields[7]), "state": int(fields[8]),
                           "temp_c": float(fields[9])})
            continue
        match = EVENT.match(line)
        if match and match.group(1) in EVENTS:
            events.append((match.group(1), float(match.group(2))))
            continue
        match = REGS.match(line)
        if match and regs is None:
            regs = dict(zip(("status", "codes", "ring_step", "mantissa", "exponent", "gain"),
                            (int(value) for value in match.groups())))
            continue
        raise HarnessError(f"line {number} not understood: {line[:120]}")
    if not cycles:
        raise HarnessError("no cycle line")
    times = [cycle["t_ns"] for cycle in cycles]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HarnessError("cycle times do not increase")
    if not all(math.isfinite(cycle["e_ps"]) and math.isfinite(cycle["word"]) for cycle in cycles):
        raise HarnessError("a phase error or word is not finite")
    if regs is None:
        raise HarnessError("no regs line")
    if not any(name == "end" for name, _ in events):
        raise HarnessError("no end event")
    return cycles, events, regs


def event_time(events, name, after=-math.inf):
    """Time in ns of the first event of that name after a time, or None."""
    found = [time for event, time in events if event == name and time > after]
    return found[0] if found else None


def settle_time(cycles, start_ns, end_ns, threshold_ps=LOCK_PS, hold_us=HOLD_US):
    """Time in us from start_ns to the first cycle after which |e| stays within the threshold up to end_ns.

    Only cycles after start_ns and up to end_ns count, and at least hold_us of them must follow
    the settling cycle, or the run is undecided and the result is None. The hold runs to end_ns
    rather than for hold_us alone, because the loop can sit inside the threshold for longer than
    that in the middle of its calibration and leave it again.
    """
    hold_ns = hold_us * 1e3
    times = np.array([cycle["t_ns"] for cycle in cycles], dtype=float)
    errors = np.array([cycle["e_ps"] for cycle in cycles], dtype=float)
    inside = (times > start_ns) & (times <= end_ns)
    times, errors = times[inside], errors[inside]
    outside = np.flatnonzero(np.abs(errors) > threshold_ps)
    if times.size == 0 or (outside.size and outside[-1] == times.size - 1):
        return None
    first = times[outside[-1] + 1] if outside.size else times[0]
    if times[-1] < first + hold_ns:
        return None
    return (first - start_ns) / 1e3


def worst(results):
    """The largest value of {key: value} with its key; a missing value (None) raises."""
    if not results:
        raise FitError("no result to pick from")
    missing = [key for key, value in results.items() if value is None]
    if missing:
        raise FitError(f"no figure for {', '.join(str(key) for key in missing)}")
    key = max(results, key=lambda name: results[name])
    return key, results[key]
