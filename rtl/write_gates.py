#!/usr/bin/env python3
# ==============================================================================
# write_gates.py  gate-level controller as a SPICE subcircuit
# ==============================================================================
"""Write the Yosys netlist of sram_ctrl as subcircuit sram_ctrl_gates.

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


def instances(text):
    """Cell type, instance name and pin map of every kit cell in the module."""
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if re.search(r"^\s*assign\b", body, flags=re.M):
        raise NetlistError("the netlist still holds an assign; buffer it in synthesis")
    found = []
    for match in re.finditer(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", body, flags=re.S):
        cell, name, pins = match[1], match[2].lstrip("\\"), match[3]
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins))
        found.append((cell, name, connections))
    if not found:
        raise NetlistError("no kit cells in the netlist")
    return found


def subcircuit(text, pins):
    lines = ["* " + "=" * 78, "* sram_ctrl_gates.spice  sram_ctrl mapped onto sky130_fd_sc_hd", "* " + "=" * 78,
             "* Written by rtl/write_gates.py from the Yosys netlist.", ""]
    ports = " ".join(PORTS)
    lines += [f".subckt sram_ctrl_gates {ports}"]
    used = set()
    for index, (cell, name, connections) in enumerate(instances(text)):
        if cell not in pins:
            raise NetlistError(f"{cell} is not in the kit")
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
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise NetlistError(f"ports {' '.join(missing)} reach no cell")
    lines += [".ends sram_ctrl_gates", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        pins = kit_pins(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE)
        text = subcircuit(source.read_text(), pins)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
