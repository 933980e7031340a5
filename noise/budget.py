#!/usr/bin/env python3
"""Jitter budget of the loop at 600 MHz with oscillator noise checked on the DCO's transistors."""

import csv
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import setting  # noqa: E402
from bench.ngspice import SimulationError, crossings, read_table, run, show  # noqa: E402
import loop_design  # noqa: E402

BOLTZMANN = 1.380649e-23

REFERENCE = 50e6
TARGET = 600e6
BAND = (10e3, 25e6)
OFFSET_CHECK = 1e6
GRID_POINTS = 4001

BANDWIDTH = 2.0e6
FRACTION_BITS = 4

# ring equation of Hajimiri, Limotyrakis and Lee (IEEE JSSC 1999, section IV)
ETA = 0.75
GAMMA = 2.0 / 3.0

STAGE_NODES = 8
HELD_NODES = tuple(range(1, STAGE_NODES))
LOOP_NODES = {3: (1, 2, 3), 5: (1, 2, 3, 4, 5), 7: (1, 2, 3, 4, 5, 6, 7)}
KICK_NODE = 2

# kicked transient
STEPS = 200
RELEASE = 1e-9
HOLD_FALL = 0.5e-9
LEAD_PERIODS = 3
# kicks every other period, nine about each crossing of the kicked node and one in each gap
KICK_SPACING = 2
EDGE_PHASES = tuple(math.radians(value) for value in range(-40, 41, 10))
GAP_PHASES = 1
TAIL_PERIODS = 2.5
KICK_CHARGE = 5e-15
KICK_WIDTH = 20e-12

# bias points along one cycle of the free run
BIAS_POINTS = 24
NOISE_SWEEP = "dec 5 1k 1g"

SPECTRA = "phase_noise.csv"
ISF_TABLE = "isf.csv"
ISF_COLUMNS = [f"n{index}" for index in range(STAGE_NODES)] + ["vdco", "i_vdco", "kick"]


class NoiseError(SimulationError):
    pass


# loop transfer functions, in time error at the output

@functools.lru_cache(maxsize=8)
def loop_products(alpha, reference=REFERENCE, bandwidth=BANDWIDTH):
    """Kp*G0 and KI*G0 of the tracking gear after the trim, as the gain design places them."""
    return loop_design.tracking(bandwidth, alpha, reference)


def reference_transfer(freq, kpg, kig, alpha, reference=REFERENCE):
    """Reference (and TDC) time error to output time error, low-pass."""
    return loop_design.closed_loop(kpg, kig, alpha, freq, reference)


def dco_transfer(freq, kpg, kig, alpha, reference=REFERENCE):
    """DCO time error to output time error, high-pass."""
    return 1.0 - reference_transfer(freq, kpg, kig, alpha, reference)


def integrated_rms(freq, psd, band=BAND):
    """RMS of a one-sided PSD over the band, by the trapezoid rule on the given grid."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise NoiseError("integrated_rms: frequency and PSD must be equal 1-d arrays")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseError("integrated_rms: the PSD must be finite and not negative")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9) or np.any(np.diff(freq) <= 0):
        raise NoiseError("integrated_rms: the grid must rise and cover the band")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    return math.sqrt(integrate.trapezoid(psd[inside], freq[inside]))


def grid(band=BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


# contributors, each a one-sided PSD of time error in s^2/Hz before the loop

def tdc_psd(freq, step, reference=REFERENCE):
    """TDC quantization, white over the reference's Nyquist band."""
    return np.full_like(np.asarray(freq, dtype=float), step ** 2 / 12 / (reference / 2))


def code_psd(freq, kd, fout, variance, shaped, reference=REFERENCE):
    """Code noise of variance LSB^2 at the DCO input, held for a reference cycle and integrated to time.

    With shaped the noise is the first-order delta-sigma's error, shaped by (1 - 1/z).
    """
    freq = np.asarray(freq, dtype=float)
    ratio = freq / reference
    code = variance / (reference / 2) * np.sinc(ratio) ** 2
    if shaped:
        code = code * (2 * np.sin(np.pi * ratio)) ** 2
    return (kd / fout) ** 2 * code / (2 * np.pi * freq) ** 2


def dither_variance(bits=FRACTION_BITS):
    """Error of a first-order modulator over one LSB, uniform on 2^bits levels."""
    levels = 1 << bits
    return (1 - 1 / levels ** 2) / 12


