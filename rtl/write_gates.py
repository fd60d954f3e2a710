#!/usr/bin/env python3
# ==============================================================================
# write_gates.py  gate-level controller as a SPICE subcircuit
# ==============================================================================
"""Write a gate-level netlist of sram_ctrl, from Yosys or from the routed
flow, as subcircuit sram_ctrl_gates.

    python3 rtl/write_gates.py GATES.v OUT.spice
"""

import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vddp", "VPWR": "vddp"}
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vddp", "1'b1": "vddp"}

# Same order as the ctrl_cosim subcircuit, so either can stand in the macro
PORTS = (["clk", "rst_n", "ce", "we"] + [f"addr{bit}" for bit in range(3, -1, -1)]
         + [f"din{bit}" for bit in range(15, -1, -1)] + [f"a{bit}" for bit in range(3, -1, -1)]
         + [f"d{bit}" for bit in range(15, -1, -1)] + ["pre_b", "wl_en", "we_en", "rd_en", "vddp", "vss"])


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every kit cell, from its .subckt line."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


def node(net):
    """SPICE node of a Verilog net: a[3] becomes a3, escaped names lose the escape."""
    net = net.strip()
    if net in CONSTANTS:
        return CONSTANTS[net]
    match = re.fullmatch(r"\\?([\w$.]+)\s*\[(\d+)\]", net)
    if match:
        return f"{match[1]}{match[2]}".replace("$", "_").replace(".", "_")
    if re.fullmatch(r"\\?[\w$.]+", net):
        return net.lstrip("\\").replace("$", "_").replace(".", "_")
    raise NetlistError(f"cannot name the net '{net}'")


DECLARATION = re.compile(r"(module|input|output|inout|wire)\b.*", flags=re.S)
INSTANCE = re.compile(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|[\w$]+)\s*\((.*)\)", flags=re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*")


def instances(text):
    """Cell type, instance name and pin map of every kit cell in the module.

    Every statement must be a declaration or a kit cell, so that a line the
    parser does not know is never dropped unseen.
    """
    body = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    body = re.sub(r"\bendmodule\b", ";", body)
    found = []
    for statement in (part.strip() for part in body.split(";")):
        if not statement or DECLARATION.fullmatch(statement):
            continue
        if re.match(r"assign\b", statement):
            raise NetlistError("the netlist still holds an assign; buffer it in synthesis")
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise NetlistError(f"cannot read the statement '{' '.join(statement.split())[:80]}'")
        cell, name, pins = match[1], match[2].lstrip("\\"), match[3]
        parts = pins.split(",") if pins.strip() else []
        connections = {}
        for part in parts:
            pin = CONNECTION.fullmatch(part)
            if not pin:
                raise NetlistError(f"cannot read the connection '{part.strip()}' of {name}")
            connections[pin[1]] = pin[2]
        found.append((cell, name, connections))
    if not found:
        raise NetlistError("no kit cells in the netlist")
    return found


def cell_lines(text, pins):
    """Instance lines in the kit's pin order, and every node that they use."""
    lines, used = [], set()
    for index, (cell, name, connections) in enumerate(instances(text)):
        if cell not in pins:
            raise NetlistError(f"{cell} is not in the kit")

        # Tap, fill and decap cells have supply pins alone and no logic.
        if all(pin in SUPPLIES for pin in pins[cell]):
            continue
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(node(connections[pin]))
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
        used.update(nodes)
        lines += [f"x{index} {' '.join(nodes)} {cell}"]
    return lines, used


def subcircuit(text, pins, source="sram_ctrl_gates.v", target="sram_ctrl_gates.spice"):
    lines = ["* " + "=" * 78, f"* {target}  sram_ctrl mapped onto sky130_fd_sc_hd", "* " + "=" * 78,
             f"* Written by rtl/write_gates.py from {source}.", ""]
    lines += [f".subckt sram_ctrl_gates {' '.join(PORTS)}"]
    cells, used = cell_lines(text, pins)
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise NetlistError(f"ports {' '.join(missing)} reach no cell")
    lines += cells + [".ends sram_ctrl_gates", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        pins = kit_pins(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE)
        text = subcircuit(source.read_text(), pins, source.name, target.name)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
