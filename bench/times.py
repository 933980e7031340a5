"""Seconds of each sign-off check and the minutes that each bench printed at each corner."""

import json
import re
import sys
from pathlib import Path

MINUTES = re.compile(r"^(\w*minutes) = ([-+0-9.eE]+)\b")


def check_seconds(report):
    """(check, seconds) of every check that ran, in the report's order."""
    data = json.loads(Path(report).read_text())
    checks = data.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ValueError(f"{report}: no checks")
    rows = []
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(seconds, (int, float)):
            raise ValueError(f"{report}: check {name} has no seconds")
        rows.append((name, float(seconds)))
    return rows


def bench_minutes(folder):
    """(bench, corner, figure, minutes) of every minutes figure in the bench logs under folder/spec."""
    rows = []
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = MINUTES.match(line)
            if match:
                rows.append((log.parent.parent.name, log.parent.name, match.group(1), float(match.group(2))))
    return rows


# figures that give a bench's whole time at one corner, not a part of it
WHOLE = ("minutes", "corner_minutes")


def longest_bench(rows):
    """(bench, corner, minutes) of the longest whole bench run, the critical path inside a check."""
    whole = [(bench, corner, minutes) for bench, corner, figure, minutes in rows if figure in WHOLE]
    if not whole:
        raise ValueError("no bench printed its minutes")
    return max(whole, key=lambda row: row[2])


def main(reports):
    if not reports:
        raise ValueError("no report given")
    for report in reports:
        folder = Path(report).parent
        print(f"{folder.name}:")
        for name, seconds in check_seconds(report):
            print(f"  check {name:12s} {seconds:8.0f} s")
        rows = bench_minutes(folder)
        for bench, corner, figure, minutes in rows:
            print(f"  bench {bench:12s} {corner:6s} {figure} = {minutes:.1f}")
        bench, corner, minutes = longest_bench(rows)
        print(f"  critical path: {bench} at {corner}, {minutes:.1f} min")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"times: {error}", file=sys.stderr)
        sys.exit(1)
