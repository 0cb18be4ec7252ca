"""Print the routed sequencer's figures from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

STAGES = "ihp-sg13g2/seq/base"


def metrics(path):
    return json.loads(Path(path).read_text())


def corner_slack(path):
    """Worst slack of each corner and check, from the report that corner_slack.tcl writes."""
    slack = {}
    for line in Path(path).read_text().splitlines():
        corner, check, value = line.split()[:3]
        slack[(corner, check)] = float(value)
    return slack


def synthesised_cells(path):
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells$", Path(path).read_text(), re.MULTILINE)
    return int(match.group(1))


def main(work):
    logs = Path(work) / "logs" / STAGES
    reports = Path(work) / "reports" / STAGES

    # worst over both corners, from the final report's metrics (6_report.json)
    final = metrics(logs / "6_report.json")
    print(f"setup_slack_ns = {final['finish__timing__setup__ws']:.4f}")
    print(f"hold_slack_ns = {final['finish__timing__hold__ws']:.4f}")

    # violations left after the last detailed-routing pass (5_2_route.json)
    route = metrics(logs / "5_2_route.json")
    print(f"route_violations = {route['detailedroute__route__drc_errors']}")

    for (corner, check), value in corner_slack(reports / "6_corner_slack.rpt").items():
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"synthesised_cells = {synthesised_cells(reports / 'synth_stat.txt')}")
    print(f"final_cells = {final['finish__design__instance__count__stdcell']}")


if __name__ == "__main__":
    main(sys.argv[1])
