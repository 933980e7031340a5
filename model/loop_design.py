#!/usr/bin/env python3
"""PI gains of the loop filter, placed directly on the closed loop in z."""

import argparse
import math
import sys

import numpy as np

KP_FRACTION = 12
KI_FRACTION = 18
COARSE_KP_FRACTION = 8
COARSE_KI_FRACTION = 14
WORD_BITS = 16

TRIM_ERROR = 0.25
SWEEP_GAINS = (0.3, 0.45, 0.65, 1.0, 1.5, 2.0, 2.4, 3.0, 4.4)

# largest plant gain over corners, ratios and settings with 25% margin, for the fast corner at N = 8
# with the fine bank 40% wider than on the first cut
G_MAX = 4.4

# the trim measures G over 16 cycles and scales words as constant * step / sum, where the sum of the
# two ramps in half steps is 4 G step
TRIM_CYCLES = 16
TRIM_SUM_PER_G = 4
TRIMMED_ACQUISITION_KPG = 0.3
TRIMMED_ACQUISITION_DAMPING = 1.0

# the logic reads each comparison on the TDC's done edge that follows it
READ_LATENCY = 0

# second PFD edge to the done edge, tdc bench at typical
DONE_NS = 3.5


class DesignError(ValueError):
    pass


def plant_gain(kd_hz, step_s, fout_hz, fref_hz):
    """TDC steps of phase per fine LSB per reference cycle."""
    for name, value in (("K_D", kd_hz), ("t_T", step_s), ("f_out", fout_hz), ("f_R", fref_hz)):
        if not value > 0:
            raise DesignError(f"{name} must be positive, got {value}")
    return kd_hz / (step_s * fout_hz * fref_hz)


def update_fraction(fref_hz, done_s, update_s):
    """Part of a reference period that still runs on the old code after the end of a comparison in lock.

    done_s runs from the second PFD edge to the TDC's done edge, update_s from there to the new code
    at the DCO.
    """
    alpha = (done_s + update_s) * fref_hz
    if not 0 <= alpha <= 1:
        raise DesignError(f"code update {alpha:.3f} of a reference period after the end of the comparison")
    return alpha


def characteristic(kpg, kig, alpha, latency=READ_LATENCY):
    """z^(1+L) (z-1)^2 + (alpha + (1-alpha) z)((KpG + KIG) z - KpG), highest power first.

    L is the read latency in reference periods.
    """
    update = np.array([1 - alpha, alpha])
    if kig == 0:
        # the filter's pole at z = 1 goes with the integral path
        loop = np.polymul(np.poly1d([1.0] + [0.0] * (1 + latency)), [1.0, -1.0]).coeffs
        return np.polyadd(loop, kpg * update)
    loop = np.polymul(np.poly1d([1.0] + [0.0] * (1 + latency)), [1.0, -2.0, 1.0]).coeffs
    return np.polyadd(loop, np.polymul(update, [kpg + kig, -kpg]))


def closed_loop(kpg, kig, alpha, freq_hz, fref_hz, latency=READ_LATENCY):
    """Reference phase to divided phase."""
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    plant = (alpha + (1 - alpha) * z) / (z ** (1 + latency) * (z - 1))
    filter_ = kpg + kig * z / (z - 1)
    loop = filter_ * plant
    return loop / (1 + loop)


def is_stable(kpg, kig, alpha, latency=READ_LATENCY):
    return bool(np.all(np.abs(np.roots(characteristic(kpg, kig, alpha, latency))) < 1))


