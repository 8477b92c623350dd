"""Routing violations and per-corner slack of the search logic, read from the stock flow's reports.

The outputs are rebuilt with make flow when they are missing or older than the RTL or the flow's
own files. Any report that is missing or cannot be read stops the bench with an error, so a figure
is never printed for something that was not found.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

from flerm.reports import ReportError, read

WORK = Path("build/flow")
RESULTS = WORK / "results/ihp-sg13g2/flerm_sar/base"
REPORTS = WORK / "reports/ihp-sg13g2/flerm_sar/base"
LOGS = WORK / "logs/ihp-sg13g2/flerm_sar/base"
CORNERS = ("slow", "fast")


def route_violations(drc_report, route_log):
    """Violations left by the last detailed route, counted in its DRC report.

    The count must agree with the route log's own final figure, so that a report from an
    earlier iteration or an unfinished route is not taken for a clean one.
    """
    listed = sum(1 for line in read(drc_report).splitlines()
                 if re.match(r"\s*violation type:", line))
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(route_log))
    if not logged:
        raise ReportError(f"{route_log}: no final violation count of the detailed route")
    if int(logged[-1]) != listed:
        raise ReportError(f"{drc_report}: lists {listed} violations, the route log says {logged[-1]}")
    return listed


def antenna_violations(antenna_report, route_log):
    """Nets that break the antenna rule after the route, from the last check_antennas."""
    report = read(antenna_report)
    logged = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", read(route_log))
    if not logged:
        raise ReportError(f"{route_log}: no antenna check after the route")
    count = int(logged[-1])
    if (count > 0) != bool(report.strip()):
        raise ReportError(f"{antenna_report}: does not match the {count} antenna violations of the route log")
    return count


def worst_slack(corner_report):
    """The worse of the setup and hold slack in one corner's timing report, in ns."""
    text = read(corner_report)
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{corner_report}: expected one worst {side} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{corner_report}: worst {side} slack is not a number: {found[0]}") from None
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{corner_report}: no constrained {side} path")
        slack[side] = value
    return min(slack.values())


def outputs():
    return [RESULTS / "6_final.odb", RESULTS / "6_final.gds", RESULTS / "6_final.v",
            REPORTS / "5_route_drc.rpt", REPORTS / "drt_antennas.log", LOGS / "5_2_route.log"] + \
           [REPORTS / f"corner_{corner}.rpt" for corner in CORNERS]


def stale():
    sources = [Path("rtl/flerm_sar.sv")] + sorted(Path("flow").iterdir())
    newest = max(source.stat().st_mtime for source in sources)
    return any(not path.is_file() or path.stat().st_mtime < newest for path in outputs())


def figures():
    violations = route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log") + \
        antenna_violations(REPORTS / "drt_antennas.log", LOGS / "5_2_route.log")
    slack = {corner: worst_slack(REPORTS / f"corner_{corner}.rpt") for corner in CORNERS}
    return violations, slack


def main():
    if not Path("rtl/flerm_sar.sv").is_file():
        print("flow bench: run it from the project's root", file=sys.stderr)
        return 1
    if stale():
        # the flow's own output goes to stderr, away from the figures
        if subprocess.run(["make", "-s", "flow"], stdout=sys.stderr).returncode != 0:
            print("flow bench: make flow failed", file=sys.stderr)
            return 1
    try:
        violations, slack = figures()
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
