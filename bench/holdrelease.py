"""Standby and wake of the PFD, TDC, divider and DCO on transistors, with static codes and no logic."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from bench import pairing, setting, waves  # noqa: E402
from bench.ngspice import Corner, SimulationError, show  # noqa: E402
import run_loop  # noqa: E402

PS = setting.PS
PERIOD = setting.REFERENCE_PERIOD

CYCLES = 10
FIRST_STEPS = 4
LIMIT = 600 * PS

# The pairing checks need edges only to a fraction of a TDC step. The ring runs about 0.2%
# slower at this step than at the loop's, so the restart is fitted at this step too.
TMAX = 2 * setting.TMAX

# the static codes leave the ring off 600 MHz, so the last pairing may slip by up to half a period
MARGIN = PERIOD / 2 + 2 * setting.NS


def judge(data, vdd, step, cycles=CYCLES):
    """Failure lines of one release and its first phase error (divided edge minus reference edge)."""
    time = data["time"]
    level = vdd / 2
    falls = waves.edges(time, data["hold"], level, rising=False)
    if falls.size != 1:
        raise SimulationError(f"hold fell {falls.size} times")
    ref = waves.edges(time, data["ref"], level)
    div = waves.edges(time, data["div"], level)
    pairs = pairing.pairings(ref, div, falls[0], cycles, PERIOD)
    release = pairing.release_edge(ref, falls[0])
    therm = [data[f"therm{tap}"] for tap in range(pairing.TAPS)]
    read_tdc = pairing.tdc_reader(time, therm, data["tlead"], vdd)
    failures = pairing.check_pairings(pairs, release, waves.edges(time, data["start"], level),
                                      waves.edges(time, data["stop"], level), float(time[0]), falls[0],
                                      read_tdc, step, LIMIT)
    return failures, pairs[0][1] - pairs[0][0]


def main():
    corner = Corner()
    corner.kit()
    point = setting.fit_operating_point(corner)
    step = setting.tdc_step(corner)
    timing = setting.restart(corner, point, tmax=TMAX)

    failures = []
    figures = {}
    for name, sign in (("late", 1), ("early", -1)):
        shift = setting.reference_shift(timing["latency"], sign * FIRST_STEPS * step)
        data, _ = setting.run_top(corner, point, shift, setting.HOLD_EDGES, CYCLES, f"holdrelease_{name}", TMAX,
                                  MARGIN)
        lines, first = judge(data, corner.vdd, step)
        failures += [f"{name}: {line}" for line in lines]
        figures[f"first_error_{name}_ps"] = first / PS

    for line in failures:
        print(f"holdrelease: {line}", file=sys.stderr)
    print(f"pairing_errors = {len(failures)}")
    show(figures)
    print(f"tdc_step_ps = {step / PS:.6g}")
    print(f"restart_latency_ns = {timing['latency'] * 1e9:.6g}")
    print(f"stages = {point['stages']}")
    print(f"rings = {point['rings']}")
    print(f"fine = {point['word'] >> 4}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, run_loop.ModelError) as error:
        print(f"holdrelease: {error}", file=sys.stderr)
        sys.exit(1)
