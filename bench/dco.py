import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.ngspice import Corner, SimulationError, crossings, read_table, run, show, write_params  # noqa: E402

DECK = "bench/dco_sweep.sp"
COLUMNS = ["dco_clk", "ref", "hold", "i_header"]
WAVES = "dco_sweep.txt"
TABLE = "dco_tuning.csv"

STAGES = (7, 5, 3)

# ngspice runs at once, one a stage count unless NGSPICE_RUNS sets fewer for a shared machine
RUNS = max(1, min(len(STAGES), int(os.environ.get("NGSPICE_RUNS", len(STAGES)))))
RINGS = (1, 2, 3, 4, 5, 6)
SWEEP_CODES = (0, 128, 255)
LINEARITY_CODES = (32, 96, 160, 224)
GAIN_SPAN = 16
WINDOWS = 7
BAND = (400.0, 600.0)
TARGET = 600.0
RECENTRE = (64, 191)

STEPS = 53
MIN_STEPS = 50
# The packaged supply rings after each code change and carries the divider's current, so a
# single period reads up to 3% off. Two periods agree with their neighbours' codes.
MEASURE_PERIODS = 2
QUIET = 1.2e-9
MARGIN = 1.06
GUESS_MARGIN = 1.4
RELEASE = 0.6e-9
REFERENCE = 20e-9
# the reference buffer sits between the pad and the start gate, so the ring starts this late at most
BUFFER_DELAY = 1e-9
TRIES = 3
# codes whose expected frequencies differ more than this go to separate runs, since the time step
# of a run follows its fastest code
SPREAD = 1.8

# the stop and start check: hold falls while ref is high, so the ring must wait a whole
# (shortened) reference period for the next rising edge
GATE_REF_FIRST = 0.3e-9
GATE_REF_PERIOD = 4e-9
GATE_HOLD_FALL = 0.8e-9
GATE_RUN = 4e-9
STOP_PERIODS = 2

DRIFT_C = {"typ": 20.0, "slow": -20.0, "fast": 20.0}
# 1-ring, 7-stage frequency at code 0, used only to size the first run of a corner
FIRST_GUESS_MHZ = {"typ": 85.0, "slow": 60.0, "fast": 120.0}


class ShortWindow(SimulationError):
    """A code window held too few periods or too few time steps a period."""


# waveform measurement

