import json
import subprocess
import sys
from pathlib import Path

import pytest

from horlux.flow_report import (FlowReportError, check_agreement, corner_slacks, violation_counts,
                                worst_slacks)

ROOT = Path(__file__).resolve().parent.parent

# as rtl/flow/corners.tcl writes it, with OpenSTA's slack_only tables
REPORT = """
corner slow setup
Group                                    Slack
----------------------------------------------
asynchronous                            6.5083
clk                                     5.3398


corner slow hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.6757
clk                                     0.3326


corner fast setup
Group                                    Slack
----------------------------------------------
asynchronous                            7.2821
clk                                     5.6135


corner fast hold
Group                                    Slack
----------------------------------------------
asynchronous                            0.3061
clk                                     0.1037
"""

ROUTE = {"detailedroute__route__drc_errors__iter:0": 42, "detailedroute__route__drc_errors": 3,
         "detailedroute__antenna__violating__nets": 1, "detailedroute__antenna__violating__pins": 2}
FINAL = {"finish__timing__setup__ws": 5.33978, "finish__timing__hold__ws": 0.103678,
         "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 2,
         "finish__timing__drv__max_fanout": 0}


def section(corner, check, *groups):
    rows = "".join(f"{name:<40}{slack:>6}\n" for name, slack in groups)
    return f"\ncorner {corner} {check}\nGroup                                    Slack\n{'-' * 46}\n{rows}\n"


def report(slow, fast, order=("slow", "fast")):
    values = {"slow": slow, "fast": fast}
    return "".join(section(corner, check, ("asynchronous", "9.0000"), ("clk", values[corner][index]))
                   for corner in order for index, check in enumerate(("setup", "hold")))


def test_known_report_gives_each_corner_and_the_worst():
    slacks = corner_slacks(REPORT)
    assert slacks == {"slow": {"setup": 5.3398, "hold": 0.3326}, "fast": {"setup": 5.6135, "hold": 0.1037}}
    assert worst_slacks(slacks) == {"setup": (5.3398, "slow"), "hold": (0.1037, "fast")}


def test_least_group_counts_and_negative_slack_keeps_its_sign():
    text = (section("slow", "setup", ("asynchronous", "-0.9000"), ("clk", "-0.4210"))
            + section("slow", "hold", ("asynchronous", "0.2500"), ("clk", "0.6000"))
            + section("fast", "setup", ("asynchronous", "3.0000"), ("clk", "1.0000"))
            + section("fast", "hold", ("asynchronous", "0.0200"), ("clk", "-0.0500")))
    slacks = corner_slacks(text)
    assert slacks == {"slow": {"setup": -0.9, "hold": 0.25}, "fast": {"setup": 1.0, "hold": -0.05}}
    assert worst_slacks(slacks) == {"setup": (-0.9, "slow"), "hold": (-0.05, "fast")}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(order):
    slow_worst = corner_slacks(report(("1.2000", "0.3000"), ("2.5000", "0.7000"), order))
    fast_worst = corner_slacks(report(("2.5000", "0.7000"), ("1.2000", "0.3000"), order))
    assert worst_slacks(slow_worst) == {"setup": (1.2, "slow"), "hold": (0.3, "slow")}
    assert worst_slacks(fast_worst) == {"setup": (1.2, "fast"), "hold": (0.3, "fast")}


@pytest.mark.parametrize("text", [
    "",
    REPORT.split("\ncorner fast setup")[0],
    REPORT.replace("corner fast", "corner typ"),
    REPORT.replace("clk                                     0.1037", "No paths found."),
    REPORT.replace("0.3061", "INF"),
    REPORT.replace("0.3061", "nan"),
    REPORT.replace("corner slow hold", "corner slow removal"),
    REPORT.replace("corner fast setup", "corner slow setup"),
    "worst slack max 5.34\n" + REPORT,
    REPORT.replace("asynchronous                            0.3061\nclk                                     0.1037\n", ""),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowReportError):
        corner_slacks(text)


def test_violations_add_up_and_need_every_count():
    counts = violation_counts(ROUTE, FINAL)
    assert sum(counts.values()) == 6
    for metrics, key in [(ROUTE, "detailedroute__route__drc_errors"), (FINAL, "finish__timing__drv__max_fanout")]:
        for damaged in [{k: v for k, v in metrics.items() if k != key}, {**metrics, key: -1},
                        {**metrics, key: 0.5}, {**metrics, key: "0"}]:
            with pytest.raises(FlowReportError):
                if metrics is ROUTE:
                    violation_counts(damaged, FINAL)
                else:
                    violation_counts(ROUTE, damaged)


def test_report_must_agree_with_the_flow_metrics():
    worst = worst_slacks(corner_slacks(REPORT))
    check_agreement(worst, FINAL)
    with pytest.raises(FlowReportError):
        check_agreement(worst, {**FINAL, "finish__timing__hold__ws": 0.3326})
    with pytest.raises(FlowReportError):
        check_agreement(worst, {k: v for k, v in FINAL.items() if k != "finish__timing__setup__ws"})


def run_command(folder):
    command = [sys.executable, "-m", "horlux.flow_report", "--reports", str(folder), "--logs", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_command_prints_the_figures_or_none(tmp_path):
    (tmp_path / "6_corners.rpt").write_text(REPORT)
    (tmp_path / "5_2_route.json").write_text(json.dumps(ROUTE))
    (tmp_path / "6_report.json").write_text(json.dumps(FINAL))
    done = run_command(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures == {"setup_slack_ns": "5.3398", "hold_slack_ns": "0.1037", "violations": "6"}

    (tmp_path / "6_report.json").write_text(json.dumps(FINAL)[:-10])
    done = run_command(tmp_path)
    assert done.returncode == 1 and "=" not in done.stdout
    (tmp_path / "6_report.json").write_text(json.dumps(FINAL))
    (tmp_path / "6_corners.rpt").unlink()
    done = run_command(tmp_path)
    assert done.returncode == 1 and "=" not in done.stdout
