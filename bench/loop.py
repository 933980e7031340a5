"""Loop at N = 12 against the real-number model, in the two-run form at every corner."""

import copy
import csv
import os
import re
import subprocess
import sys
import resource
import threading
import time as time_module
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import pairing, setting, waves  # noqa: E402
from bench.ngspice import Corner, SimulationError, check, read_table, run, show, write_params  # noqa: E402
import loop_design  # noqa: E402
import run_loop  # noqa: E402

NS = setting.NS
PS = setting.PS
PERIOD = setting.REFERENCE_PERIOD
RATIO = setting.RATIO

FIRST_ERROR = 300 * PS
# The settling window counts eight cycles from the first correction, which the logic makes on the
# third done edge after the release, a cycle after the first sample that it keeps.
SETTLE_CYCLES = 9
HOLD_CYCLES = 32
COMPARE_CYCLES = 40
LOCK_THRESHOLD = 150 * PS

# The whole loop takes over an hour a corner on one thread, so every corner uses the two-run
# form, its two runs side by side. LOOP_WHOLE=1 runs the whole loop instead (make loop-whole).
WHOLE = "LOOP_WHOLE"

# logic timing in the deck, and the code path that the model's update delay stands for
# The logic's clock-to-output and the kit driver's delay are estimates until the flow gives the
# routed figure. The whole-loop run measures the code path from the bridge to the DCO pin and
# prints it beside the value used.
ADC_DELAY = 10 * PS
COSIM_DELAY = 200 * PS
DAC_EDGE = 50 * PS
DRIVER_DELAY = 50 * PS
UPDATE_DELAY = ADC_DELAY + COSIM_DELAY + DAC_EDGE / 2 + DRIVER_DELAY
# the logic reads each comparison on the TDC's done edge, at most this long after the divided edge
READ_AFTER_DIVIDED = 4 * NS
# the pairing judge reads the capture register this long after it has settled
CAPTURE_MARGIN = 0.3 * NS

# settling run: bridges between icarus and the transistor pfd, tdc and retime
# The model's start and update delays are shortened by the bridges, so that the DCO edges
# reach the transistor blocks when the fitted model puts them there.
SETTLE_ADC_DELAY = 10 * PS
SETTLE_COSIM_DELAY = 1 * PS
SETTLE_DAC_EDGE = 50 * PS
SETTLE_OUTPUT_DELAY = SETTLE_COSIM_DELAY + SETTLE_DAC_EDGE / 2

# The settling run has no transistor ring, so its largest step is three times the ring's.
# At 50 ps it cost 1.0 s a nanosecond of loop against 1.36 s at 16.7 ps (slow corner).
SETTLE_TMAX = 3 * setting.TMAX

# a preset further than this from the restart's code, in fine codes, is measured again
RESTART_LIMIT = 0.5

# steady lock on transistors, started from the settled state with the divided clock a step and
# a half late, so that the first correction is decided; TIE, spur and power come after it.
# The preset's first cycle moves the phase late by 13 to 23 ps at every corner, which took an
# early start under one step at typical.
# The logic drops the first sample and loads the word a done edge after its sample, so the first
# correction comes on the third done edge, inside the third pairing, which is skipped as well.
LOCKED_STEPS = 1.5
LOCKED_SKIP = 3
STEADY_CYCLES = 16
LOCKED_CYCLES = LOCKED_SKIP + STEADY_CYCLES
PAIRING_LIMIT = 600 * PS

# The shift of the ten cycles comes from a lead-in run of the loop deck itself, stopped this long
# after the first divided edge that the restart latency predicts. The restart bench runs another
# deck at a code next to the preset, so its latency is only an estimate of this deck's.
LEAD_MARGIN = 5 * NS
LOCKED_COLUMNS = ["ref", "div", "hold", "clk_out", "vpkg", "isupply", "dco_clk", "start", "stop",
                  *[f"therm{tap}" for tap in range(pairing.TAPS)], "tlead"]
SETTLE_COLUMNS = ["ref", "div", "hold", "dco_clk", "clk_dig"]
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
LOCKED_RUN = "locked run: whole loop on transistors, started in lock"
SETTLE_RUN = "settling run: model DCO and divider, transistor refbuf, PFD, TDC and retime"
READ = re.compile(r"loop_logic (\d+) edge=\d+ preset=([01]) live=([01]) therm=([01]{8}) tlead=([01]) coarse=\d+ "
                  r"answers=(-?\d+) word=(\d+) fine=\d+")

LOGIC_SOURCES = ("bench/loop_logic.sv", "rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/fine_dither.sv",
                 "rtl/loop_core.sv")
COLUMNS = ["ref", "div", "hold", "clk_out", "vpkg", "isupply", "code", "code_dco"]
TRACE = re.compile(r"loop_logic (\d+) edge=\d+ preset=([01]) live=[01] therm=\S+ tlead=\S+ coarse=\S+ answers=\S+ "
                   r"word=(\d+) fine=(\d+)")


