"""Datasheet generator."""

import pytest

from benches import datasheet


def test_expand_braces_and_buses():
    assert datasheet.expand("trim_{a,b}p[1:0]") == ["trim_ap1", "trim_ap0", "trim_bp1", "trim_bp0"]
    assert datasheet.expand("ck") == ["ck"]


def test_pin_table_matches_the_lane():
    lines = datasheet.pin_table()
    assert lines[0].startswith("| Pin |")


def test_pin_table_missing_a_port_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("## Pins of the lane\n\n| Pin | Direction | Function |\n|---|---|---|\n| `a[1:0]` | in | x |\n")
    lane = tmp_path / "lane.sp"
    lane.write_text("* lane\n.subckt lane\n+ a1 a0 b\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="only in the netlist \\['b'\\]"):
        datasheet.pin_table(readme, lane)


def test_register_map_against_the_rtl(tmp_path):
    doc = tmp_path / "logic.md"
    doc.write_text("## Register map\n\n| Address | Name |\n|---|---|\n| 0x00 | ID |\n| 0x01 | CONTROL |\n")
    rtl = tmp_path / "logic.sv"
    rtl.write_text("localparam logic [7:0] ADDR_ID = 8'h00;\nlocalparam logic [7:0] ADDR_CONTROL = 8'h02;\n")
    with pytest.raises(datasheet.DatasheetError, match="disagree"):
        datasheet.register_table(doc, rtl)
    rtl.write_text("localparam logic [7:0] ADDR_ID = 8'h00;\nlocalparam logic [7:0] ADDR_CONTROL = 8'h01;\n")
    assert datasheet.register_table(doc, rtl)[0] == "| Address | Name |"


def _run(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(values)
    return tmp_path


def test_values_by_row_and_corner(tmp_path):
    run = _run(tmp_path, "row,where,value,unit,netlist\nprbs,tt,0,bits,schematic\nprbs,ss_hot,2,bits,schematic\n"
                         "slicer_offset,tt sample 1,3.5,mV,schematic\nslicer_offset,tt sample 2,6.25,mV,schematic\n"
                         "slicer_offset,ss_hot sample 1,9.5,mV,schematic\n")
    values = datasheet.read_values(run)
    assert values["prbs"] == {"tt": [0.0], "ss_hot": [2.0]}
    assert datasheet.corner_cell(values, "slicer_offset", "tt") == "3.5 to 6.25 (2 samples)"
    assert datasheet.corner_cell(values, "slicer_offset", "ss_hot") == "9.5"
    assert datasheet.corner_cell(values, "prbs", "ff_cold") == ""


def test_garbled_value_fails(tmp_path):
    run = _run(tmp_path, "row,where,value,unit,netlist\nprbs,tt,none,bits,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable value"):
        datasheet.read_values(run)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run signoff first"):
        datasheet.read_values(tmp_path)


def test_log_figure_missing_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lane: training\nenergy_vdd_tx_pj_per_bit = 6.01\ncpu_s = 630.5\nbit_errors = oops\n")
    assert datasheet.read_log_figures(log, ["cpu_s"]) == {"cpu_s": 630.5}
    with pytest.raises(datasheet.DatasheetError, match="bit_errors"):
        datasheet.read_log_figures(log, ["cpu_s", "bit_errors"])


def test_clock_shared_over_the_group():
    figures = {"energy_vdd_tx_pj_per_bit": 6.0, "energy_vdd_rx_pj_per_bit": 2.0, "energy_vdd_ck_pj_per_bit": 4.0,
               "energy_pj_per_bit": 12.0}
    row = datasheet.energy_table({"tt": figures})[2]
    assert row == "| tt | 6.00 | 2.00 | 4.00 | 12.00 | 0.50 | 8.50 |"


def test_status_table_needs_its_column(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.DatasheetError, match="no Status column"):
        datasheet.read_status(tmp_path)


def test_view_follows_the_figure_not_only_the_bench():
    rows = {
        "prbs": {"figure": "lane.bit_errors", "max": 0, "unit": "bits", "about": "errors"},
        "training": {"figure": "lane.train_us", "max": 200, "unit": "us", "about": "training"},
        "clock_trim_span": {"figure": "lane.trim_span_ps", "min": 250, "unit": "ps", "about": "span"},
    }
    lines = datasheet.results_table(rows, [{"name": "tt"}], {}, {})
    assert "| transistor lane, CTLE extracted |" in lines[2]
    assert "| model with the logic, in the lane bench |" in lines[3]
    assert "| schematic clock deck, in the lane bench |" in lines[4]


def test_row_of_an_undescribed_bench_fails():
    rows = {"odd": {"figure": "nobench.figure", "max": 1, "about": "odd"}}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(rows, [{"name": "tt"}], {}, {})