def bandwidth_peaking(kpg, kig, alpha, fref_hz, points=5000, latency=READ_LATENCY):
    """-3 dB frequency of the closed loop and its peak in dB."""
    if not is_stable(kpg, kig, alpha, latency):
        raise DesignError(f"unstable loop at KpG={kpg:.4g}, KIG={kig:.4g}")
    freq = np.linspace(fref_hz / (2 * points), fref_hz / 2, points)
    level = 20 * np.log10(np.abs(closed_loop(kpg, kig, alpha, freq, fref_hz, latency)))
    below = np.nonzero(level < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise DesignError("no -3 dB point below half the reference")
    index = below[0]
    f0, f1 = freq[index - 1], freq[index]
    l0, l1 = level[index - 1], level[index]
    bandwidth = f0 + (f1 - f0) * (-3.0 - l0) / (l1 - l0)
    return bandwidth, max(0.0, float(level.max()))


def damping(kpg, kig, alpha, fref_hz, latency=READ_LATENCY):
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


def place(zeta, omega_n, alpha, fref_hz, latency=READ_LATENCY):
    """KpG and KIG that put two closed-loop poles at the s-plane pair (zeta, omega_n)."""
    if zeta == 1:
        zeta = 1 + 1e-9
    root = complex(zeta * zeta - 1) ** 0.5
    pair = [omega_n * (-zeta + root), omega_n * (-zeta - root)]
    p = [np.exp(s / fref_hz) for s in pair]
    q = [-z ** (1 + latency) * (z - 1) ** 2 / (alpha + (1 - alpha) * z) for z in p]
    a = (q[0] - q[1]) / (p[0] - p[1])
    b = a * p[0] - q[0]
    return float(b.real), float((a - b).real)


def _bisect(function, low, high, target, count=40):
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


def tracking(bandwidth_hz, peaking_db, alpha, fref_hz):
    """Pole pair that gives the bandwidth and peaking asked for at the design gain."""

    def gains(zeta):
        def bandwidth_of(omega):
            return bandwidth_peaking(*place(zeta, omega, alpha, fref_hz), alpha, fref_hz)[0]

        # above about 2 pi BW / zeta the placed pair stops being the slowest and the bandwidth folds back
        omega = _bisect(bandwidth_of, 2 * math.pi * 1e4, 2 * math.pi * bandwidth_hz / zeta, bandwidth_hz)
        return omega, place(zeta, omega, alpha, fref_hz)

    def flatness(zeta):
        return -bandwidth_peaking(*gains(zeta)[1], alpha, fref_hz)[1]

    zeta = _bisect(flatness, 0.8, 5.0, -peaking_db)
    omega, (kpg, kig) = gains(zeta)
    return kpg, kig, zeta, omega


def acquisition(gain_max, kpg_max, gain_min, alpha, fref_hz, target=1.0):
    """Proportional gain held to kpg_max at the largest plant gain, integral for the target damping at the
    least."""
    kp = kpg_max / gain_max

    def overdamping(ki):
        return -damping(kp * gain_min, ki * gain_min, alpha, fref_hz)

    ki = _bisect(overdamping, 1e-7, (kp * gain_min) ** 2 / gain_min, -target)
    return kp, ki


def word(value, fraction, name):
    code = round(value * (1 << fraction))
    if not 0 < code < (1 << WORD_BITS):
        raise DesignError(f"{name} = {value:.6g} does not fit a {WORD_BITS}-bit word with {fraction} fractional bits")
    return code


def gain_words(kp, ki, steps_per_period=None):
    words = {"kp": word(kp, KP_FRACTION, "Kp"), "ki": word(ki, KI_FRACTION, "KI")}
    if steps_per_period is not None:
        words["kp_coarse"] = word(kp * steps_per_period, COARSE_KP_FRACTION, "Kp per DCO period")
        words["ki_coarse"] = word(ki * steps_per_period, COARSE_KI_FRACTION, "KI per DCO period")
    return words


def word_gains(words):
    return words["kp"] / (1 << KP_FRACTION), words["ki"] / (1 << KI_FRACTION)


def sweep(kpg, kig, alpha, fref_hz, gains=SWEEP_GAINS, trim_error=TRIM_ERROR):
    """Each plant gain G, trimmed to the design gain through its fixed-point words, at -, 0 and + trim error."""
    rows = []
    for gain in gains:
        words = gain_words(kpg / gain, kig / gain)
        kp, ki = word_gains(words)
        for error in (-trim_error, 0.0, trim_error):
            actual = gain * (1 + error)
            bandwidth, peak = bandwidth_peaking(kp * actual, ki * actual, alpha, fref_hz)
            rows.append({"gain": gain, "error": error, "kp": words["kp"], "ki": words["ki"],
                         "bandwidth": bandwidth, "peaking": peak,
                         "damping": damping(kp * actual, ki * actual, alpha, fref_hz)})
    return rows


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kd-mhz", type=float, default=0.6, help="DCO gain, MHz per fine LSB")
    parser.add_argument("--step-ps", type=float, default=30.0, help="TDC step")
    parser.add_argument("--fout-mhz", type=float, default=600.0)
    parser.add_argument("--fref-mhz", type=float, default=50.0)
    parser.add_argument("--done-ns", type=float, default=DONE_NS, help="second PFD edge to the TDC's done edge")
    parser.add_argument("--update-ns", type=float, default=2.0, help="done edge to the new code at the DCO")
    parser.add_argument("--bandwidth-mhz", type=float, default=2.0)
    parser.add_argument("--peaking-db", type=float, default=0.4)
    parser.add_argument("--acquisition-max-gain", type=float, default=G_MAX)
    parser.add_argument("--acquisition-min-gain", type=float, default=0.3)
    parser.add_argument("--acquisition-damped-gain", type=float, default=1.0,
                        help="plant gain at which the untrimmed acquisition gear has a damping of 1")
    parser.add_argument("--acquisition-kpg", type=float, default=0.45)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    fref = args.fref_mhz * 1e6
    fout = args.fout_mhz * 1e6
    gain = plant_gain(args.kd_mhz * 1e6, args.step_ps * 1e-12, fout, fref)
    alpha = update_fraction(fref, args.done_ns * 1e-9, args.update_ns * 1e-9)
    steps_per_period = 1 / (args.step_ps * 1e-12 * fout)

    print(f"plant_gain = {gain:.4f}")
    print(f"update_fraction = {alpha:.4f}")
    print(f"steps_per_period = {steps_per_period:.2f}")

    # plan's products with the read latency and the update
    bandwidth, peak = bandwidth_peaking(0.17, 0.0014, alpha, fref)
    low, low_peak = bandwidth_peaking(0.17 * 0.75, 0.0014 * 0.75, alpha, fref)
    print(f"plan_bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"plan_peaking_db = {peak:.3f}")
    print(f"plan_low_trim_bw_mhz = {low / 1e6:.3f}")
    print(f"plan_low_trim_peaking_db = {low_peak:.3f}")

    # tracking gear
    kpg, kig, zeta, omega = tracking(args.bandwidth_mhz * 1e6, args.peaking_db, alpha, fref)
    track = gain_words(kpg / gain, kig / gain)
    print(f"kpg = {kpg:.5f}")
    print(f"kig = {kig:.6f}")
    print(f"pair_damping = {zeta:.3f}")
    print(f"pair_natural_mhz = {omega / (2 * math.pi * 1e6):.4f}")
    print(f"track_kp = {track['kp']}")
    print(f"track_ki = {track['ki']}")

    # untrimmed acquisition gear
    kp_acq, ki_acq = acquisition(args.acquisition_max_gain, args.acquisition_kpg,
                                 args.acquisition_damped_gain, alpha, fref)
    acq = gain_words(kp_acq, ki_acq, steps_per_period)
    for name, value in acq.items():
        print(f"acq_{name} = {value}")
    kp, ki = word_gains(acq)
    for label, plant in (("min", args.acquisition_min_gain), ("damped", args.acquisition_damped_gain),
                         ("max", args.acquisition_max_gain)):
        bandwidth, peak = bandwidth_peaking(kp * plant, ki * plant, alpha, fref)
        print(f"acq_{label}_gain_bw_mhz = {bandwidth / 1e6:.3f}")
        print(f"acq_{label}_gain_peaking_db = {peak:.3f}")
        print(f"acq_{label}_gain_damping = {damping(kp * plant, ki * plant, alpha, fref):.3f}")

    # trimmed acquisition products, damping 1 at the measured gain
    kpg_trim, kig_trim = acquisition(1.0, TRIMMED_ACQUISITION_KPG, 1.0, alpha, fref, TRIMMED_ACQUISITION_DAMPING)
    print(f"trimmed_acq_kpg = {kpg_trim:.4f}")
    print(f"trimmed_acq_kig = {kig_trim:.5f}")

    # constants of the trim: word = constant * step / sum
    scale = TRIM_SUM_PER_G
    constants = {
        "track_kp": kpg * (1 << KP_FRACTION) * scale,
        "track_ki": kig * (1 << KI_FRACTION) * scale,
        "acq_kp": kpg_trim * (1 << KP_FRACTION) * scale,
        "acq_ki": kig_trim * (1 << KI_FRACTION) * scale,
        "acq_kp_coarse": kpg_trim * steps_per_period * (1 << COARSE_KP_FRACTION) * scale,
        "acq_ki_coarse": kig_trim * steps_per_period * (1 << COARSE_KI_FRACTION) * scale,
    }
    for name, value in constants.items():
        code = round(value)
        if not 0 < code < (1 << 20):
            raise DesignError(f"trim constant {name} = {value:.1f} does not fit 20 bits")
        print(f"trim_{name} = {code}")
    print(f"trim_first_step = {max(1, round(12 * TRIM_CYCLES / 16 / args.acquisition_max_gain))}")

    # trimmed tracking gains over the plant's range
    print()
    print(f"{'G':>5} {'kp':>6} {'ki':>6} {'trim':>5} {'bw MHz':>7} {'peak dB':>8} {'damping':>8}")
    rows = sweep(kpg, kig, alpha, fref)
    for row in rows:
        print(f"{row['gain']:5.2f} {row['kp']:6d} {row['ki']:6d} {row['error']:+5.2f} "
              f"{row['bandwidth'] / 1e6:7.3f} {row['peaking']:8.3f} {row['damping']:8.3f}")
    worst_low = min(row["bandwidth"] for row in rows)
    worst_high = max(row["bandwidth"] for row in rows)
    worst_peak = max(row["peaking"] for row in rows)
    least_damping = min(row["damping"] for row in rows)
    print()
    print(f"trimmed_bw_min_mhz = {worst_low / 1e6:.3f}")
    print(f"trimmed_bw_max_mhz = {worst_high / 1e6:.3f}")
    print(f"trimmed_peaking_max_db = {worst_peak:.3f}")
    print(f"trimmed_damping_min = {least_damping:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignError as error:
        print(f"loop_design: {error}", file=sys.stderr)
        sys.exit(1)
