"""Figures of the loop bench from sampled waveforms and edge times.

Times are in seconds, voltages in volts, currents in amperes and power in watts.
Every function raises ValueError on an input it cannot judge rather than return a guess.
"""

import numpy as np


def _series(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D series, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains a value that is not finite")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} values, expected {length}")
    return array


def _time(name, values):
    time = _series(name, values)
    if time.size < 2:
        raise ValueError(f"{name}: fewer than two samples")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{name}: not monotonic")
    return time


def _edges(name, values):
    edges = _series(name, values)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times not strictly increasing")
    return edges


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return value


def edges(time, volts, level, rising=True, hysteresis=0.05):
    """Times at which volts crosses level in the given direction.

    An edge counts once the signal has gone from below level - hysteresis to above
    level + hysteresis (mirrored for a falling edge). Its time is the last crossing of
    level on the way, interpolated linearly between samples.
    """
    time = _time("time", time)
    volts = _series("volts", volts, time.size)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level: not finite")
    if not hysteresis >= 0:
        raise ValueError(f"hysteresis: must not be negative, got {hysteresis}")
    if not rising:
        volts, level = -volts, -level

    # passages from below to above the band
    side = np.zeros(volts.size, dtype=int)
    side[volts < level - hysteresis] = -1
    side[volts > level + hysteresis] = 1
    clear = np.flatnonzero(side)
    passage = np.flatnonzero((side[clear[:-1]] == -1) & (side[clear[1:]] == 1))
    first_high = clear[passage + 1]

    # last crossing before each passage ends
    upward = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    before = upward[np.searchsorted(upward, first_high, side="left") - 1]

    fraction = (level - volts[before]) / (volts[before + 1] - volts[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def window(values, start, stop):
    """The values (edge times) in start <= t < stop."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"window: expected a 1-D series, got shape {values.shape}")
    if not start < stop:
        raise ValueError(f"window: start {start} is not before stop {stop}")
    return values[(values >= start) & (values < stop)]


def phase_errors(ref_edges, div_edges, period):
    """Divided edge time minus reference edge time for every reference edge.

    Positive means the divided clock is late. Each reference edge is paired with the one
    divided edge within half a period of it. None or two such edges raise.
    """
    ref = _edges("ref_edges", ref_edges)
    div = _edges("div_edges", div_edges)
    half = _positive("period", period) / 2

    first = np.searchsorted(div, ref - half, side="right")
    after = np.searchsorted(div, ref + half, side="left")
    count = after - first
    if np.any(count != 1):
        index = np.flatnonzero(count != 1)[0]
        raise ValueError(f"reference edge at {ref[index]:.6g} s has {count[index]} divided edges "
                         f"within half a period")
    if np.any(np.diff(first) == 0):
        raise ValueError("two reference edges pair with the same divided edge")
    return div[first] - ref


def lock_error(errors):
    """Largest |e| of a sequence of phase errors."""
    return float(np.max(np.abs(_series("errors", errors))))


def tie(edges, period):
    """Time-interval error of edges against the grid t0 + k * period, mean removed.

    The period is the ideal one (reference period over N). No slope is fitted or removed,
    so a frequency error shows as a ramp.
    """
    edges = _edges("edges", edges)
    period = _positive("period", period)
    if edges.size < 2:
        raise ValueError("edges: fewer than two")
    if np.any(np.abs(np.diff(edges) - period) > period / 2):
        raise ValueError("edges: an interval is more than half a period from the period "
                         "(a missing or extra edge, or the wrong period)")
    error = (edges - edges[0]) - np.arange(edges.size) * period
    return error - error.mean()


def tie_pp(tie_values):
    """Peak-to-peak of the time-interval error."""
    values = _series("tie_values", tie_values)
    return float(values.max() - values.min())


def spur_dbc(edges, tie_values, reference_period, output_period):
    """Reference spur in dBc from the time-interval error at the clock edges.

    The DFT is taken over the largest whole number of reference cycles from the first
    edge. The TIE amplitude A at the reference frequency gives the phase deviation
    phi = 2 pi A / output_period, and the spur is 20 log10(phi / 2).
    """
    edges = _edges("edges", edges)
    tie_values = _series("tie_values", tie_values, edges.size)
    reference_period = _positive("reference_period", reference_period)
    output_period = _positive("output_period", output_period)

    ratio = reference_period / output_period
    per_cycle = int(round(ratio))
    if abs(ratio - per_cycle) > 1e-6 * ratio or per_cycle < 3:
        raise ValueError(f"reference period is {ratio:.6g} output periods, expected an integer of 3 or more")
    cycles = edges.size // per_cycle
    if cycles < 2:
        raise ValueError(f"{edges.size} edges hold fewer than two whole reference cycles")
    count = cycles * per_cycle

    # The samples sit at the clock edges, off the uniform grid only by the TIE itself
    # (under a tenth of a period in lock), so the DFT treats them as uniform.
    spacing = (edges[count - 1] - edges[0]) / (count - 1)
    if abs(spacing / output_period - 1) > 0.01:
        raise ValueError(f"mean edge spacing {spacing:.6g} s is not the output period {output_period:.6g} s")

    spectrum = np.fft.rfft(tie_values[:count])
    amplitude = 2 * abs(spectrum[cycles]) / count
    if amplitude == 0:
        raise ValueError("no TIE component at the reference frequency")
    phi = 2 * np.pi * amplitude / output_period
    return float(20 * np.log10(phi / 2))


def mean_power(time, volts, amps, start, stop):
    """Mean power that a supply delivers over start to stop, as a positive number.

    amps is the source's branch current as ngspice reports it, negative while the source
    delivers power, so the result is the trapezoidal mean of -volts * amps. The ends of
    the window are interpolated between samples.
    """
    time = _time("time", time)
    volts = _series("volts", volts, time.size)
    amps = _series("amps", amps, time.size)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the data "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")

    power = -volts * amps
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    powers = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    mean = float(np.sum((powers[1:] + powers[:-1]) * np.diff(times)) / 2 / (stop - start))

    # A supply cannot take in power on average, so a negative mean is a current probed the wrong way.
    if mean < 0:
        raise ValueError(f"supply takes in {-mean:.6g} W on average: check the sign of the current")
    return mean


def model_error(transistors, model):
    """RMS difference of two phase-error sequences over the RMS of the transistors' sequence."""
    transistors = _series("transistors", transistors)
    model = _series("model", model, transistors.size)
    scale = np.sqrt(np.mean(transistors ** 2))
    if scale == 0:
        raise ValueError("transistors: all zero")
    return float(np.sqrt(np.mean((model - transistors) ** 2)) / scale)