def model_params(point, detector, timing, ratio=RATIO, period=PERIOD):
    """Model parameters from the fits: the operating line, the TDC step and capture delay, and the measured restart delays."""
    return {
        "ref_mhz": 1e-6 / period, "ratio": ratio, "target_mhz": ratio * 1e-6 / period,
        "operating_stages": point["stages"], "operating_rings": point["rings"],
        "step_ps": detector["step"] / PS, "div_delay_ps": timing["div_delay"] / PS,
        "start_delay_ps": timing["first_dco"] / PS, "retime_delay_ps": timing["retime_delay"] / PS,
        "tdc_settle_ps": detector["capture"] / PS,
        "update_delay_ps": UPDATE_DELAY / PS,
        "dco": {(point["stages"], point["rings"]): (point["f0"] / 1e6, point["kd"] / 1e6)},
    }


def model_latency(params, word):
    """Releasing reference edge to the model's first divided edge, in seconds."""
    f0, kd = run_loop.operating_line(params)
    frequency = (f0 + kd * (word >> 4)) * 1e6
    return (params["start_delay_ps"] + params["div_delay_ps"]) * PS + params["ratio"] / frequency


def logic_model(plusargs, delay=COSIM_DELAY):
    """The d_cosim model line that loads the logic with its preset codes and gains."""
    arguments = " ".join(f'"+{key}={value}"' for key, value in plusargs.items())
    return (f'.model logic d_cosim simulation="ivlng" delay={delay * 1e12:.0f}p\n'
            f'+ sim_args=["loop_logic.vvp" {arguments} "+trace=1"]\n')


def parse_trace(text):
    """(time in s, preset, word) of every done edge that the logic traced, in order."""
    lines = [line for line in text.splitlines() if "loop_logic " in line and "preset=" in line]
    entries = []
    for line in lines:
        match = TRACE.search(line)
        if match is None:
            raise SimulationError(f"logic trace line not understood: {line.strip()}")
        entries.append((int(match.group(1)) * PS, int(match.group(2)), int(match.group(3))))
    if not entries:
        raise SimulationError("the logic traced no done edge")
    times = [time for time, _, _ in entries]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError("logic trace times are not increasing")
    return entries


def words_at(times, trace, preset):
    """The fine word in force at each time: the last traced word before it, or the preset before any."""
    times = waves._edges("times", times)
    if not trace:
        raise ValueError("trace: empty")
    traced = np.array([time for time, _, _ in trace])
    words = np.array([word for _, _, word in trace])
    index = np.searchsorted(traced, times, side="left")
    return [int(preset) if position == 0 else int(words[position - 1]) for position in index]


def hold_window(ref_after, settle, length):
    """Start and end of the hold window: the length reference cycles after the first settle.

    ref_after holds the reference edges after the releasing edge, so pairing k is at
    ref_after[k - 1]. The window runs from the edge of pairing settle + 1 to the edge that
    follows pairing settle + length, and holds exactly those pairings.
    """
    ref_after = waves._edges("ref_after", ref_after)
    for name, value in (("settle", settle), ("length", length)):
        if isinstance(value, bool) or int(value) != value or value < (0 if name == "settle" else 1):
            raise ValueError(f"{name}: {value} is not a valid cycle count")
    if ref_after.size < settle + length + 1:
        raise ValueError(f"{ref_after.size} reference edges after release, {settle + length + 1} needed")
    return float(ref_after[settle]), float(ref_after[settle + length])


def align(transistors, model, count):
    """The first count phase errors of both runs, pairing 1 being the first after release in each."""
    transistors = waves._series("transistors", transistors)
    model = waves._series("model", model)
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"count: {count} is not a positive integer")
    for name, values in (("transistors", transistors), ("model", model)):
        if values.size < count:
            raise ValueError(f"{name}: {values.size} cycles, {count} needed")
    return transistors[:count], model[:count]


def settled_from(errors, threshold):
    """First cycle from which every |error| stays within threshold, or None if the last one is outside."""
    errors = waves._series("errors", errors)
    outside = np.flatnonzero(np.abs(errors) > threshold)
    if outside.size == 0:
        return 1
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1]) + 2


def follow_delays(causes, effects, limit):
    """Delay from each cause to the first effect after it, which must come within limit."""
    causes = waves._edges("causes", causes)
    effects = np.asarray(effects, dtype=float)
    if effects.ndim != 1 or not np.all(np.isfinite(effects)):
        raise ValueError("effects: expected a 1-D series of finite times")
    index = np.searchsorted(effects, causes, side="right")
    if np.any(index >= effects.size):
        raise ValueError(f"edge at {causes[index >= effects.size][0] * 1e9:.3f} ns has no edge after it")
    delays = effects[index] - causes
    if np.any(delays > limit):
        late = np.flatnonzero(delays > limit)[0]
        raise ValueError(f"edge at {causes[late] * 1e9:.3f} ns is followed only after {delays[late] * 1e12:.0f} ps")
    return delays


