import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import logic  # noqa: E402

REPORTS = Path("reports/ihp-sg13g2/pll_logic/base")
LOGS = Path("logs/ihp-sg13g2/pll_logic/base")
CORNERS = ("slow", "fast")

# a typical cold start at N = 12, locked by about 21 us, dumped over 250 reference cycles in lock
ACTIVITY_RUN = ("+params=model/typ.params", "+ratio=12", "+run_us=35", "+windows=1")
ACTIVITY_FROM_US = 30.0
VCD_NAME = "pll_logic.vcd"

RESULT = re.compile(r"^flow_result (\S+) (\S+) (\S+)$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%\s*$")
CELLS = re.compile(r"^\s*(\d+)\s+(?:[-+\d.eE]+\s+)?cells\s*$")
ANNOTATION = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)\s*$")
# read_vcd warns when a clock's rate in the VCD is off its SDC period or the clock never toggles
VCD_CLOCK_WARNING = re.compile(r"STA-(1450|1452|1453)\b")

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


def synthesis_cells(report_text):
    """Cell count of the flat netlist from Yosys's statistics after synthesis."""
    counts = [CELLS.match(line) for line in report_text.splitlines() if re.search(r"\bcells\s*$", line)]
    if len(counts) != 1 or counts[0] is None:
        raise FlowError("no single cell count in the synthesis report")
    cells = int(counts[0].group(1))
    if cells == 0:
        raise FlowError("synthesis left no cells")
    return cells


def annotated_pct(report_text):
    """Share of the netlist's pins whose activity the VCD gives, in percent."""
    counts = {}
    for line in report_text.splitlines():
        if not line.strip():
            continue
        match = ANNOTATION.match(line.strip())
        if not match:
            raise FlowError(f"unparsed annotation line: {line.strip()}")
        if match.group(1) in counts:
            raise FlowError(f"{match.group(1)} given twice in the annotation report")
        counts[match.group(1)] = int(match.group(2))
    if "unannotated" not in counts:
        raise FlowError("no unannotated count in the annotation report")
    if not counts.get("vcd"):
        raise FlowError("the VCD annotated no pin")
    pins = sum(counts.values())
    # OpenSTA subtracts in unsigned arithmetic, so an overcount wraps to a huge number
    if counts["unannotated"] >= 2 ** 62:
        raise FlowError("unannotated count wrapped")
    return 100.0 * counts["vcd"] / pins


def vcd_clock_check(log_text):
    """Fails on read_vcd's warnings that the VCD's clocks do not run at their rates in lock."""
    warnings = [line.strip() for line in log_text.splitlines() if VCD_CLOCK_WARNING.search(line)]
    if warnings:
        raise FlowError(f"VCD clocks off their rates in lock: {warnings[0]}")
    if "Annotated" not in log_text:
        raise FlowError("no read_vcd in the power log")


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise FlowError(f"missing {path}") from None


def figures(work):
    """Each figure with its value, or None where its report is missing or unreadable."""
    work = Path(work)
    reports = work / REPORTS
    values = {}
    timing = None
    try:
        timing = parse_results(read(work / "timing.log"))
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
    take("violations", lambda: route_drc_errors(read(work / LOGS / "5_2_route.json"))
         + int(block_figure(timing, "antenna_nets")))
    take("core_area_um2", lambda: block_figure(timing, "core_area_um2"))

    def report(name, compute):
        try:
            values[name] = compute()
        except FlowError as error:
            print(f"flow: {name}: {error}", file=sys.stderr)
            values[name] = None

    report("cells", lambda: synthesis_cells(read(reports / "synth_stat.txt")))

    def power():
        vcd_clock_check(read(work / "power.log"))
        return total_power_mw(read(reports / "logic_power.rpt"))

    report("power_mw", power)
    report("annotated_pct", lambda: annotated_pct(read(reports / "logic_activity.rpt")))
    return values


def activity_window(trace, start_ns):
    """Fails unless the loop is locked before start_ns and stays locked to the end of the run."""
    lock = trace.first("lock")
    if lock is None or lock >= start_ns:
        raise FlowError(f"no lock before {start_ns / 1000:g} us")
    unlock = trace.first("unlock", lock)
    if unlock is not None:
        raise FlowError(f"lock lost at {unlock / 1000:.2f} us")
    if trace.end_ns() <= start_ns:
        raise FlowError(f"run ends at {trace.end_ns() / 1000:g} us, before the dump")
    if any(not cycle.lock for cycle in trace.between(start_ns)):
        raise FlowError("lock low inside the dump")


def record_activity(work):
    """The VCD of the logic in lock, from a logic bench run of the model's typical cold start."""
    vcd = Path(work) / VCD_NAME
    arguments = (*ACTIVITY_RUN, f"+vcd={vcd}", f"+vcd_from_us={ACTIVITY_FROM_US:g}")
    try:
        text = logic.simulate(arguments)
        trace = logic.parse_trace(text)
    except logic.BenchError as error:
        raise FlowError(f"activity run: {error}") from None
    (Path(work) / "activity.log").write_text(text)
    activity_window(trace, ACTIVITY_FROM_US * 1000)
    if not vcd.exists() or vcd.stat().st_size == 0:
        raise FlowError(f"activity run wrote no {vcd.name}")
    return vcd


def work_folder():
    """signoff hands every command bench its header and netlist; both must be readable."""
    if not os.environ.get("SIGNOFF_DIR"):
        return ROOT / "build/flow"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path:
            raise FlowError(f"{name} unset")
        read(path)
    return Path(os.environ["SIGNOFF_DIR"]) / "flow"


def main():
    started = time.monotonic()
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    broken = False
    try:
        vcd = record_activity(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        vcd = work / VCD_NAME
        broken = True

    environment = dict(os.environ, LOGIC_WORK=str(work), LOGIC_VCD=str(vcd),
                       NUM_CORES=os.environ.get("NUM_CORES") or "2")
    run = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, env=environment)
    minutes = (time.monotonic() - started) / 60
    if run.returncode != 0:
        print(f"flow: flow/run.sh ended with exit {run.returncode}", file=sys.stderr)
        broken = True

    formats = {"setup_slack_ns": "{:.4f}", "hold_slack_ns": "{:.4f}", "violations": "{:d}",
               "core_area_um2": "{:.1f}", "cells": "{:d}", "power_mw": "{:.4f}", "annotated_pct": "{:.2f}"}
    for name, value in figures(work).items():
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
