"""Tests of the stock flow's figures"""

import shutil
from pathlib import Path

import pytest

from vfc import flow_report

CASES = Path(__file__).parent / "cases"


def work_folder(root, corners="flow_corners.rpt", final="flow_6_report.json", route="flow_5_2_route.json"):
    """A flow work folder holding the given case files where the flow writes them."""
    reports = root / "reports" / flow_report.STAGES
    logs = root / "logs" / flow_report.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, folder, name in ((corners, reports, "6_counter_corners.rpt"),
                               (final, logs, "6_report.json"),
                               (route, logs, "5_2_route.json")):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return root


@pytest.mark.parametrize("case", ["flow_corners.rpt", "flow_corners_fast_first.rpt"])
def test_corners_read_into_their_own_names(case):
    timing = flow_report.check_timing(flow_report.read_corner_report(CASES / case))
    assert timing["slow"]["setup_slack_ns"] == 5.25
    assert timing["fast"]["setup_slack_ns"] == 9.5446
    assert timing["slow"]["hold_slack_ns"] == 0.6004
    assert timing["fast"]["hold_slack_ns"] == 0.1691
    assert timing["slow"]["crossing_setup_slack_ns"] == 8.5149
    assert timing["fast"]["crossing_hold_slack_ns"] == 0.25
    assert timing["fast"]["crossing_worst_path"] == ("_812_/CLK", "sync_meta[13]$_DFF_PN0_/D")


def test_flow_figures_known_answer(tmp_path):
    figures, notes = flow_report.flow_figures(work_folder(tmp_path))
    assert figures == {
        "setup_slack_slow_ns": 5.25,
        "setup_slack_fast_ns": 9.5446,
        "hold_slack_slow_ns": 0.6004,
        "hold_slack_fast_ns": 0.1691,
        "route_violations": 2,
        "core_area_um2": 8216.63,
        "design_area_um2": 6012.02,
        "die_area_um2": 9216,
        "cells": 639,
    }
    assert notes[0].startswith("worst crossing at slow: gray_q[2]$_DFF_PN0_/CLK to sync_meta[2]")
    assert "slack 8.5149 ns" in notes[0]


def test_main_prints_figures(tmp_path, capsys):
    assert flow_report.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 5.25" in lines
    assert "hold_slack_fast_ns = 0.1691" in lines
    assert "route_violations = 2" in lines
    assert "cells = 639" in lines


@pytest.mark.parametrize("case, message", [
    ("flow_corners_garbled.rpt", "unparsed line"),
    ("flow_corners_no_paths.rpt", "not a number"),
    ("flow_corners_unbounded.rpt", "covers 12 of 16"),
    ("flow_corners_underated.rpt", "derate_late"),
    ("flow_corners_crossing_apart.rpt", "leaves out the crossing"),
    ("flow_corners_no_worst_path.rpt", "lacks crossing_worst_path"),
    ("flow_corners_unconstrained.rpt", "3 endpoints are unconstrained"),
])
def test_bad_slack_summary_fails(case, message):
    with pytest.raises(flow_report.FlowReportError, match=message):
        flow_report.check_timing(flow_report.read_corner_report(CASES / case))


def test_missing_slack_summary_prints_no_figure(tmp_path, capsys):
    assert flow_report.main([str(work_folder(tmp_path, corners=None))]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "missing" in captured.err


@pytest.mark.parametrize("final, route, message", [
    ("flow_6_report_no_cells.json", "flow_5_2_route.json", "no number for finish__design__instance__count"),
    ("flow_6_report.json", "flow_5_2_route_garbled.json", "unreadable"),
    (None, "flow_5_2_route.json", "missing"),
])
def test_bad_metrics_fail(tmp_path, final, route, message):
    with pytest.raises(flow_report.FlowReportError, match=message):
        flow_report.flow_figures(work_folder(tmp_path, final=final, route=route))
