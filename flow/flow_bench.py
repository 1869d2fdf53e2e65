#!/usr/bin/env python3
"""usage: flow_bench.py [WORK_FOLDER]   (default: $SIGNOFF_DIR/flow)"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sky130hd/yelring_ctrl/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def parse_slack(text):
    """Worst setup and hold slack over both library corners, and the cell count and core area."""
    slack = {}
    extra = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) == 3 and words[0] in CORNERS and words[1] in ("setup", "hold"):
                key = (words[0], words[1])
                if key in slack:
                    raise ReportError(f"line {number} repeats {words[0]} {words[1]}")
                slack[key] = float(words[2])
            elif len(words) == 2 and words[0] in ("cells", "core_area_um2"):
                extra[words[0]] = float(words[1])
            else:
                raise ReportError(f"line {number} not understood: {line!r}")
        except ValueError:
            raise ReportError(f"line {number} has no number: {line!r}") from None
    missing = [f"{c} {s}" for c in CORNERS for s in ("setup", "hold") if (c, s) not in slack]
    missing += [name for name in ("cells", "core_area_um2") if name not in extra]
    if missing:
        raise ReportError("slack report lacks " + ", ".join(missing))
    for value in list(slack.values()) + list(extra.values()):
        if value != value or abs(value) > 1e6:
            raise ReportError(f"slack report holds an unbounded value {value}")
    return {
        "setup_slack_ns": min(slack[(c, "setup")] for c in CORNERS),
        "hold_slack_ns": min(slack[(c, "hold")] for c in CORNERS),
        "cells": int(extra["cells"]),
        "area_um2": extra["core_area_um2"],
    }


DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")


def parse_drc(log, report):
    """Violations after the detailed router's last pass; its log and its report must agree."""
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed route log does not show the router finishing")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != logged:
        raise ReportError(f"the DRC report lists {listed} violations, the log {logged}")
    return logged


ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")


def parse_antenna(log):
    """Nets and pins over the antenna ratio at the last check_antennas of the routed design."""
    found = ANTENNA.findall(log)
    nets = [int(count) for code, count, kind in found if kind == "net"]
    pins = [int(count) for code, count, kind in found if kind == "pin"]
    if not nets or not pins:
        raise ReportError("the route log gives no antenna check")
    return max(nets[-1], pins[-1])


def derated(sdc):
    """write_sdc drops the derate, so the final timing takes it from the project's SDC, which must hold it."""
    early = re.search(r"^set_timing_derate\b.*-early.*\b0\.95\b", sdc, re.MULTILINE)
    late = re.search(r"^set_timing_derate\b.*-late.*\b1\.05\b", sdc, re.MULTILINE)
    if not (early and late):
        raise ReportError("the SDC sets no 5 % timing derate")


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    derated(read(ROOT / "flow" / "yelring_ctrl.sdc"))
    values = parse_slack(read(reports / "6_yelring_slack.rpt"))
    route_log = read(logs / "5_2_route.log")
    values["drc_violations"] = parse_drc(route_log, read(reports / "5_route_drc.rpt"))
    values["antenna_violations"] = parse_antenna(route_log)
    return values


def main():
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work = base.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    with open(work / "flow.log", "w") as log:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"flow failed (exit {run.returncode}); see {work / 'flow.log'}", file=sys.stderr)
        return 1

    try:
        values = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    shutil.copy(work / "reports" / DESIGN / "6_yelring_paths.rpt", work / "worst_paths.txt")
    for name in ("setup_slack_ns", "hold_slack_ns", "drc_violations", "antenna_violations",
                 "cells", "area_um2"):
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
