"""Design bench of the divider, the retime flop, the header and the output buffer."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import waves  # noqa: E402
from bench.ngspice import Corner, SimulationError, read_table, run, show  # noqa: E402

NS = 1e-9
PS = 1e-12
REFERENCE_PERIOD = 20 * NS
RATIOS = (8, 9, 10, 11, 12)
RESTART_RATIO = 12

# stimulus timing
HOLD_FALL = 1 * NS
FIRST_REF = 11 * NS
START_DELAY = 100 * PS
CLOCK_EDGE = 60 * PS
REF_EDGE = 100 * PS

# frequency sweep of the divider at its shortest count
SWEEP_RATIO = 8
SWEEP_START = 0.9e9
SWEEP_STOP = 2.5e9
SWEEP_PERIODS = 12

OUTBUF_FREQUENCY = 600e6
DCO_LOAD = 2e-3
SETTLE_BAND = 2e-3
WAKE = 20 * NS
RIPPLE_FREQUENCY = 50e6

COUNT_COLUMNS = ["dco_clk", "div", "clk_dig", "hold", "gate", "i_div", "i_retime"]


def _edges(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: expected a 1-D series of finite edge times")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: edge times not strictly increasing")
    return array


def _ratio(ratio):
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio: expected a positive integer, got {ratio}")
    return int(ratio)


def cause_index(clock, divided):
    """For each divided edge, how many clock edges came before it: the clock edge that caused it, counted from 1."""
    return np.searchsorted(_edges("clock", clock), _edges("divided", divided), side="right")


def count_errors(clock, divided, ratio):
    """Divided edges that are missing, extra or caused by the wrong clock edge.

    Clock edges are counted from 1 after the restart. The k-th divided edge must come after
    clock edge k * ratio and before the next one. Divided edges after the last clock edge are
    not judged.
    """
    ratio = _ratio(ratio)
    clock = _edges("clock", clock)
    periods = (clock.size - 1) // ratio
    if periods < 1:
        raise ValueError(f"{clock.size} clock edges close no window of {ratio}")
    index = cause_index(clock, divided)
    judged = index[index < clock.size]
    expected = ratio * np.arange(1, periods + 1)
    errors = int(np.count_nonzero(~np.isin(judged, expected)))
    for edge in expected:
        errors += abs(int(np.count_nonzero(judged == edge)) - 1)
    return errors


def cause_delays(clock, divided):
    """Time from the clock edge that caused each divided edge to that edge."""
    clock = _edges("clock", clock)
    divided = _edges("divided", divided)
    index = cause_index(clock, divided)
    if np.any(index == 0):
        raise ValueError("a divided edge comes before the first clock edge")
    return divided - clock[index - 1]


def sweep_limit(clock, divided, ratio):
    """Highest clock frequency counted right in a rising sweep, and whether a miscount ended it.

    The sweep is judged period by period. The figure is the frequency of the last clock interval
    of the last period counted right before the first wrong one, or of the last judged period.
    """
    ratio = _ratio(ratio)
    clock = _edges("clock", clock)
    periods = (clock.size - 1) // ratio
    if periods < 1 or ratio < 2:
        raise ValueError(f"{clock.size} clock edges close no window of {ratio}")
    index = cause_index(clock, divided)
    for period in range(1, periods + 1):
        low = 0 if period == 1 else (period - 1) * ratio + 1
        inside = index[(index >= low) & (index <= period * ratio)]
        if inside.size != 1 or inside[0] != period * ratio:
            if period == 1:
                return 0.0, True
            last = (period - 1) * ratio
            return 1 / (clock[last - 1] - clock[last - 2]), True
    last = periods * ratio
    return 1 / (clock[last - 1] - clock[last - 2]), False


def retime_periods(clock, divided, retimed):
    """For each divided edge, the time to the next retimed edge in clock periods (the period it falls in)."""
    clock = _edges("clock", clock)
    divided = _edges("divided", divided)
    retimed = _edges("retimed", retimed)
    index = np.searchsorted(clock, divided, side="right")
    if np.any(index == 0) or np.any(index >= clock.size):
        raise ValueError("a divided edge lies outside the clock edges")
    following = np.searchsorted(retimed, divided, side="right")
    if np.any(following >= retimed.size):
        raise ValueError("a divided edge has no retimed edge after it")
    period = clock[index] - clock[index - 1]
    return (retimed[following] - divided) / period


def retime_errors(divided, retimed):
    """Divided edges not followed by exactly one retimed edge before the next divided edge.

    Retimed edges before the first divided edge count too. The last divided edge is judged up
    to the last retimed edge.
    """
    divided = _edges("divided", divided)
    retimed = _edges("retimed", retimed)
    if divided.size == 0:
        raise ValueError("no divided edges")
    errors = int(np.count_nonzero(retimed < divided[0]))
    bounds = np.append(divided, np.inf)
    for start, stop in zip(bounds[:-1], bounds[1:]):
        errors += abs(int(np.count_nonzero((retimed > start) & (retimed < stop))) - 1)
    return errors


def transition_times(time, volts, low, high, rising=True):
    """Every full transition between low and high, from the last crossing of one to the crossing of the other."""
    if not low < high:
        raise ValueError(f"levels: low {low} is not below high {high}")
    first, second = (low, high) if rising else (high, low)
    starts = waves.edges(time, volts, first, rising=rising)
    ends = waves.edges(time, volts, second, rising=rising)
    if ends.size == 0:
        raise ValueError("no transition")
    before = np.searchsorted(starts, ends, side="right") - 1
    durations = []
    for count, (end, start_index) in enumerate(zip(ends, before)):
        if start_index < 0:
            continue
        if count > 0 and starts[start_index] < ends[count - 1]:
            raise ValueError("a transition does not start from the other level")
        durations.append(end - starts[start_index])
    if not durations:
        raise ValueError("no transition starts inside the data")
    return np.array(durations)


def duty_cycles(time, volts, level):
    """High time over period for every whole period between rising crossings of level."""
    rises = waves.edges(time, volts, level, rising=True)
    falls = waves.edges(time, volts, level, rising=False)
    if rises.size < 2:
        raise ValueError("fewer than two rising edges")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start:.6g} s")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def settle_time(time, volts, start, band):
    """Time after start from which volts stays within band of its final value.

    The last tenth of the data after start must already lie within half the band, or the run
    was too short to tell.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts: expected two 1-D series of the same length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise ValueError("time and volts: not finite, or time not increasing")
    if not band > 0 or not time[0] <= start < time[-1]:
        raise ValueError("band must be positive and start inside the data")
    final = volts[-1]
    tail = time >= time[-1] - (time[-1] - start) / 10
    if np.max(np.abs(volts[tail] - final)) > band / 2:
        raise ValueError("not settled at the end of the data")
    outside = np.flatnonzero((time >= start) & (np.abs(volts - final) > band))
    if outside.size == 0:
        return 0.0
    return time[outside[-1] + 1] - start