def fraction_variance(bits=FRACTION_BITS):
    """Rounding of the filter's output to bits fractional bits, in LSB^2."""
    return (2.0 ** -bits) ** 2 / 12


def phase_to_time(ssb, fout):
    """Single-sideband phase noise L (1/Hz) to one-sided time-error PSD."""
    return 2 * np.asarray(ssb, dtype=float) / (2 * np.pi * fout) ** 2


def ring_equation(offset, f0, stages, vdd, current, vth, temperature, eta=ETA, gamma=GAMMA):
    """L(offset) of a single-ended ring: 8/(3 eta) kT/P VDD/Vchar (f0/offset)^2, P = N VDD I."""
    for name, value in (("f0", f0), ("stages", stages), ("vdd", vdd), ("current", current)):
        if not value > 0:
            raise NoiseError(f"ring_equation: {name} must be positive, got {value}")
    overdrive = vdd / 2 - vth
    if not overdrive > 0:
        raise NoiseError(f"ring_equation: threshold {vth:.3f} V leaves no overdrive at VDD/2")
    power = stages * vdd * current
    vchar = overdrive / gamma
    kelvin = temperature + 273.15
    offset = np.asarray(offset, dtype=float)
    return 8 / (3 * eta) * BOLTZMANN * kelvin / power * vdd / vchar * (f0 / offset) ** 2


def contributors(freq, inputs):
    """Output time-error PSD of each contributor, through the loop."""
    kpg, kig, alpha = inputs["kpg"], inputs["kig"], inputs["alpha"]
    low = np.abs(reference_transfer(freq, kpg, kig, alpha)) ** 2
    high = np.abs(dco_transfer(freq, kpg, kig, alpha)) ** 2
    fout = inputs["fout"]
    ring = ring_equation(freq, inputs["f0"], inputs["stages"], inputs["vdd"], inputs["current"],
                         inputs["vth"], inputs["temperature"])
    return {
        "dither": high * code_psd(freq, inputs["kd"], fout, dither_variance(), True),
        "dco_quantization": high * code_psd(freq, inputs["kd"], fout, fraction_variance(), False),
        "tdc": low * tdc_psd(freq, inputs["step"]),
        "oscillator": high * phase_to_time(ring, fout),
    }


def budget(inputs, freq=None):
    """RMS jitter of each contributor and their root sum of squares, in seconds."""
    freq = grid() if freq is None else freq
    parts = {name: integrated_rms(freq, psd) for name, psd in contributors(freq, inputs).items()}
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


# free and kicked transients

def rising_edges(time, wave, level):
    edges = crossings(time, wave, level, True)
    if edges.size < 3:
        raise NoiseError(f"{edges.size} rising edges, the ring did not run")
    return edges


def kick_phases(fall, near=EDGE_PHASES, between=GAP_PHASES):
    """Kick phases after the kicked node's rising crossing: dense about both crossings, sparse between them.

    fall is the phase of the falling crossing. The result rises from 0 to below 2 pi.
    """
    if not 0.3 * math.pi < fall < 1.7 * math.pi:
        raise NoiseError(f"falling crossing at {math.degrees(fall):.0f} degrees, not inside the cycle")
    phases = [edge + offset for edge in (0.0, fall) for offset in near]
    ends = [(max(near), fall + min(near)), (fall + max(near), 2 * math.pi + min(near))]
    for low, high in ends:
        if high <= low:
            raise NoiseError("the kicks about the two crossings overlap")
        phases += [low + (high - low) * part / (between + 1) for part in range(1, between + 1)]
    return np.sort(np.mod(phases, 2 * math.pi))


