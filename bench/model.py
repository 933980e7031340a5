"""Block fits at one corner, the model's parameter file, and the model harness's cold start, relock and loop figures."""

import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import dco, loop, setting  # noqa: E402
from bench.ngspice import Corner, SimulationError, show  # noqa: E402
import fit  # noqa: E402
import loop_design  # noqa: E402
import run_loop  # noqa: E402

PS = 1e-12
REF_MHZ = 50.0
TARGET_MHZ = 600.0
FIT_RATIO = 12
RATIOS = (8, 9, 10, 11, 12)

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


# block fits

def drift(corner, kit, table, stages, rings, code):
    """Drift at fixed codes from two runs of the same code, at the corner's temperature and 20 C away."""
    delta = dco.DRIFT_C.get(corner.name, 20.0)
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal_run = pool.submit(dco.simulate, corner, kit, table, stages, rings, [code], "drift_nominal")
        shifted_run = pool.submit(dco.simulate, corner, kit, table, stages, rings, [code], "drift",
                                  corner.temp + delta)
        nominal, shifted = nominal_run.result()[0], shifted_run.result()[0]
    print(f"# drift: {nominal['mhz']:.3f} MHz at {corner.temp:g} C, {shifted['mhz']:.3f} MHz at "
          f"{corner.temp + delta:g} C, code {code}", flush=True)
    return dco.drift_pct_per_c(nominal["mhz"], shifted["mhz"], delta)


def fit_corner(corner):
    kit = corner.kit()
    table, _ = dco.sweep(corner, kit)
    lines = fit.fit_lines(table)

    stages, rings = dco.band_setting(table, TARGET_MHZ)
    code = dco.code_for(table[(stages, rings)], TARGET_MHZ)
    drift_pct = drift(corner, kit, table, stages, rings, code)

    detector = setting.tdc_timing(corner)
    step = detector["step"]

    f0, kd, _ = lines[(stages, rings)]
    try:
        word = run_loop.preset_word(f0, kd, TARGET_MHZ)
    except run_loop.ModelError as error:
        raise SimulationError(f"{stages} stages, {rings} rings: {error}") from None
    point = {"stages": stages, "rings": rings, "f0": f0 * 1e6, "kd": kd * 1e6, "word": word}
    timing = setting.restart(corner, point)

    params = {
        "ref_mhz": REF_MHZ, "ratio": FIT_RATIO, "target_mhz": TARGET_MHZ,
        "operating_stages": stages, "operating_rings": rings,
        "step_ps": step / PS, "div_delay_ps": timing["div_delay"] / PS, "start_delay_ps": timing["first_dco"] / PS,
        "retime_delay_ps": timing["retime_delay"] / PS, "tdc_settle_ps": detector["capture"] / PS,
        "update_delay_ps": loop.UPDATE_DELAY / PS, "drift_pct_per_c": drift_pct,
        "dco": {key: (value[0], value[1]) for key, value in lines.items()},
    }
    fit.check_params(params)
    return params, lines, point


def show_fit(params, lines):
    for (stages, rings), (f0, kd, residual) in sorted(lines.items()):
        print(f"# dco {stages} {rings}: f0 {f0:.3f} MHz, kd {kd:.4f} MHz/LSB, residual {residual:.3f} MHz")
    show({name: params[name] for name in ("step_ps", "div_delay_ps", "start_delay_ps", "retime_delay_ps",
                                          "tdc_settle_ps", "update_delay_ps", "drift_pct_per_c",
                                          "operating_stages", "operating_rings")})
    show({"kd_600_mhz": lines[(int(params["operating_stages"]), int(params["operating_rings"]))][1],
          "line_residual_max_mhz": max(value[2] for value in lines.values())})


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
    """Bandwidth and peaking with the logic's trimmed scale at the fitted plant gain of the codes in use."""
    rings = (regs["codes"] >> 8) & 7
    stages = {1: 3, 2: 5, 3: 7}.get((regs["codes"] >> 12) & 3)
    if stages is None or not 1 <= rings <= 6:
        raise BenchError(f"ratio {ratio}: codes register {regs['codes']} holds no setting")
    gain = fit.plant_gain(params, stages, rings, ratio)
    alpha = fit.update_fraction(params, ratio)
    bandwidth, peaking = fit.closed_loop(regs["mantissa"], regs["exponent"], gain, alpha, params["ref_mhz"] * 1e6)
    print(f"# ratio {ratio}: {stages} stages, {rings} rings, G {gain:.3f}, alpha {alpha:.3f}, "
          f"mantissa {regs['mantissa']}, exponent {regs['exponent']}, trim's G {regs['gain'] / 4096:.3f}")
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
    params, lines, point = fit_corner(corner)
    params_path = (Path(corner.folder) / f"{corner.name or 'corner'}.params").resolve()
    params_path.write_text(fit.format_params(
        params, f"fitted by bench/model.py at the {corner.name} corner ({corner.vdd:g} V, {corner.temp:g} C)"))
    fit.read_params(params_path)
    show_fit(params, lines)
    print(f"# fit took {time.monotonic() - begin:.0f} s", flush=True)

    failures = model_figures(params, params_path)
    if corner.name in NOISE_CORNERS:
        try:
            noise_figures(corner, params, point)
        except (BenchError, SimulationError, ValueError) as error:
            failures.append(str(error))
    print(f"# bench took {time.monotonic() - begin:.0f} s")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.FitError, ValueError, run_loop.ModelError, loop_design.DesignError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
