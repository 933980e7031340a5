"""Short transistor fits shared by the loop and hold-and-release benches.

Times are in seconds and frequencies in hertz.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import pairing, waves  # noqa: E402
from bench.ngspice import SimulationError, read_table, run  # noqa: E402
import run_loop  # noqa: E402

NS = 1e-9
PS = 1e-12

REFERENCE_PERIOD = 20 * NS
RATIO = 12
TARGET = RATIO / REFERENCE_PERIOD
REF_EDGE = 100 * PS

# every fit runs at the loop's time step, so that its frequencies and delays are the loop's
STEPS_PER_PERIOD = 100
TMAX = 1 / (TARGET * STEPS_PER_PERIOD)

# band search and line
STAGE_ORDER = (7, 5, 3)
RINGS = 6
MID_CODE = 128
LINE_STEP = 64
FINE_TOP = 255

# dco runs: ring released at DCO_RELEASE, counted after DCO_SETTLE
DCO_HOLD_FALL = 0.5 * NS
DCO_RELEASE = 1 * NS
DCO_SETTLE = 1.5 * NS
MIN_PERIODS = 4

# whole-top runs: hold is high for two reference cycles, with two edges arriving
FIRST_EDGE = 10 * NS
HOLD_EDGES = 2
RESTART_CYCLES = 1
MARGIN = 3 * NS

# The ring's first period is long and its bias lines settle within about 6 ns of its start,
# so the settled frequency is counted from SETTLED_AFTER on, over SETTLED_CYCLES of the reference.
SETTLED_AFTER = 60 * NS
SETTLED_CYCLES = 4
TOP_COLUMNS = ["ref", "div", "dco_clk", "clk_dig", "hold", "start", "stop",
               "therm0", "therm1", "therm2", "therm3", "therm4", "therm5", "therm6", "therm7", "tlead"]


def code_params(stages, rings, fine):
    """Deck parameters of the static codes: one-hot stage select, thermometer ring enable, binary fine code."""
    if stages not in STAGE_ORDER:
        raise ValueError(f"stages: {stages} is not 3, 5 or 7")
    if isinstance(rings, bool) or int(rings) != rings or not 1 <= rings <= RINGS:
        raise ValueError(f"rings: {rings} outside 1 to {RINGS}")
    if isinstance(fine, bool) or int(fine) != fine or not 0 <= fine <= FINE_TOP:
        raise ValueError(f"fine: {fine} outside 0 to {FINE_TOP}")
    params = {f"sel{bit}": int(stages == (3, 5, 7)[bit]) for bit in range(3)}
    params.update({f"ring{bit}": int(bit < rings) for bit in range(RINGS)})
    params.update({f"fine{bit}": (int(fine) >> bit) & 1 for bit in range(8)})
    return params


def _frequency_value(stages, rings, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{stages} stages, {rings} rings: frequency {value} is not a positive number")
    return value


def band_search(measure, target=TARGET, stage_order=STAGE_ORDER, rings=RINGS):
    """(stages, rings) as the logic's band search picks them, measure(stages, rings) giving the mid-code frequency.

    The first stage count in stage_order that reaches the target with every ring enabled is
    kept. The ring count is then binary-searched for the least count that reaches the target,
    and the count below it is taken instead when its frequency lies nearer the target.
    """
    def at(stages, count):
        return _frequency_value(stages, count, measure(stages, count))

    for stages in stage_order:
        if at(stages, rings) >= target:
            break
    else:
        raise SimulationError(f"no stage count reaches {target / 1e6:.1f} MHz with {rings} rings at the mid code")

    low, high = 1, rings
    while low < high:
        middle = (low + high) // 2
        if at(stages, middle) >= target:
            high = middle
        else:
            low = middle + 1
    if low > 1 and target - at(stages, low - 1) < at(stages, low) - target:
        return stages, low - 1
    return stages, low


def fit_line(codes, frequencies):
    """f0 and K_D of f = f0 + K_D * fine, least squares over two or more distinct codes."""
    try:
        codes = np.asarray(codes, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"line: not numbers ({error})") from None
    if codes.ndim != 1 or codes.shape != frequencies.shape:
        raise ValueError("line: codes and frequencies must be two 1-D series of the same length")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("line: a code or frequency is not a positive finite number")
    if np.unique(codes).size < 2:
        raise ValueError("line: fewer than two distinct fine codes")
    kd, f0 = np.polyfit(codes, frequencies, 1)
    if not kd > 0:
        raise ValueError(f"line: frequency falls with the fine code ({kd / 1e6:.4g} MHz per LSB)")
    return float(f0), float(kd)


def second_code(mid_frequency, target=TARGET):
    """The other end of the first line, on the side of the mid code where the target lies."""
    return MID_CODE + LINE_STEP if mid_frequency < target else MID_CODE - LINE_STEP


def third_code(f0, kd, codes, target=TARGET):
    """The code that the first line puts on the target, or None when it is outside the bank or already run."""
    code = round((target - f0) / kd)
    if not 0 <= code <= FINE_TOP or code in [int(value) for value in codes]:
        return None
    return code


def slowest(points, stages, rings, fine, target=TARGET):
    """The least frequency to expect at a point, from the points already run, for sizing its run.

    Rings add about equal steps, so a ring count gets its share of the six-ring frequency, with
    a fifth to spare. A fine code gets nine tenths of the mid code. Before either is known, six
    tenths of the target.
    """
    if (stages, rings, MID_CODE) in points:
        return 0.9 * points[(stages, rings, MID_CODE)]
    if (stages, RINGS, MID_CODE) in points:
        return 0.8 * points[(stages, RINGS, MID_CODE)] * rings / RINGS
    return 0.6 * target


def operating_point(measure, target=TARGET):
    """Setting, line and preset word at the target, measure(stages, rings, fine, slowest) giving a frequency.

    Every point is measured once. The result holds the points in the order they were run.
    """
    points = {}

    def at(stages, rings, fine):
        key = (stages, rings, fine)
        if key not in points:
            least = slowest(points, stages, rings, fine, target)
            points[key] = _frequency_value(stages, rings, measure(stages, rings, fine, least))
        return points[key]

    stages, rings = band_search(lambda s, r: at(s, r, MID_CODE), target)
    codes = [MID_CODE, second_code(at(stages, rings, MID_CODE), target)]
    f0, kd = fit_line(codes, [at(stages, rings, code) for code in codes])
    code = third_code(f0, kd, codes, target)
    if code is not None:
        codes.append(code)
        f0, kd = fit_line(codes, [at(stages, rings, value) for value in codes])
    try:
        word = run_loop.preset_word(f0 / 1e6, kd / 1e6, target / 1e6)
    except run_loop.ModelError as error:
        raise SimulationError(f"{stages} stages, {rings} rings: {error}") from None
    residual = max(abs(at(stages, rings, value) - (f0 + kd * value)) for value in codes)
    return {"stages": stages, "rings": rings, "f0": f0, "kd": kd, "word": word, "codes": codes,
            "residual": residual, "points": points}


def frequency(rises):
    """Mean frequency of rising edges over at least MIN_PERIODS whole periods."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < MIN_PERIODS + 1:
        raise SimulationError(f"{rises.size} rising edges, {MIN_PERIODS + 1} needed")
    rises = waves._edges("rises", rises)
    return (rises.size - 1) / (rises[-1] - rises[0])


