#!/usr/bin/env python3
"""PI gains of the loop filter, placed directly on the closed loop in z with the loop's whole latency."""

import argparse
import math
import sys

import numpy as np

# the fine word loads on the done edge after the one that registered its comparison
LATENCY = 1

# Kp = (1 + mantissa / 8) 2^-exponent fine LSB per TDC step
MANTISSA_STEPS = 8
SCALE_CODES = 8
UNTRIMMED = (4, 5)
TRACK_KI_SHIFT = 6
FAST_KI_SHIFT = 5

# a coarse count is one DCO period, which the filter weighs as 64 TDC steps
COARSE_STEPS = 64

DESIGN_GAIN = 0.65
TRIM_ERROR = 0.25
SWEEP_GAINS = (0.3, 0.45, 0.65, 1.0, 1.5, 2.0, 2.4, 3.0, 4.4)

# largest plant gain over corners, ratios and settings with 25% margin, for the fast corner at N = 8
# with the fine bank 40% wider than on the first cut
G_MAX = 4.4
FAST_KPG_MAX = 0.5

# the trim measures G over two 16-cycle ramps and takes Kp = constant * step / sum, where the sum in
# half steps is 4 G step
TRIM_SUM_PER_G = 4

# second PFD edge to the done edge (tdc bench, typical), then the word register and code drivers
DONE_NS = 3.5
UPDATE_NS = 0.3


class DesignError(ValueError):
    pass


def plant_gain(kd_hz, step_s, fout_hz, fref_hz):
    """TDC steps of phase per fine LSB per reference cycle."""
    for name, value in (("K_D", kd_hz), ("t_T", step_s), ("f_out", fout_hz), ("f_R", fref_hz)):
        if not value > 0:
            raise DesignError(f"{name} must be positive, got {value}")
    return kd_hz / (step_s * fout_hz * fref_hz)


def update_fraction(fref_hz, done_s, update_s):
    """Part of the period after the whole period of latency that still runs on the old code.

    done_s runs from the second PFD edge to the TDC's done edge, update_s from that edge to the new
    code at the DCO. The word reaches the DCO LATENCY periods plus this fraction after its sample.
    """
    fraction = (done_s + update_s) * fref_hz
    if not 0 <= fraction <= 1:
        raise DesignError(f"code update {fraction:.3f} of a reference period after the done edge")
    return fraction


def characteristic(kpg, kig, alpha, latency=LATENCY):
    """z^(1+L) (z-1)^2 + (alpha + (1-alpha) z)((KpG + KIG) z - KpG), highest power first.

    alpha is the fraction inside the period and L the whole periods of latency.
    """
    update = np.array([1 - alpha, alpha])
    if kig == 0:
        # the filter's pole at z = 1 goes with the integral path
        loop = np.polymul(np.poly1d([1.0] + [0.0] * (1 + latency)), [1.0, -1.0]).coeffs
        return np.polyadd(loop, kpg * update)
    loop = np.polymul(np.poly1d([1.0] + [0.0] * (1 + latency)), [1.0, -2.0, 1.0]).coeffs
    return np.polyadd(loop, np.polymul(update, [kpg + kig, -kpg]))


def closed_loop(kpg, kig, alpha, freq_hz, fref_hz, latency=LATENCY):
    """Reference phase to divided phase."""
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    plant = (alpha + (1 - alpha) * z) / (z ** (1 + latency) * (z - 1))
    filter_ = kpg + kig * z / (z - 1)
    loop = filter_ * plant
    return loop / (1 + loop)


def is_stable(kpg, kig, alpha, latency=LATENCY):
    return bool(np.all(np.abs(np.roots(characteristic(kpg, kig, alpha, latency))) < 1))