def peak_to_peak(time, volts, start):
    """Peak-to-peak of volts from start to the end of the data."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or not np.all(np.isfinite(volts)):
        raise ValueError("time and volts: expected two finite 1-D series of the same length")
    inside = volts[time >= start]
    if inside.size < 2:
        raise ValueError(f"fewer than two samples after {start:.6g} s")
    return float(inside.max() - inside.min())


def capacitance(impedance, frequency):
    """Capacitance in the admittance of a complex impedance."""
    impedance = complex(impedance)
    if impedance == 0 or not frequency > 0:
        raise ValueError("impedance must be non-zero and frequency positive")
    return (1 / impedance).imag / (2 * np.pi * frequency)


def _pwl(name, positive, points):
    pairs = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
    return f"{name} {positive} 0 pwl({pairs})\n"


def _clock(transitions, vdd, edge=CLOCK_EDGE):
    """PWL corners of a clock from its starting level and (time, level) transitions."""
    level = transitions[0][1]
    points = [(0.0, level)]
    for time, new in transitions[1:]:
        points += [(time, level), (time + edge, new)]
        level = new
    return points


def _running(start, period, cycles, vdd, rise_first=True):
    levels = (vdd, 0.0) if rise_first else (0.0, vdd)
    return [(start + step * period / 2, levels[step % 2]) for step in range(2 * cycles)]


def _reference(vdd, stop):
    points = [(0.0, 0.0)]
    edge = FIRST_REF
    while edge < stop:
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (edge + REFERENCE_PERIOD / 2, vdd),
                   (edge + REFERENCE_PERIOD / 2 + REF_EDGE, 0.0)]
        edge += REFERENCE_PERIOD
    return points


def count_stimulus(vdd, ratio, restart):
    """Sources and judged segments of one divider run at ratio times the reference.

    The ring starts START_DELAY after a ref edge, rising first, and runs two divided periods.
    With restart, hold rises again while dco_clk is high, the ring stops high, hold falls 1 ns
    before a later ref edge and the ring restarts falling first for one more divided period.
    """
    period = REFERENCE_PERIOD / ratio
    start = FIRST_REF + START_DELAY
    transitions = [(0.0, 0.0)] + _running(start, period, 2 * ratio + 2, vdd)
    hold = [(0.0, vdd), (HOLD_FALL, vdd), (HOLD_FALL + REF_EDGE, 0.0)]
    segments = [(FIRST_REF, start + (2 * ratio + 2) * period)]
    stop = segments[0][1] + period
    if restart:
        stopped = segments[0][1]
        transitions += [(stopped, vdd), (stopped + period / 2, 0.0), (stopped + period, vdd)]
        hold += [(stopped + period / 4, 0.0), (stopped + period / 4 + REF_EDGE, vdd)]
        release_ref = FIRST_REF + REFERENCE_PERIOD * np.ceil((stopped + 2 * NS - FIRST_REF) / REFERENCE_PERIOD)
        hold += [(release_ref - NS, vdd), (release_ref - NS + REF_EDGE, 0.0)]
        again = release_ref + START_DELAY
        transitions += _running(again, period, ratio + 2, vdd, rise_first=False)
        segments.append((release_ref, again + (ratio + 2) * period))
        stop = segments[1][1] + period
    text = _pwl("vclock", "clock_source", _clock(transitions, vdd))
    text += _pwl("vhold", "hold_source", hold)
    text += _pwl("vref", "ref_source", _reference(vdd, stop))
    return text, segments, stop


def sweep_stimulus(vdd):
    """A clock whose frequency rises by equal steps at every cycle from SWEEP_START to SWEEP_STOP."""
    cycles = SWEEP_RATIO * SWEEP_PERIODS + 2
    transitions = [(0.0, 0.0)]
    time = FIRST_REF + START_DELAY
    for cycle in range(cycles):
        frequency = SWEEP_START + (SWEEP_STOP - SWEEP_START) * cycle / (cycles - 2)
        transitions += [(time, vdd), (time + 0.5 / frequency, 0.0)]
        time += 1 / frequency
    text = _pwl("vclock", "clock_source", _clock(transitions, vdd, edge=40 * PS))
    text += _pwl("vhold", "hold_source", [(0.0, vdd), (HOLD_FALL, vdd), (HOLD_FALL + REF_EDGE, 0.0)])
    text += _pwl("vref", "ref_source", _reference(vdd, time))
    return text, (FIRST_REF, time), time + 1 / SWEEP_STOP


def _ratio_params(ratio):
    return {f"ratio{bit}": (ratio >> bit) & 1 for bit in range(4)}


def run_count(corner, text, ratio, stop, log):
    folder = corner.folder
    (folder / "stimulus.spice").write_text(text)
    table = folder / "div_count.txt"
    table.unlink(missing_ok=True)
    run("bench/div_count.sp", folder, {**_ratio_params(ratio), "tstep": "20p", "tstop": f"{stop:.6e}"}, log=log)
    return read_table(table, COUNT_COLUMNS)


def divider(corner):
    vdd = corner.vdd
    figures = {}
    errors = 0
    retime_missed = 0
    delays, lags = [], []
    for ratio in RATIOS:
        text, segments, stop = count_stimulus(vdd, ratio, ratio == RESTART_RATIO)
        table = run_count(corner, text, ratio, stop, f"div_count_{ratio}.log")
        time = table["time"]
        clock = waves.edges(time, table["dco_clk"], vdd / 2)
        divided = waves.edges(time, table["div"], vdd / 2)
        retimed = waves.edges(time, table["clk_dig"], vdd / 2)
        for start, end in segments:
            segment_clock = waves.window(clock, start, end)
            segment_divided = waves.window(divided, start, end)
            errors += count_errors(segment_clock, segment_divided, ratio)
            judged = segment_divided[segment_divided < segment_clock[-1]]
            if judged.size == 0:
                raise SimulationError(f"ratio {ratio}: no divided edge from {start:.3g} s")
            delays += list(cause_delays(segment_clock, judged))
            segment_retimed = waves.window(retimed, start, end + REFERENCE_PERIOD / ratio)
            lags += list(retime_periods(segment_clock, judged, segment_retimed))
            retime_missed += retime_errors(judged, segment_retimed[segment_retimed < end])

        if ratio == RESTART_RATIO:
            first, second = waves.window(divided, *segments[0])[:2]
            supply = np.full(time.size, vdd)
            figures["div_power_mw"] = waves.mean_power(time, supply, table["i_div"], first, second) * 1e3
            figures["retime_power_mw"] = waves.mean_power(time, supply, table["i_retime"], first, second) * 1e3
            after = waves.window(retimed, first, second)
            figures["retime_delay_ps"] = (after[0] - first) / PS
            hold_fall = waves.edges(time, table["hold"], vdd / 2, rising=False)[0]
            gate_open = waves.edges(time, table["gate"], vdd / 2, rising=False)
            figures["div_release_ps"] = (gate_open[gate_open > hold_fall][0] - hold_fall) / PS

    text, segment, stop = sweep_stimulus(vdd)
    table = run_count(corner, text, SWEEP_RATIO, stop, "div_sweep.log")
    clock = waves.window(waves.edges(table["time"], table["dco_clk"], vdd / 2), *segment)
    divided = waves.window(waves.edges(table["time"], table["div"], vdd / 2), *segment)
    limit, miscounted = sweep_limit(clock, divided, SWEEP_RATIO)

    figures["div_errors"] = errors
    figures["div_delay_ps"] = max(delays) / PS
    figures["div_fmax_mhz"] = limit / 1e6
    figures["div_fmax_open"] = 0 if miscounted else 1
    figures["retime_errors"] = retime_missed
    figures["retime_periods_min"] = min(lags)
    figures["retime_periods_max"] = max(lags)
    return figures


def header(corner):
    vdd = corner.vdd
    folder = corner.folder
    table = folder / "header_wake.txt"
    table.unlink(missing_ok=True)
    run("bench/header_wake.sp", folder, {"wake": WAKE, "edge": REF_EDGE, "load": DCO_LOAD, "tstep": "1n", "tstop": "1.02u"},
        log="header_wake.log")
    data = read_table(table, ["vdd", "vdco", "sleep", "i_header"])
    time = data["time"]
    woken = time > WAKE
    sleep_fall = waves.edges(time, data["sleep"], vdd / 2, rising=False)[0]
    standby = (time > 2 * NS) & (time < WAKE)
    figures = {
        "header_leak_ua": float(np.mean(data["i_header"][standby])) * 1e6,
        "header_inrush_ma": float(np.max(data["i_header"][woken])) * 1e3,
        "header_vdd_dip_mv": (vdd - float(np.min(data["vdd"][woken]))) * 1e3,
        "header_drop_mv": (data["vdd"][-1] - data["vdco"][-1]) * 1e3,
        "header_settle_us": settle_time(time, data["vdco"], sleep_fall, SETTLE_BAND) * 1e6,
    }

    values = run("bench/header_ac.sp", folder, {"load": DCO_LOAD, "frequency": RIPPLE_FREQUENCY}, log="header_ac.log")
    try:
        ripple = complex(values["ripple_re"], values["ripple_im"])
        impedance = complex(values["impedance_re"], values["impedance_im"])
    except KeyError as missing:
        raise SimulationError(f"header_ac: {missing} not printed") from None
    figures["header_ripple_db"] = 20 * np.log10(abs(ripple))
    figures["header_zout_ohm"] = abs(impedance)
    figures["header_decap_pf"] = capacitance(impedance, RIPPLE_FREQUENCY) * 1e12

    table = folder / "header_ripple.txt"
    table.unlink(missing_ok=True)
    period = 1 / OUTBUF_FREQUENCY
    run("bench/header_ripple.sp", folder,
        {"load": DCO_LOAD, "period": period, "pulses": 10, "ramp": 20 * PS, "tstep": "2p", "tstop": "30n"},
        log="header_ripple.log")
    data = read_table(table, ["vdco"])
    figures["header_edge_ripple_mv"] = peak_to_peak(data["time"], data["vdco"], 20 * NS) * 1e3
    return figures


def outbuf(corner):
    vdd = corner.vdd
    folder = corner.folder
    period = 1 / OUTBUF_FREQUENCY
    table = folder / "outbuf_drive.txt"
    table.unlink(missing_ok=True)
    run("bench/outbuf_drive.sp", folder,
        {"period": period, "edge": CLOCK_EDGE, "tstep": "5p", "tstop": 1 * NS + 10 * period}, log="outbuf_drive.log")
    data = read_table(table, ["dco_clk", "clk_out", "i_outbuf"])
    time = data["time"]

    # steady state: the last five whole periods
    settled = time > time[-1] - 5.5 * period
    window = {name: values[settled] for name, values in data.items()}
    rises = transition_times(window["time"], window["clk_out"], 0.1 * vdd, 0.9 * vdd, rising=True)
    falls = transition_times(window["time"], window["clk_out"], 0.1 * vdd, 0.9 * vdd, rising=False)
    duties = duty_cycles(window["time"], window["clk_out"], vdd / 2)
    edges = waves.edges(window["time"], window["clk_out"], vdd / 2)
    supply = np.full(time.size, vdd)
    return {
        "outbuf_rise_ps": float(np.max(rises)) / PS,
        "outbuf_fall_ps": float(np.max(falls)) / PS,
        "outbuf_duty_pct": float(np.mean(duties)) * 100,
        "outbuf_power_mw": waves.mean_power(time, supply, data["i_outbuf"], edges[0], edges[-1]) * 1e3,
    }


def main():
    corner = Corner()
    corner.kit()
    figures = {}
    for block in (outbuf, header, divider):
        figures.update(block(corner))
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
