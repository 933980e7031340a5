#!/usr/bin/env python3
"""Runs the real-number loop model at the operating setting from preset codes and a phase error."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_design  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

SCALARS = ("ref_mhz", "ratio", "target_mhz", "operating_stages", "operating_rings", "step_ps",
           "div_delay_ps", "start_delay_ps", "retime_delay_ps", "tdc_settle_ps", "update_delay_ps")
OPTIONAL = ("drift_pct_per_c",)
SOURCES = ("model/model_params.sv", "model/dco_model.sv", "model/divider_model.sv", "model/dco_path_model.sv",
           "model/retime_model.sv", "model/pfd_tdc_model.sv", "model/loop_tb.sv", "bench/loop_logic.sv",
           "rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/fine_dither.sv", "rtl/loop_core.sv")
CYCLE = re.compile(r"^cycle (\d+) error_ps (\S+) word (\d+) fine (\d+)$")
DONE = re.compile(r"^done (\d+)$")

# tracking bandwidth of the gain design
BANDWIDTH_HZ = 2.0e6


class ModelError(RuntimeError):
    pass


def read_params(path):
    """Scalars by name and the DCO lines by (stages, rings), as the model's package reads them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    params = {"dco": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "dco":
                if len(fields) != 5:
                    raise ValueError
                stages, rings = int(fields[1]), int(fields[2])
                f0, kd = float(fields[3]), float(fields[4])
                if stages not in (3, 5, 7) or not 1 <= rings <= 6 or f0 <= 0 or kd <= 0:
                    raise ValueError
                params["dco"][(stages, rings)] = (f0, kd)
            elif fields[0] in SCALARS + OPTIONAL and len(fields) == 2:
                params[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {' '.join(missing)}")
    setting = (int(params["operating_stages"]), int(params["operating_rings"]))
    if setting not in params["dco"]:
        raise ModelError(f"{path}: no dco line for the operating setting {setting}")
    return params


def write_params(path, params):
    """Writes a parameter file that read_params reads back to the same values."""
    missing = [name for name in SCALARS if name not in params]
    if missing or not params.get("dco"):
        raise ModelError(f"cannot write parameters: missing {' '.join(missing) or 'dco lines'}")
    lines = []
    for name in SCALARS:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelError(f"cannot write parameters: {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    for (stages, rings), (f0, kd) in sorted(params["dco"].items()):
        lines.append(f"dco {stages} {rings} {f0:.9g} {kd:.9g}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return read_params(path)


def operating_line(params):
    setting = (int(params["operating_stages"]), int(params["operating_rings"]))
    return params["dco"][setting]


def design(params):
    """Plant gain, update fraction and the trimmed scale for the parameters, as the logic is preset with them."""
    f0, kd = operating_line(params)
    fref = params["ref_mhz"] * 1e6
    fout = params["target_mhz"] * 1e6
    if abs(fout - params["ratio"] * fref) > 1.0:
        raise ModelError(f"target {params['target_mhz']} MHz is not ratio times the reference")
    step = params["step_ps"] * 1e-12

    gain = loop_design.plant_gain(kd * 1e6, step, fout, fref)
    alpha = loop_design.update_fraction(fref, params["tdc_settle_ps"] * 1e-12, params["update_delay_ps"] * 1e-12)
    kpg, _ = loop_design.tracking(BANDWIDTH_HZ, alpha, fref)
    mantissa, exponent = loop_design.nearest_scale(kpg / gain)
    kp, ki = loop_design.scale_gains(mantissa, exponent)
    return {"gain": gain, "alpha": alpha, "mantissa": mantissa, "exponent": exponent, "kpg": kp * gain,
            "kig": ki * gain}


def preset_word(f0_mhz, kd_mhz, target_mhz):
    """8.4 fine word that puts the fitted line on the target frequency."""
    code = (target_mhz - f0_mhz) / kd_mhz
    word = round(code * 16)
    if not 0 <= word <= 4095:
        raise ModelError(f"target {target_mhz} MHz needs fine code {code:.2f}, outside 0 to 255")
    return word


def reference_shift(params, word, error_ps):
    """Shift of the reference after its release edge that makes the first divided edge late by error_ps."""
    f0, kd = operating_line(params)
    frequency = f0 + kd * (word >> 4)
    first_edge = params["start_delay_ps"] + params["ratio"] * 1e6 / frequency + params["div_delay_ps"]
    shift = first_edge - 1e6 / params["ref_mhz"] - error_ps
    if abs(shift) > 0.5e6 / params["ref_mhz"]:
        raise ModelError(f"reference shift {shift:.1f} ps is over half a period")
    return shift


def logic_plusargs(params, gains, word, hold_edges, acquire=False):
    """Plusargs of bench/loop_logic.sv that preset the codes and the trimmed scale."""
    return {
        "fine": word, "rings": int(params["operating_rings"]), "stages": int(params["operating_stages"]),
        "mantissa": gains["mantissa"], "exponent": gains["exponent"],
        "hold_edges": hold_edges, "acquire": int(acquire),
    }


def parse_cycles(text):
    """(error in ps, fine word, fine code) of every cycle, cycle 1 first; the run must have ended on its own count."""
    cycles = []
    done = None
    for line in text.splitlines():
        line = line.strip()
        match = CYCLE.match(line)
        if match:
            cycle = int(match.group(1))
            if cycle != len(cycles) + 1:
                raise ModelError(f"cycle {cycle} out of order after {len(cycles)}")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ModelError(f"cycle {cycle}: error {match.group(2)}")
            cycles.append((value, int(match.group(3)), int(match.group(4))))
            continue
        match = DONE.match(line)
        if match:
            done = int(match.group(1))
    if not cycles:
        raise ModelError("no phase errors in the run")
    if done != len(cycles):
        raise ModelError(f"run ended after {len(cycles)} cycles without its end line")
    return cycles


def parse_run(text):
    """Phase errors in ps, cycle 1 first; the run must have ended on its own count."""
    return [error for error, _, _ in parse_cycles(text)]


def settling_cycle(errors, threshold_ps):
    """First cycle from which every |error| stays within the threshold."""
    if not errors:
        raise ModelError("no phase errors")
    if abs(errors[-1]) > threshold_ps:
        raise ModelError(f"not settled: last error {errors[-1]:.1f} ps")
    cycle = len(errors)
    while cycle > 1 and abs(errors[cycle - 2]) <= threshold_ps:
        cycle -= 1
    return cycle


def lock_error(errors, window, settled):
    """Largest |error| over the last window cycles, which must all follow the settling cycle."""
    if window < 1 or len(errors) < window:
        raise ModelError(f"{len(errors)} cycles, hold window of {window}")
    if settled > len(errors) - window + 1:
        raise ModelError(f"settled at cycle {settled}, too late for a hold window of {window}")
    return max(abs(value) for value in errors[-window:])


def build(vvp):
    """Compiles the model bench into vvp."""
    vvp = Path(vvp)
    command = ["iverilog", "-g2012", "-s", "loop_tb", "-o", str(vvp)] + list(SOURCES)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    return vvp


def simulate(vvp, params_path, plusargs, shift_ps, cycles):
    """Runs the model bench and returns its cycles as parse_cycles gives them."""
    vvp = Path(vvp)
    if not vvp.is_file():
        raise ModelError(f"{vvp}: not built (make model)")
    arguments = {"params": str(params_path), **plusargs, "ref_shift_ps": f"{shift_ps:.3f}", "cycles": cycles}
    command = ["vvp", "-n", str(vvp)] + [f"+{key}={value}" for key, value in arguments.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise ModelError(f"vvp exited with {done.returncode}")
    return parse_cycles(done.stdout)


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="model/typ.params")
    parser.add_argument("--vvp", default="build/model/loop_tb.vvp")
    parser.add_argument("--error-ps", type=float, default=300.0, help="first phase error, divided clock late")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--window", type=int, default=32)
    parser.add_argument("--threshold-ps", type=float, default=150.0)
    parser.add_argument("--hold-edges", type=int, default=2)
    parser.add_argument("--acquire", action="store_true", help="run in the fast gear with the coarse count")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    params_path = ROOT / args.params
    params = read_params(params_path)
    f0, kd = operating_line(params)
    gains = design(params)
    word = preset_word(f0, kd, params["target_mhz"])
    shift = reference_shift(params, word, args.error_ps)
    plusargs = logic_plusargs(params, gains, word, args.hold_edges, args.acquire)
    errors = [error for error, _, _ in simulate(ROOT / args.vvp, params_path, plusargs, shift, args.cycles)]

    for cycle, value in enumerate(errors, 1):
        print(f"cycle {cycle:3d} {value:9.2f} ps")
    settled = settling_cycle(errors, args.threshold_ps)
    print(f"plant_gain = {gains['gain']:.4f}")
    print(f"update_fraction = {gains['alpha']:.4f}")
    print(f"preset_word = {word}")
    for name in ("mantissa", "exponent", "kpg", "kig"):
        print(f"{name} = {gains[name]:.6g}")
    print(f"first_error_ps = {errors[0]:.2f}")
    print(f"settle_cycle = {settled}")
    print(f"lock_error_ps = {lock_error(errors, args.window, settled):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, loop_design.DesignError) as error:
        print(f"run_loop: {error}", file=sys.stderr)
        sys.exit(1)
