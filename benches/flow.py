#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# flow.py  Flow bench: routing and slack of the logic
# ----------------------------------------------------------------------------------------------------
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STAGE = "ihp-sg13g2/strobe_ctrl/base"
CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
LVS_WORDS = "LVS not supported on this platform"

SECTION = re.compile(r"^==== (setup|hold) (\w+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
DERATE = re.compile(r"^derate: set_timing_derate -(early|late) (\d+\.\d+)$")


class ReportError(Exception):
    pass


def read_slack(text):
    """Worst slack a check and corner, the derate in percent, from the report of flow/slack.tcl."""
    worst = {}
    derate = {}
    setup_state = None
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        head = SECTION.match(line)
        if head:
            section = (head.group(1), head.group(2))
            if section in worst:
                raise ReportError(f"line {number}: section {section} given twice")
            worst[section] = None
            continue
        if line.startswith("derate:"):
            m = DERATE.match(line)
            if not m:
                raise ReportError(f"line {number}: derate not read (only plain early and late derates): {line}")
            derate[m.group(1)] = float(m.group(2))
            continue
        if line.startswith("check_setup:"):
            setup_state = line.split(":", 1)[1].strip()
            continue
        if "No paths found" in line:
            raise ReportError(f"line {number}: no paths in {section}")
        if "slack" not in line:
            continue
        m = SLACK.match(line)
        if not m or section is None:
            raise ReportError(f"line {number}: slack not read: {line.strip()}")
        value = float(m.group(1))
        violated = m.group(2) == "VIOLATED"
        if violated != m.group(1).startswith("-"):
            raise ReportError(f"line {number}: slack {m.group(1)} marked {m.group(2)}")
        # A violation that rounds to zero counts as one unit of the last digit, so it can't read as met.
        if violated and value == 0.0:
            value = -0.001
        if worst[section] is None or value < worst[section]:
            worst[section] = value

    if setup_state != "clean":
        raise ReportError(f"check_setup is {setup_state or 'missing'}: some paths have no constraint")
    for check in CHECKS:
        for corner in CORNERS:
            if worst.get((check, corner)) is None:
                raise ReportError(f"no {check} slack at {corner}")
    for side in ("early", "late"):
        if side not in derate:
            raise ReportError(f"no {side} derate")
    pct = min((1.0 - derate["early"]) * 100.0, (derate["late"] - 1.0) * 100.0)
    return worst, round(pct, 6)


def read_route(metrics_text, drc_text):
    """Violations after detailed routing: the route step's count, checked against its DRC report."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as e:
        raise ReportError(f"route metrics not read: {e}")
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"route violations not a count: {count!r}")
    markers = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if markers != count:
        raise ReportError(f"route metrics give {count} violations, the DRC report {markers}")
    return count


def main():
    # the flow runs when a source is newer than its last report
    make = subprocess.run(["make", "-s", "--no-print-directory", "flow"], cwd=ROOT, capture_output=True, text=True)
    if make.returncode:
        sys.stderr.write(make.stdout[-3000:] + make.stderr[-3000:])
        raise SystemExit("flow: make flow failed")

    paths = {"slack": WORK / "reports" / STAGE / "strobe_slack.rpt",
             "metrics": WORK / "logs" / STAGE / "5_2_route.json",
             "drc": WORK / "reports" / STAGE / "5_route_drc.rpt",
             "lvs": WORK / "lvs.txt"}
    for name, path in paths.items():
        if not path.is_file():
            raise SystemExit(f"flow: no {name} report ({path})")
    try:
        worst, derate = read_slack(paths["slack"].read_text())
        violations = read_route(paths["metrics"].read_text(), paths["drc"].read_text())
    except ReportError as e:
        raise SystemExit(f"flow: {e}")

    lvs = paths["lvs"].read_text().strip()
    if lvs != LVS_WORDS:
        raise SystemExit(f"flow: the flow's lvs target wrote something new: {lvs[:200]}")
    print(f"# lvs of the logic: not checked; the flow's lvs target writes \"{lvs}\"", file=sys.stderr)
    for line in (WORK / "flow.log").read_text().splitlines():
        if line.startswith("flow wall time"):
            print(f"# {line}", file=sys.stderr)

    print(f"route_violations = {violations}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {worst[(check, corner)]:.3f}")
    print(f"derate_pct = {derate:g}")


if __name__ == "__main__":
    main()