def frequency(edges, start, stop, settle=0, periods=MEASURE_PERIODS, quiet=0.0):
    """Mean frequency over the rising edges from start + quiet to stop, less the first settle edges.

    Returns the frequency and the first and last edge used.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start + quiet) & (edges < stop)]
    if inside.size < settle + periods + 1:
        raise ShortWindow(f"{inside.size} edges between {(start + quiet) * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                          f"{settle + periods + 1} needed")
    used = inside[settle:]
    if not np.all(np.diff(used) > 0):
        raise SimulationError("frequency: edge times do not increase")
    return (used.size - 1) / (used[-1] - used[0]), float(used[0]), float(used[-1])


def steps_per_period(time, first, last, periods):
    """Simulator time points per period between two edges."""
    time = np.asarray(time, dtype=float)
    if periods < 1 or not last > first:
        raise SimulationError("steps_per_period: need last after first and one period or more")
    return np.count_nonzero((time >= first) & (time < last)) / periods


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply source between start and stop (the source current is negative)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise SimulationError("mean_power: time and current must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise SimulationError("mean_power: a sample is not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise SimulationError("mean_power: the interval lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    power = -volts * charge / (stop - start)
    if not power > 0:
        raise SimulationError(f"mean_power: the supply delivers no power ({power:.3g} W)")
    return power


def start_delay(time, ref, hold, clk, vdd):
    """Time of the first rising ref edge after hold falls, and the delay to the first rising dco_clk edge.

    The clock must stay still until that ref edge, so any earlier dco_clk edge raises.
    """
    hold_falls = crossings(time, hold, vdd / 2, False)
    if hold_falls.size == 0:
        raise SimulationError("start_delay: hold never falls")
    ref_edges = crossings(time, ref, vdd / 2, True)
    ref_edges = ref_edges[ref_edges > hold_falls[0]]
    if ref_edges.size == 0:
        raise SimulationError("start_delay: no rising ref edge after hold falls")
    launch = ref_edges[0]
    clk_edges = np.sort(np.concatenate((crossings(time, clk, vdd / 2, True), crossings(time, clk, vdd / 2, False))))
    early = clk_edges[clk_edges < launch]
    if early.size:
        raise SimulationError(f"start_delay: dco_clk moved at {early[0] * 1e9:.3f} ns, before the ref edge")
    rising = crossings(time, clk, vdd / 2, True)
    rising = rising[rising > launch]
    if rising.size == 0:
        raise SimulationError("start_delay: dco_clk never rose after the ref edge")
    if clk_edges[0] < rising[0]:
        raise SimulationError("start_delay: the first dco_clk edge after release falls")
    return float(launch), float(rising[0] - launch)


def stop_delay(time, hold, clk, vdd, period):
    """Delay from hold rising to the last dco_clk edge; the clock must stop within STOP_PERIODS and rest low."""
    rises = crossings(time, hold, vdd / 2, True)
    if rises.size == 0:
        raise SimulationError("stop_delay: hold never rises")
    clk_edges = np.sort(np.concatenate((crossings(time, clk, vdd / 2, True), crossings(time, clk, vdd / 2, False))))
    after = clk_edges[clk_edges > rises[0]]
    last = float(after[-1]) if after.size else float(rises[0])
    if last - rises[0] > STOP_PERIODS * period:
        raise SimulationError(f"stop_delay: dco_clk still moves {(last - rises[0]) * 1e9:.2f} ns after hold rises")
    if time[-1] - last < period:
        raise SimulationError("stop_delay: the run ends too soon after the last dco_clk edge to show a stop")
    if np.asarray(clk)[-1] > vdd / 2:
        raise SimulationError("stop_delay: dco_clk rests high after the stop")
    return last - float(rises[0])


# tuning figures; a table maps (stages, rings) to {code: frequency in MHz}

def curve(table, stages, rings, codes=SWEEP_CODES):
    """The measured frequencies of one setting at the given codes, checked."""
    try:
        points = table[(stages, rings)]
        values = [float(points[code]) for code in codes]
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"no frequency for {stages} stages, {rings} rings at codes {codes}") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SimulationError(f"{stages} stages, {rings} rings: frequency not positive and finite: {values}")
    return values


def check_monotonic(points, name):
    codes = sorted(points)
    values = [points[code] for code in codes]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise SimulationError(f"{name}: frequency does not rise with the fine code: "
                              + ", ".join(f"{code}:{value:.2f}" for code, value in zip(codes, values)))
    return codes, values


def band_setting(table, target):
    """The stage and ring count that the band search picks for a target in MHz.

    It takes the first of seven, five and three stages whose six-ring mid-code frequency reaches
    the target (three stages when none does), then the ring count with its mid-code frequency
    nearest the target.
    """
    chosen = STAGES[-1]
    for stages in STAGES:
        if curve(table, stages, 6, (128,))[0] >= target:
            chosen = stages
            break
    rings = min(RINGS, key=lambda n: (abs(curve(table, chosen, n, (128,))[0] - target), n))
    return chosen, rings


def used_settings(table, low=BAND[0], high=BAND[1], step=1.0):
    """Settings the loop uses for targets from low to high, in steps of step MHz.

    Each target takes the band search's setting. Where the target needs a fine code below
    RECENTRE[0] or above RECENTRE[1] there, re-centring moves one ring down or up, so that
    neighbour is used as well.
    """
    used = set()
    for target in np.arange(low, high + step / 2, step):
        stages, rings = band_setting(table, float(target))
        used.add((stages, rings))
        points = dict(zip(SWEEP_CODES, curve(table, stages, rings)))
        code = code_for(points, float(target))
        if code < RECENTRE[0] and rings - 1 in RINGS:
            used.add((stages, rings - 1))
        if code > RECENTRE[1] and rings + 1 in RINGS:
            used.add((stages, rings + 1))
    return sorted(used)


def cover(table):
    """Ends of the continuous band formed by the fine ranges of all settings.

    Of the separate pieces of the union, the one that overlaps the specified band most is taken.
    """
    ranges = sorted(tuple(curve(table, stages, rings, (0, 255))) for stages in STAGES for rings in RINGS)
    pieces = []
    for low, high in ranges:
        if high <= low:
            raise SimulationError(f"fine range {low:.2f} to {high:.2f} MHz does not rise")
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])

    def inside(piece):
        return max(0.0, min(piece[1], BAND[1]) - max(piece[0], BAND[0]))

    best = max(pieces, key=lambda piece: (inside(piece), -piece[0]))
    return best[0], best[1]


def adjacent_pairs(used):
    """Coarse steps between two used settings, as (stages, lower ring count)."""
    pairs = [(stages, rings) for stages, rings in used if (stages, rings + 1) in used]
    if not pairs:
        raise SimulationError("no two adjacent ring counts are used between "
                              f"{BAND[0]:.0f} and {BAND[1]:.0f} MHz, so overlap and span are not defined")
    return pairs


def overlap_pct(table, used):
    """Least overlap of adjacent used ring counts, in percent of their coarse step at code 0."""
    worst = math.inf
    for stages, rings in adjacent_pairs(used):
        low0, low255 = curve(table, stages, rings, (0, 255))
        high0 = curve(table, stages, rings + 1, (0,))[0]
        step = high0 - low0
        if step <= 0:
            raise SimulationError(f"{stages} stages: {rings + 1} rings are not faster than {rings}")
        worst = min(worst, 100 * (low255 - high0) / step)
    return worst


def fine_span_pct(table, used):
    """Least fine range of the used settings over the largest coarse step among them, in percent."""
    steps = []
    for stages, rings in adjacent_pairs(used):
        steps.append(curve(table, stages, rings + 1, (0,))[0] - curve(table, stages, rings, (0,))[0])
    largest = max(steps)
    if largest <= 0:
        raise SimulationError("coarse steps are not positive")
    spans = [np.subtract(*curve(table, stages, rings, (255, 0))) for stages, rings in used]
    return 100 * min(spans) / largest


def own_step(table, stages, rings):
    """Mid-code step from a setting to one more ring, or from one ring fewer where it has six."""
    upper = rings + 1 if rings + 1 in RINGS else rings
    step = np.subtract(*curve(table, stages, upper, (128,)) + curve(table, stages, upper - 1, (128,)))
    if not step > 0:
        raise SimulationError(f"{stages} stages: {upper} rings are not faster than {upper - 1} at code 128")
    return float(step)


def fine_ratio(table, used):
    """Least fine range of a used setting over its own ring step."""
    if not used:
        raise SimulationError("no setting is used, so the fine ratio is not defined")
    return min(np.subtract(*curve(table, stages, rings, (255, 0))) / own_step(table, stages, rings)
               for stages, rings in used)


def lsb_mhz(table, used):
    """Largest mean fine step (range over 255 codes) among the used settings."""
    return max(np.subtract(*curve(table, stages, rings, (255, 0))) / 255 for stages, rings in used)


def code_for(points, target):
    """Fine code whose frequency is nearest the target, by interpolation, within 0 to 255."""
    codes, values = check_monotonic(points, "code_for")
    if target <= values[0]:
        return codes[0]
    if target >= values[-1]:
        return codes[-1]
    return int(round(float(np.interp(target, values, codes))))


def gain_codes(code, span=GAIN_SPAN):
    """Two codes span apart around code, kept inside the word and clear of the linearity codes."""
    below = min(max(code - span // 2, 1), 254 - span)
    above = below + span
    while below in LINEARITY_CODES or above in LINEARITY_CODES:
        below, above = below + 1, above + 1
    return below, above


def steepest_lsb(points):
    """Steepest measured segment, in MHz per code."""
    codes, values = check_monotonic(points, "steepest_lsb")
    return max(np.diff(values) / np.diff(codes))


def inl_pct(points):
    """Largest distance from the end-point line, in percent of the fine range."""
    codes, values = check_monotonic(points, "inl_pct")
    line = np.interp(codes, [codes[0], codes[-1]], [values[0], values[-1]])
    return 100 * float(np.max(np.abs(np.array(values) - line))) / (values[-1] - values[0])


def drift_pct_per_c(nominal, shifted, delta_c):
    if not (nominal > 0 and shifted > 0 and delta_c != 0):
        raise SimulationError("drift: frequencies must be positive and the temperatures differ")
    return 100 * (shifted - nominal) / nominal / delta_c


# simulation

def predict(table, stages, rings, codes, corner):
    """Expected frequencies in MHz, and whether they come from measured settings, to size a run."""
    def measured(key):
        return table.get(key, {})

    def linear(points):
        known = sorted(points)
        return [float(np.interp(code, known, [points[k] for k in known])) for code in codes]

    same = measured((stages, rings))
    if len(same) >= 2:
        return linear(same), True
    previous, before = measured((stages, rings - 1)), measured((stages, rings - 2))
    if len(previous) >= 2 and len(before) >= 2:
        return [2 * a - b for a, b in zip(linear(previous), linear(before))], True
    if len(previous) >= 2:
        # one more ring adds about one ring's share of the lowest code, and the fine range stays
        step = previous[min(previous)] / (rings - 1)
        return [value + step for value in linear(previous)], True
    for other in STAGES:
        points = measured((other, rings))
        if len(points) >= 2:
            return [value * other / stages for value in linear(points)], False
    per_ring = FIRST_GUESS_MHZ.get(corner, FIRST_GUESS_MHZ["typ"]) * 7 / stages
    return [per_ring * (rings + 1.5 * code / 255) for code in codes], False


def window_settling(index):
    """Edges and time left out at the start of a code window.

    The first window opens at release, so only the start edge is left out; later windows open
    with a code change and wait for the fine lines to settle.
    """
    return (1, 0.0) if index == 0 else (0, QUIET)


def schedule(codes, expected_mhz, stretch=1.0, margin=MARGIN):
    """Run parameters: code windows sized to the expected periods, and the time step."""
    if not 1 <= len(codes) <= WINDOWS:
        raise SimulationError(f"schedule: 1 to {WINDOWS} codes, got {len(codes)}")
    starts, time = [], RELEASE
    for index, mhz in enumerate(expected_mhz):
        settle, quiet = window_settling(index)
        starts.append(time)
        time += quiet + stretch * margin * (settle + MEASURE_PERIODS + 1) / (mhz * 1e6)
    params = {"release": RELEASE, "tstop": time, "tmax": 1 / (max(expected_mhz) * 1e6 * STEPS * math.sqrt(stretch)),
              "ref_first": RELEASE, "ref_period": REFERENCE, "hold_fall": RELEASE - 0.5e-9, "hold_rise": time + 1e-9}
    for index in range(WINDOWS):
        used = min(index, len(codes) - 1)
        params[f"code{index + 1}"] = codes[used]
        if index:
            params[f"start{index + 1}"] = starts[index] if index < len(codes) else time + 1e-9 * index
    return params, starts + [time]


def measure(folder, codes, bounds, vdd):
    """Frequency, power and start delay of each code window of a finished run."""
    waves = read_table(folder / WAVES, COLUMNS)
    time = waves["time"]
    edges = crossings(time, waves["dco_clk"], vdd / 2, True)
    launch, delay = start_delay(time, waves["ref"], waves["hold"], waves["dco_clk"], vdd)
    if not 0 <= launch - bounds[0] < BUFFER_DELAY:
        raise SimulationError(f"the ring started at {launch * 1e9:.3f} ns, not at the release")
    results = []
    for index, code in enumerate(codes):
        settle, quiet = window_settling(index)
        hertz, first, last = frequency(edges, bounds[index], bounds[index + 1], settle, MEASURE_PERIODS, quiet)
        periods = round((last - first) * hertz)
        steps = steps_per_period(time, first, last, periods)
        if steps < MIN_STEPS:
            raise ShortWindow(f"code {code}: {steps:.0f} time steps a period, {MIN_STEPS} needed")
        # the probe's current runs into the header, so it is negated for a supply's sign
        power = mean_power(time, -waves["i_header"], vdd, first, last)
        results.append({"code": code, "mhz": hertz / 1e6, "mw": power * 1e3, "delay_ps": delay * 1e12})
    return results


def split(codes, expected):
    """Codes in runs of neighbours whose expected frequencies stay within SPREAD of each other."""
    groups = []
    for code, mhz in zip(codes, expected):
        if groups and max(groups[-1][1] + [mhz]) <= SPREAD * min(groups[-1][1] + [mhz]):
            groups[-1][0].append(code)
            groups[-1][1].append(mhz)
        else:
            groups.append(([code], [mhz]))
    return groups


def prepare(corner, kit, name):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    (folder / "kit.spice").write_text(kit.read_text())
    return folder


def simulate(corner, kit, table, stages, rings, codes, name, temp=None):
    """Frequency, power and start delay of one setting at each code, in as few runs as SPREAD allows."""
    expected, measured = predict(table, stages, rings, codes, corner.name)
    results = []
    for part, (group, guess) in enumerate(split(codes, expected)):
        folder = prepare(corner, kit, name if part == 0 else f"{name}_{part}")
        for attempt in range(TRIES):
            params, bounds = schedule(group, guess, 1.5 ** attempt, MARGIN if measured else GUESS_MARGIN)
            params.update({"stages": stages, "rings": rings})
            path = write_params(folder, params)
            if temp is not None:
                with path.open("a") as handle:
                    handle.write(f".temp {temp}\n")
            run(DECK, folder, None, log="ngspice.log")
            if temp is not None:
                check_temperature(folder / "ngspice.log", temp)
            try:
                results += measure(folder, group, bounds, corner.vdd)
                break
            except ShortWindow as error:
                if attempt == TRIES - 1:
                    raise
                print(f"{folder.name}: {error}; repeating with longer windows", file=sys.stderr)
    return results


def gate(corner, kit, stages, rings, code, mhz):
    """Start and stop delays of the start gate, with hold falling while ref is high."""
    folder = prepare(corner, kit, "gate")
    vdd = corner.vdd
    release = GATE_REF_FIRST + GATE_REF_PERIOD
    stop = release + GATE_RUN
    end = stop + (STOP_PERIODS + 1.5) / (mhz * 1e6)
    params = {"stages": stages, "rings": rings, "release": release, "tstop": end,
              "tmax": 1 / (mhz * 1e6 * STEPS), "ref_first": GATE_REF_FIRST, "ref_period": GATE_REF_PERIOD,
              "hold_fall": GATE_HOLD_FALL, "hold_rise": stop}
    params.update({f"code{index}": code for index in range(1, WINDOWS + 1)})
    params.update({f"start{index}": end + 1e-9 * index for index in range(2, WINDOWS + 1)})
    run(DECK, folder, params, log="ngspice.log")
    waves = read_table(folder / WAVES, COLUMNS)
    time = waves["time"]
    hold = crossings(time, waves["hold"], vdd / 2, False)
    ref = crossings(time, waves["ref"], vdd / 2, True)
    if hold.size == 0 or ref.size == 0 or not ref[0] < hold[0] < ref[0] + GATE_REF_PERIOD / 2:
        raise SimulationError("gate run: hold did not fall while ref was high")
    launch, delay = start_delay(time, waves["ref"], waves["hold"], waves["dco_clk"], vdd)
    if not 0 <= launch - release < BUFFER_DELAY:
        raise SimulationError(f"gate run: the ring started at {launch * 1e9:.3f} ns, not at {release * 1e9:.3f} ns")
    return delay, stop_delay(time, waves["hold"], waves["dco_clk"], vdd, 1 / (mhz * 1e6))


def sweep_stages(corner, kit, stages):
    """Codes 0, 128 and 255 at every ring count of one stage count, sized from this stage count's own runs."""
    table, rows = {}, []
    for rings in RINGS:
        results = simulate(corner, kit, table, stages, rings, list(SWEEP_CODES), f"s{stages}_r{rings}")
        table[(stages, rings)] = {item["code"]: item["mhz"] for item in results}
        rows += [{"stages": stages, "rings": rings, **item} for item in results]
    return table, rows