def longer_stop(rises, start, stop, attempts=4):
    """A stop time that holds MIN_PERIODS + 1 rising edges after start, judged from the edges seen.

    With two edges or more the period is known. With fewer the run is made attempts times
    longer, because a slow ring may not have finished its first period.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size >= 2:
        period = float(np.mean(np.diff(rises)))
        return max(stop, rises[0] + (MIN_PERIODS + 0.5) * period)
    return start + attempts * (stop - start)


def dco_frequency(corner, stages, rings, fine, least=TARGET):
    """Frequency of the DCO at static codes from setting_dco.sp, run long enough for least, and longer if slower."""
    folder = corner.folder
    table = folder / "setting_dco.txt"
    start = DCO_RELEASE + DCO_SETTLE
    stop = start + (MIN_PERIODS + 1) / least
    for attempt in range(3):
        table.unlink(missing_ok=True)
        params = {**code_params(stages, rings, fine), "hold_fall": DCO_HOLD_FALL, "release": DCO_RELEASE,
                  "edge": REF_EDGE, "tmax": TMAX, "tstop": stop}
        run("bench/setting_dco.sp", folder, params, log=f"setting_dco_{stages}_{rings}_{fine}.log")
        data = read_table(table, ["dco_clk"])
        rises = waves.edges(data["time"], data["dco_clk"], corner.vdd / 2)
        rises = rises[rises > start]
        if rises.size >= MIN_PERIODS + 1:
            return frequency(rises)
        stop = longer_stop(rises, start, stop)
    raise SimulationError(f"{stages} stages, {rings} rings, fine {fine}: {rises.size} rising edges by "
                          f"{stop * 1e9:.1f} ns, the ring did not start")


def fit_operating_point(corner):
    return operating_point(lambda stages, rings, fine, least: dco_frequency(corner, stages, rings, fine, least))


def tdc_step(corner):
    """TDC step t_T, measured by the TDC bench's own function at this corner."""
    return tdc_timing(corner)["step"]


