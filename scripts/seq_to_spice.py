#!/usr/bin/env python3
# ==============================================================================
# seq_to_spice.py  Yosys JSON netlist to a stdcell SPICE subcircuit
# ==============================================================================
"""Convert a flat Yosys JSON netlist into one stdcell SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


class ConversionError(Exception):
    pass


def read_cell_pins(text):
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise ConversionError("no .subckt in the cell library")
    return cells


def net_names(module):
    """Name each bit after its port or public net, bus bits with their index."""
    names = {}
    nets = sorted(module["netnames"].items(), key=lambda item: item[0] not in module["ports"])
    for name, net in nets:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if net["hide_name"] or not isinstance(bit, int) or bit in names:
                continue
            if net.get("upto"):
                index = len(bits) - 1 - index
            base = re.sub(r"[^A-Za-z0-9_]", "_", name)
            names[bit] = base if len(bits) == 1 else f"{base}{net.get('offset', 0) + index}"
    return names


def convert(netlist_text, cell_text, ports, vdd="vddl", vss="vss", top=None, source="netlist"):
    kit = read_cell_pins(cell_text)
    try:
        modules = json.loads(netlist_text)["modules"]
        designs = [name for name, module in modules.items() if not module["attributes"].get("blackbox")]
        top = top or (designs[0] if len(designs) == 1 else None)
        if top not in designs:
            raise ConversionError(f"name the top module among: {' '.join(designs)}")
        module = modules[top]
        names = net_names(module)
        port_bits = [bit for port in module["ports"].values() for bit in port["bits"]]
        cells = [(cell["type"], dict(cell["connections"])) for cell in module["cells"].values()]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ConversionError(f"not a Yosys JSON netlist: {error!r}") from None

    # Ports in the listed order
    port_names = [names.get(bit) for bit in port_bits]
    if None in port_names or len(set(port_names)) != len(port_names):
        raise ConversionError("a port is a constant or shares a net with another port")
    listed = [port for port in ports if port not in (vdd, vss)]
    for port in sorted(set(listed) ^ set(port_names)):
        where = "module" if port in listed else "port list"
        raise ConversionError(f"port {port} is missing from the {where}")
    if len(listed) + 2 != len(ports) or len(set(ports)) != len(ports):
        raise ConversionError(f"the port list needs each port once and both {vdd} and {vss}")

    # One line for each cell, its pins in the kit's order
    lines = []
    used = set()
    for number, (cell, connections) in enumerate(cells):
        pins = kit.get(cell)
        if pins is None:
            raise ConversionError(f"unknown cell {cell} (X{number})")
        if not set(SUPPLIES) <= set(pins) or not set(connections) <= set(pins):
            raise ConversionError(f"pins {', '.join(connections)} of X{number} do not fit {cell}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(vdd if pin == "VDD" else vss)
                continue
            bits = connections.get(pin, [])
            if len(bits) != 1:
                raise ConversionError(f"pin {pin} of X{number} ({cell}) has {len(bits)} nets")
            if bits[0] in ("0", "1", "x", "z"):
                raise ConversionError(f"pin {pin} of X{number} is tied to {bits[0]}; use a tie cell")
            used.add(bits[0])
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        lines.append(" ".join([f"X{number}", *nodes, cell]))

    unused = [name for bit, name in zip(port_bits, port_names) if bit not in used]
    if unused:
        raise ConversionError(f"port {unused[0]} reaches no cell")
    nodes = [names.get(bit, f"n{bit}").lower() for bit in used] + [vdd.lower(), vss.lower()]
    if len(set(nodes)) != len(nodes) or {"0", "gnd"} & set(nodes):
        raise ConversionError("two nets share a SPICE name, or one is the ground node")

    rule = "* " + "=" * 78
    return "\n".join([rule, f"* {top}.sp  {top} mapped to kit stdcells, generated from {source}", rule, "",
                      f".subckt {top} {' '.join(ports)}", *lines, f".ends {top}", ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Yosys write_json netlist")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, supplies included")
    parser.add_argument("--cells", type=Path, help="kit stdcell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--vdd", default="vddl", help="net tied to each cell's VDD")
    parser.add_argument("--vss", default="vss", help="net tied to each cell's VSS")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
        try:
            cell_text = cells.read_text()
            netlist_text = args.netlist.read_text()
        except OSError as error:
            raise ConversionError(str(error)) from None
        spice = convert(netlist_text, cell_text, args.ports.split(), args.vdd, args.vss, args.top,
                        args.netlist.name)
    except ConversionError as error:
        print(f"seq_to_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
