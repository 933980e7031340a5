"""Edge pairing and PFD and TDC checks through a hold and its release.

Times are in seconds. Inputs that cannot be judged raise ValueError, and a circuit that
misbehaves gives failure lines instead.
"""

import numpy as np

from bench import waves

TAPS = 8
HIGH = 0.7
LOW = 0.3


def _nanoseconds(time):
    return f"{time * 1e9:.3f} ns"


def _instant(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


def _count(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"count: must be a positive integer, got {value!r}")
    return int(value)


def _edge_list(name, values):
    # a PFD output that never rose is a circuit failure to report, not an input error
    if values is not None and np.ndim(values) == 1 and np.size(values) == 0:
        return np.zeros(0)
    return waves._edges(name, values)


def _pairs(pairs):
    try:
        array = np.asarray(pairs, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"pairs: not numbers ({error})") from None
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] != 2:
        raise ValueError(f"pairs: expected a non-empty list of (r, d), got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("pairs: contains a value that is not finite")
    if np.any(np.diff(array, axis=0) <= 0):
        raise ValueError("pairs: reference and divided edges must both be strictly increasing")
    return array


def _bits(bits):
    try:
        values = list(bits)
    except TypeError:
        raise ValueError(f"bits: not a sequence ({bits!r})") from None
    if not values:
        raise ValueError("bits: empty")
    for index, value in enumerate(values):
        if np.ndim(value) != 0 or value not in (0, 1):
            raise ValueError(f"bits: therm{index} is {value!r}, expected 0 or 1")
    return [int(value) for value in values]


def release_edge(ref_edges, hold_fall):
    """The first reference edge strictly after hold falls.

    This edge restarts the ring, the divider and the PFD, and the PFD must not register it.
    """
    ref = waves._edges("ref_edges", ref_edges)
    hold_fall = _instant("hold_fall", hold_fall)
    later = ref[ref > hold_fall]
    if later.size == 0:
        raise ValueError(f"no reference edge after hold fell at {_nanoseconds(hold_fall)}")
    return float(later[0])


def pairings(ref_edges, div_edges, hold_fall, count, period):
    """The first count pairings (r_k, d_k) after the release edge, as a list of tuples.

    The k-th divided edge after the release edge pairs with the k-th reference edge after it.
    div_edges must begin where hold rose (or at the start of the run), because a held divider
    makes no edge and every divided edge up to the release edge raises. Fewer edges than count
    raise. A divided edge half a reference period or more from its reference edge also raises,
    because pairing by order is then ambiguous (a missing or extra divided edge).
    """
    ref = waves._edges("ref_edges", ref_edges)
    div = waves._edges("div_edges", div_edges)
    count = _count(count)
    period = waves._positive("period", period)
    release = release_edge(ref, hold_fall)

    early = div[div <= release]
    if early.size:
        raise ValueError(f"divided edge at {_nanoseconds(early[0])}, not after the release edge at "
                         f"{_nanoseconds(release)}: the divider was not held")

    ref_after = ref[ref > release][:count]
    div_after = div[:count]
    if ref_after.size < count:
        raise ValueError(f"{ref_after.size} reference edges after the release edge, {count} needed")
    if div_after.size < count:
        raise ValueError(f"{div_after.size} divided edges after the release edge, {count} needed")

    try:
        waves.phase_errors(ref_after, div_after, period)
    except ValueError as error:
        raise ValueError(f"divided edges do not pair in order with reference edges: {error}") from None
    return [(float(r), float(d)) for r, d in zip(ref_after, div_after)]


def thermometer_count(bits):
    """Number of ones among the TDC outputs, each 0 or 1 (therm0 first)."""
    return sum(_bits(bits))


def check_thermometer(bits):
    """Failure lines for a code that is not ones from therm0 up followed by zeros."""
    values = _bits(bits)
    count = sum(values)
    if values == [1] * count + [0] * (len(values) - count):
        return []
    bubble = next(index for index, value in enumerate(values) if value == 0 and 1 in values[index:])
    code = "".join(str(value) for value in values)
    return [f"therm0 to therm{len(values) - 1} read {code}, not a thermometer "
            f"(therm{bubble} is low under a high tap)"]


def tdc_reader(time, therm, tlead, vdd):
    """A read_tdc function for check_pairings, made from sampled waveforms.

    therm holds the eight columns therm0 to therm7 in that order, each sampled at time. A
    signal reads 1 above 0.7 vdd, 0 below 0.3 vdd and None in between, interpolated linearly.
    Reading at a time outside the data raises.
    """
    time = waves._time("time", time)
    try:
        columns = list(therm)
    except TypeError:
        raise ValueError(f"therm: not a list of columns ({therm!r})") from None
    if len(columns) != TAPS:
        raise ValueError(f"therm: {len(columns)} columns, expected {TAPS}")
    columns = [waves._series(f"therm{index}", column, time.size) for index, column in enumerate(columns)]
    tlead = waves._series("tlead", tlead, time.size)
    vdd = waves._positive("vdd", vdd)

    def level(volts):
        if volts > HIGH * vdd:
            return 1
        if volts < LOW * vdd:
            return 0
        return None

    def read_tdc(at):
        at = _instant("read time", at)
        if not time[0] <= at <= time[-1]:
            raise ValueError(f"TDC read at {_nanoseconds(at)} is outside the data "
                             f"({_nanoseconds(time[0])} to {_nanoseconds(time[-1])})")
        bits = [level(np.interp(at, time, column)) for column in columns]
        return bits, level(np.interp(at, time, tlead))

    return read_tdc


def _check_code(code, error, step):
    try:
        bits, tlead = code
        bits = list(bits)
    except (TypeError, ValueError):
        raise ValueError(f"read_tdc: expected (bits, tlead), got {code!r}") from None
    if len(bits) != TAPS:
        raise ValueError(f"read_tdc: {len(bits)} bits, expected {TAPS}")

    undecided = [f"therm{index}" for index, bit in enumerate(bits) if bit is None]
    if tlead is None:
        undecided.append("tlead")
    if undecided:
        return [f"TDC output undecided ({', '.join(undecided)})"]
    if np.ndim(tlead) != 0 or tlead not in (0, 1):
        raise ValueError(f"read_tdc: tlead is {tlead!r}, expected 0, 1 or None")

    failures = check_thermometer(bits)
    count = thermometer_count(bits)
    # the logic reads a count as (count + 0.5) steps, so that is what must lie within a step
    steps = abs(error) / step
    if abs(count + 0.5 - min(TAPS + 0.5, steps)) > 1:
        saturated = f", {TAPS} at saturation" if steps > TAPS else ""
        failures.append(f"count is {count} where |d - r| is {steps:.2f} steps{saturated}, "
                        f"read as {count + 0.5:.1f}, off by more than one")

    # under half a step either sign is a correct reading
    late = error > 0
    if steps >= 0.5 and int(tlead) != int(late):
        failures.append(f"tlead is {int(tlead)} but the divided edge is {'late' if late else 'early'} "
                        f"by {steps:.2f} steps")
    return failures


def check_pairings(pairs, release, start_edges, stop_edges, hold_rise, hold_fall, read_tdc, step, limit,
                   settle=1e-9):
    """Failures of the PFD and the TDC through hold and release, as plain-English lines.

    pairs come from pairings() and release from release_edge(). start_edges and stop_edges
    are the rising edges of the PFD's start and stop outputs. read_tdc(time) returns the
    latched TDC outputs as (bits, tlead), bits being therm0 to therm7, each 0, 1 or None when
    undecided (tdc_reader makes one from waveforms). It is read settle after the stop edge of
    each pairing that has exactly one. step is the TDC step, and limit the latest that a PFD
    output may follow the edge that causes it.

    Each pairing expects one start edge in [min(r, d), min(r, d) + limit] and one stop edge
    in [min(r, d), max(r, d) + limit]. No edge may come from the rise of hold to limit after
    the release edge, and any other edge up to the end of the last pairing's window belongs
    to no pairing. Edges before hold rose or after that window are not looked at. The count
    of ones must lie within one of min(8, |d - r| / step), and tlead must equal d > r where
    |d - r| is half a step or more.

    An empty list means that every check passed.
    """
    pairs = _pairs(pairs)
    release = _instant("release", release)
    hold_rise = _instant("hold_rise", hold_rise)
    hold_fall = _instant("hold_fall", hold_fall)
    if not hold_rise < hold_fall < release:
        raise ValueError(f"hold rise {_nanoseconds(hold_rise)}, hold fall {_nanoseconds(hold_fall)} and "
                         f"release {_nanoseconds(release)} are out of order")
    if pairs.min() <= release:
        raise ValueError("pairs: an edge is not after the release edge")
    starts = _edge_list("start_edges", start_edges)
    stops = _edge_list("stop_edges", stop_edges)
    step = waves._positive("step", step)
    limit = waves._positive("limit", limit)
    settle = waves._positive("settle", settle)
    if not callable(read_tdc):
        raise ValueError(f"read_tdc: not a function ({read_tdc!r})")

    failures = []
    first = pairs.min(axis=1)
    last = pairs.max(axis=1)
    end = last[-1] + limit
    outputs = {"start": (starts, first + limit), "stop": (stops, last + limit)}

    # held through standby
    for name, (edges, _) in outputs.items():
        for time in edges[(edges >= hold_rise) & (edges <= release + limit)]:
            if time <= hold_fall:
                failures.append(f"{name} edge at {_nanoseconds(time)} while hold is high "
                                f"({_nanoseconds(hold_rise)} to {_nanoseconds(hold_fall)})")
            elif time < release:
                failures.append(f"{name} edge at {_nanoseconds(time)} after hold fell and before the "
                                f"release edge at {_nanoseconds(release)}")
            else:
                failures.append(f"{name} edge at {_nanoseconds(time)} on the release edge at "
                                f"{_nanoseconds(release)}, which the PFD must not register")

    # one start and one stop per pairing
    inside = {}
    for name, (edges, closes) in outputs.items():
        inside[name] = (edges[None, :] >= first[:, None]) & (edges[None, :] <= closes[:, None])

    for index, (r, d) in enumerate(pairs):
        label = (f"pairing {index + 1} (r = {_nanoseconds(r)}, d = {_nanoseconds(d)}, "
                 f"d - r = {(d - r) * 1e12:+.1f} ps)")
        for name, (edges, closes) in outputs.items():
            found = edges[inside[name][index]]
            if found.size != 1:
                where = f"{_nanoseconds(first[index])} to {_nanoseconds(closes[index])}"
                if found.size == 0:
                    failures.append(f"{label}: no {name} edge in {where}")
                else:
                    failures.append(f"{label}: {found.size} {name} edges in {where}, expected one")

        stop = stops[inside["stop"][index]]
        if stop.size == 1:
            code = read_tdc(stop[0] + settle)
            failures += [f"{label}: {failure}" for failure in _check_code(code, d - r, step)]

    # edges outside every pairing
    for name, (edges, _) in outputs.items():
        stray = (edges > release + limit) & (edges <= end) & ~inside[name].any(axis=0)
        for time in edges[stray]:
            failures.append(f"{name} edge at {_nanoseconds(time)} belongs to no pairing")

    return failures


def judge_release(data, vdd, step, cycles, period, limit, settle=1e-9):
    """Failure lines of one release over cycles pairings, and its first phase error (divided edge minus reference).

    data holds sampled columns time, ref, div, hold, start, stop, therm0 to therm7 and tlead.
    Hold may rise more than once before the release (a driver that starts low), and edges are
    looked at from its last rise before the fall.
    """
    time = data["time"]
    level = vdd / 2
    falls = waves.edges(time, data["hold"], level, rising=False)
    if falls.size != 1:
        raise ValueError(f"hold fell {falls.size} times")
    rises = waves.edges(time, data["hold"], level)
    rises = rises[rises < falls[0]]
    hold_rise = float(rises[-1]) if rises.size else float(time[0])
    ref = waves.edges(time, data["ref"], level)
    div = waves.edges(time, data["div"], level)
    div = div[div > hold_rise]
    pairs = pairings(ref, div, falls[0], cycles, period)
    release = release_edge(ref, falls[0])
    read_tdc = tdc_reader(time, [data[f"therm{tap}"] for tap in range(TAPS)], data["tlead"], vdd)
    failures = check_pairings(pairs, release, waves.edges(time, data["start"], level),
                              waves.edges(time, data["stop"], level), hold_rise, falls[0], read_tdc, step, limit,
                              settle)
    return failures, pairs[0][1] - pairs[0][0]