def build_logic(folder):
    vvp = Path(folder) / "loop_logic.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", str(vvp)] + list(LOGIC_SOURCES),
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    return vvp


def build_settle(folder):
    vvp = Path(folder) / "loop_settle.vvp"
    sources = ["model/model_params.sv", "model/dco_model.sv", "model/divider_model.sv", "model/dco_path_model.sv",
               "bench/loop_settle.sv", *LOGIC_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_settle", "-o", str(vvp)] + sources,
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    return vvp


def settle_params(params, adc=SETTLE_ADC_DELAY, output=SETTLE_OUTPUT_DELAY):
    """Model parameters for the settling run, with the bridge delays taken out of the start and update delays."""
    moved = dict(params)
    moved["start_delay_ps"] = params["start_delay_ps"] - (adc + output) / PS
    moved["update_delay_ps"] = params["update_delay_ps"] - adc / PS
    for name in ("start_delay_ps", "update_delay_ps"):
        if not moved[name] >= 0:
            raise SimulationError(f"{name} of {params[name]:.1f} ps is shorter than the bridges")
    return moved


def settle_model(plusargs, delay=SETTLE_COSIM_DELAY):
    """The d_cosim model line of the settling run: logic, DCO and divider in one Icarus run."""
    arguments = " ".join(f'"+{key}={value}"' for key, value in plusargs.items())
    return (f'.model settle d_cosim simulation="ivlng" delay={delay * 1e12:.0f}p\n'
            f'+ sim_args=["loop_settle.vvp" {arguments} "+trace=1"]\n')


def parse_reads(text):
    """(time in s, preset, ones in therm, tlead, word, live, answers) of every done edge that the logic traced.

    therm and tlead are the sample that the edge registers, and answers is the error in half steps
    that the edge's word answers, the sample of the edge before.
    """
    entries = []
    for time, _, _ in parse_trace(text):
        match = [READ.search(line) for line in text.splitlines()
                 if f"loop_logic {round(time / PS)} " in line]
        if len(match) != 1 or match[0] is None:
            raise SimulationError(f"logic trace at {time / NS:.3f} ns not understood")
        fields = match[0]
        entries.append((time, int(fields.group(2)), fields.group(4).count("1"), int(fields.group(5)),
                        int(fields.group(7)), int(fields.group(3)), int(fields.group(6))))
    return entries


def decoded(ones, tlead):
    """The logic's error in half steps for a registered sample."""
    return (2 * ones + 1) * (1 if tlead else -1)


def reads_after(pairs, reads):
    """The first traced read after the later edge of each pairing; a pairing with none raises."""
    if not reads:
        raise ValueError("reads: empty")
    traced = np.array([entry[0] for entry in reads])
    later = waves._edges("pairings", [max(pair) for pair in pairs])
    index = np.searchsorted(traced, later, side="right")
    if np.any(index >= traced.size):
        raise ValueError(f"pairing at {later[index >= traced.size][0] / NS:.3f} ns has no read after it")
    if np.any(np.diff(index) != 1):
        raise ValueError("pairings and reads do not alternate")
    return [reads[position] for position in index]


def edge_counts(dco, div):
    """DCO rising edges after each divided edge up to and including the next one."""
    dco = waves._edges("dco", dco)
    div = waves._edges("div", div)
    if div.size < 2:
        raise ValueError("div: fewer than two divided edges")
    if dco[0] > div[0]:
        raise ValueError("dco: the first divided edge comes before the first DCO edge")
    positions = np.searchsorted(dco, div, side="right")
    return np.diff(positions).astype(int)


def locked_check(errors, reads, counts, preset, step, ratio=RATIO):
    """Misses of the locked run on transistors, with the figures that show them.

    A miss is a divided period whose DCO count is not ratio, a kept read whose sign
    disagrees with the measured error where |e| is at least one TDC step, a word other than
    the preset on the first two done edges, or a first correction whose sign is not that of
    the error it answers. The logic drops the first pairing's read and loads each word a done
    edge after its sample, so the word of the third edge is the first correction and answers
    the second pairing. Its |e| must be at least one step, or the correction is undecided and
    counts as a miss, and so does a word that answers another sample.
    """
    errors = waves._series("errors", errors)
    counts = np.asarray(counts)
    step = waves._positive("step", step)
    if errors.size < 3 or len(reads) != errors.size:
        raise ValueError(f"{errors.size} errors and {len(reads)} reads, three or more of each needed")
    if counts.ndim != 1 or counts.size == 0 or not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts: expected a non-empty series of integers")
    if reads[0][1] != 1 or any(read[1] != 0 for read in reads[1:]):
        raise ValueError("reads: the first read must load the preset and no other")
    if any(read[5] != 0 for read in reads[:2]) or any(read[5] != 1 for read in reads[2:]):
        raise ValueError("reads: the loop must be live from the third read on and not before")

    count_misses = int(np.sum(counts != ratio))
    decided = np.abs(errors) >= step
    signs = np.array([read[3] for read in reads]) == 1
    sign_misses = int(np.sum(decided[1:] & (signs[1:] != (errors[1:] > 0))))
    preset_misses = sum(read[4] != preset for read in reads[:2])
    correction = reads[2][4] - preset
    answered = reads[2][6] == decoded(reads[1][2], reads[1][3])
    if answered and decided[1] and correction != 0 and (correction > 0) == (errors[1] > 0):
        correction_misses = 0
    else:
        correction_misses = 1
    return {"locked_errors": count_misses + sign_misses + preset_misses + correction_misses,
            "locked_count_misses": count_misses, "locked_sign_misses": sign_misses,
            "locked_preset_misses": preset_misses, "locked_correction_misses": correction_misses,
            "locked_count_min": int(counts.min()), "locked_count_max": int(counts.max()),
            "locked_judged_error_ps": errors[1] / PS, "locked_correction_lsb": correction / 16}


def cpu_seconds():
    """Processor time of this bench and of every simulation it has waited for, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


PRINTING = threading.Lock()


def show_run(figures, run):
    """Prints each figure as name = value with the run that made it after the value, one write a line."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is {value}")
    with PRINTING:
        for name, value in figures.items():
            sys.stdout.write(f"{name} = {value:.6g}  ({run})\n")
        sys.stdout.flush()