def bandwidth_peaking(kpg, kig, alpha_fraction, fref_hz, latency=LATENCY, points=5000):
    """-3 dB frequency of the closed loop and its peak in dB."""
    if not is_stable(kpg, kig, alpha_fraction, latency):
        raise DesignError(f"unstable loop at KpG={kpg:.4g}, KIG={kig:.4g}")
    freq = np.linspace(fref_hz / (2 * points), fref_hz / 2, points)
    level = 20 * np.log10(np.abs(closed_loop(kpg, kig, alpha_fraction, freq, fref_hz, latency)))
    below = np.nonzero(level < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise DesignError("no -3 dB point below half the reference")
    index = below[0]
    f0, f1 = freq[index - 1], freq[index]
    l0, l1 = level[index - 1], level[index]
    bandwidth = f0 + (f1 - f0) * (-3.0 - l0) / (l1 - l0)
    return bandwidth, max(0.0, float(level.max()))


def damping(kpg, kig, alpha, fref_hz, latency=LATENCY):
    """Damping of the two slowest closed-loop poles, mapped to s by z = exp(s/f_R)."""
    poles = np.roots(characteristic(kpg, kig, alpha, latency)).astype(complex)
    if np.any(poles == 0):
        poles = poles[poles != 0]
    s = np.log(poles) * fref_hz
    slow = s[np.argsort(np.abs(s))][:2]
    if np.all(np.abs(slow.imag) < 1e-9 * np.abs(slow)):
        s1, s2 = slow.real
        if s1 * s2 <= 0:
            return -math.inf
        return -(s1 + s2) / (2 * math.sqrt(s1 * s2))
    pole = slow[0] if slow[0].imag > 0 else slow[1]
    return -pole.real / abs(pole)


def _bisect(function, low, high, target, count=50):
    """The argument where an increasing function reaches target."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low > 0 or f_high < 0:
        raise DesignError(f"target {target:.4g} not bracketed by {f_low + target:.4g} .. {f_high + target:.4g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tracking(bandwidth_hz, alpha, fref_hz, latency=LATENCY):
    """KpG and KIG = KpG 2^-7 of the tracking gear for the bandwidth asked for at the design gain."""

    def bandwidth_of(kpg):
        return bandwidth_peaking(kpg, kpg / (1 << TRACK_KI_SHIFT), alpha, fref_hz, latency)[0]

    kpg = _bisect(bandwidth_of, 0.01, 0.4, bandwidth_hz)
    return kpg, kpg / (1 << TRACK_KI_SHIFT)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < SCALE_CODES:
        raise DesignError(f"{name} {value!r} is not a code from 0 to {SCALE_CODES - 1}")
    return int(value)


def scale_gains(mantissa, exponent, fast=False):
    """Kp and KI of a gear in fine LSB per TDC step, KI per cycle, as the filter's shifts and adds give them.

    The fast gear doubles Kp and takes KI = 2 Kp 2^-6.
    """
    kp = (1 + _code("mantissa", mantissa) / MANTISSA_STEPS) / (1 << _code("exponent", exponent))
    if fast:
        return 2 * kp, 2 * kp / (1 << FAST_KI_SHIFT)
    return kp, kp / (1 << TRACK_KI_SHIFT)


def _scales():
    return [(scale_gains(mantissa, exponent)[0], mantissa, exponent)
            for exponent in range(SCALE_CODES) for mantissa in range(SCALE_CODES)]


def nearest_scale(kp):
    """(mantissa, exponent) whose tracking Kp is nearest to kp in log terms."""
    try:
        kp = float(kp)
    except (TypeError, ValueError):
        raise DesignError(f"Kp {kp!r} is not a number") from None
    scales = _scales()
    lowest = min(value for value, _, _ in scales)
    highest = max(value for value, _, _ in scales)
    if not lowest <= kp <= highest:
        raise DesignError(f"Kp {kp:.5g} is outside the trimmed scale's {lowest:.5g} to {highest:.5g}")
    _, mantissa, exponent = min(scales, key=lambda scale: (abs(math.log(scale[0] / kp)), scale[0]))
    return mantissa, exponent


def sweep(kpg, alpha, fref_hz, gains=SWEEP_GAINS, trim_error=TRIM_ERROR, fast=False):
    """Each plant gain G, trimmed through the nearest scale, at -, 0 and + trim error."""
    rows = []
    for gain in gains:
        mantissa, exponent = nearest_scale(kpg / gain)
        kp, ki = scale_gains(mantissa, exponent, fast)
        for error in (-trim_error, 0.0, trim_error):
            actual = gain * (1 + error)
            bandwidth, peak = bandwidth_peaking(kp * actual, ki * actual, alpha, fref_hz)
            rows.append({"gain": gain, "error": error, "mantissa": mantissa, "exponent": exponent,
                         "kpg": kp * actual, "bandwidth": bandwidth, "peaking": peak,
                         "damping": damping(kp * actual, ki * actual, alpha, fref_hz)})
    return rows


def gear(kp, ki, gain, alpha, fref_hz):
    """KpG, KIG, bandwidth, peaking and damping of one gear at plant gain G."""
    bandwidth, peak = bandwidth_peaking(kp * gain, ki * gain, alpha, fref_hz)
    return {"kpg": kp * gain, "kig": ki * gain, "bandwidth": bandwidth, "peaking": peak,
            "damping": damping(kp * gain, ki * gain, alpha, fref_hz)}


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kd-mhz", type=float, default=0.6, help="DCO gain, MHz per fine LSB")
    parser.add_argument("--step-ps", type=float, default=30.0, help="TDC step")
    parser.add_argument("--fout-mhz", type=float, default=600.0)
    parser.add_argument("--fref-mhz", type=float, default=50.0)
    parser.add_argument("--done-ns", type=float, default=DONE_NS, help="second PFD edge to the TDC's done edge")
    parser.add_argument("--update-ns", type=float, default=UPDATE_NS, help="done edge to the new code at the DCO")
    parser.add_argument("--bandwidth-mhz", type=float, default=2.0)
    parser.add_argument("--design-gain", type=float, default=DESIGN_GAIN)
    return parser.parse_args(argv)


def show_gear(label, figures):
    print(f"{label}_kpg = {figures['kpg']:.4f}")
    print(f"{label}_kig = {figures['kig']:.6f}")
    print(f"{label}_bw_mhz = {figures['bandwidth'] / 1e6:.3f}")
    print(f"{label}_peaking_db = {figures['peaking']:.3f}")
    print(f"{label}_damping = {figures['damping']:.3f}")


def show_sweep(rows):
    print(f"{'G':>5} {'m':>2} {'e':>2} {'trim':>5} {'KpG':>6} {'bw MHz':>7} {'peak dB':>8} {'damping':>8}")
    for row in rows:
        print(f"{row['gain']:5.2f} {row['mantissa']:2d} {row['exponent']:2d} {row['error']:+5.2f} {row['kpg']:6.3f} "
              f"{row['bandwidth'] / 1e6:7.3f} {row['peaking']:8.3f} {row['damping']:8.3f}")


def main(argv=None):
    args = arguments(argv)
    fref = args.fref_mhz * 1e6
    fout = args.fout_mhz * 1e6
    gain = plant_gain(args.kd_mhz * 1e6, args.step_ps * 1e-12, fout, fref)
    alpha = update_fraction(fref, args.done_ns * 1e-9, args.update_ns * 1e-9)
    design_gain = args.design_gain

    print(f"plant_gain = {gain:.4f}")
    print(f"latency_periods = {LATENCY + alpha:.4f}")
    print(f"steps_per_period = {1 / (args.step_ps * 1e-12 * fout):.2f}")

    # tracking gear at the design gain
    kpg, kig = tracking(args.bandwidth_mhz * 1e6, alpha, fref)
    print(f"design_gain = {design_gain}")
    show_gear("track", gear(kpg / design_gain, kig / design_gain, design_gain, alpha, fref))
    for label, error in (("track_low_trim", -TRIM_ERROR), ("track_high_trim", TRIM_ERROR)):
        show_gear(label, gear(kpg / design_gain, kig / design_gain, design_gain * (1 + error), alpha, fref))
    plan = gear(0.17, 0.17 / (1 << TRACK_KI_SHIFT), 1.0, alpha, fref)
    print(f"plan_kpg = {plan['kpg']:.2f}")
    print(f"plan_bw_mhz = {plan['bandwidth'] / 1e6:.3f}")
    print(f"plan_peaking_db = {plan['peaking']:.3f}")

    # fast gear at the trimmed scale
    show_gear("fast", gear(2 * kpg, 2 * kpg / (1 << FAST_KI_SHIFT), 1.0, alpha, fref))

    # trim: Kp = constant * step / sum, then the nearest scale
    print(f"trim_constant = {TRIM_SUM_PER_G * kpg:.4f}")
    mantissa, exponent = nearest_scale(kpg / design_gain)
    print(f"design_mantissa = {mantissa}")
    print(f"design_exponent = {exponent}")

    # trimmed gears through the quantised scale over the plant's range
    print()
    rows = sweep(kpg, alpha, fref)
    show_sweep(rows)
    print()
    print(f"trimmed_bw_min_mhz = {min(row['bandwidth'] for row in rows) / 1e6:.3f}")
    print(f"trimmed_bw_max_mhz = {max(row['bandwidth'] for row in rows) / 1e6:.3f}")
    print(f"trimmed_peaking_max_db = {max(row['peaking'] for row in rows):.3f}")
    print(f"trimmed_damping_min = {min(row['damping'] for row in rows):.3f}")
    fast = sweep(kpg, alpha, fref, fast=True)
    print(f"trimmed_fast_kpg_max = {max(row['kpg'] for row in fast):.3f}")
    print(f"trimmed_fast_peaking_max_db = {max(row['peaking'] for row in fast):.3f}")
    print(f"trimmed_fast_damping_min = {min(row['damping'] for row in fast):.3f}")

    # untrimmed fast gear, from the band search to the trim
    print()
    kp, ki = scale_gains(*UNTRIMMED, fast=True)
    print(f"{'G':>5} {'KpG':>6} {'bw MHz':>7} {'peak dB':>8} {'damping':>8}")
    for plant in SWEEP_GAINS:
        figures = gear(kp, ki, plant, alpha, fref)
        print(f"{plant:5.2f} {figures['kpg']:6.3f} {figures['bandwidth'] / 1e6:7.3f} {figures['peaking']:8.3f} "
              f"{figures['damping']:8.3f}")
    highest = kp * G_MAX
    print()
    print(f"untrimmed_fast_kpg_max = {highest:.4f}")
    if highest >= FAST_KPG_MAX:
        raise DesignError(f"untrimmed fast gear KpG {highest:.3f} at G = {G_MAX} is not under {FAST_KPG_MAX}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignError as error:
        print(f"loop_design: {error}", file=sys.stderr)
        sys.exit(1)