def kick_plan(edges, first_period, phases, spacing=KICK_SPACING):
    """Kick j at phases[j] of the period that starts at edge first_period + spacing * j."""
    edges = np.asarray(edges, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 1 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 2 * math.pi:
        raise NoiseError("kick phases must rise from 0 to below 2 pi")
    last = first_period + spacing * (phases.size - 1) + spacing + 1
    if last >= edges.size:
        raise NoiseError(f"the free run has {edges.size} edges, {last + 1} needed for the kicks")
    plan = []
    for index, phase in enumerate(phases):
        period = first_period + spacing * index
        start, stop = edges[period], edges[period + 1]
        plan.append({"period": period, "phase": float(phase),
                     "time": start + phase / (2 * math.pi) * (stop - start)})
    return plan


def kick_pwl(plan, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Triangular current pulses of the given charge, as PWL corners in volts (amperes at gain 1)."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for kick in plan:
        start = kick["time"] - width / 2
        if start <= points[-1][0]:
            raise NoiseError("kick_pwl: kicks overlap")
        points += [(start, 0.0), (kick["time"], peak), (start + width, 0.0)]
    return points


def kick_charges(time, kick, plan, gain, width=KICK_WIDTH):
    """Charge of each kick from the saved kick waveform."""
    time = np.asarray(time, dtype=float)
    kick = np.asarray(kick, dtype=float) * gain
    charges = []
    for item in plan:
        inside = (time >= item["time"] - width) & (time <= item["time"] + width)
        if np.count_nonzero(inside) < 3:
            raise NoiseError(f"kick at {item['time'] * 1e9:.3f} ns has under three time points")
        charges.append(integrate.trapezoid(kick[inside], time[inside]))
    return np.array(charges)


def phase_shifts(free_edges, kicked_edges, plan, width=KICK_WIDTH):
    """Phase step of the ring (radians, positive when the edges come earlier) caused by each kick.

    The kicked run's time offset is read at the last edge before the first kick and then at the
    first edge a whole period after each kick, which must come before the next kick starts.
    """
    free_edges = np.asarray(free_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    count = min(free_edges.size, kicked_edges.size)
    if count < 3:
        raise NoiseError(f"{count} edges in the runs")
    free_edges, kicked_edges = free_edges[:count], kicked_edges[:count]
    period = float(np.median(np.diff(free_edges)))
    before = np.flatnonzero(free_edges < plan[0]["time"] - width)
    if before.size == 0:
        raise NoiseError("no edge before the first kick")
    readings = [before[-1]]
    for index, item in enumerate(plan):
        after = np.flatnonzero(free_edges >= item["time"] + period)
        if after.size == 0:
            raise NoiseError(f"no edge a period after the kick at {item['time'] * 1e9:.3f} ns")
        if index + 1 < len(plan) and free_edges[after[0]] > plan[index + 1]["time"] - width:
            raise NoiseError("a kick comes before the ring has settled from the one before")
        readings.append(after[0])
    offsets = kicked_edges[readings] - free_edges[readings]
    if abs(offsets[0]) > 1e-15:
        raise NoiseError(f"the two runs differ by {offsets[0] * 1e12:.4f} ps before the first kick")
    return -2 * math.pi * np.diff(offsets) / period


def supply_charge(time, current, start, stop):
    """Charge drawn through the supply sense between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise NoiseError("supply_charge: too few points in the window")
    charge = integrate.trapezoid(np.asarray(current, dtype=float)[inside], time[inside])
    if not charge > 0:
        raise NoiseError(f"supply_charge: the DCO draws no charge ({charge:.3g} C)")
    return charge


def bias_points(time, waves, start, stop, count=BIAS_POINTS):
    """Stage-node voltages at count evenly spaced points of the cycle from start to stop, with their slopes."""
    times = start + (stop - start) * np.arange(count) / count
    volts = np.array([[np.interp(at, time, waves[f"n{node}"]) for node in range(STAGE_NODES)] for at in times])
    step = (stop - start) / (4 * count)
    slopes = np.array([[np.interp(at + step, time, waves[f"n{node}"]) - np.interp(at - step, time, waves[f"n{node}"])
                        for node in range(STAGE_NODES)] for at in times])
    return times, volts, slopes


# .noise at the bias points

def noise_script(volts, vth_point, sweep=NOISE_SWEEP, nodes=HELD_NODES):
    """Control block that holds the stage nodes at each bias point and runs .noise on each node."""
    lines = [".control", "set num_threads=1", "set wr_singlescale"]
    for point, row in enumerate(volts):
        lines += [f"alter vstage{node} dc = {row[node]:.6f}" for node in HELD_NODES]
        if point == vth_point:
            lines += ["op",
                      "print @n.xdco.xring0.xminput_n2.nsg13_lv_nmos[vth] @n.xdco.xring0.xminput_p2.nsg13_lv_pmos[vth]",
                      "print v(xdco.xgate.run)"]
        for node in nodes:
            lines += [f"noise v(sense{node}) vstage{node} {sweep}",
                      "setplot previous",
                      f"wrdata noise_{point}_{node}.txt onoise_spectrum",
                      "destroy all"]
    lines += [".endc", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """Frequency and one-sided current PSD (A^2/Hz) from a wrdata file of onoise_spectrum at 1 V/A."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise NoiseError(f"{path}: no noise spectrum")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise NoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected a spectrum")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(freq > 0) and np.all(np.diff(freq) > 0) and np.all(density >= 0)):
        raise NoiseError(f"{path}: frequencies must rise and densities be finite and not negative")
    return freq, density ** 2


def printed_value(text, name):
    """A value that ngspice printed as 'name = value'; absent or garbled raises."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise NoiseError(f"ngspice printed {name} {len(found)} times")
    return float(found[0])


# impulse sensitivity and the estimate from it

def periodic_interp(phase, at_phase, values):
    phase = np.mod(np.asarray(phase, dtype=float), 2 * math.pi)
    order = np.argsort(at_phase)
    return np.interp(phase, np.asarray(at_phase)[order], np.asarray(values)[order], period=2 * math.pi)


def isf_estimate(offset, isf_phase, isf, bias_phase, node_delay, white, flicker, rising):
    """L(offset) from the ISF of the kicked node, in rad/C, and each node's noise current at the bias points.

    node_delay[k] is the phase by which node k's rising edge follows the kicked node's, and node k is
    taken to have the kicked node's ISF moved by that phase. white[p, k] is the white PSD at bias point
    p, flicker[p, k, f] the part above it at each offset, and rising[p, k] whether node k rises there.
    Flicker of the pull-up and the pull-down of a node is taken as independent, each over its half.
    """
    offset = np.asarray(offset, dtype=float)
    bias_phase = np.asarray(bias_phase, dtype=float)
    total_white = 0.0
    total_flicker = np.zeros_like(offset)
    for node, delay in enumerate(node_delay):
        gamma = periodic_interp(bias_phase - delay, isf_phase, isf)
        total_white += np.mean(gamma ** 2 * white[:, node])
        for half in (rising[:, node], ~rising[:, node]):
            weight = gamma * half
            total_flicker += np.mean(weight[:, None] * np.sqrt(flicker[:, node, :]), axis=0) ** 2
    phase_psd = (total_white + total_flicker) / (2 * np.pi * offset) ** 2
    return phase_psd / 2, total_white, total_flicker


# corner and runs

class Setup:
    """What the decks need of a corner: header, netlist, run folder, supply and temperature."""

    def __init__(self, header, netlist, workdir, corner):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(workdir)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise NoiseError(f"{path}: no such file")
        text = self.header.read_text()
        self.name = getattr(corner, "name", corner)
        self.vdd = float(getattr(corner, "vdd", None) or header_value(text, r"\.param\s+vdd\s*=\s*([-+\d.eE]+)", "vdd"))
        temp = getattr(corner, "temp", None)
        self.temp = float(temp if temp is not None else header_value(text, r"^\s*\.temp\s+([-+\d.eE]+)", ".temp"))
        self.folder.mkdir(parents=True, exist_ok=True)

    def kit(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "kit.spice").write_text(f".include {self.header}\n.include {self.netlist}\n")
        # outside signoff the kit's start-up file goes beside the deck, or the PSP models do not load
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if "SPICE_USERINIT_DIR" not in os.environ and spiceinit.is_file() and not (folder / ".spiceinit").exists():
            (folder / ".spiceinit").write_text(spiceinit.read_text())
        return folder


def header_value(text, pattern, name):
    found = re.findall(pattern, text, re.I | re.M)
    if len(found) != 1:
        raise NoiseError(f"the header sets {name} {len(found)} times")
    return float(found[0])


def run_isf(setup, point, plan=None, gain=0.0, name="ring_free"):
    folder = setup.kit(setup.folder / name)
    code = point["word"] >> FRACTION_BITS
    period = 1 / (point["f0"] + point["kd"] * code)
    kicks = 2 * (len(EDGE_PHASES) + GAP_PHASES)
    stop = RELEASE + (LEAD_PERIODS + KICK_SPACING * kicks + TAIL_PERIODS) * period
    points = kick_pwl(plan) if plan else [(0.0, 0.0), (stop, 0.0)]
    (folder / "kicks.spice").write_text("vkick kick 0 pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")\n")
    params = {**setting.code_params(point["stages"], point["rings"], code), "hold_fall": HOLD_FALL,
              "release": RELEASE, "edge": setting.REF_EDGE, "tmax": period / STEPS, "tstop": stop,
              "kick_gain": gain}
    table = folder / "ring_isf.txt"
    table.unlink(missing_ok=True)
    run("bench/ring_isf.sp", folder, params, log="ngspice.log")
    return increasing(read_table(table, ISF_COLUMNS))


def increasing(table):
    """The table without points whose time repeats the one before.

    wrdata prints the last steps before tstop with equal times, so those repeats are dropped.
    """
    time = table["time"]
    step = np.diff(time)
    if np.any(step < 0) or np.count_nonzero(step == 0) > 10:
        raise NoiseError("the transient's time column goes back or stalls")
    keep = np.concatenate(([True], step > 0))
    return {name: values[keep] for name, values in table.items()}


def run_noise(setup, point, volts, vth_point, nodes):
    folder = setup.kit(setup.folder / "ring_noise")
    for old in folder.glob("noise_*.txt"):
        old.unlink()
    code = point["word"] >> FRACTION_BITS
    params = {**setting.code_params(point["stages"], point["rings"], code),
              **{f"stage{node}": f"{volts[0][node]:.6f}" for node in HELD_NODES}}
    (folder / "points.spice").write_text(noise_script(volts, vth_point, nodes=nodes))
    run("bench/ring_noise.sp", folder, params, log="ngspice.log")
    log = (folder / "ngspice.log").read_text()
    vth_n = printed_value(log, "@n.xdco.xring0.xminput_n2.nsg13_lv_nmos[vth]")
    vth_p = printed_value(log, "@n.xdco.xring0.xminput_p2.nsg13_lv_pmos[vth]")
    if printed_value(log, "v(xdco.xgate.run)") < setup.vdd / 2:
        raise NoiseError("the start gate's latch settled stopped in the .noise deck")
    spectra = {}
    for index in range(len(volts)):
        for node in nodes:
            spectra[(index, node)] = read_spectrum(folder / f"noise_{index}_{node}.txt")
    return spectra, (abs(vth_n) + abs(vth_p)) / 2


def time_to_phase(psd, fout):
    """One-sided time-error PSD to single-sideband phase noise L in dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(psd) * (2 * np.pi * fout) ** 2 / 2, 1e-300))