def write_cycles(path, errors, words, model=None):
    """Per-cycle phase errors in ps and fine words of both runs; the model's columns stay empty without it."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "transistor_ps", "model_ps", "transistor_word", "model_word"])
        for index in range(len(errors)):
            modelled = ["", ""] if model is None else [f"{model[index][0]:.3f}", model[index][1]]
            writer.writerow([index + 1, f"{errors[index] / PS:.3f}", modelled[0], words[index], modelled[1]])


def fits(corner):
    """Operating point, TDC step, restart timing and model parameters at this corner."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        measuring = pool.submit(setting.tdc_timing, corner)
        point = setting.fit_operating_point(corner)
        point, timing = remeasured_restart(corner, point)
        detector = measuring.result()
    params = run_loop.write_params(corner.folder / "loop.params", model_params(point, detector, timing))
    return point, detector, timing, params


def remeasured_restart(corner, point, limit=RESTART_LIMIT):
    """Restart timing and the preset recentred on the whole top's settled frequency, measured near the preset's own code.

    The DCO bench's line misses the local slope by up to a tenth, so a preset that the first
    restart moves by more than limit codes is measured again at its new code.
    """
    early_f0 = point["f0"]
    runs = 0
    for _ in range(2):
        code = point["word"] >> 4
        point, timing = setting.restart(corner, point, settle=True)
        runs += 1
        moved = point["word"] / 16 - code
        if abs(moved) <= limit:
            break
    return dict(point, early_f0=early_f0, restart_runs=runs, preset_moved_lsb=moved), timing


def hold_fall_and_divided(time, data, level):
    """The fall of hold and the divided edges from the last rise of hold on."""
    falls = waves.edges(time, data["hold"], level, rising=False)
    if falls.size != 1:
        raise SimulationError(f"hold fell {falls.size} times in the run")
    rises = waves.edges(time, data["hold"], level)
    held = rises[rises < falls[0]]
    div = waves.edges(time, data["div"], level)
    if held.size:
        div = div[div > held[-1]]
    return falls[0], div


def shim_reversals(text, limit):
    """Steps back in time of the Icarus shim in s, and the log without their lines; a step over limit raises.

    The shim reports a step back as an error whenever ngspice rejects a time step that
    Icarus has already passed. Icarus then sees the next input change late by that step.
    """
    steps = []
    kept = []
    for line in text.splitlines():
        match = REVERSAL.search(line)
        if match is None:
            if "time reversal" in line:
                raise SimulationError(f"shim message not understood: {line.strip()}")
            kept.append(line)
            continue
        step = float(match.group(1)) - float(match.group(2))
        if not 0 <= step <= limit:
            raise SimulationError(f"the Icarus shim stepped back by {step / PS:.1f} ps, over {limit / PS:.1f} ps")
        steps.append(step)
        if match.start() > 0:
            kept.append(line[:match.start()])
    return steps, "\n".join(kept) + "\n"


