"""Block fits at one corner, the model's parameter file, and the model harness's cold start, relock and loop figures."""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import dco, loop, setting  # noqa: E402
from bench.ngspice import Corner, SimulationError, crossings, read_table, run, show  # noqa: E402
import fit  # noqa: E402
import loop_design  # noqa: E402
import run_loop  # noqa: E402

PS = 1e-12
REF_MHZ = 50.0
TARGET_MHZ = 600.0
FIT_RATIO = 12
RATIOS = (8, 9, 10, 11, 12)

# A search count resolves 1/64 of the target, so a comparison within two counts of it is
# followed both ways when the settings to measure are chosen.
SEARCH_MARGIN = 2 / fit.SEARCH_COUNT
# a ring move in lock comes at S/2 + 16 codes from the centre; a neighbour is measured from this much nearer
MOVE_MARGIN = 8
# learning may go either way from a code this close to the centre
LEARN_MARGIN = 8
SETTING_ROUNDS = 6

# start-up drift: one window of the DCO bench's deck from the release at the 600 MHz setting
DRIFT_NS = 100.0
# curve: from the code under the operating code less one to two over it, CURVE_PERIODS each, until the
# two codes that the dither alternates between are measured; the estimate is good to about a code
CURVE_CODES = (0, -1, 1, 2)
CURVE_PERIODS = 3
CURVE_SPAN = 4
PARAM = re.compile(r"^\.param\s+(\w+)=(\S+)\s*$")

HARNESS = ROOT / "build/model/pll_tb.vvp"
COLD_RUN_US = 50.0
# standby comes at the latest of STANDBY_US and the cold start's own lock plus STANDBY_AFTER_US, so that
# a slow cold start still gets its relock measured
STANDBY_US = 30.0
STANDBY_AFTER_US = 3.0
SLEEP_US = 1.0
RELOCK_US = 9.0
DRIFT_STEP_C = (20.0, -20.0)
# icarus runs are bounded by the harness's own +run_us; this only catches a hung simulator
HARNESS_TIMEOUT_S = 300

NOISE_CORNERS = ("typ",)


class BenchError(RuntimeError):
    pass


# DCO runs

def sweep_name(stages, rings):
    return f"s{stages}_r{rings}"


class Sweep:
    """Frequencies at codes 0, 128 and 255 of the settings measured so far, as the DCO bench runs them."""

    def __init__(self, corner, kit):
        self.corner = corner
        self.kit = kit
        self.table = {}

    def points(self, stages, rings):
        if (stages, rings) not in self.table:
            results = dco.simulate(self.corner, self.kit, self.table, stages, rings, list(dco.SWEEP_CODES),
                                   sweep_name(stages, rings))
            self.table[(stages, rings)] = {item["code"]: item["mhz"] for item in results}
            print(f"# {stages} stages, {rings} rings: "
                  + ", ".join(f"{item['mhz']:.2f}" for item in results) + " MHz at codes 0, 128, 255", flush=True)
        return self.table[(stages, rings)]

    def mid_hz(self, stages, rings):
        return self.points(stages, rings)[fit.MID_CODE] * 1e6


def drift(corner, kit, table, stages, rings, code):
    """Drift at fixed codes from two runs of the same code, at the corner's temperature and 20 C away."""
    delta = dco.DRIFT_C.get(corner.name, 20.0)
    nominal = dco.simulate(corner, kit, table, stages, rings, [code], "drift_nominal")[0]
    shifted = dco.simulate(corner, kit, table, stages, rings, [code], "drift", temp=corner.temp + delta)[0]
    print(f"# drift: {nominal['mhz']:.3f} MHz at {corner.temp:g} C, {shifted['mhz']:.3f} MHz at "
          f"{corner.temp + delta:g} C, code {code}", flush=True)
    return dco.drift_pct_per_c(nominal["mhz"], shifted["mhz"], delta)