def write_spectra(path, freq, inputs, estimate):
    """Output phase noise of each contributor and the free ring's two estimates, for the plot."""
    parts = contributors(freq, inputs)
    columns = {name: time_to_phase(psd, inputs["fout"]) for name, psd in parts.items()}
    columns["total"] = time_to_phase(sum(parts.values()), inputs["fout"])
    high = np.abs(dco_transfer(freq, inputs["kpg"], inputs["kig"], inputs["alpha"])) ** 2
    columns["oscillator_isf"] = time_to_phase(high * phase_to_time(estimate, inputs["fout"]), inputs["fout"])
    columns["ring_free"] = 10 * np.log10(ring_equation(freq, inputs["f0"], inputs["stages"], inputs["vdd"],
                                                       inputs["current"], inputs["vth"], inputs["temperature"]))
    columns["isf_free"] = 10 * np.log10(estimate)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *columns])
        for index, offset in enumerate(freq):
            writer.writerow([f"{offset:.6g}", *(f"{values[index]:.3f}" for values in columns.values())])


def write_isf(path, check):
    """Each kick's phase, charge and ISF, the last normalized to C * VDD."""
    scale = check["vdco"] * check["capacitance"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_deg", "charge_fc", "isf_rad_per_pc", "isf_normalized"])
        for phase, charge, value in zip(check["kick_phase"], check["charges"], check["isf"]):
            writer.writerow([f"{math.degrees(phase):.1f}", f"{charge * 1e15:.4f}", f"{value * 1e-12:.5g}",
                             f"{value * scale:.4f}"])


class Folder:
    """The attributes of a corner that the fits of bench/setting.py read."""

    def __init__(self, setup, name):
        self.folder = setup.kit(setup.folder / name)
        self.header, self.netlist, self.vdd, self.name = setup.header, setup.netlist, setup.vdd, setup.name


def operating_point(setup):
    corner = Folder(setup, "setting")
    return setting.operating_point(
        lambda stages, rings, fine, least: setting.dco_frequency(corner, stages, rings, fine, least), TARGET)


def node_delays(time, waves, reference_edge, period, nodes, level):
    """Phase by which each node's first rising edge after reference_edge follows it."""
    delays = []
    for node in nodes:
        edges = crossings(time, waves[f"n{node}"], level, True)
        later = edges[edges >= reference_edge]
        if later.size == 0:
            raise NoiseError(f"node n{node} has no rising edge in the measured cycle")
        delays.append(2 * math.pi * ((later[0] - reference_edge) / period % 1.0))
    return np.array(delays)


def split_flicker(freq, psd, white_at, offsets):
    """White level at white_at and the part above it at each offset, from one .noise spectrum."""
    logf, logs = np.log(freq), np.log(np.maximum(psd, 1e-60))
    if not (freq[0] <= offsets[0] and white_at <= freq[-1]):
        raise NoiseError("the .noise sweep does not cover the offsets and the oscillation frequency")
    white = float(np.exp(np.interp(math.log(white_at), logf, logs)))
    total = np.exp(np.interp(np.log(offsets), logf, logs))
    return white, np.maximum(total - white, 0.0)


def oscillator_check(setup, point, offsets):
    """Ring-equation inputs from the free run, and the phase noise from .noise and the ISF."""
    free = run_isf(setup, point)
    time = free["time"]
    vdco = float(np.mean(free["vdco"][time > RELEASE]))
    level = vdco / 2
    edges = rising_edges(time, free[f"n{KICK_NODE}"], level)
    edges = edges[edges > RELEASE]
    falls = crossings(time, free[f"n{KICK_NODE}"], level, False)
    start, stop = edges[LEAD_PERIODS - 1], edges[LEAD_PERIODS]
    fall = falls[(falls > start) & (falls < stop)]
    if fall.size != 1:
        raise NoiseError(f"the kicked node falls {fall.size} times in one cycle")
    plan = kick_plan(edges, LEAD_PERIODS, kick_phases(2 * math.pi * (fall[0] - start) / (stop - start)))

    # period, charge and bias points over the cycle before the first kick
    period = stop - start
    f0 = 1 / period
    charge = supply_charge(time, free["i_vdco"], start, stop)
    capacitance = charge / (STAGE_NODES * vdco)
    stages = point["stages"]
    delay = 1 / (2 * stages * f0)
    current = vdco * capacitance / delay
    times, volts, slopes = bias_points(time, free, start, stop)
    nodes = LOOP_NODES[stages]
    delays = node_delays(time, free, start, period, nodes, level)

    # kicked run
    kicked = run_isf(setup, point, plan, 1.0, "ring_kicked")
    if kicked["time"].size < 10:
        raise NoiseError("the kicked run is empty")
    kicked_edges = rising_edges(kicked["time"], kicked[f"n{KICK_NODE}"], level)
    kicked_edges = kicked_edges[kicked_edges > RELEASE]
    charges = kick_charges(kicked["time"], kicked["kick"], plan, 1.0)
    if np.any(np.abs(charges / KICK_CHARGE - 1) > 0.1):
        raise NoiseError(f"kick charges {charges.min():.3g} to {charges.max():.3g} C, {KICK_CHARGE:.3g} C asked")
    shifts = phase_shifts(edges, kicked_edges, plan)
    kick_phase = np.array([item["phase"] for item in plan])
    isf = shifts / charges

    # .noise at the bias points; the point nearest mid-swing of n1 gives the threshold
    vth_point = int(np.argmin(np.abs(volts[:, 1] - level)))
    spectra, vth = run_noise(setup, point, volts, vth_point, nodes)
    bias_phase = 2 * math.pi * (times - start) / period
    white = np.zeros((len(times), len(nodes)))
    flicker = np.zeros((len(times), len(nodes), len(offsets)))
    for index in range(len(times)):
        for column, node in enumerate(nodes):
            white[index, column], flicker[index, column] = split_flicker(*spectra[(index, node)], f0, offsets)
    rising = slopes[:, list(nodes)] > 0
    estimate, white_sum, _ = isf_estimate(offsets, kick_phase, isf, bias_phase, delays, white, flicker, rising)

    return {"f0": f0, "vdco": vdco, "capacitance": capacitance, "delay": delay, "current": current,
            "vth": vth, "stages": stages, "isf": isf, "kick_phase": kick_phase, "charges": charges,
            "estimate": estimate, "white": white, "flicker": flicker, "bias_phase": bias_phase,
            "node_delays": delays, "white_sum": white_sum, "offsets": offsets}


def noise_figures(header, netlist, workdir, corner, step=None, alpha=None, point=None):
    """Jitter budget at the corner, with its own DCO and TDC runs.

    step (TDC step in seconds), alpha (update fraction) and point (bench/setting.py's operating
    point at 600 MHz) may come from the caller, which saves their runs.
    """
    setup = Setup(header, netlist, workdir, corner)
    if point is None:
        point = operating_point(setup)
    missing = {"stages", "rings", "word", "f0", "kd"} - set(point)
    if missing:
        raise NoiseError(f"the operating point lacks {', '.join(sorted(missing))}")
    if step is None:
        step = setting.tdc_step(Folder(setup, "tdc"))
    if not 5e-12 < step < 200e-12:
        raise NoiseError(f"TDC step {step * 1e12:.1f} ps is not a TDC step")
    if alpha is None:
        defaults = loop_design.arguments([])
        alpha = loop_design.update_fraction(REFERENCE, defaults.done_ns * 1e-9, defaults.update_ns * 1e-9)
    kpg, kig = loop_products(alpha)

    freq = grid()
    offsets = np.concatenate((freq, [OFFSET_CHECK]))
    check = oscillator_check(setup, point, offsets)
    ring = ring_equation(OFFSET_CHECK, check["f0"], check["stages"], check["vdco"], check["current"],
                         check["vth"], setup.temp)
    delta = 10 * math.log10(ring / check["estimate"][-1])

    inputs = {"kpg": kpg, "kig": kig, "alpha": alpha, "fout": TARGET, "kd": point["kd"], "step": step,
              "f0": check["f0"], "stages": check["stages"], "vdd": check["vdco"], "current": check["current"],
              "vth": check["vth"], "temperature": setup.temp}
    parts = budget(inputs, freq)
    isf_jitter = integrated_rms(freq, np.abs(dco_transfer(freq, kpg, kig, alpha)) ** 2
                                * phase_to_time(check["estimate"][:-1], TARGET))
    uniform = 2 * np.pi * np.arange(360) / 360
    isf = periodic_interp(uniform, check["kick_phase"], check["isf"]) * check["vdco"] * check["capacitance"]
    white_only = check["white_sum"] / (2 * np.pi * OFFSET_CHECK) ** 2 / 2
    parts_isf = math.sqrt(parts["total"] ** 2 - parts["oscillator"] ** 2 + isf_jitter ** 2)
    write_spectra(setup.folder / SPECTRA, freq, inputs, check["estimate"][:-1])
    write_isf(setup.folder / ISF_TABLE, check)
    return {
        # the ring equation reads 16 dB under .noise and the ISF, so the larger oscillator estimate sets the figure
        "jitter_ps": max(parts["total"], parts_isf) * 1e12,
        "jitter_ring_ps": parts["total"] * 1e12,
        "osc_noise_delta_db": delta,
        "dither_ps": parts["dither"] * 1e12,
        "dco_quantization_ps": parts["dco_quantization"] * 1e12,
        "tdc_ps": parts["tdc"] * 1e12,
        "oscillator_ps": parts["oscillator"] * 1e12,
        "oscillator_isf_ps": isf_jitter * 1e12,
        "ring_l1m_dbc": 10 * math.log10(ring),
        "isf_l1m_dbc": 10 * math.log10(check["estimate"][-1]),
        "isf_white_l1m_dbc": 10 * math.log10(white_only),
        "jitter_isf_ps": parts_isf * 1e12,
        "f0_mhz": check["f0"] / 1e6,
        "stage_delay_ps": check["delay"] * 1e12,
        "node_c_ff": check["capacitance"] * 1e15,
        "stage_current_ua": check["current"] * 1e6,
        "vth_v": check["vth"],
        "isf_rms": float(np.sqrt(np.mean(isf ** 2))),
        "isf_dc": float(np.mean(isf)),
        "isf_max": float(np.max(np.abs(isf))),
        "kd_mhz": point["kd"] / 1e6,
        "step_ps": step * 1e12,
        "alpha": alpha,
        "kpg": kpg,
        "kig": kig,
        "stages_600": point["stages"],
        "rings_600": point["rings"],
        "code_600": point["word"] >> FRACTION_BITS,
    }


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"not run by signoff: {' '.join(missing)} unset")
    corner = os.environ.get("SIGNOFF_CORNER", "typ")

    class Corner:
        name = corner
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
        temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None

    figures = noise_figures(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            Path(os.environ["SIGNOFF_DIR"]) / "noise", Corner)
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
