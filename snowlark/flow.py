import argparse
import math
import re
import sys
from pathlib import Path

from snowlark.files import DataError

CORNERS = ("slow", "fast")
CHECKS = ("max", "min")
OUTPUTS = ("en1", "en2", "en3")


def read_slacks(path):
    path = Path(path)
    slacks = {}
    unit = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("path", "time_unit"):
            continue
        if fields[0] == "time_unit":
            if len(fields) != 2:
                raise DataError(f"{path.name} line {number}: garbled time unit")
            unit = fields[1]
            continue
        if len(fields) != 5:
            raise DataError(f"{path.name} line {number}: {len(fields)} fields, expected 5")
        corner, check, output, text = fields[1:]
        if text == "none":
            raise DataError(f"{path.name}: no {check} path to {output} at {corner}")
        try:
            slack = float(text)
        except ValueError:
            raise DataError(f"{path.name} line {number}: slack {text} is not a number") from None

        # an unconstrained path reports an infinite slack
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise DataError(f"{path.name}: {check} path to {output} at {corner} is unconstrained ({text})")
        key = (corner, check, output)
        if key in slacks:
            raise DataError(f"{path.name}: {check} path to {output} at {corner} is reported twice")
        slacks[key] = slack

    if unit is None:
        raise DataError(f"{path.name}: no time unit")
    if unit != "1e-09":
        raise DataError(f"{path.name}: time unit {unit}, expected 1e-09 s")
    missing = [key for key in ((c, k, o) for c in CORNERS for k in CHECKS for o in OUTPUTS) if key not in slacks]
    if missing:
        raise DataError(f"{path.name}: no slack for {', '.join(' '.join(key) for key in missing)}")
    extra = set(slacks) - {(c, k, o) for c in CORNERS for k in CHECKS for o in OUTPUTS}
    if extra:
        raise DataError(f"{path.name}: unexpected path {' '.join(sorted(extra)[0])}")
    return slacks


def route_violations(log, report):
    log, report = Path(log), Path(report)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise DataError(f"{log.name}: no count of detailed-route violations")
    if "[INFO DRT-0198] Complete detail routing." not in log.read_text():
        raise DataError(f"{log.name}: detailed routing did not complete")

    # the router writes its last markers to the report, so both counts must agree
    markers = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    if markers != int(counts[-1]):
        raise DataError(f"{report.name} lists {markers} violations, {log.name} counts {counts[-1]}")
    return markers


def figures(timing, log, report):
    slacks = read_slacks(timing)
    result = {f"{corner}_slack_ns": min(value for key, value in slacks.items() if key[0] == corner)
              for corner in CORNERS}
    result["worst_slack_ns"] = min(slacks.values())
    result["route_violations"] = route_violations(log, report)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snowlark.flow")
    parser.add_argument("timing", help="slack lines written by flow/timing.tcl")
    parser.add_argument("route_log", help="the flow's detailed-route log")
    parser.add_argument("drc_report", help="the flow's detailed-route violation report")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.timing, arguments.route_log, arguments.drc_report)
    except (DataError, OSError) as error:
        print(f"snowlark.flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
