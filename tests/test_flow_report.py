"""Flow report tests."""

import pytest

from flow import report

CASES = "tests/cases"


def arguments(**changed):
    files = {
        "synth_stat": "synth_stat.txt",
        "sdc": "final.sdc",
        "route_metrics": "route.json",
        "drc": "route_drc.rpt",
        "slow": "slack_slow.log",
        "fast": "slack_fast.log",
        "times": "times.txt",
    }
    files.update(changed)
    path = {name: f"{CASES}/flow_{file}" for name, file in files.items()}
    return [
        "--synth-stat", path["synth_stat"], "--sdc", path["sdc"],
        "--route-metrics", path["route_metrics"], "--drc", path["drc"],
        "--slack", f"slow={path['slow']}", "--slack", f"fast={path['fast']}",
        "--times", path["times"],
    ]


def printed(capsys, **changed):
    assert report.main(arguments(**changed)) == 0
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def fails(capsys, message, **changed):
    assert report.main(arguments(**changed)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_good_report(capsys):
    figures = printed(capsys)
    assert figures == {
        "setup_slack_slow_ns": "0.4123",
        "hold_slack_slow_ns": "0.221",
        "setup_slack_fast_ns": "3.0517",
        "hold_slack_fast_ns": "0.1384",
        "derate_pct": "5.0",
        "route_violations": "0",
        "cells": "37823",
        "cpu_s": "1623.0",
        "wall_s": "763.7",
    }


def test_corners_stay_apart(capsys):
    figures = printed(capsys, slow="slack_fast.log", fast="slack_slow.log")
    assert figures["setup_slack_slow_ns"] == "3.0517"
    assert figures["hold_slack_fast_ns"] == "0.221"


def test_smaller_derate_wins_in_both_orders(capsys):
    assert printed(capsys, sdc="derate_wide_late.sdc")["derate_pct"] == "5.0"
    assert printed(capsys, sdc="derate_wide_early.sdc")["derate_pct"] == "5.0"


def test_violations_counted(capsys):
    figures = printed(capsys, route_metrics="route_two.json", drc="route_drc_two.rpt")
    assert figures["route_violations"] == "2"


def test_markers_must_match_the_count(capsys):
    fails(capsys, "2 markers against 0", drc="route_drc_two.rpt")


@pytest.mark.parametrize("changed, message", [
    ({"slow": "slack_garbled.log"}, "not a number"),
    ({"slow": "slack_infinite.log"}, "not finite"),
    ({"sdc": "derate_garbled.sdc"}, "not a number"),
    ({"times": "times_killed.txt"}, "unparsed line"),
    ({"slow": "slack_ps.log"}, "not 1ns"),
])
def test_garbled_input_fails(capsys, changed, message):
    fails(capsys, message, **changed)


@pytest.mark.parametrize("changed, message", [
    ({"fast": "slack_no_hold.log"}, "0 lines of worst slack min"),
    ({"sdc": "derate_no_late.sdc"}, "no early and late derate"),
    ({"synth_stat": "synth_stat_no_cells.txt"}, "no cell count"),
    ({"route_metrics": "route_no_count.json"}, "no detailedroute__route__drc_errors"),
    ({"drc": "missing.rpt"}, "cannot read"),
])
def test_missing_section_fails(capsys, changed, message):
    fails(capsys, message, **changed)
