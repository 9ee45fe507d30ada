"""Block input gate area tests."""

import pytest

from flow import gate_area

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/flow_gate_area_{name}") as file:
        return file.read()


def test_known_areas():
    print("gate areas of the test block's inputs")
    areas = gate_area.gate_areas(read("block.lef"), read("netlist.v"), read("cells.lef"), "lane")
    assert areas["clk"] == pytest.approx((1.278, 0.0))
    assert areas["start"] == pytest.approx((0.2475, 0.4347))
    assert areas["word[0]"] == pytest.approx((0.2475, 0.0))
    assert "done" not in areas


def test_annotated_copy(tmp_path):
    print("annotated copy of the test block's abstract")
    output = tmp_path / "lane.lef"
    code = gate_area.main(["--abstract", f"{CASES}/flow_gate_area_block.lef",
                           "--netlist", f"{CASES}/flow_gate_area_netlist.v",
                           "--cell-lef", f"{CASES}/flow_gate_area_cells.lef",
                           "--module", "lane", "--output", str(output)])
    assert code == 0
    text = output.read_text()
    assert text.count("ANTENNAGATEAREA") == 3
    assert "ANTENNAGATEAREA 0.247500 ;\n    ANTENNADIFFAREA 0.434700 ;" in text
    assert text.index("ANTENNAGATEAREA 1.278000") < text.index("PIN start")


def test_missing_cell_pin():
    print("a netlist pin that the cell LEF lacks")
    cells = read("cells.lef").replace("  PIN DIODE", "  PIN CATHODE").replace("END DIODE", "END CATHODE")
    with pytest.raises(gate_area.GateAreaError, match="pin DIODE of sky130_fd_sc_hd__diode_2"):
        gate_area.gate_areas(read("block.lef"), read("netlist.v"), cells, "lane")


def test_unloaded_input():
    print("a block input that reaches no gate")
    netlist = read("netlist.v").replace(".A(word[0])", ".A(net1)")
    with pytest.raises(gate_area.GateAreaError, match="word"):
        gate_area.gate_areas(read("block.lef"), netlist, read("cells.lef"), "lane")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("END sky130_fd_sc_hd__buf_4\n", ""),
    lambda text: text.replace("ANTENNAGATEAREA 0.247500", "ANTENNAGATEAREA area"),
    lambda text: "",
])
def test_garbled_cell_lef(garble):
    print("a garbled cell LEF")
    with pytest.raises(gate_area.GateAreaError):
        gate_area.gate_areas(read("block.lef"), read("netlist.v"), garble(read("cells.lef")), "lane")


def test_missing_module():
    print("a netlist without the block's module")
    with pytest.raises(gate_area.GateAreaError, match="no module"):
        gate_area.gate_areas(read("block.lef"), read("netlist.v"), read("cells.lef"), "nolane")