def tdc_timing(corner):
    """TDC step and the time from the second PFD edge to the settled capture register, measured by the
    TDC bench's own function at this corner."""
    try:
        from bench import tdc
    except ImportError as error:
        raise SimulationError(f"no TDC bench to measure the step with ({error})") from None
    return tdc.timing(corner)


def reference_edges(first, period, hold_edges, shift, stop):
    """Rising edge times of the reference up to stop.

    Edges lie on the grid first + k * period up to the releasing edge (k = hold_edges), and
    every later edge is moved by shift.
    """
    first, period, shift, stop = (float(value) for value in (first, period, shift, stop))
    if not all(math.isfinite(value) for value in (first, period, shift, stop)):
        raise ValueError("reference: a time is not finite")
    if period <= 0 or first <= 0:
        raise ValueError("reference: first edge and period must be positive")
    if isinstance(hold_edges, bool) or int(hold_edges) != hold_edges or hold_edges < 1:
        raise ValueError(f"reference: hold_edges must be a positive integer, got {hold_edges}")
    if abs(shift) >= period / 2:
        raise ValueError(f"reference: shift {shift * 1e12:.1f} ps is half a period or more")
    count = int(math.floor((stop - first - shift) / period)) + 1
    if count <= hold_edges + 1:
        raise ValueError("reference: stop leaves no edge after the releasing edge")
    index = np.arange(count)
    edges = first + index * period + np.where(index > hold_edges, shift, 0.0)
    return edges[edges <= stop]


def reference_pwl(rising, period, vdd, edge=REF_EDGE):
    """PWL corners of a reference whose rising edges (ramp midpoints) are given, high for half a period."""
    rising = waves._edges("rising", rising)
    period = waves._positive("period", period)
    vdd = waves._positive("vdd", vdd)
    edge = waves._positive("edge", edge)
    if rising[0] < edge / 2:
        raise ValueError("reference: the first edge starts before time zero")
    if np.any(np.diff(rising) < period / 2 + edge):
        raise ValueError("reference: a low phase is shorter than an edge")
    points = [(0.0, 0.0)]
    for time in rising:
        fall = time + period / 2
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def pwl_source(name, node, points):
    corners = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
    return f"{name} {node} 0 pwl({corners})\n"


def hold_fall(hold_edges, first=FIRST_EDGE, period=REFERENCE_PERIOD):
    """Hold falls with the reference after the counted rising edges, as the logic lowers it."""
    return first + (hold_edges - 1) * period + period / 2


def reference_shift(latency, error, period=REFERENCE_PERIOD):
    """Shift of the reference after its releasing edge that makes the first divided edge late by error."""
    shift = latency - period - error
    if not abs(shift) < period / 2 - REF_EDGE:
        raise SimulationError(f"a first error of {error * 1e12:.1f} ps needs a reference shift of "
                              f"{shift * 1e12:.1f} ps, over half a period")
    return shift


def run_top(corner, point, shift, hold_edges, cycles, name, tmax=TMAX, margin=MARGIN):
    """The whole analog top at the preset codes, released from hold, for cycles reference cycles and margin.

    Returns the table of setting_restart.sp and the reference edges that it was fed.
    """
    folder = corner.folder
    fall = hold_fall(hold_edges)
    release = FIRST_EDGE + hold_edges * REFERENCE_PERIOD
    stop = release + cycles * REFERENCE_PERIOD + shift + margin
    rising = reference_edges(FIRST_EDGE, REFERENCE_PERIOD, hold_edges, shift, stop)
    (folder / "reference.spice").write_text(
        pwl_source("vref", "refsrc", reference_pwl(rising, REFERENCE_PERIOD, corner.vdd)))
    table = folder / "setting_restart.txt"
    table.unlink(missing_ok=True)
    params = {**code_params(point["stages"], point["rings"], point["word"] >> 4), "hold_fall": fall,
              "edge": REF_EDGE, "tmax": tmax, "tstop": stop}
    run("bench/setting_restart.sp", folder, params, log=f"{name}.log")
    return read_table(table, TOP_COLUMNS), rising