def run_cosim(deck, folder, params, log, limit):
    """One deck with Icarus in the loop; the shim's steps back within limit are returned, not raised."""
    folder = Path(folder)
    write_params(folder, params)
    done = subprocess.run(["ngspice", "-b", str(ROOT / deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    steps, kept = shim_reversals(text, limit)
    check(kept, done.returncode, folder / log)
    return steps


def settling_run(corner, point, step, params, gains):
    """Model DCO and divider around the transistor refbuf, PFD, TDC and retime, against the model alone."""
    folder = corner.folder
    word = point["word"]
    run_loop.write_params(folder / "loop.params", params)
    run_loop.write_params(folder / "settle.params", settle_params(params))
    shift = run_loop.reference_shift(params, word, FIRST_ERROR / PS) * PS
    plusargs = run_loop.logic_plusargs(params, gains, word, setting.HOLD_EDGES)
    build_settle(folder)
    (folder / "settle.spice").write_text(settle_model(plusargs))
    release = setting.FIRST_EDGE + setting.HOLD_EDGES * PERIOD
    stop = release + (max(COMPARE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES) + 1) * PERIOD + shift + 1 * NS
    rising = setting.reference_edges(setting.FIRST_EDGE, PERIOD, setting.HOLD_EDGES, shift, stop)
    (folder / "reference_settle.spice").write_text(
        setting.pwl_source("vref", "refsrc", setting.reference_pwl(rising, PERIOD, corner.vdd)))
    (folder / "loop_settle.txt").unlink(missing_ok=True)
    began = time_module.monotonic()
    steps = run_cosim("bench/loop_settle.sp", folder,
                      {"tmax": f"{SETTLE_TMAX:.6e}", "tstop": f"{stop:.6e}", "adc_delay": f"{SETTLE_ADC_DELAY:.6e}",
                       "dac_edge": f"{SETTLE_DAC_EDGE:.6e}"}, "loop_settle.log", SETTLE_TMAX)
    figures = {"settle_run_minutes": (time_module.monotonic() - began) / 60}
    show_run({**settling_figures(folder, corner.vdd, word, plusargs, shift, steps), **figures}, SETTLE_RUN)


def settling_figures(folder, vdd, word, plusargs, shift, steps):
    """Figures of a finished settling run in folder, with the model alone from the same start."""
    folder = Path(folder)
    data = read_table(folder / "loop_settle.txt", SETTLE_COLUMNS)
    trace = parse_trace((folder / "loop_settle.log").read_text())

    time = data["time"]
    level = vdd / 2
    ref = waves.edges(time, data["ref"], level)
    fall, div = hold_fall_and_divided(time, data, level)
    ref_after = ref[ref > pairing.release_edge(ref, fall)]
    count = max(COMPARE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES)
    pairs = np.array(pairing.pairings(ref, div, fall, count, PERIOD))
    errors = pairs[:, 1] - pairs[:, 0]
    words = words_at(pairs.max(axis=1), trace, word)
    hold_window(ref_after, SETTLE_CYCLES, HOLD_CYCLES)
    figures = {
        "first_error_ps": errors[0] / PS,
        "lock_error_ps": waves.lock_error(errors[SETTLE_CYCLES:SETTLE_CYCLES + HOLD_CYCLES]) / PS,
        "settle_shim_steps": len(steps),
        "settle_shim_step_max_ps": max(steps, default=0.0) / PS,
    }
    settled = settled_from(errors, LOCK_THRESHOLD)
    if settled is None:
        print(f"loop: the settling run is not within {LOCK_THRESHOLD / PS:.0f} ps by cycle {errors.size}",
              file=sys.stderr)
    else:
        figures["settle_cycle"] = settled

    # model alone from the same start
    vvp = run_loop.build(folder / "loop_tb.vvp")
    cycles = run_loop.simulate(vvp, folder / "loop.params", plusargs, shift / PS, COMPARE_CYCLES)
    model_errors = np.array([error for error, _, _ in cycles]) * PS
    compared, modelled = align(errors, model_errors, COMPARE_CYCLES)
    write_cycles(folder / "loop_settle_cycles.csv", errors[:COMPARE_CYCLES], words, cycles)
    figures["model_first_error_ps"] = model_errors[0] / PS
    figures["model_error_pct"] = waves.model_error(compared, modelled) * 100
    settled = settled_from(model_errors, LOCK_THRESHOLD)
    if settled is not None:
        figures["model_settle_cycle"] = settled
    return figures


def lead_latency(time, data, level):
    """Releasing reference edge to the first divided edge after it, in s."""
    fall, div = hold_fall_and_divided(time, data, level)
    release = pairing.release_edge(waves.edges(time, data["ref"], level), fall)
    div = div[div > release]
    if div.size == 0:
        raise SimulationError(f"no divided edge after the releasing edge at {release / NS:.3f} ns")
    return float(div[0] - release)


def locked_deck_params(point, stop):
    """Parameters of loop_locked.sp: the preset codes that the pins start from, the step and the stop."""
    return {**setting.code_params(point["stages"], point["rings"], point["word"] >> 4),
            "tmax": f"{setting.TMAX:.6e}", "tstop": f"{stop:.6e}"}


def lead_in(corner, point, latency):
    """Restart latency of the loop deck at its preset, from a run stopped after the first divided edge.

    The reference is not shifted here. Nothing ahead of the first divided edge depends on the
    shift, because the DCO and divider restart on the releasing edge and the logic holds its
    preset until the first done edge.
    """
    folder = corner.folder
    release = setting.FIRST_EDGE + setting.HOLD_EDGES * PERIOD
    stop = release + max(latency, PERIOD) + LEAD_MARGIN
    rising = setting.reference_edges(setting.FIRST_EDGE, PERIOD, setting.HOLD_EDGES, 0.0, stop)
    (folder / "reference.spice").write_text(
        setting.pwl_source("vref", "refsrc", setting.reference_pwl(rising, PERIOD, corner.vdd)))
    table = folder / "loop_locked.txt"
    table.unlink(missing_ok=True)
    run("bench/loop_locked.sp", folder, locked_deck_params(point, stop), log="loop_locked_lead.log")
    data = read_table(table, LOCKED_COLUMNS)
    table.unlink()
    return lead_latency(data["time"], data, corner.vdd / 2)


def locked_run(corner, point, step, timing, params, gains):
    """The whole transistor loop from the fitted preset, a step and a half late, over its first pairings and steady lock."""
    folder = corner.folder
    word = point["word"]
    plusargs = run_loop.logic_plusargs(params, gains, word, setting.HOLD_EDGES)
    build_logic(folder)
    (folder / "logic.spice").write_text(logic_model(plusargs))
    began = time_module.monotonic()
    latency = lead_in(corner, point, timing["latency"])
    lead_minutes = (time_module.monotonic() - began) / 60
    aim = LOCKED_STEPS * step
    shift = setting.reference_shift(latency, aim)
    release = setting.FIRST_EDGE + setting.HOLD_EDGES * PERIOD
    stop = release + (LOCKED_CYCLES + 1) * PERIOD + shift + READ_AFTER_DIVIDED
    rising = setting.reference_edges(setting.FIRST_EDGE, PERIOD, setting.HOLD_EDGES, shift, stop)
    (folder / "reference.spice").write_text(
        setting.pwl_source("vref", "refsrc", setting.reference_pwl(rising, PERIOD, corner.vdd)))
    table = folder / "loop_locked.txt"
    table.unlink(missing_ok=True)
    began = time_module.monotonic()
    run("bench/loop_locked.sp", folder, locked_deck_params(point, stop), log="loop_locked.log")
    minutes = (time_module.monotonic() - began) / 60
    data = read_table(table, LOCKED_COLUMNS)
    reads = parse_reads((folder / "loop_locked.log").read_text())

    time = data["time"]
    level = corner.vdd / 2
    ref = waves.edges(time, data["ref"], level)
    fall, div = hold_fall_and_divided(time, data, level)
    ref_after = ref[ref > pairing.release_edge(ref, fall)]
    pairs = pairing.pairings(ref, div, fall, LOCKED_CYCLES, PERIOD)
    errors = np.array([d - r for r, d in pairs])
    kept = reads_after(pairs, reads)
    counts = edge_counts(waves.edges(time, data["dco_clk"], level), div[:LOCKED_CYCLES + 1])
    figures = locked_check(errors, kept, counts, word, step)
    figures["locked_first_error_ps"] = errors[0] / PS
    figures["locked_aimed_error_ps"] = aim / PS
    figures["locked_latency_ns"] = latency / NS
    figures["locked_reference_shift_ps"] = shift / PS

    # pfd and tdc through the release and its first correction, then over every pairing
    settle = timing["capture"] + CAPTURE_MARGIN
    failures, _ = pairing.judge_release(data, corner.vdd, step, LOCKED_SKIP, PERIOD, PAIRING_LIMIT, settle)
    figures["release_pairing_errors"] = len(failures)
    failures, _ = pairing.judge_release(data, corner.vdd, step, LOCKED_CYCLES, PERIOD, PAIRING_LIMIT, settle)
    for line in failures:
        print(f"loop: pairing: {line}", file=sys.stderr)
    figures["pairing_errors"] = len(failures)

    # tie, spur, power and phase over the steady pairings after the first correction
    start, end = hold_window(ref_after, LOCKED_SKIP, STEADY_CYCLES)
    clock = waves.window(waves.edges(time, data["clk_out"], level), start, end)
    output_period = PERIOD / RATIO
    tie = waves.tie(clock, output_period)
    figures["tie_pp_ps"] = waves.tie_pp(tie) / PS
    figures["spur_dbc"] = waves.spur_dbc(clock, tie, PERIOD, output_period)
    figures["power_mw"] = waves.mean_power(time, data["vpkg"], data["isupply"], start, end) * 1e3
    figures["locked_lock_error_ps"] = waves.lock_error(errors[LOCKED_SKIP:]) / PS
    figures["steady_cycles"] = STEADY_CYCLES

    # model alone from the same first error, over this run's own pairings
    params_path = folder / "loop.params"
    run_loop.write_params(params_path, params)
    vvp = run_loop.build(folder / "loop_tb.vvp")
    model_shift = run_loop.reference_shift(params, word, errors[0] / PS)
    cycles = run_loop.simulate(vvp, params_path, plusargs, model_shift, LOCKED_CYCLES)
    model_errors = np.array([error for error, _, _ in cycles]) * PS
    compared, modelled = align(errors, model_errors, LOCKED_CYCLES)
    figures["locked_model_error_pct"] = waves.model_error(compared, modelled) * 100
    figures["locked_lead_minutes"] = lead_minutes
    figures["locked_run_minutes"] = minutes
    show_run(figures, LOCKED_RUN)
    with open(folder / "loop_locked_cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps", "model_ps", "ones", "tlead", "answers", "word", "dco_edges"])
        for index, (error, read) in enumerate(zip(errors, kept)):
            edges = counts[index] if index < counts.size else ""
            writer.writerow([index + 1, f"{error / PS:.3f}", f"{model_errors[index] / PS:.3f}", read[2], read[3],
                             read[6], read[4], edges])


def run_folder(corner, name):
    """A copy of the corner that works in a folder of its own, with its own kit include."""
    moved = copy.copy(corner)
    moved.folder = Path(corner.folder) / name
    moved.folder.mkdir(parents=True, exist_ok=True)
    moved.kit()
    return moved


def two_runs(corner):
    started = time_module.monotonic()
    corner.kit()
    point, detector, timing, params = fits(corner)
    step = detector["step"]
    timing = dict(timing, capture=detector["capture"])
    gains = run_loop.design(params)
    show_run({
        "stages": point["stages"], "rings": point["rings"],
        "f0_mhz": point["f0"] / 1e6, "kd_mhz": point["kd"] / 1e6, "line_residual_mhz": point["residual"] / 1e6,
        "early_f0_mhz": point["early_f0"] / 1e6, "settled_mhz": point["settled"] / 1e6,
        "tdc_step_ps": step / PS, "tdc_capture_ns": timing["capture"] / NS,
        "restart_latency_ns": timing["latency"] / NS,
        "model_restart_latency_ns": model_latency(params, point["word"]) / NS,
        "start_delay_ps": timing["first_dco"] / PS, "div_delay_ps": timing["div_delay"] / PS,
        "retime_delay_ps": timing["retime_delay"] / PS, "plant_gain": gains["gain"],
        "update_fraction": gains["alpha"], "preset_word": point["word"],
        "restart_runs": point["restart_runs"], "preset_moved_lsb": point["preset_moved_lsb"],
        **{f"track_{name}": gains[name] for name in ("mantissa", "exponent", "kpg", "kig")},
        "logic_clock_to_output_ps": COSIM_DELAY / PS, "code_update_ps": UPDATE_DELAY / PS,
        "fit_minutes": (time_module.monotonic() - started) / 60,
    }, "fits: DCO, TDC and restart benches on transistors")

    # the settling run and the locked run share only the fits, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(settling_run, run_folder(corner, "settle"), point, step, params, gains),
                pool.submit(locked_run, run_folder(corner, "locked"), point, step, timing, params, gains)]
    failed = [job.exception() for job in jobs if job.exception() is not None]
    if failed:
        for error in failed[1:]:
            print(f"loop: {error}", file=sys.stderr)
        raise failed[0]
    show_run({"corner_minutes": (time_module.monotonic() - started) / 60,
              "corner_cpu_minutes": cpu_seconds() / 60}, "whole bench")


def main():
    corner = Corner()
    if os.environ.get(WHOLE) == "1":
        return whole_loop(corner)
    return two_runs(corner)


def whole_loop(corner):
    """The whole transistor loop from preset codes and a 300 ps first error, against the model from the same start."""
    started = time_module.monotonic()
    corner.kit()
    folder = corner.folder
    vdd = corner.vdd

    # fits at this corner
    with ThreadPoolExecutor(max_workers=1) as pool:
        measuring = pool.submit(setting.tdc_timing, corner)
        point = setting.fit_operating_point(corner)
        point, timing = setting.restart(corner, point, settle=True)
        detector = measuring.result()
    step = detector["step"]
    params = run_loop.write_params(folder / "loop.params", model_params(point, detector, timing))
    gains = run_loop.design(params)
    word = point["word"]

    # each run gets the shift that its own restart latency needs for the same first error
    shift = setting.reference_shift(timing["latency"], FIRST_ERROR)
    show({
        "stages": point["stages"], "rings": point["rings"],
        "f0_mhz": point["f0"] / 1e6, "kd_mhz": point["kd"] / 1e6, "line_residual_mhz": point["residual"] / 1e6,
        "early_f0_mhz": point["early_f0"] / 1e6, "settled_mhz": point["settled"] / 1e6,
        "tdc_step_ps": step / PS, "restart_latency_ns": timing["latency"] / NS,
        "model_restart_latency_ns": model_latency(params, word) / NS, "start_delay_ps": timing["first_dco"] / PS,
        "div_delay_ps": timing["div_delay"] / PS, "retime_delay_ps": timing["retime_delay"] / PS,
        "plant_gain": gains["gain"], "update_fraction": gains["alpha"], "preset_word": word,
        **{f"track_{name}": gains[name] for name in ("mantissa", "exponent", "kpg", "kig")},
        "logic_clock_to_output_ps": COSIM_DELAY / PS, "code_update_ps": UPDATE_DELAY / PS,
        "reference_shift_ps": shift / PS, "settle_cycles": SETTLE_CYCLES,
    })

    # whole loop
    plusargs = run_loop.logic_plusargs(params, gains, word, setting.HOLD_EDGES)
    build_logic(folder)
    (folder / "logic.spice").write_text(logic_model(plusargs))
    release = setting.FIRST_EDGE + setting.HOLD_EDGES * PERIOD
    stop = release + (SETTLE_CYCLES + HOLD_CYCLES + 1) * PERIOD + shift + 1 * NS
    rising = setting.reference_edges(setting.FIRST_EDGE, PERIOD, setting.HOLD_EDGES, shift, stop)
    (folder / "reference.spice").write_text(
        setting.pwl_source("vref", "refsrc", setting.reference_pwl(rising, PERIOD, vdd)))
    table = folder / "loop.txt"
    table.unlink(missing_ok=True)
    run("bench/loop.sp", folder, {"tmax": f"{setting.TMAX:.6e}", "tstop": f"{stop:.6e}"}, log="loop.log")
    data = read_table(table, COLUMNS)
    trace = parse_trace((folder / "loop.log").read_text())

    # phase errors at the PFD inputs
    time = data["time"]
    level = vdd / 2
    ref = waves.edges(time, data["ref"], level)
    falls = waves.edges(time, data["hold"], level, rising=False)
    if falls.size != 1:
        raise SimulationError(f"hold fell {falls.size} times in the loop run")
    released = pairing.release_edge(ref, falls[0])
    ref_after = ref[ref > released]

    # the logic's outputs sit at zero until d_cosim first drives them, so judge from the rise of hold
    rises = waves.edges(time, data["hold"], level)
    held = rises[rises < falls[0]]
    div = waves.edges(time, data["div"], level)
    if held.size:
        div = div[div > held[-1]]
    count = max(COMPARE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES)
    pairs = np.array(pairing.pairings(ref, div, falls[0], count, PERIOD))
    errors = pairs[:, 1] - pairs[:, 0]
    words = words_at(pairs.max(axis=1), trace, word)
    write_cycles(folder / "loop_cycles.csv", errors, words)

    # hold window
    start, end = hold_window(ref_after, SETTLE_CYCLES, HOLD_CYCLES)
    clock = waves.window(waves.edges(time, data["clk_out"], level), start, end)
    output_period = PERIOD / RATIO
    tie = waves.tie(clock, output_period)
    figures = {
        "first_error_ps": errors[0] / PS,
        "lock_error_ps": waves.lock_error(errors[SETTLE_CYCLES:SETTLE_CYCLES + HOLD_CYCLES]) / PS,
        "tie_pp_ps": waves.tie_pp(tie) / PS,
        "spur_dbc": waves.spur_dbc(clock, tie, PERIOD, output_period),
        "power_mw": waves.mean_power(time, data["vpkg"], data["isupply"], start, end) * 1e3,
    }
    settled = settled_from(errors, LOCK_THRESHOLD)
    if settled is None:
        print(f"loop: the transistors are not within {LOCK_THRESHOLD / PS:.0f} ps by cycle {errors.size}",
              file=sys.stderr)
    else:
        figures["settle_cycle"] = settled

    # fine LSB from the bridge output to the DCO pin, both edges, after the release
    delays = []
    for rising in (True, False):
        causes = waves.edges(time, data["code"], level, rising=rising)
        effects = waves.edges(time, data["code_dco"], level, rising=rising)
        causes = causes[(causes > released) & (causes < time[-1] - 1 * NS)]
        if causes.size:
            delays.append(follow_delays(causes, effects, 1 * NS))
    if not delays:
        raise SimulationError("the fine LSB never changed after the release")
    figures["code_path_ps"] = float(np.mean(np.concatenate(delays))) / PS
    figures["code_path_used_ps"] = (DAC_EDGE / 2 + DRIVER_DELAY) / PS
    show(figures)

    # model from the transistors' own first error, which the other deck's latency sets only to tens of ps
    vvp = run_loop.build(folder / "loop_tb.vvp")
    model_shift = run_loop.reference_shift(params, word, errors[0] / PS) * PS
    cycles = run_loop.simulate(vvp, folder / "loop.params", plusargs, model_shift / PS, COMPARE_CYCLES)
    model_errors = np.array([error for error, _, _ in cycles]) * PS
    compared, modelled = align(errors, model_errors, COMPARE_CYCLES)
    write_cycles(folder / "loop_cycles.csv", errors[:COMPARE_CYCLES], words, cycles)
    figures = {"model_first_error_ps": model_errors[0] / PS,
               "model_error_pct": waves.model_error(compared, modelled) * 100}
    settled = settled_from(model_errors, LOCK_THRESHOLD)
    if settled is not None:
        figures["model_settle_cycle"] = settled
    show(figures)
    show({"whole_loop_minutes": (time_module.monotonic() - started) / 60})



if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, run_loop.ModelError, loop_design.DesignError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
