import math
import sys
from time import monotonic
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.ngspice import Corner, SimulationError, crossings, read_table, run, show  # noqa: E402

PS = 1e-12
NS = 1e-9

DECK = "bench/tdc_loop.sp"
COLUMNS = (["refin", "ref", "div", "hold", "start", "stop", "lead", "dco_clk", "divided"]
           + [f"therm{k}" for k in range(8)] + ["tlead"] + [f"coarse{k}" for k in range(5)]
           + [f"tap{k}" for k in range(9)] + ["capture", "done", "i_refbuf", "i_pfd", "i_tdc"])
THERM = [f"therm{k}" for k in range(8)]
COARSE = [f"coarse{k}" for k in range(5)]
OUTPUTS = THERM + ["tlead"] + COARSE
TAPS = [f"tap{k}" for k in range(9)]

REFERENCE = 20 * NS
REF_HIGH = 2 * NS
DCO = 1 / 600e6
EDGE = 100 * PS
DIV_HIGH = 1.5 * NS
GUARD = 400 * PS
CALIBRATION_SPAN = 600 * PS
CALIBRATION_PERIOD = 10 * NS
FINE_POINTS = [0.5, -12.5, 2.5, -0.5, 4.5, -3.5, 6.5, -5.5, 8.5, -7.5, 12.5, -1.5]
COUNT_EDGE_FROM = 10
COARSE_POINTS = [0.18, -0.18, 0.6, -0.6, 1.5, -1.5]
LONG_WINDOWS = [-8.5, 21.5]
BURST = 14
TMAX = 1 * NS
# Short steps are held this long after stop, because the sampling clock crosses half supply about
# 212 ps after stop at ss, 1.14 V, -40 C and the flops decide after it.
SETTLED = 450 * PS

# The logic reads each comparison on the TDC's own done edge, which rises as the capture strobe closes.
SETUP = 100 * PS
HOLD = 100 * PS
STROBE_SPAN = (0.3 * NS, 4.0 * NS)


# waveform measurement

def nearest(edges, at, within):
    """The edge closest to at; raises when none lies within the given distance."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise SimulationError(f"no edge near {at / NS:.3f} ns")
    edge = edges[np.argmin(np.abs(edges - at))]
    if abs(edge - at) > within:
        raise SimulationError(f"no edge within {within / PS:.0f} ps of {at / NS:.3f} ns")
    return float(edge)


def first_after(edges, at, within):
    edges = np.asarray(edges, dtype=float)
    later = edges[(edges > at) & (edges <= at + within)]
    if later.size == 0:
        raise SimulationError(f"no edge within {within / NS:.2f} ns after {at / NS:.3f} ns")
    return float(later[0])


def tap_times(time, taps, launch, vdd, within=2 * NS):
    """Crossing time of each tap for the edge launched at each time in launch.

    Every tap rises when start's edge passes it. Returns an array of shape (launches, taps).
    """
    if len(taps) < 2:
        raise SimulationError("tap_times: two taps at least")
    rows = []
    for at in launch:
        row = []
        previous = at
        for wave in taps:
            edge = first_after(crossings(time, wave, vdd / 2, True), previous, within)
            row.append(edge)
            previous = edge
        rows.append(row)
    return np.array(rows)


def step_spread(times):
    """Mean tap delay and its spread (standard deviation over mean) from tap crossing times."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 2 or times.shape[1] < 3 or times.shape[0] < 1:
        raise SimulationError("step_spread: need tap times of shape (launches, 3 taps or more)")
    delays = np.diff(times, axis=1)
    if not np.all(delays > 0):
        raise SimulationError("step_spread: a tap switched before the one ahead of it")
    per_tap = delays.mean(axis=0)
    mean = float(per_tap.mean())
    return mean, float(per_tap.std(ddof=1) / mean)


def level(value, vdd):
    """Logic level of a sampled output: 1, 0, or None between 20% and 80% of the supply."""
    if not math.isfinite(value):
        raise SimulationError("level: sample is not finite")
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def read_bits(time, waves, at, vdd):
    return [level(float(np.interp(at, time, wave)), vdd) for wave in waves]