def restart_delays(ref_edges, hold_fall_time, dco_edges, div_edges, dig_edges):
    """Restart latency and the delays that the model needs, from the edges of one release.

    latency: releasing reference edge to the first divided edge. div_delay: the DCO rising edge
    before each divided edge to that edge, the mean over the divided edges. retime_delay: the
    first DCO rising edge after each divided edge to the clk_dig edge that follows, the mean.
    """
    release = pairing.release_edge(ref_edges, hold_fall_time)
    for name, values in (("DCO", dco_edges), ("divided", div_edges), ("clk_dig", dig_edges)):
        if np.ndim(values) == 1 and np.size(values) == 0:
            raise SimulationError(f"no {name} edge in the run")
    dco = waves._edges("dco_edges", dco_edges)
    div = waves._edges("div_edges", div_edges)
    dig = waves._edges("dig_edges", dig_edges)
    if np.any(dco <= release):
        raise SimulationError(f"DCO edge at {dco[0] * 1e9:.3f} ns, before the releasing edge")
    if np.any(div <= release):
        raise SimulationError(f"divided edge at {div[0] * 1e9:.3f} ns, before the releasing edge")
    dco = dco[dco > release]
    div = div[div > release]
    if dco.size == 0 or div.size == 0:
        raise SimulationError("no DCO or divided edge after the releasing edge")

    # only divided edges with a DCO edge after them, and a clk_dig edge after that, are judged
    div_delays, retime_delays = [], []
    for edge in div:
        before = dco[dco < edge]
        after = dco[dco > edge]
        if before.size == 0:
            raise SimulationError(f"divided edge at {edge * 1e9:.3f} ns before the first DCO edge")
        if after.size == 0:
            break
        following = dig[dig > after[0]]
        if following.size == 0:
            break
        div_delays.append(edge - before[-1])
        retime_delays.append(following[0] - after[0])
    if not div_delays:
        raise SimulationError("no divided edge followed by a DCO edge and a clk_dig edge")
    return {"latency": float(div[0] - release), "release": float(release), "first_dco": float(dco[0] - release),
            "div_delay": float(np.mean(div_delays)), "retime_delay": float(np.mean(retime_delays))}


def settled_frequency(dco_edges, first, after=SETTLED_AFTER):
    """Mean frequency of the DCO edges from after past its first edge."""
    dco = waves._edges("dco_edges", dco_edges)
    return frequency(dco[dco >= first + after])


def recentre(point, timing, settled, ratio=RATIO, target=TARGET):
    """Operating point and restart timing moved onto the settled frequency of the whole top.

    The line keeps its slope and is shifted to pass through the settled frequency at the code
    that the restart ran. The preset word is recomputed from it, and the latency is moved by
    the change of ratio periods between the two codes.
    """
    settled = _frequency_value(point["stages"], point["rings"], settled)
    code = point["word"] >> 4
    f0 = settled - point["kd"] * code
    try:
        word = run_loop.preset_word(f0 / 1e6, point["kd"] / 1e6, target / 1e6)
    except run_loop.ModelError as error:
        raise SimulationError(f"settled at {settled / 1e6:.2f} MHz: {error}") from None
    periods = ratio / (f0 + point["kd"] * (word >> 4)) - ratio / (f0 + point["kd"] * code)
    moved = dict(point, f0=f0, word=word, settled=settled, early_f0=point["f0"])
    return moved, dict(timing, latency=timing["latency"] + periods)


def restart(corner, point, settle=False, tmax=TMAX):
    """Restart timing at the preset codes from a short whole-top run, on the loop's reference grid.

    With settle the run goes on until the ring has settled, and the result is recentred on the
    settled frequency: (point, timing). Without it, the timing alone. The time step must be the
    one of the runs that use the timing, because the ring's frequency moves with it.
    """
    cycles = SETTLED_CYCLES if settle else RESTART_CYCLES
    data, _ = run_top(corner, point, 0.0, HOLD_EDGES, cycles, "setting_restart", tmax)
    level = corner.vdd / 2
    time = data["time"]
    falls = waves.edges(time, data["hold"], level, rising=False)
    if falls.size != 1:
        raise SimulationError(f"hold fell {falls.size} times in the restart run")
    dco = waves.edges(time, data["dco_clk"], level)
    timing = restart_delays(waves.edges(time, data["ref"], level), falls[0], dco,
                            waves.edges(time, data["div"], level), waves.edges(time, data["clk_dig"], level))
    if not settle:
        return timing
    return recentre(point, timing, settled_frequency(dco, timing["release"] + timing["first_dco"]))
