"""Flow report tests."""

import pytest

from flow import report

CASES = "tests/cases"

DEFAULT = {
    "block_synth_stat": "block_synth_stat.txt",
    "block_sdc": "final.sdc",
    "block_route_metrics": "route.json",
    "block_drc": "route_drc.rpt",
    "block_antenna": "antenna.log",
    "block_slow": "slack_slow.log",
    "block_fast": "slack_fast.log",
    "top_synth_stat": "top_synth_stat.txt",
    "top_sdc": "final.sdc",
    "top_route_metrics": "route.json",
    "top_drc": "route_drc.rpt",
    "top_antenna": "antenna.log",
    "top_slow": "slack_top_slow.log",
    "top_fast": "slack_top_fast.log",
    "times": "times.txt",
}


def arguments(**changed):
    files = dict(DEFAULT, **changed)
    path = {name: f"{CASES}/flow_{file}" for name, file in files.items()}
    result = ["--block-name", "iwashi_lane"]
    for design in ("block", "top"):
        result += [
            f"--{design}-synth-stat", path[f"{design}_synth_stat"], f"--{design}-sdc", path[f"{design}_sdc"],
            f"--{design}-route-metrics", path[f"{design}_route_metrics"], f"--{design}-drc", path[f"{design}_drc"],
            f"--{design}-antenna", path[f"{design}_antenna"],
            f"--{design}-slack", f"slow={path[f'{design}_slow']}", f"--{design}-slack", f"fast={path[f'{design}_fast']}",
        ]
    return result + ["--times", path["times"]]


def swapped():
    # Give the block's files to the top and the top's to the block, synthesis statistics aside
    changed = {}
    for name in ("sdc", "route_metrics", "drc", "antenna", "slow", "fast"):
        changed[f"block_{name}"] = DEFAULT[f"top_{name}"]
        changed[f"top_{name}"] = DEFAULT[f"block_{name}"]
    return changed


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
        "setup_slack_slow_ns": "0.2051",
        "hold_slack_slow_ns": "0.221",
        "setup_slack_fast_ns": "3.0517",
        "hold_slack_fast_ns": "0.095",
        "derate_pct": "5.0",
        "route_violations": "0",
        "block_setup_slack_slow_ns": "0.4123",
        "block_hold_slack_slow_ns": "0.221",
        "block_setup_slack_fast_ns": "3.0517",
        "block_hold_slack_fast_ns": "0.1384",
        "block_derate_pct": "5.0",
        "block_antenna_violations": "0",
        "block_route_violations": "0",
        "block_cells": "4567",
        "top_setup_slack_slow_ns": "0.2051",
        "top_hold_slack_slow_ns": "0.3012",
        "top_setup_slack_fast_ns": "3.5",
        "top_hold_slack_fast_ns": "0.095",
        "top_derate_pct": "5.0",
        "top_antenna_violations": "0",
        "top_route_violations": "0",
        "top_cells": "1893",
        "lanes": "8",
        "cells": "38421",
        "cpu_synthesis_s": "83.0",
        "cpu_floorplan_s": "42.0",
        "cpu_place_s": "143.0",
        "cpu_cts_s": "72.0",
        "cpu_global_route_s": "808.0",
        "cpu_detailed_route_s": "1516.0",
        "cpu_finish_s": "144.0",
        "cpu_abstract_s": "7.0",
        "cpu_timing_s": "35.0",
        "block_cpu_s": "1744.0",
        "top_cpu_s": "1106.0",
        "cpu_s": "2850.0",
        "wall_s": "1176.0",
        "peak_mb": "1800.0",
    }


def test_worse_design_wins_in_both_orders(capsys):
    straight = printed(capsys)
    crossed = printed(capsys, **swapped())
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                 "derate_pct", "route_violations"):
        assert crossed[name] == straight[name]
    assert crossed["block_setup_slack_slow_ns"] == straight["top_setup_slack_slow_ns"]
    assert crossed["top_hold_slack_fast_ns"] == straight["block_hold_slack_fast_ns"]


def test_corners_stay_apart(capsys):
    figures = printed(capsys, block_slow="slack_fast.log", block_fast="slack_slow.log")
    assert figures["block_setup_slack_slow_ns"] == "3.0517"
    assert figures["block_hold_slack_fast_ns"] == "0.221"


@pytest.mark.parametrize("block, top", [("derate_seven.sdc", "final.sdc"), ("final.sdc", "derate_seven.sdc")])
def test_smaller_derate_wins_in_both_orders(capsys, block, top):
    figures = printed(capsys, block_sdc=block, top_sdc=top)
    assert figures["derate_pct"] == "5.0"
    assert {figures["block_derate_pct"], figures["top_derate_pct"]} == {"5.0", "7.0"}


def test_smaller_derate_of_one_design(capsys):
    assert printed(capsys, top_sdc="derate_wide_late.sdc")["derate_pct"] == "5.0"
    assert printed(capsys, block_sdc="derate_wide_early.sdc")["derate_pct"] == "5.0"


@pytest.mark.parametrize("design", ["block", "top"])
def test_violations_and_antennas_counted_in_either_design(capsys, design):
    figures = printed(capsys, **{f"{design}_route_metrics": "route_two.json", f"{design}_drc": "route_drc_two.rpt",
                                 f"{design}_antenna": "antenna_one.log"})
    assert figures["route_violations"] == "3"
    assert figures[f"{design}_route_violations"] == "3"
    assert figures[f"{design}_antenna_violations"] == "1"


def test_markers_must_match_the_count(capsys):
    fails(capsys, "2 markers against 0", top_drc="route_drc_two.rpt")


@pytest.mark.parametrize("changed, message", [
    ({"block_slow": "slack_garbled.log"}, "not a number"),
    ({"top_slow": "slack_infinite.log"}, "not finite"),
    ({"top_sdc": "derate_garbled.sdc"}, "not a number"),
    ({"times": "times_killed.txt"}, "unparsed line"),
    ({"times": "times_unknown_step.txt"}, "unknown step top abstracts"),
    ({"block_slow": "slack_ps.log"}, "not 1ns"),
    ({"top_antenna": "antenna_garbled.log"}, "unparsed line"),
])
def test_garbled_input_fails(capsys, changed, message):
    fails(capsys, message, **changed)


@pytest.mark.parametrize("changed, message", [
    ({"top_fast": "slack_no_hold.log"}, "0 lines of worst slack min"),
    ({"block_sdc": "derate_no_late.sdc"}, "no early and late derate"),
    ({"block_synth_stat": "synth_stat_no_cells.txt"}, "no cell count"),
    ({"top_synth_stat": "top_synth_stat_no_lanes.txt"}, "0 counts of iwashi_lane"),
    ({"block_route_metrics": "route_no_count.json"}, "no detailedroute__route__drc_errors"),
    ({"top_drc": "missing.rpt"}, "cannot read"),
    ({"block_antenna": "missing.log"}, "cannot read"),
    ({"top_antenna": "slack_slow.log"}, "0 lines of antenna violations"),
    ({"times": "times_no_abstract.txt"}, "no timed step of abstract"),
])
def test_missing_section_fails(capsys, changed, message):
    fails(capsys, message, **changed)