def sweep(corner, kit):
    """Tuning table of every setting, one stage count a thread.

    Each stage count sizes its runs only from its own settings, so the table does not depend on
    which thread finishes first.
    """
    table, rows = {}, []
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        parts = list(pool.map(lambda stages: sweep_stages(corner, kit, stages), STAGES))
    for part_table, part_rows in parts:
        table.update(part_table)
        rows += part_rows
    for stages in STAGES:
        for rings in RINGS:
            points = table[(stages, rings)]
            print(f"# {stages} stages, {rings} rings: "
                  + ", ".join(f"{points[code]:.2f}" for code in SWEEP_CODES) + " MHz at codes 0, 128, 255",
                  flush=True)
    return table, rows


def check_temperature(log, temp):
    text = Path(log).read_text()
    found = [float(value) for value in re.findall(r"analysis at TEMP = ([-+0-9.eE]+)", text)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise SimulationError(f"{log}: the run was not at {temp} C (found {found})")


def main():
    began = monotonic()
    corner = Corner()
    kit = corner.kit()
    table, rows = sweep(corner, kit)

    used = used_settings(table)
    low, high = cover(table)
    stages, rings = band_setting(table, TARGET)
    code = code_for(table[(stages, rings)], TARGET)
    below, above = gain_codes(code)
    delta = DRIFT_C.get(corner.name, 20.0)
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        extra_run = pool.submit(simulate, corner, kit, table, stages, rings, [code, below, above, *LINEARITY_CODES],
                                "setting600")
        drift_run = pool.submit(simulate, corner, kit, table, stages, rings, [code], "drift", corner.temp + delta)
        gate_run = pool.submit(gate, corner, kit, stages, rings, code, predict(table, stages, rings, [code],
                                                                                corner.name)[0][0])
        extra, shifted, (gate_start, gate_stop) = extra_run.result(), drift_run.result()[0], gate_run.result()
    measured = {item["code"]: item["mhz"] for item in extra}
    points = dict(table[(stages, rings)])
    points.update({point: measured[point] for point in LINEARITY_CODES})
    rows += [{"stages": stages, "rings": rings, **item} for item in extra]
    at_600 = extra[0]


    with (corner.folder / TABLE).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["stages", "rings", "code", "mhz", "mw", "delay_ps"])
        writer.writeheader()
        writer.writerows(rows)

    print("# used between 400 and 600 MHz: " + ", ".join(f"{s} stages {r} rings" for s, r in used))
    for setting in used:
        print(f"# {setting[0]} stages, {setting[1]} rings: fine range over own ring step "
              f"{fine_ratio(table, [setting]):.3f}")
    print(f"# drift run at {corner.temp + delta:g} C (separate run with .temp)")
    figures = {
        "cover_low_mhz": low,
        "cover_high_mhz": high,
        "overlap_pct": overlap_pct(table, used),
        "fine_span_pct": fine_span_pct(table, used),
        "fine_ratio": fine_ratio(table, used),
        "lsb_mhz": lsb_mhz(table, used),
        "lsb_steepest_mhz": steepest_lsb(points),
        "fine_inl_pct": inl_pct(points),
        "stages_600": stages,
        "rings_600": rings,
        "code_600": code,
        "f600_mhz": at_600["mhz"],
        "gain_mhz_per_lsb": (measured[above] - measured[below]) / (above - below),
        "drift_pct_per_c": drift_pct_per_c(at_600["mhz"], shifted["mhz"], delta),
        "power_mw": at_600["mw"],
        "start_delay_ps": at_600["delay_ps"],
        "start_delay_max_ps": max(row["delay_ps"] for row in rows),
        "gate_start_delay_ps": gate_start * 1e12,
        "stop_delay_ps": gate_stop * 1e12,
    }
    figures["minutes"] = (monotonic() - began) / 60
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
