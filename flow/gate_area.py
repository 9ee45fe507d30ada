"""Block input gate areas"""

import argparse
import re
import sys


class GateAreaError(Exception):
    pass


def read_cell_pins(text):
    pins = {}
    macro = None
    pin = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            if macro is not None:
                raise GateAreaError(f"cell LEF line {number}: MACRO {words[1]} inside MACRO {macro}")
            macro = words[1]
        elif words[0] == "PIN" and len(words) == 2 and macro is not None:
            if pin is not None:
                raise GateAreaError(f"cell LEF line {number}: PIN {words[1]} inside PIN {pin}")
            pin = words[1]
            pins[(macro, pin)] = {"direction": None, "gate": 0.0, "diff": 0.0}
        elif words[0] == "END" and len(words) == 2:
            if pin is not None and words[1] == pin:
                pin = None
            elif macro is not None and words[1] == macro:
                if pin is not None:
                    raise GateAreaError(f"cell LEF line {number}: MACRO {macro} ends inside PIN {pin}")
                macro = None
        elif pin is not None and words[0] == "DIRECTION":
            pins[(macro, pin)]["direction"] = words[1]
        elif pin is not None and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            try:
                area = float(words[1])
            except (IndexError, ValueError):
                raise GateAreaError(f"cell LEF line {number}: unreadable {words[0]}") from None
            pins[(macro, pin)]["gate" if words[0] == "ANTENNAGATEAREA" else "diff"] += area
    if macro is not None or pin is not None:
        raise GateAreaError(f"cell LEF ends inside MACRO {macro}")
    if not pins:
        raise GateAreaError("cell LEF holds no pins")
    return pins


def net_name(text):
    return text.strip().lstrip("\\").strip()


def read_port_loads(text, module):
    match = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise GateAreaError(f"netlist has no module {module}")
    body = re.sub(r"//[^\n]*", "", match.group(1))
    loads = {}
    for statement in body.split(";"):
        instance = re.match(r"\s*(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", statement, re.S)
        if not instance or instance.group(1) in ("input", "output", "inout", "wire", "assign"):
            continue
        cell = instance.group(1)
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", instance.group(3)):
            if net.strip():
                loads.setdefault(net_name(net), []).append((cell, pin))
    return loads


def block_inputs(text):
    inputs = []
    pin = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "PIN":
            pin = words[1]
        elif pin is not None and words[:2] == ["DIRECTION", "INPUT"]:
            inputs.append(pin)
        elif len(words) == 2 and words == ["END", pin]:
            pin = None
    return inputs


def gate_areas(abstract, netlist, cell_lef, module):
    pins = read_cell_pins(cell_lef)
    loads = read_port_loads(netlist, module)
    areas = {}
    for port in block_inputs(abstract):
        if port not in loads:
            raise GateAreaError(f"input {port} drives nothing in the netlist")
        gate = 0.0
        diff = 0.0
        for cell, pin in loads[port]:
            if (cell, pin) not in pins:
                raise GateAreaError(f"input {port}: pin {pin} of {cell} is not in the cell LEF")
            record = pins[(cell, pin)]
            if record["direction"] == "INPUT" and record["gate"] <= 0 and record["diff"] <= 0:
                raise GateAreaError(f"input {port}: pin {pin} of {cell} has no antenna area")
            gate += record["gate"]
            diff += record["diff"]
        if gate <= 0:
            raise GateAreaError(f"input {port} reaches no gate")
        areas[port] = (gate, diff)
    if not areas:
        raise GateAreaError("abstract has no input pins")
    return areas


def annotate(abstract, areas):
    lines = []
    pin = None
    written = set()
    for line in abstract.splitlines():
        lines.append(line)
        words = line.split()
        if len(words) == 2 and words[0] == "PIN":
            pin = words[1]
        elif pin in areas and words[:2] == ["DIRECTION", "INPUT"]:
            gate, diff = areas[pin]
            lines.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
            if diff > 0:
                lines.append(f"    ANTENNADIFFAREA {diff:.6f} ;")
            written.add(pin)
    missing = set(areas) - written
    if missing:
        raise GateAreaError(f"no DIRECTION INPUT line for {sorted(missing)[0]}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--abstract", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell-lef", required=True)
    parser.add_argument("--module", required=True)
    parser.add_argument("--output", required=True)
    options = parser.parse_args(argv)

    # Read the block and the kit
    try:
        with open(options.abstract) as file:
            abstract = file.read()
        with open(options.netlist) as file:
            netlist = file.read()
        with open(options.cell_lef) as file:
            cell_lef = file.read()
        areas = gate_areas(abstract, netlist, cell_lef, options.module)
        text = annotate(abstract, areas)
    except (OSError, GateAreaError) as error:
        print(f"gate_area.py: {error}", file=sys.stderr)
        return 1

    # Write the copy and its range
    with open(options.output, "w") as file:
        file.write(text)
    gates = sorted(gate for gate, _ in areas.values())
    print(f"gate_area.py: {len(areas)} inputs, gate area {gates[0]:.4f} to {gates[-1]:.4f} um2, "
          f"{sum(1 for _, diff in areas.values() if diff > 0)} with diode area")
    return 0


if __name__ == "__main__":
    sys.exit(main())
