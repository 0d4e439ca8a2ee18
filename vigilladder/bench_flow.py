import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = "sky130hd/vl_recoder/base"


def corner_slack(text):
    """Worst slack of each check and corner from the flow's 6_corner_slack.rpt."""
    sections = {}
    current = None
    for line in text.splitlines():
        header = re.fullmatch(r"(setup|hold) (\w+)", line.strip())
        if header:
            current = sections.setdefault((header[1], header[2]), [])
            continue
        row = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if current is not None and row:
            current.append(float(row[2]))
    slack = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = sections.get((check, corner))
            if not values:
                raise ValueError(f"no {check} slack for corner {corner}")
            slack[f"{check}_slack_{corner}_ns"] = min(values)
    return slack


def route_violations(drc_report, metrics):
    """Violations left by the detailed router, from its DRC report and its own metric, which must agree."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ValueError(f"{key} is missing from the route metrics")
    counted = int(metrics[key])
    if counted != listed:
        raise ValueError(f"the router counts {counted} violations and its report lists {listed}")
    return counted


def main(argv):
    work = Path(argv[0] if argv else "build/flow")
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    if not (work / "results" / STAGE / "6_final.gds").is_file():
        raise RuntimeError(f"the flow has no final layout under {work}")

    figures = {"route_violations": route_violations(
        (reports / "5_route_drc.rpt").read_text(),
        json.loads((logs / "5_2_route.json").read_text()))}
    figures.update(corner_slack((reports / "6_corner_slack.rpt").read_text()))
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
