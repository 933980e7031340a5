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
# the band search's order of stage counts and its counting window in reference cycles
SEARCH_STAGES = (7, 5, 3)
SEARCH_COUNT = 64
MID_CODE = 128
SCALARS = ("ref_mhz", "ratio", "target_mhz", "operating_stages", "operating_rings", "step_ps",
           "div_delay_ps", "start_delay_ps", "retime_delay_ps", "tdc_settle_ps", "update_delay_ps",
           "drift_pct_per_c")
STARTUP = ("startup_pct", "startup_ns")

# plausible ranges; a value outside one means a measurement went wrong
RANGES = {
    "step_ps": (5.0, 100.0),
    "div_delay_ps": (0.0, 2000.0),
    "start_delay_ps": (0.0, 5000.0),
    "retime_delay_ps": (0.0, 5000.0),
    "tdc_settle_ps": (0.0, 5000.0),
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
REGS = re.compile(r"^regs status (\d+) codes (\d+) ring_step (\d+) track_kp (\d+) track_ki (\d+) gain (\d+)$")
EVENTS = ("enable", "standby", "wake", "ratio", "reset", "lock", "unlock", "cal_fail", "end")
# lines that Icarus itself prints
SIMULATOR = re.compile(r"^(\S+:\d+: \$finish called at \d+ \(\S+\)|VCD info: .*)$")


class FitError(ValueError):
    pass


class HarnessError(ValueError):
    pass


# dco lines

def fit_lines(table, codes=(0, 128, 255)):
    """f0 and kd in MHz of every setting in a table of {(stages, rings): {code: MHz}}.

    Returns {(stages, rings): (f0, kd, largest residual)}.
    """
    if not table:
        raise FitError("no setting to fit a line to")
    lines = {}
    for (stages, rings), points in sorted(table.items()):
        if stages not in STAGES or rings not in RINGS:
            raise FitError(f"no setting of {stages} stages, {rings} rings")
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
    """Raises FitError for a missing, non-finite or implausible value of a parameter set.

    A set holds the lines of the settings its bench measured, at least the operating one, and
    optionally curves and start-up drifts of settings that have a line.
    """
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
    unknown = [key for key in lines if key[0] not in STAGES or key[1] not in RINGS]
    if unknown:
        raise FitError(f"no setting of {unknown[0][0]} stages, {unknown[0][1]} rings")
    for (stages, rings), (f0, kd) in lines.items():
        if not (math.isfinite(f0) and math.isfinite(kd) and f0 > 0 and kd > 0):
            raise FitError(f"dco line {stages} {rings}: f0 {f0} and kd {kd} must be positive")
    for stages in STAGES:
        mids = [lines[(stages, rings)][0] + MID_CODE * lines[(stages, rings)][1]
                for rings in RINGS if (stages, rings) in lines]
        if any(b <= a for a, b in zip(mids, mids[1:])):
            raise FitError(f"{stages} stages: the mid-code frequency does not rise with the ring count")
    if (int(params["operating_stages"]), int(params["operating_rings"])) not in lines:
        raise FitError("no dco line for the operating setting")
    if abs(params["target_mhz"] - params["ratio"] * params["ref_mhz"]) > 1e-6:
        raise FitError("target is not the ratio times the reference")
    try:
        for key, points in (params.get("curve") or {}).items():
            run_loop.check_curve(key, points, lines)
            run_loop.dco_entries(*key, points)
        if any(name in params for name in STARTUP):
            run_loop.dco_entries(5, 1, [(0, 1.0), (1, 2.0)], [params.get(name, math.nan) for name in STARTUP])
    except run_loop.ModelError as error:
        raise FitError(str(error)) from None


def format_params(params, first_line):
    check_params(params)
    lines = [f"# {first_line}"]
    lines += [f"{name} {float(params[name]):.9g}" for name in SCALARS]
    if all(name in params for name in STARTUP):
        lines.append("# start-up drift: f * (1 + startup_pct / 100 * exp(-t / startup_ns)), t from the first edge")
        lines += [f"{name} {float(params[name]):.9g}" for name in STARTUP]
    lines.append("# dco STAGES RINGS F0_MHZ KD_MHZ, with f = f0 + kd * fine")
    lines += run_loop.entry_lines({"dco": params["dco"]})
    curve = run_loop.entry_lines({"dco": {}, "curve": params.get("curve") or {}})
    if curve:
        lines.append("# curve STAGES RINGS CODE MHZ, settled frequency at a fine code, interpolated between codes")
        lines += curve
    return "\n".join(lines) + "\n"


def read_params(path):
    """A parameter file as format_params writes it; anything else raises FitError."""
    try:
        params = run_loop.read_params(path)
    except run_loop.ModelError as error:
        raise FitError(str(error)) from None
    check_params(params)
    return params


def local_slope(params, stages, rings, code, reach=2):
    """MHz per LSB at a fine code: the least-squares slope of the curve's points within reach codes of
    it, or the slope of the line where fewer than two lie there."""
    try:
        kd = params["dco"][(stages, rings)][1]
    except KeyError:
        raise FitError(f"no dco line for {stages} stages, {rings} rings") from None
    near = [(point, mhz) for point, mhz in (params.get("curve") or {}).get((stages, rings), [])
            if abs(point - code) <= reach]
    return local_line(near)[1] if len(near) >= 2 else kd


def plant_gain(params, stages, rings, ratio, code=None):
    """Steps of phase per fine LSB per reference cycle at a setting and ratio, near a fine code where one is given."""
    if code is not None:
        kd = local_slope(params, stages, rings, code)
    elif (stages, rings) in params["dco"]:
        kd = params["dco"][(stages, rings)][1]
    else:
        raise FitError(f"no dco line for {stages} stages, {rings} rings")
    fref = params["ref_mhz"] * 1e6
    return loop_design.plant_gain(kd * 1e6, params["step_ps"] * 1e-12, ratio * fref, fref)


def update_fraction(params, ratio):
    """Part of a reference period on the old code after a divided edge, as the gain design takes it."""
    fref = params["ref_mhz"] * 1e6
    update = (params["retime_delay_ps"] - params["div_delay_ps"] + params["update_delay_ps"]) * 1e-12
    return loop_design.update_fraction(ratio * fref, fref, 1.0, update)


def closed_loop(track_kp, track_ki, gain, alpha, fref_hz):
    """Bandwidth in MHz and peaking in dB of the tracking loop with the logic's words at plant gain G."""
    for name, value in (("track_kp", track_kp), ("track_ki", track_ki)):
        if isinstance(value, bool) or int(value) != value or not 0 < value < 1 << loop_design.WORD_BITS:
            raise FitError(f"{name} word {value} is not a 16-bit word above zero")
    kp, ki = loop_design.word_gains({"kp": track_kp, "ki": track_ki})
    try:
        bandwidth, peaking = loop_design.bandwidth_peaking(kp * gain, ki * gain, alpha, fref_hz)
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
            regs = dict(zip(("status", "codes", "ring_step", "track_kp", "track_ki", "gain"),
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


# start-up drift and the fine-code curve

def startup_drift(edges, skip=2):
    """Start-up drift of a ring released once, from its rising edges in s.

    The ring is taken to run f * (1 + b * exp(-t / tau)) cycles a second, t from its first
    edge. Edge k after the first lies at phase k, which is fitted by least squares with a
    free offset over the edges after the first skip, so that the start itself does not count.
    Returns (100 * b, tau in ns, f in Hz, rms phase residual in cycles).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < skip + 20 or not np.all(np.isfinite(edges)):
        raise FitError(f"start-up drift: {edges.size} edges, {skip + 20} needed")
    if np.any(np.diff(edges) <= 0):
        raise FitError("start-up drift: edge times do not increase")
    time = edges[skip:] - edges[0]
    cycles = np.arange(skip, edges.size, dtype=float)
    period = time[-1] / cycles[-1]
    shortest, longest = 2 * period, time[-1] / 2

    def solve(tau):
        basis = np.column_stack((np.ones_like(time), time, tau * -np.expm1(-time / tau)))
        solution, _, _, _ = np.linalg.lstsq(basis, cycles, rcond=None)
        return solution, float(np.sqrt(np.mean((basis @ solution - cycles) ** 2)))

    # a grid in log tau, then golden sections around its best point
    grid = np.geomspace(shortest, longest, 60)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[1] <= solve(math.exp(right))[1]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    (_, frequency, excess), residual = solve(tau)
    if not frequency > 0:
        raise FitError("start-up drift: the fitted frequency is not positive")
    pct = 100 * excess / frequency
    # a drift too small to show leaves tau undecided, and that is no failure
    if tau > 0.95 * longest and abs(pct) > 0.01:
        raise FitError(f"start-up drift of {pct:.3f} % has not settled within {time[-1] * 1e9:.1f} ns")
    return pct, tau * 1e9, frequency, residual


def settled_frequency(first, last, periods, drift):
    """Settled frequency in Hz of whole periods between two edges, which lie first and last s after
    the ring's first edge, with the start-up drift (percent, ns) taken out."""
    pct, ns = drift
    if not (last > first >= 0 and periods > 0 and ns > 0):
        raise FitError(f"settled frequency: {periods} periods from {first} s to {last} s")
    tau = ns * 1e-9
    return periods / (last - first + pct / 100 * tau * (math.exp(-first / tau) - math.exp(-last / tau)))


def local_line(points):
    """f0 and kd in MHz of the least-squares line through a curve's (code, MHz) points."""
    try:
        f0, kd = setting.fit_line([code for code, _ in points], [mhz for _, mhz in points])
    except ValueError as error:
        raise FitError(f"curve: {error}") from None
    return f0, kd


def code_at(params, stages, rings, mhz):
    """Fine code, not rounded, at which the model's settled frequency of a setting is mhz."""
    f0, kd = params["dco"][(stages, rings)]
    points = (params.get("curve") or {}).get((stages, rings))
    if not points:
        return (mhz - f0) / kd
    return run_loop.curve_code(points, kd, mhz)


# settings that the band search reaches

def band_search(mid, target, margin):
    """Settings that the logic's band search can try for a target, and those it can end on.

    mid(stages, rings) gives the model's frequency at the mid code. The search counts reach the
    target within a margin (a fraction of it), so a comparison that close is followed both ways.
    Returns (tried, chosen), two sets of (stages, rings).
    """
    tried, chosen = set(), set()

    def ways(value, against):
        if abs(value - against) <= margin * target:
            return (True, False)
        return (value >= against,)

    def rings_search(stages, low, high, rings, count_low, count_high):
        value = mid(stages, rings)
        tried.add((stages, rings))
        for reached in ways(value, target):
            if reached and rings - low > 1:
                rings_search(stages, low, rings, (low + rings) // 2, count_low, value)
            elif not reached and high - rings > 1:
                rings_search(stages, rings, high, (rings + high) // 2, value, count_high)
            elif reached:
                if low == 0:
                    chosen.add((stages, rings))
                else:
                    chosen.update((stages, rings) if nearer else (stages, low)
                                  for nearer in ways(target - count_low, value - target))
            else:
                chosen.update((stages, high) if nearer else (stages, rings)
                              for nearer in ways(target - value, count_high - target))

    def stage_search(index):
        stages = SEARCH_STAGES[index]
        value = mid(stages, RINGS[-1])
        tried.add((stages, RINGS[-1]))
        for reached in ways(value, target):
            if reached:
                rings_search(stages, 0, RINGS[-1], 3, None, value)
            elif index + 1 < len(SEARCH_STAGES):
                stage_search(index + 1)

    stage_search(0)
    return tried, chosen