def expected_code(delta, step, taps=8):
    """Ones in the thermometer code and the sign, for delta = div edge less ref edge."""
    if not (step > 0 and math.isfinite(delta)):
        raise SimulationError("expected_code: step must be positive and delta finite")
    return min(int(abs(delta) // step), taps), int(delta > 0)


def count_divided(edges, divider_delay, ref_pin, div_pin, guard):
    """DCO periods between the PFD edges, from dco_clk edges moved by the divider's delay.

    A moved edge that lands on div_pin is the edge that made the divided edge and is never
    counted. Any other moved edge within guard of an end leaves the count undefined and raises.
    """
    if not (math.isfinite(divider_delay) and divider_delay >= 0):
        raise SimulationError("count_divided: the divider delay must be finite and not negative")
    moved = np.asarray(edges, dtype=float) + divider_delay
    first, last = min(ref_pin, div_pin), max(ref_pin, div_pin)
    inside = (moved > first + guard) & (moved < last - guard)
    cause = np.abs(moved - div_pin) < 5 * PS
    near = ~inside & ~cause & (moved > first - guard) & (moved < last + guard)
    if np.any(near):
        edge = moved[near][0]
        raise SimulationError(f"a DCO edge lands {min(abs(edge - first), abs(edge - last)) / PS:.0f} ps "
                              "from an end of the window, so its count is not defined")
    return int(np.count_nonzero(inside & ~cause))


def code_wrong(therm, lead, coarse, delta, step, count):
    """True when a read code differs from what delta, the step and the DCO count call for."""
    ones, sign = expected_code(delta, step, len(therm))
    want = [1] * ones + [0] * (len(therm) - ones)
    coarse_want = [(count >> bit) & 1 for bit in range(len(coarse))]
    if count >= 1 << len(coarse):
        raise SimulationError(f"count {count} does not fit {len(coarse)} bits")
    return list(therm) != want or lead != sign or list(coarse) != coarse_want


def settle_time(time, wave, start, end, vdd, band=0.1):
    """Time after start at which wave last enters the band around the rail it holds at end.

    An output that is not at a logic level at end never settled, so the whole span is returned.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not (time[0] <= start < end <= time[-1]):
        raise SimulationError("settle_time: span lies outside the waveform")
    final = level(float(np.interp(end, time, wave)), vdd)
    if final is None:
        return end - start
    error = np.abs(wave - final * vdd) - band * vdd
    inside = (time >= start) & (time <= end)
    outside = np.flatnonzero(inside & (error > 0))
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= time.size:
        return end - start
    fraction = error[index] / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def pulse_widths(time, wave, vdd, start=None):
    """Widths of the high pulses that rise after start."""
    rises = crossings(time, wave, vdd / 2, True)
    falls = crossings(time, wave, vdd / 2, False)
    if start is not None:
        rises = rises[rises > start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def mean_power(time, current, vdd, first, last):
    """Mean power drawn from a supply over [first, last]; ngspice gives source current as negative."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= first < last <= time[-1]):
        raise SimulationError("mean_power: span lies outside the waveform")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    values = np.interp(grid, time, current)
    return float(-vdd * np.trapezoid(values, grid) / (last - first))


# stimulus

def pulses(edges, vdd, edge=EDGE):
    """PWL points for rising edges at the given (time, high time) pairs, crossing half swing at time."""
    points = [(0.0, 0.0)]
    for at, high in sorted(edges):
        for point in ((at - edge / 2, 0.0), (at + edge / 2, vdd), (at + high - edge / 2, vdd),
                      (at + high + edge / 2, 0.0)):
            if point[0] <= points[-1][0]:
                raise SimulationError(f"pulses: edges at {at / NS:.3f} ns overlap the one before")
            points.append(point)
    return points


def marks(spans):
    """Time-step marks: every spacing within each (first, last, spacing) span, merged."""
    times = np.concatenate([np.arange(first, last, spacing) for first, last, spacing in spans]) if spans else []
    times = np.sort(np.asarray(times))
    kept = []
    for at in times:
        if at > 0 and (not kept or at - kept[-1] > 5 * PS):
            kept.append(at)
    return kept


def pwl(name, node, points):
    body = " ".join(f"{at:.6e} {value:.4g}" for at, value in points)
    return f"{name} {node} 0 pwl({body})\n"


class Plan:
    """Source edges, DCO runs and window predictions of one simulation."""

    def __init__(self, vdd, delays):
        self.vdd = vdd
        self.delays = delays
        self.ref = []
        self.div = []
        self.dco = []
        self.hold_fall = None
        self.windows = []
        self.spans = []
        self.end = 0.0

    def reference(self, at, high=REF_HIGH):
        self.ref.append((at, high))
        self.spans.append((at - 0.05 * NS, at + 0.35 * NS, 80 * PS))
        self.end = max(self.end, at + high + 1 * NS)

    def divided(self, at):
        self.div.append((at, DIV_HIGH))
        self.spans.append((at - 0.05 * NS, at + 0.2 * NS, 80 * PS))

    def window(self, ref_at, delta, fine):
        """A ref edge at ref_at and a div edge delta later at the PFD pins; returns the window.

        Short steps cover each pin edge until the line and the sampling flops have settled,
        coarser ones the reset and the load of the output latches.
        """
        d = self.delays
        ref_pin = ref_at + d["ref"]
        div_pin = ref_pin + delta
        self.divided(div_pin - d["div"])
        first, last = min(ref_pin, div_pin), max(ref_pin, div_pin)
        start = first + d["start"]
        stop = last + d["stop"]
        if stop - start < 1 * NS:
            self.spans.append((first - 0.05 * NS, stop + SETTLED, fine))
        else:
            self.spans.append((first - 0.05 * NS, start + 0.45 * NS, fine))
            self.spans.append((last - 0.05 * NS, stop + SETTLED, fine))
        self.spans.append((stop + SETTLED, stop + 0.9 * NS, 160 * PS))
        self.spans.append((stop + STROBE_SPAN[0], stop + STROBE_SPAN[1], 60 * PS))
        window = {"ref": ref_pin, "div": div_pin, "ref_source": ref_at, "div_source": div_pin - d["div"],
                  "delta": delta, "start": start, "stop": stop}
        self.windows.append(window)
        self.end = max(self.end, stop + STROBE_SPAN[1] + 1 * NS)
        return window

    def clock(self, first_edge, start, stop, before=1, after=1, marked=True):
        """A DCO run with a rising edge at first_edge at the pin, covering the window with margin.

        An earlier run that reaches into this one is cut short, so the source changes phase once.
        """
        first = first_edge - math.ceil((first_edge - start) / DCO + before) * DCO
        edges = np.arange(first, stop + after * DCO, DCO) - self.delays["dco"]
        self.dco = [at for at in self.dco if at < edges[0] - DCO / 2 - 2 * EDGE]
        self.dco += list(edges)
        self.end = max(self.end, edges[-1] + 2 * DCO)
        if marked:
            for at in edges + self.delays["dco"]:
                if start - 1 * NS < at < stop + 0.2 * NS:
                    self.spans.append((at - 0.05 * NS, at + 1 * NS, 80 * PS))

    def write(self, folder):
        hold = [(0.0, self.vdd)]
        if self.hold_fall is not None:
            hold += [(self.hold_fall - EDGE / 2, self.vdd), (self.hold_fall + EDGE / 2, 0.0)]
        step_marks = marks(self.spans)
        dco = pulses([(at, DCO / 2) for at in self.dco], self.vdd) if self.dco else [(0.0, 0.0)]
        text = "* sources written by tdc.py\n"
        text += pwl("vrefin", "refin_source", pulses(self.ref, self.vdd))
        text += pwl("vdiv", "div_source", pulses(self.div, self.vdd))
        text += pwl("vhold", "hold_source", hold)
        text += pwl("vdco", "dco_source", dco)
        text += "* The device models give ngspice no truncation error, so the corners of vmark force\n"
        text += "* short steps around the edges. vmark drives nothing but its resistor.\n"
        text += pwl("vmark", "mark", [(at, 1e-3 * (index % 2)) for index, at in enumerate(step_marks)])
        text += "rmark mark 0 1meg\n"
        (Path(folder) / "stimulus.spice").write_text(text)
        return {"tstop": f"{self.end:.6e}", "tmax": f"{TMAX:.3e}"}


def hold_and_release(plan, stale):
    """Hold high over the first ref edges and released after the last of them.

    With stale, hold covers two ref edges and a div edge between them. The ref edge after the
    release restarts the DCO and the divider and must not reach the PFD, so the first pairing
    is the ref edge after that one. Returns the time of the first pairing's ref edge.
    """
    first = 1 * NS
    held = 2 if stale else 1
    for index in range(held + 1):
        plan.reference(first + index * CALIBRATION_PERIOD)
    if stale:
        plan.divided(first + 2 * NS)
    plan.hold_fall = first + (held - 1) * CALIBRATION_PERIOD + 0.6 * NS
    return first + (held + 1) * CALIBRATION_PERIOD


def covers(data, tstop, log):
    if data["time"][-1] < tstop * 0.999:
        raise SimulationError(f"{log}: the waveforms end at {data['time'][-1] / NS:.2f} ns, "
                              f"not at {tstop / NS:.2f} ns")


def simulate(folder, plan, log):
    params = plan.write(folder)
    run(DECK, folder, params, log=log)
    data = read_table(Path(folder) / "waves.txt", COLUMNS)
    covers(data, float(params["tstop"]), log)
    return data


# runs

NOMINAL_DELAYS = {"ref": 250 * PS, "div": 70 * PS, "start": 80 * PS, "stop": 80 * PS, "dco": 60 * PS}


def calibrate(folder, vdd, short=False):
    """Windows longer than the line: the step, its spread, the path delays and the reset pulse.

    The mismatch runs take one window, the others one of each sign.
    """
    plan = Plan(vdd, NOMINAL_DELAYS)
    at = hold_and_release(plan, stale=False)
    spans = [CALIBRATION_SPAN] if short else [CALIBRATION_SPAN, -CALIBRATION_SPAN]
    for delta in spans:
        plan.reference(at)
        plan.window(at, delta, 30 * PS)
        at += CALIBRATION_PERIOD
    burst = 0 if short else BURST
    plan.clock(at, at, at, before=0, after=burst + 0.5, marked=False)
    plan.spans.append((at - 0.05 * NS, at + (burst + 1) * DCO, 40 * PS))
    data = simulate(folder, plan, "tdc_calibrate.log")

    time = data["time"]
    edges = {name: crossings(time, data[name], vdd / 2, True) for name in ("ref", "div", "start", "stop", "dco_clk")}
    delays = {"ref": [], "div": [], "start": [], "stop": []}
    launches = []
    for window in plan.windows:
        ref_pin = nearest(edges["ref"], window["ref"], 0.4 * NS)
        div_pin = nearest(edges["div"], window["div"], 0.4 * NS)
        delays["ref"].append(ref_pin - window["ref_source"])
        delays["div"].append(div_pin - window["div_source"])
        start = first_after(edges["start"], min(ref_pin, div_pin), 0.6 * NS)
        stop = first_after(edges["stop"], max(ref_pin, div_pin), 0.6 * NS)
        delays["start"].append(start - min(ref_pin, div_pin))
        delays["stop"].append(stop - max(ref_pin, div_pin))
        launches.append(start)
    dco_delay = [nearest(edges["dco_clk"], at, 0.3 * NS) - at for at in plan.dco]
    divider_delay = 0.0
    if not short:
        divider_delay = divider_lag(edges["dco_clk"], crossings(time, data["divided"], vdd / 2, True), at)

    times = tap_times(time, [data[name] for name in TAPS], launches, vdd)
    step, spread = step_spread(times)
    widths = pulse_widths(time, data["stop"], vdd)
    if widths.size != len(plan.windows):
        raise SimulationError(f"calibration: {widths.size} stop pulses for {len(plan.windows)} windows")
    found = {name: float(np.mean(values)) for name, values in delays.items()}
    found["dco"] = float(np.mean(dco_delay))
    return {"step": step, "spread": spread, "delays": found, "divider_delay": divider_delay, "widths": widths,
            "data": data, "plan": plan}


def divider_lag(clock, divided, after):
    """Delay from the dco_clk edge that made it to the first divided edge after the given time."""
    divided = np.asarray(divided, dtype=float)
    clock = np.asarray(clock, dtype=float)
    later = divided[divided > after]
    if later.size == 0:
        raise SimulationError("the divider made no edge in the burst")
    before = clock[clock < later[0]]
    if before.size == 0 or later[0] - before[-1] > DCO:
        raise SimulationError("no dco_clk edge within a period ahead of the divided edge")
    return float(later[0] - before[-1])


def sweep_plan(vdd, step, delays, divider_delay):
    """The hold test, transfer points at the centre of codes of both signs, coarse points of both signs,
    and two windows of many DCO periods.

    Wherever the DCO runs, one of its edges lies the divider's delay ahead of the divided edge, as in
    the loop. The first window keeps the DCO running for a whole reference period to read the power.
    Each divided edge comes at least a reference period after the one before, as in the loop.
    """
    plan = Plan(vdd, delays)
    at = hold_and_release(plan, stale=True)
    first_pairing = at
    power_span = None
    points = [(steps * step, abs(steps) >= COUNT_EDGE_FROM) for steps in FINE_POINTS]
    points += [(periods * DCO, True) for periods in COARSE_POINTS + LONG_WINDOWS]
    for index, (delta, clocked) in enumerate(points):
        plan.reference(at)
        window = plan.window(at, delta, 20 * PS)
        cause = window["div"] - divider_delay
        if index == 0:
            plan.clock(cause, window["start"], window["stop"], after=int(REFERENCE / DCO), marked=False)
            power_span = (at - 1 * NS, at + REFERENCE - 1 * NS)
        elif clocked:
            plan.clock(cause, window["start"], window["stop"])
        gap = REFERENCE * (1 + math.floor(max(delta, 0) / REFERENCE))
        if index + 1 < len(points):
            gap = max(gap, REFERENCE + delta - points[index + 1][0])
        at += gap
    return plan, power_span, first_pairing


def check_windows(data, plan, step, vdd, divider_delay):
    """Reads every window of a run on its done edge; returns the wrong points and their results.

    A window is wrong when its code is wrong just before or just after its done edge, when other than
    one capture strobe and one done edge fall between the end of its comparison and the next window's
    stop, or when the captured outputs have not settled a setup time ahead of the done edge.
    """
    time = data["time"]
    edges = {name: crossings(time, data[name], vdd / 2, True)
             for name in ("ref", "div", "start", "stop", "dco_clk", "capture", "done")}
    ends = crossings(time, data["start"], vdd / 2, False)
    pins = []
    for window in plan.windows:
        ref_pin = nearest(edges["ref"], window["ref"], 0.3 * NS)
        div_pin = nearest(edges["div"], window["div"], 0.3 * NS)
        pins.append((ref_pin, div_pin))
    wrong = []
    results = []
    for index, (window, (ref_pin, div_pin)) in enumerate(zip(plan.windows, pins)):
        start = first_after(edges["start"], min(ref_pin, div_pin), 0.8 * NS)
        stop = first_after(edges["stop"], max(ref_pin, div_pin), 0.8 * NS)
        end = first_after(ends, stop, 1.5 * NS)
        following = time[-1]
        if index + 1 < len(pins):
            following = max(pins[index + 1]) + plan.delays["stop"]
        delta = div_pin - ref_pin
        count = count_divided(edges["dco_clk"], divider_delay, ref_pin, div_pin, GUARD)
        strobes = edges["capture"][(edges["capture"] > end) & (edges["capture"] < following)]
        dones = edges["done"][(edges["done"] > end) & (edges["done"] < following)]
        result = {"delta": delta, "ref": ref_pin, "div": div_pin, "end": end, "count": count,
                  "read": None, "strobe": math.nan, "done": math.nan, "settle": math.nan}
        bad = True
        if dones.size == 1 and strobes.size == 1 and strobes[0] < dones[0]:
            done = float(dones[0])
            if done + HOLD > time[-1]:
                raise SimulationError(f"the run ends before the done edge of the window at {window['ref'] / NS:.2f} ns")
            reads = []
            for at in (done - SETUP, done + HOLD):
                therm = read_bits(time, [data[name] for name in THERM], at, vdd)
                lead = level(float(np.interp(at, time, data["tlead"])), vdd)
                coarse = read_bits(time, [data[name] for name in COARSE], at, vdd)
                reads.append((therm, lead, coarse))
            result.update(read=reads[0], strobe=float(strobes[0]), done=done)
            result["settle"] = max(settle_time(time, data[name], strobes[0], done - SETUP, vdd) for name in OUTPUTS)
            bad = (any(code_wrong(*read, delta, step, count) for read in reads)
                   or strobes[0] + result["settle"] > done - SETUP)
        else:
            therm = read_bits(time, [data[name] for name in THERM], following, vdd)
            result["read"] = (therm, None, [None] * len(COARSE))
        result["bad"] = bad
        results.append(result)
        if bad:
            wrong.append(window)
    return wrong, results


def captured_after(result):
    """Time from the second edge at the PFD to the done edge that reads the comparison."""
    return result["done"] - max(result["ref"], result["div"])


def capture_figures(results):
    """Strobe delay, settling, done edge and read margin over the captured windows."""
    captured = [result for result in results if math.isfinite(result["done"])]
    if not captured:
        raise SimulationError("no window was captured")
    delays = [result["strobe"] - result["end"] for result in captured]
    after = [captured_after(result) for result in captured]
    return {
        "capture_ns": float(np.mean(after)) / NS,
        "capture_max_ns": max(after) / NS,
        "strobe_ns": min(delays) / NS,
        "strobe_max_ns": max(delays) / NS,
        "settle_ns": max(result["settle"] for result in captured) / NS,
        "read_margin_ns": min(result["done"] - SETUP - result["strobe"] - result["settle"]
                              for result in captured) / NS,
    }


def hold_starts(data, first_pairing, vdd):
    """Start pulses before the first pairing: edges during hold or at the releasing ref edge."""
    starts = crossings(data["time"], data["start"], vdd / 2, True)
    return int(np.count_nonzero(starts < first_pairing - 0.2 * NS))


def timing(corner):
    """Mean tap delay and the time from the second edge to the done edge, in seconds, at this corner
    from the calibration run alone."""
    folder = Path(corner.folder) / "tdc_step"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit.spice").write_text(f".include {corner.header}\n.include {corner.netlist}\n")
    calibration = calibrate(folder, corner.vdd, short=True)
    wrong, results = check_windows(calibration["data"], calibration["plan"], calibration["step"], corner.vdd, 0.0)
    if wrong:
        raise SimulationError("the calibration window was read wrong")
    return {"step": calibration["step"], "capture": captured_after(results[0])}


def step(corner):
    """Mean tap delay in seconds at this corner, from the calibration run alone."""
    return timing(corner)["step"]


def main():
    began = monotonic()
    corner = Corner()
    corner.kit()
    folder = corner.folder
    vdd = corner.vdd
    short = bool(corner.seed)

    calibration = calibrate(folder, vdd, short)
    step_size = calibration["step"]
    widths = list(calibration["widths"])
    divider_delay = calibration["divider_delay"]
    figures = {"step_ps": step_size / PS, "tap_sigma_pct": 100 * calibration["spread"]}
    wrong, results = check_windows(calibration["data"], calibration["plan"], step_size, vdd, divider_delay)
    errors = len(wrong)
    if not short:
        figures["divider_delay_ps"] = divider_delay / PS
        plan, power_span, first_pairing = sweep_plan(vdd, step_size, calibration["delays"], divider_delay)
        data = simulate(folder, plan, "tdc_sweep.log")
        figures["hold_errors"] = hold_starts(data, first_pairing, vdd)
        wrong, sweep_results = check_windows(data, plan, step_size, vdd, divider_delay)
        errors += len(wrong)
        results += sweep_results
        widths += list(pulse_widths(data["time"], data["stop"], vdd))
        figures["points"] = len(sweep_results)
        for index, result in enumerate(sweep_results):
            therm, lead, coarse = result["read"]
            print(f"# point {index}: delta {result['delta'] / PS:8.1f} ps, therm {''.join(str(bit) for bit in therm)}, "
                  f"tlead {lead}, coarse {''.join(str(bit) for bit in reversed(coarse))} "
                  f"for {result['count']} edges, strobe {(result['strobe'] - result['end']) / NS:.3f} ns after the "
                  f"end{', wrong' if result['bad'] else ''}")
        for name, current in (("refbuf_uw", "i_refbuf"), ("pfd_uw", "i_pfd"), ("tdc_uw", "i_tdc")):
            figures[name] = mean_power(data["time"], data[current], vdd, *power_span) / 1e-6

    figures["code_errors"] = errors
    figures.update(capture_figures(results))
    figures["reset_ps"] = min(widths) / PS
    figures["reset_max_ps"] = max(widths) / PS
    figures["minutes"] = (monotonic() - began) / 60
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
