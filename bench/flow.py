import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
REPORTS = WORK / "reports/ihp-sg13g2/pll_logic/base"
LOGS = WORK / "logs/ihp-sg13g2/pll_logic/base"
CORNERS = ("slow", "fast")

RESULT = re.compile(r"^flow_result (\S+) (\S+) (\S+)$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%\s*$")

# OpenSTA gives 1e30 when no path is timed
LARGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    pass


def parse_results(text):
    """Lines 'flow_result PLACE NAME VALUE' of the timing script, keyed by (place, name)."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("flow_result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise FlowError(f"unparsed line: {line.strip()}")
        place, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unparsed value: {line.strip()}") from None
        if not math.isfinite(number):
            raise FlowError(f"not a number: {line.strip()}")
        if (place, name) in results:
            raise FlowError(f"{place} {name} given twice")
        results[place, name] = number
    return results


def worst_slack(results, name, corners=CORNERS):
    missing = [corner for corner in corners if (corner, name) not in results]
    if missing:
        raise FlowError(f"no {name} at {', '.join(missing)}")
    slack = min(results[corner, name] for corner in corners)
    if abs(slack) >= LARGEST_SLACK_NS:
        raise FlowError(f"{name} of {slack:g}: no timed path")
    return slack


def block_figure(results, name):
    if ("block", name) not in results:
        raise FlowError(f"no {name}")
    return results["block", name]


def route_drc_errors(metrics_text):
    """DRC count that detailed routing leaves, from the route step's metrics."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("no detailed-route DRC count in the route metrics") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"detailed-route DRC count {count!r}")
    return count


def total_power_mw(report_text):
    totals = [POWER_TOTAL.match(line.strip()) for line in report_text.splitlines()
              if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowError("no single total in the power report")
    return float(totals[0].group(4)) * 1e3


def read(path):
    try:
        return path.read_text()
    except OSError:
        raise FlowError(f"missing {path.relative_to(ROOT)}") from None


def figures():
    """Each figure with its value, or None where its report is missing or unreadable."""
    values = {}
    timing = power = None
    try:
        timing = parse_results(read(WORK / "timing.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)

    def take(name, compute):
        try:
            if timing is None:
                raise FlowError("no timing results")
            values[name] = compute()
        except FlowError as error:
            print(f"flow: {name}: {error}", file=sys.stderr)
            values[name] = None

    take("setup_slack_ns", lambda: worst_slack(timing, "setup_ns"))
    take("hold_slack_ns", lambda: worst_slack(timing, "hold_ns"))
    take("violations", lambda: route_drc_errors(read(LOGS / "5_2_route.json"))
         + int(block_figure(timing, "antenna_nets")))
    take("core_area_um2", lambda: block_figure(timing, "core_area_um2"))
    try:
        power = total_power_mw(read(REPORTS / "logic_power.rpt"))
    except FlowError as error:
        print(f"flow: power_mw: {error}", file=sys.stderr)
    values["power_mw"] = power
    return values


def main():
    started = time.monotonic()
    run = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT)
    minutes = (time.monotonic() - started) / 60
    broken = run.returncode != 0
    if broken:
        print(f"flow: flow/run.sh ended with exit {run.returncode}", file=sys.stderr)

    formats = {"setup_slack_ns": "{:.4f}", "hold_slack_ns": "{:.4f}", "violations": "{:d}",
               "core_area_um2": "{:.1f}", "power_mw": "{:.4f}"}
    for name, value in figures().items():
        if value is None:
            broken = True
        else:
            print(f"{name} = {formats[name].format(value)}")
    print(f"minutes = {minutes:.2f}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
