import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the flow's own worst slack over all corners, in ns
WORST_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# violation counts, by the stage that writes them
ROUTE_VIOLATIONS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_VIOLATIONS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                    "finish__timing__drv__max_fanout")

# The corner report prints four decimals and the metrics about six digits, so the two
# agree to within rounding when every corner is in the report.
AGREEMENT_NS = 2e-4


class FlowReportError(ValueError):
    pass


def _slack(text, number):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"line {number}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowReportError(f"line {number}: slack {text!r} is not a finite time in ns")
    return value


def corner_slacks(text, corners=CORNERS):
    """Worst slack in ns of each check at each corner, from the sections of 6_corners.rpt.

    Each section starts with 'corner NAME CHECK' and holds OpenSTA's slack_only table,
    one row for each path group, of which the least counts.
    """
    groups = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"} or fields == ["Group", "Slack"]:
            continue
        if fields[0] == "corner":
            if len(fields) != 3 or fields[2] not in CHECKS:
                raise FlowReportError(f"line {number}: unreadable section header {line.strip()!r}")
            section = (fields[1], fields[2])
            if section in groups:
                raise FlowReportError(f"line {number}: {fields[1]} {fields[2]} reported twice")
            groups[section] = []
            continue
        if section is None or len(fields) < 2:
            raise FlowReportError(f"line {number}: unparsed line {line.strip()!r}")
        groups[section].append(_slack(fields[-1], number))

    found = {corner for corner, _ in groups}
    if found != set(corners):
        raise FlowReportError(f"the report holds corners {sorted(found)}, expected {sorted(corners)}")
    slacks = {}
    for corner in corners:
        slacks[corner] = {}
        for check in CHECKS:
            values = groups.get((corner, check))
            if not values:
                raise FlowReportError(f"no {check} slack at corner {corner}")
            slacks[corner][check] = min(values)
    return slacks


def worst_slacks(slacks):
    """Least slack of each check over the corners, with the corner that gives it."""
    worst = {}
    for check in CHECKS:
        corner = min(slacks, key=lambda name: slacks[name][check])
        worst[check] = (slacks[corner][check], corner)
    return worst


def _count(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise FlowReportError(f"{source}: {key} = {value!r} is not a count")
    return int(value)


def violation_counts(route_metrics, final_metrics):
    """Routing design-rule and antenna violations, and the routed design's slew, capacitance and fanout violations."""
    counts = {key: _count(route_metrics, key, "route metrics") for key in ROUTE_VIOLATIONS}
    counts.update({key: _count(final_metrics, key, "final metrics") for key in FINAL_VIOLATIONS})
    return counts


def check_agreement(worst, final_metrics):
    """Refuse a corner report whose worst slacks differ from the flow's own worst over all corners."""
    for check, key in WORST_METRICS.items():
        if key not in final_metrics:
            raise FlowReportError(f"final metrics: no metric {key}")
        value = final_metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"final metrics: {key} = {value!r} is not a time")
        if abs(worst[check][0] - value) > AGREEMENT_NS:
            raise FlowReportError(f"worst {check} slack {worst[check][0]} ns of the corner report differs "
                                  f"from the flow's {key} = {value} ns")


def _read_json(path):
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def read_flow(reports, logs):
    corner_report = Path(reports) / "6_corners.rpt"
    if not corner_report.is_file():
        raise FlowReportError(f"{corner_report}: missing")
    slacks = corner_slacks(corner_report.read_text())
    route_metrics = _read_json(Path(logs) / "5_2_route.json")
    final_metrics = _read_json(Path(logs) / "6_report.json")
    worst = worst_slacks(slacks)
    check_agreement(worst, final_metrics)
    counts = violation_counts(route_metrics, final_metrics)
    return slacks, worst, counts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.flow_report",
        description="Reads the routed controller's corner report and metrics from an OpenROAD flow run, "
                    "and prints setup_slack_ns, hold_slack_ns and violations.")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    parser.add_argument("--logs", required=True, help="the run's logs folder, with the metrics")
    args = parser.parse_args(argv)

    try:
        slacks, worst, counts = read_flow(args.reports, args.logs)
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, values in slacks.items():
        print(f"corner {corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns")
    for key, count in counts.items():
        print(f"{key}: {count}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
