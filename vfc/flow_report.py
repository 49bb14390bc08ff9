"""Figures of the counter's stock flow"""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
GRAY_BITS = 16
DERATES = {"derate_late": 1.05, "derate_early": 0.95}
DERATE_TOLERANCE = 1e-3

# the flow's folders under its work folder, for platform, design and variant
STAGES = Path("sky130hd") / "counter" / "base"

CORNER_NUMBERS = (
    "setup_slack_ns",
    "hold_slack_ns",
    "crossing_setup_slack_ns",
    "crossing_hold_slack_ns",
    "derate_late",
    "derate_early",
)
CORNER_COUNTS = ("crossing_bounded_endpoints",)

AREA_METRICS = {
    "core_area_um2": "finish__design__core__area",
    "design_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
}
CELL_METRIC = "finish__design__instance__count__stdcell"
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowReportError(Exception):
    """A flow report that is missing, incomplete or unreadable."""


def parse_number(text, kind, where):
    try:
        return kind(text)
    except ValueError:
        raise FlowReportError(f"{where}: not a number: {text}") from None


def read_corner_report(path):
    """Read the final stage's slack summary into its endpoint count and a table for each corner."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    summary = {"unconstrained_endpoints": None, "corners": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "unconstrained_endpoints" and len(words) == 2:
            summary["unconstrained_endpoints"] = parse_number(words[1], int, where)
            continue
        if words[0] not in CORNERS or len(words) < 3:
            raise FlowReportError(f"{where}: unparsed line: {line.strip()}")
        values = summary["corners"].setdefault(words[0], {})
        key = words[1]
        if key in values:
            raise FlowReportError(f"{where}: {key} given twice for {words[0]}")
        if key == "crossing_worst_path" and len(words) == 4:
            values[key] = (words[2], words[3])
        elif key in CORNER_NUMBERS and len(words) == 3:
            values[key] = parse_number(words[2], float, where)
        elif key in CORNER_COUNTS and len(words) == 3:
            values[key] = parse_number(words[2], int, where)
        else:
            raise FlowReportError(f"{where}: unparsed line: {line.strip()}")
    return summary


def check_timing(summary):
    """Each corner's slack, once the report shows the crossing bound and the derate in it."""
    if summary["unconstrained_endpoints"] is None:
        raise FlowReportError("the slack summary has no count of unconstrained endpoints")
    if summary["unconstrained_endpoints"] != 0:
        raise FlowReportError(f"{summary['unconstrained_endpoints']} endpoints are unconstrained")
    expected = CORNER_NUMBERS + CORNER_COUNTS + ("crossing_worst_path",)
    for corner in CORNERS:
        values = summary["corners"].get(corner)
        if values is None:
            raise FlowReportError(f"the slack summary has no {corner} corner")
        missing = [key for key in expected if key not in values]
        if missing:
            raise FlowReportError(f"the {corner} corner lacks {', '.join(missing)}")
        bounded = values["crossing_bounded_endpoints"]
        if bounded != GRAY_BITS:
            raise FlowReportError(
                f"{corner}: the Gray-bus bound covers {bounded} of {GRAY_BITS} synchroniser inputs")
        # the worst of every check must be at least as bad as the crossing's own
        for check in ("setup", "hold"):
            if values[f"{check}_slack_ns"] > values[f"crossing_{check}_slack_ns"]:
                raise FlowReportError(f"{corner}: the worst {check} slack leaves out the crossing")
        for key, factor in DERATES.items():
            if abs(values[key] - factor) > DERATE_TOLERANCE:
                raise FlowReportError(f"{corner}: {key} is {values[key]}, not {factor}")
    return {corner: summary["corners"][corner] for corner in CORNERS}


def read_metrics(path, keys):
    """The named values of one of the flow's metrics files."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: unreadable: {error}") from None
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowReportError(f"{path}: no number for {key}")
        values[key] = value
    return values


def flow_figures(work):
    """Figures and notes of the routed counter, from the flow's work folder."""
    work = Path(work)
    timing = check_timing(read_corner_report(work / "reports" / STAGES / "6_counter_corners.rpt"))
    route = read_metrics(work / "logs" / STAGES / "5_2_route.json", [ROUTE_METRIC])
    final = read_metrics(work / "logs" / STAGES / "6_report.json",
                         list(AREA_METRICS.values()) + [CELL_METRIC])

    figures = {}
    notes = []
    for check in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = timing[corner][f"{check}_slack_ns"]
    for corner in CORNERS:
        start, end = timing[corner]["crossing_worst_path"]
        slack = timing[corner]["crossing_setup_slack_ns"]
        notes.append(f"worst crossing at {corner}: {start} to {end}, slack {slack:g} ns")
    violations = route[ROUTE_METRIC]
    if violations != int(violations):
        raise FlowReportError(f"route violations are not a count: {violations}")
    figures["route_violations"] = int(violations)
    for name, key in AREA_METRICS.items():
        figures[name] = final[key]
    cells = final[CELL_METRIC]
    if cells != int(cells) or cells <= 0:
        raise FlowReportError(f"the cell count is not a count: {cells}")
    figures["cells"] = int(cells)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args(argv)
    try:
        figures, notes = flow_figures(args.work)
    except FlowReportError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"counter_flow: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