def read_deck_params(folder):
    """The .param values of a finished run of the DCO bench's deck."""
    values = {}
    for line in (Path(folder) / "params.spice").read_text().splitlines():
        match = PARAM.match(line.strip())
        try:
            values[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise SimulationError(f"{folder}: parameter line not understood: {line.strip()}") from None
    return values


def deck_windows(values):
    """Codes and window bounds of a run, from its parameters: windows start before the stop time."""
    codes, bounds = [int(values["code1"])], [values["release"]]
    for index in range(2, dco.WINDOWS + 1):
        start = values[f"start{index}"]
        if start >= values["tstop"]:
            break
        codes.append(int(values[f"code{index}"]))
        bounds.append(start)
    return codes, bounds + [values["tstop"]]


def ring_edges(folder, vdd):
    """Rising DCO edges of a finished run in s, with the time of the first one after the release."""
    waves = read_table(Path(folder) / dco.WAVES, dco.COLUMNS)
    launch, delay = dco.start_delay(waves["time"], waves["ref"], waves["hold"], waves["dco_clk"], vdd)
    edges = crossings(waves["time"], waves["dco_clk"], vdd / 2, True)
    return waves["time"], edges, launch + delay


def window_frequencies(folder, vdd, codes, bounds, periods, startup):
    """(code, measured Hz, settled Hz, mid time in s from the first edge) of every window of a finished run.

    Each window is measured as the DCO bench measures it, and the start-up drift, which the
    model adds after every release, is taken out of it.
    """
    time, edges, first_edge = ring_edges(folder, vdd)
    results = []
    for index, code in enumerate(codes):
        settle, quiet = dco.window_settling(index)
        hertz, first, last = dco.frequency(edges, bounds[index], bounds[index + 1], settle, periods, quiet)
        count = round((last - first) * hertz)
        if dco.steps_per_period(time, first, last, count) < dco.MIN_STEPS:
            raise dco.ShortWindow(f"code {code}: under {dco.MIN_STEPS} time steps a period")
        settled = fit.settled_frequency(first - first_edge, last - first_edge, count, startup)
        results.append((code, hertz, settled, (first + last) / 2 - first_edge))
    return results


def settled_sweep(corner, stages, rings, measured, startup):
    """Codes 0, 128 and 255 of a sweep without the start-up drift, from the files of its runs.

    The DCO bench measures each code within about 20 ns of the release, while the drift
    decays, so its frequencies carry part of the drift.
    """
    settled = {}
    part = 0
    while (corner.folder / (sweep_name(stages, rings) + (f"_{part}" if part else ""))).is_dir():
        folder = corner.folder / (sweep_name(stages, rings) + (f"_{part}" if part else ""))
        codes, bounds = deck_windows(read_deck_params(folder))
        for code, hertz, value, _ in window_frequencies(folder, corner.vdd, codes, bounds, dco.MEASURE_PERIODS,
                                                        startup):
            if not math.isclose(hertz / 1e6, measured[code], rel_tol=1e-9):
                raise SimulationError(f"{folder.name}: code {code} reads {hertz / 1e6:.6f} MHz from its files, "
                                      f"{measured[code]:.6f} MHz in the sweep")
            settled[code] = value / 1e6
        part += 1
    if sorted(settled) != sorted(measured):
        raise SimulationError(f"{stages} stages, {rings} rings: the run files hold codes {sorted(settled)}")
    return settled


def schedule(codes, expected_mhz, periods, stretch=1.0, first_ns=None):
    """Deck parameters and window bounds for codes in turn, each window sized for periods after its settling.

    With first_ns the first window lasts that long instead.
    """
    if not 1 <= len(codes) <= dco.WINDOWS:
        raise SimulationError(f"schedule: 1 to {dco.WINDOWS} codes, got {len(codes)}")
    starts, now = [], dco.RELEASE
    for index, mhz in enumerate(expected_mhz):
        settle, quiet = dco.window_settling(index)
        starts.append(now)
        if index == 0 and first_ns is not None:
            now += first_ns * 1e-9
        else:
            now += quiet + stretch * dco.MARGIN * (settle + periods + 1) / (mhz * 1e6)
    params = {"release": dco.RELEASE, "tstop": now,
              "tmax": 1 / (max(expected_mhz) * 1e6 * dco.STEPS * math.sqrt(stretch)),
              "ref_first": dco.RELEASE, "ref_period": dco.REFERENCE, "hold_fall": dco.RELEASE - 0.5e-9,
              "hold_rise": now + 1e-9}
    for index in range(dco.WINDOWS):
        params[f"code{index + 1}"] = codes[min(index, len(codes) - 1)]
        if index:
            params[f"start{index + 1}"] = starts[index] if index < len(codes) else now + 1e-9 * index
    return params, starts + [now]


def run_codes(corner, kit, stages, rings, codes, expected_mhz, name, periods, first_ns=None):
    """One run of the DCO bench's deck through codes in turn; returns its folder and window bounds."""
    folder = dco.prepare(corner, kit, name)
    for attempt in range(dco.TRIES):
        params, bounds = schedule(codes, expected_mhz, periods, 1.5 ** attempt, first_ns)
        params.update({"stages": stages, "rings": rings})
        run(dco.DECK, folder, params, log="ngspice.log")
        time, edges, _ = ring_edges(folder, corner.vdd)
        try:
            for index in range(len(codes)):
                settle, quiet = dco.window_settling(index)
                hertz, first, last = dco.frequency(edges, bounds[index], bounds[index + 1], settle, periods, quiet)
                if dco.steps_per_period(time, first, last, round((last - first) * hertz)) < dco.MIN_STEPS:
                    raise dco.ShortWindow(f"code {codes[index]}: under {dco.MIN_STEPS} time steps a period")
            return folder, bounds
        except dco.ShortWindow as error:
            if attempt == dco.TRIES - 1:
                raise
            print(f"{folder.name}: {error}; repeating with longer windows", file=sys.stderr)


def startup_run(corner, kit, stages, rings, code, expected_mhz):
    """Start-up drift from one long window of code after the release, then codes beside it.

    Returns the drift (percent, ns), the settled frequencies in MHz of the codes and the rms
    phase residual of the drift's fit.
    """
    codes = [code] + [value for value in (code - 2, code - 1, code + 1) if 0 <= value <= 255]
    folder, bounds = run_codes(corner, kit, stages, rings, codes, [expected_mhz] * len(codes), "startup",
                               CURVE_PERIODS, DRIFT_NS)
    _, edges, first_edge = ring_edges(folder, corner.vdd)
    try:
        pct, ns, hertz, residual = fit.startup_drift(edges[(edges >= first_edge) & (edges < bounds[1])])
    except fit.FitError as error:
        raise SimulationError(f"start-up run: {error}") from None
    print(f"# start-up drift at {stages} stages, {rings} rings, code {code}: {pct:.4f} % decaying over {ns:.2f} ns, "
          f"settled {hertz / 1e6:.3f} MHz, rms phase residual {residual:.2e} cycles", flush=True)
    found = window_frequencies(folder, corner.vdd, codes, bounds, CURVE_PERIODS, (pct, ns))
    points = {value: settled / 1e6 for value, _, settled, _ in found[1:]}
    points[code] = hertz / 1e6
    return (pct, ns), points, residual


class Fitted:
    """The model's DCO from the runs so far: settled sweeps, points near the operating codes and the drift."""

    def __init__(self, corner, kit, sweep, startup):
        self.corner = corner
        self.kit = kit
        self.sweep = sweep
        self.startup = startup
        self.settled = {}
        self.local = {}

    def add_local(self, stages, rings, points):
        self.local.setdefault((stages, rings), {}).update(points)

    def settled_points(self, stages, rings):
        if (stages, rings) not in self.settled:
            measured = self.sweep.points(stages, rings)
            self.settled[(stages, rings)] = settled_sweep(self.corner, stages, rings, measured, self.startup)
        return self.settled[(stages, rings)]

    def measured(self, stages, rings):
        """Settled points of a setting in code order: the sweep's away from the points near an operating code.

        A sweep point runs at another time step and time after the release than the points
        near it, which would show as a step of a few tenths of a MHz between them.
        """
        local = self.local.get((stages, rings), {})
        far = {code: mhz for code, mhz in self.settled_points(stages, rings).items()
               if all(abs(code - other) > 2 * CURVE_SPAN for other in local)}
        return sorted({**far, **local}.items())

    def entries(self):
        """dco lines and curves of every setting measured so far.

        A setting with two points or more near an operating code gets the line through those
        points, which the gain design and the logic bench use, and a curve through every point
        it has. Any other setting follows its line through codes 0, 128 and 255.
        """
        lines, curves = {}, {}
        for key in sorted(self.sweep.table):
            local = self.local.get(key, {})
            if len(local) >= 2:
                lines[key] = fit.local_line(sorted(local.items()))
                curves[key] = self.measured(*key)
            else:
                lines[key] = fit.fit_lines({key: self.settled_points(*key)})[key][:2]
        return {"dco": lines, "curve": curves}

    def mhz(self, stages, rings, code):
        self.settled_points(stages, rings)
        return run_loop.fine_mhz(self.entries(), stages, rings, code)

    def code(self, stages, rings, mhz):
        self.settled_points(stages, rings)
        return fit.code_at(self.entries(), stages, rings, mhz)

    def estimate(self, stages, rings, mhz):
        """Code at mhz, nearer the truth than the line.

        With points near an operating code it is read from straight pieces between every point.
        Otherwise the lower half of the bank is nearly straight from code 0 to 128, and the upper
        half bends, so the upper half follows the parabola through codes 0, 128 and 255.
        """
        kd = self.entries()["dco"][(stages, rings)][1]
        points = self.measured(stages, rings)
        if self.local.get((stages, rings)) or mhz <= dict(points)[fit.MID_CODE]:
            return run_loop.curve_code(points, kd, mhz)
        codes, values = zip(*points)
        bend, slope, offset = np.polyfit(codes, values, 2)
        roots = [root.real for root in np.roots([bend, slope, offset - mhz]) if abs(root.imag) < 1e-9]
        above = [root for root in roots if root >= fit.MID_CODE]
        return min(above) if above else run_loop.curve_code(points, kd, mhz)

    def curve_run(self, stages, rings, bases):
        """Points around each base code, one run a base.

        Runs differ in level by up to a few tenths of a MHz, so points of an earlier run within
        CURVE_SPAN codes of the base are dropped, and the dither's two codes always share a run.
        """
        for base in bases:
            codes = [base + offset for offset in CURVE_CODES if 0 <= base + offset <= 255]
            codes.append(codes[0])
            expected = [self.mhz(stages, rings, code) for code in codes]
            name = f"curve_s{stages}_r{rings}_{codes[0]}"
            points, rate = measure_codes(self.corner, self.kit, stages, rings, codes, expected, name, self.startup)
            local = self.local.setdefault((stages, rings), {})
            for code in [code for code in local if abs(code - base) <= CURVE_SPAN]:
                del local[code]
            local.update(points)
            print(f"# curve at {stages} stages, {rings} rings: "
                  + ", ".join(f"{code}: {mhz:.3f}" for code, mhz in sorted(points.items()))
                  + f" MHz settled, code {codes[0]} still moving {rate * 1e-7:+.4f} % in 100 ns", flush=True)


def measure_codes(corner, kit, stages, rings, codes, expected_mhz, name, startup):
    """Settled MHz of each code of a run whose first code is run again last, and the drift rate left.

    Every window has the start-up drift taken out. The ring can still be drifting more slowly
    (seven stages drift by about 0.5% over more than 100 ns), so the change between the two
    windows of the first code is taken out as well, as a drift linear in time, and every point
    is referred to the mean time of those two windows. Returns the points and the rate per s.
    """
    if len(codes) < 2 or codes[0] != codes[-1]:
        raise SimulationError(f"curve run {name}: codes {codes} do not begin and end on the same code")
    folder, bounds = run_codes(corner, kit, stages, rings, codes, expected_mhz, name, CURVE_PERIODS)
    found = window_frequencies(folder, corner.vdd, codes, bounds, CURVE_PERIODS, startup)
    (_, _, early, early_time), (_, _, late, late_time) = found[0], found[-1]
    rate = (late / early - 1) / (late_time - early_time)
    reference = (early_time + late_time) / 2
    points = {code: settled / (1 + rate * (time - reference)) / 1e6 for code, _, settled, time in found[1:-1]}
    points[codes[0]] = (early + late) / 2e6
    return points, rate


def reached(model, ratio, drift_pct):
    """Settings that the model can use at a ratio, and the one where its loop settles.

    Used are the settings that the band search can try or choose, where a count within
    SEARCH_MARGIN of the target goes either way, both neighbours of a choice for the ring-step
    learning, and the neighbour that a ring move or a rerun at a word's end would take after
    20 C either way. The setting kept is the one that the exact comparisons give.
    """
    target = ratio * REF_MHZ
    mid = lambda stages, rings: model.mhz(stages, rings, fit.MID_CODE)  # noqa: E731
    tried, chosen = fit.band_search(mid, target, SEARCH_MARGIN)
    _, exact = fit.band_search(mid, target, 0.0)
    if not chosen or len(exact) != 1:
        raise SimulationError(f"ratio {ratio}: no setting reaches {target:g} MHz")
    used = set(tried) | set(chosen)
    for stages, rings in chosen:
        code = model.code(stages, rings, target)
        ways = (True, False) if abs(code - fit.MID_CODE) <= LEARN_MARGIN else (code >= fit.MID_CODE,)
        used.update((stages, learned_rings(rings, up)) for up in ways)

    # learning keeps the ring count whose code lies nearer the centre
    (stages, rings), = exact
    own = model.code(stages, rings, target)
    neighbour = learned_rings(rings, own >= fit.MID_CODE)
    other = model.code(stages, neighbour, target)
    kept = (stages, rings)
    if 0 <= other <= 255 and abs(other - fit.MID_CODE) < abs(own - fit.MID_CODE):
        kept, own, other = (stages, neighbour), other, own
    step = abs(other - own)
    for delta in DRIFT_STEP_C:
        code = model.code(*kept, target / (1 + drift_pct / 100 * delta))
        moved = kept[1] + (1 if code > fit.MID_CODE else -1)
        if abs(code - fit.MID_CODE) > step / 2 + 16 - MOVE_MARGIN and moved in fit.RINGS:
            used.add((kept[0], moved))
    return used, kept


def learned_rings(rings, up):
    """Ring count that the learning moves to: one up from a code above the centre, else one down,
    and the other way at either end."""
    if (up and rings < fit.RINGS[-1]) or rings == fit.RINGS[0]:
        return rings + 1
    return rings - 1


def curve_base(model, stages, rings, target):
    """Code below the operating code at a target, or None once it and the code above are measured."""
    base = min(max(math.floor(model.estimate(stages, rings, target)), 0), 254)
    if {base, base + 1} <= set(model.local.get((stages, rings), {})):
        return None
    return base


def fit_settings(model, drift_pct):
    """Measures every setting that the model reaches at the ratios, and the curves where its loop settles.

    Measured points move the codes, so the search is repeated until it asks for nothing new.
    """
    for _ in range(SETTING_ROUNDS):
        wanted, curves = set(), {}
        for ratio in RATIOS:
            used, kept = reached(model, ratio, drift_pct)
            wanted |= used
            base = curve_base(model, *kept, ratio * REF_MHZ)
            if base is not None and base not in curves.get(kept, []):
                curves.setdefault(kept, []).append(base)
        new = sorted(wanted - set(model.sweep.table))
        for key in new:
            model.settled_points(*key)
        if new:
            continue
        if not curves:
            return sorted(wanted)
        for key, bases in sorted(curves.items()):
            model.curve_run(*key, bases)
    raise SimulationError(f"the settings to measure did not settle in {SETTING_ROUNDS} rounds")


def fit_corner(corner):
    kit = corner.kit()
    sweep = Sweep(corner, kit)
    stages, rings = setting.band_search(sweep.mid_hz, TARGET_MHZ * 1e6)
    code = dco.code_for(sweep.points(stages, rings), TARGET_MHZ)
    drift_pct = drift(corner, kit, sweep.table, stages, rings, code)

    step = setting.tdc_step(corner)

    # the restart and the noise budget run at the line through codes 0, 128 and 255
    f0, kd, _ = fit.fit_lines({(stages, rings): sweep.points(stages, rings)})[(stages, rings)]
    try:
        word = run_loop.preset_word(f0, kd, TARGET_MHZ)
    except run_loop.ModelError as error:
        raise SimulationError(f"{stages} stages, {rings} rings: {error}") from None
    point = {"stages": stages, "rings": rings, "f0": f0 * 1e6, "kd": kd * 1e6, "word": word}
    timing = setting.restart(corner, point)

    expected = float(np.interp(code, sorted(sweep.points(stages, rings)),
                               [sweep.points(stages, rings)[key] for key in sorted(sweep.points(stages, rings))]))
    startup, points, residual = startup_run(corner, kit, stages, rings, code, expected)
    model = Fitted(corner, kit, sweep, startup)
    model.add_local(stages, rings, points)
    used = fit_settings(model, drift_pct)

    params = {
        "ref_mhz": REF_MHZ, "ratio": FIT_RATIO, "target_mhz": TARGET_MHZ,
        "operating_stages": stages, "operating_rings": rings,
        "step_ps": step / PS, "div_delay_ps": timing["div_delay"] / PS, "start_delay_ps": timing["first_dco"] / PS,
        "retime_delay_ps": timing["retime_delay"] / PS, "tdc_settle_ps": loop.TDC_SETTLE / PS,
        "update_delay_ps": loop.UPDATE_DELAY / PS, "drift_pct_per_c": drift_pct,
        "startup_pct": startup[0], "startup_ns": startup[1], **model.entries(),
    }
    fit.check_params(params)
    report = {"raw": fit.fit_lines(sweep.table), "used": used, "residual": residual, "local": model.local}
    return params, report, point


def show_fit(params, report):
    for (stages, rings), (f0, kd, residual) in sorted(report["raw"].items()):
        model_f0, model_kd = params["dco"][(stages, rings)]
        print(f"# dco {stages} {rings}: codes 0, 128, 255: f0 {f0:.3f} MHz, kd {kd:.4f} MHz/LSB, residual "
              f"{residual:.3f} MHz; model f0 {model_f0:.3f} MHz, kd {model_kd:.4f} MHz/LSB")
    print("# settings the model reaches: " + ", ".join(f"{s} stages {r} rings" for s, r in report["used"]))
    curve_residual = 0.0
    for (stages, rings), points in sorted(params["curve"].items()):
        f0, kd = params["dco"][(stages, rings)]
        worst = max(abs(mhz - f0 - kd * code) / kd for code, mhz in report["local"][(stages, rings)].items())
        curve_residual = max(curve_residual, worst)
        print(f"# curve {stages} {rings}: " + ", ".join(f"{code}: {mhz:.3f}" for code, mhz in points)
              + f" MHz; its points near the operating code lie up to {worst:.3f} LSB from its line")
    show({name: params[name] for name in ("step_ps", "div_delay_ps", "start_delay_ps", "retime_delay_ps",
                                          "tdc_settle_ps", "update_delay_ps", "drift_pct_per_c",
                                          "startup_pct", "startup_ns", "operating_stages", "operating_rings")})
    operating = (int(params["operating_stages"]), int(params["operating_rings"]))
    show({"kd_600_mhz": params["dco"][operating][1],
          "line_residual_max_mhz": max(value[2] for value in report["raw"].values()),
          "curve_line_residual_lsb": curve_residual,
          "startup_residual_cycles": report["residual"],
          "settings_measured": len(report["raw"])})


# model harness

def run_harness(params_path, ratio, run_us, extra=None):
    if not HARNESS.is_file():
        raise BenchError(f"{HARNESS.relative_to(ROOT)} is not built (make all)")
    plusargs = {"params": params_path, "ratio": ratio, "run_us": run_us, **(extra or {})}
    command = ["vvp", "-n", str(HARNESS)] + [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=HARNESS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"harness at ratio {ratio} timed out") from None
    if done.returncode != 0:
        output = (done.stdout + done.stderr).strip()
        raise BenchError(f"harness at ratio {ratio} exited with {done.returncode}: {output[-500:]}")
    try:
        return fit.parse_harness(done.stdout)
    except fit.HarnessError as error:
        raise BenchError(f"harness at ratio {ratio}: {error}") from None


def locked_run(cycles, events, regs, start_ns, end_ns):
    """Settling time in us from start_ns, or None when the run did not lock and stay locked."""
    if regs["status"] & 1 == 0 or regs["status"] & 2:
        return None
    settled = fit.settle_time(cycles, start_ns, end_ns)
    if settled is None:
        return None
    after = start_ns + settled * 1e3
    if fit.event_time(events, "unlock", after) is not None or fit.event_time(events, "cal_fail", start_ns) is not None:
        return None
    return settled


def cold_start(params_path, ratio):
    """Settling time in us or None, the final registers and the enable time in ns."""
    cycles, events, regs = run_harness(params_path, ratio, COLD_RUN_US)
    enable = fit.event_time(events, "enable")
    if enable is None:
        raise BenchError(f"ratio {ratio}: no enable event")
    return locked_run(cycles, events, regs, enable, COLD_RUN_US * 1e3), regs, enable


def standby_time(enable_ns, cold_us):
    return max(STANDBY_US, math.ceil(enable_ns / 1e3 + cold_us + STANDBY_AFTER_US))


def relock(params_path, ratio, step_c, standby_us):
    wake_us = standby_us + SLEEP_US
    run_us = wake_us + RELOCK_US
    extra = {"standby_us": standby_us, "wake_us": wake_us, "temp_step_c": step_c}
    cycles, events, regs = run_harness(params_path, ratio, run_us, extra)
    enable = fit.event_time(events, "enable")
    wake = fit.event_time(events, "wake")
    standby = fit.event_time(events, "standby")
    if enable is None or wake is None or standby is None:
        raise BenchError(f"ratio {ratio}: enable, standby or wake event missing")
    if fit.settle_time(cycles, enable, standby) is None:
        print(f"# ratio {ratio}, {step_c:+g} C: not locked before standby", file=sys.stderr)
        return None
    return locked_run(cycles, events, regs, wake, run_us * 1e3)


def loop_figures(params, regs, ratio):
    """Bandwidth and peaking with the logic's trimmed words at the fitted plant gain of the codes in use.

    The gain is the slope of the measured points around the fine code in use, where the setting
    has them, because the loop sees the curve's local slope rather than its line's.
    """
    rings = (regs["codes"] >> 8) & 7
    stages = {1: 3, 2: 5, 3: 7}.get((regs["codes"] >> 12) & 3)
    if stages is None or not 1 <= rings <= 6:
        raise BenchError(f"ratio {ratio}: codes register {regs['codes']} holds no setting")
    gain = fit.plant_gain(params, stages, rings, ratio, regs["codes"] & 0xFF)
    alpha = fit.update_fraction(params, ratio)
    bandwidth, peaking = fit.closed_loop(regs["track_kp"], regs["track_ki"], gain, alpha, params["ref_mhz"] * 1e6)
    print(f"# ratio {ratio}: {stages} stages, {rings} rings, G {gain:.3f}, alpha {alpha:.3f}, "
          f"track_kp {regs['track_kp']}, track_ki {regs['track_ki']}, trim's G {regs['gain'] / 4096:.3f}")
    return bandwidth, peaking


def model_figures(params, params_path):
    """Prints the harness figures it can; returns the list of what failed."""
    failures = []
    cold, relocks = {}, {}
    for ratio in RATIOS:
        try:
            cold[ratio], regs, enable = cold_start(params_path, ratio)
        except BenchError as error:
            failures.append(str(error))
            continue
        if cold[ratio] is None:
            failures.append(f"ratio {ratio}: cold start did not lock")
            continue
        print(f"# ratio {ratio}: cold start {cold[ratio]:.3f} us", flush=True)
        try:
            bandwidth, peaking = loop_figures(params, regs, ratio)
            show({"bw_mhz": bandwidth, "peaking_db": peaking})
        except (BenchError, fit.FitError) as error:
            failures.append(f"ratio {ratio}: {error}")
        for step_c in DRIFT_STEP_C:
            try:
                relocks[(ratio, step_c)] = relock(params_path, ratio, step_c, standby_time(enable, cold[ratio]))
            except BenchError as error:
                failures.append(str(error))
                continue
            value = relocks[(ratio, step_c)]
            if value is None:
                failures.append(f"ratio {ratio}: no relock after {step_c:+g} C")
            else:
                print(f"# ratio {ratio}, {step_c:+g} C: relock {value:.3f} us", flush=True)

    for name, results, size in (("cold_lock_us", cold, len(RATIOS)), ("relock_us", relocks, 2 * len(RATIOS))):
        if len(results) == size and all(value is not None for value in results.values()):
            key, value = fit.worst(results)
            print(f"# worst {name} at {key}")
            show({name: value})
    return failures


def noise_figures(corner, params, point):
    """Jitter and the oscillator-noise check, with this bench's TDC step, update fraction and 600 MHz setting."""
    try:
        from noise.budget import noise_figures as budget
    except ImportError as error:
        raise BenchError(f"no noise budget to run ({error})") from None
    workdir = Path(corner.folder) / "noise"
    workdir.mkdir(exist_ok=True)
    figures = budget(corner.header, corner.netlist, workdir, corner, step=params["step_ps"] * PS,
                     alpha=fit.update_fraction(params, FIT_RATIO), point=point)
    try:
        wanted = {name: float(figures[name]) for name in ("jitter_ps", "osc_noise_delta_db")}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the noise budget returned no usable {error}") from None
    for name in sorted(set(figures) - set(wanted)):
        if isinstance(figures[name], (int, float)):
            print(f"# noise {name} {figures[name]:.6g}")
    show(wanted)


def main():
    begin = time.monotonic()
    corner = Corner()
    params, report, point = fit_corner(corner)
    params_path = (Path(corner.folder) / f"{corner.name or 'corner'}.params").resolve()
    params_path.write_text(fit.format_params(
        params, f"fitted by bench/model.py at the {corner.name} corner ({corner.vdd:g} V, {corner.temp:g} C)"))
    fit.read_params(params_path)
    show_fit(params, report)
    print(f"# fit took {time.monotonic() - begin:.0f} s", flush=True)

    failures = model_figures(params, params_path)
    if corner.name in NOISE_CORNERS:
        try:
            noise_figures(corner, params, point)
        except (BenchError, SimulationError, ValueError) as error:
            failures.append(str(error))
    show({"minutes": (time.monotonic() - begin) / 60})
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.FitError, ValueError, run_loop.ModelError, loop_design.DesignError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
