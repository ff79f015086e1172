#!/usr/bin/env python3
# ==============================================================================
# seq_to_spice.py  mapped Verilog netlist to a stdcell SPICE subcircuit
# ==============================================================================
"""Convert a flat Yosys gate-level netlist into one stdcell SPICE subcircuit."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GROUND_NAMES = {"0", "gnd"}


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cell_ports(text):
    """Map each .subckt name to its port list, following '+' continuations."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = ports
    if not cells:
        raise ConversionError("no .subckt found in the cell library")
    return cells


# ------------------------------------------------------------------------------
# Verilog tokens
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[()\[\]:;,.{}=])
""", re.VERBOSE)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def strip_comments(text):
    """Blank out comments but keep their newlines, so line numbers hold."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokenize(text):
    text = strip_comments(text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:].splitlines()[0][:40]
            raise ConversionError(f"line {line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        if kind != "space":
            value = match.group(0)
            if kind == "escaped":
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


# ------------------------------------------------------------------------------
# Netlist structure
# ------------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    msb: int | None = None
    lsb: int | None = None

    def bits(self):
        if self.msb is None:
            return [None]
        low, high = sorted((self.msb, self.lsb))
        return list(range(low, high + 1))


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    nets: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return None
        return self.tokens[self.index]

    def next_text(self):
        token = self.peek()
        return token.text if token else ""

    def line(self):
        token = self.peek()
        return token.line if token else (self.tokens[-1].line if self.tokens else 0)

    def fail(self, message):
        raise ConversionError(f"line {self.line()}: {message}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if text is not None and token.text != text:
            self.fail(f"expected '{text}', found '{token.text}'")
        if kind is not None and token.kind not in kind:
            self.fail(f"unexpected '{token.text}'")
        self.index += 1
        return token

    def identifier(self):
        return self.take(kind=("name", "escaped")).text

    def number(self):
        return int(self.take(kind=("number",)).text)

    # Modules

    def modules(self):
        found = {}
        while self.peek() is not None:
            module = self.module()
            if module.name in found:
                self.fail(f"module {module.name} defined twice")
            found[module.name] = module
        if not found:
            raise ConversionError("no module in the netlist")
        return found

    def module(self):
        self.take("module")
        module = Module(self.identifier(), [])
        self.take("(")
        if self.next_text() != ")":
            module.ports.append(self.identifier())
            while self.next_text() == ",":
                self.take(",")
                module.ports.append(self.identifier())
        self.take(")")
        self.take(";")

        while True:
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} has no endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.fail("assign is not supported; aliased or constant nets need a buffer or tie cell")
            elif token.kind in ("name", "escaped") and token.text not in ("reg", "parameter", "localparam"):
                self.instance(module)
            else:
                self.fail(f"unparsed statement starting with '{token.text}'")

        for port in module.ports:
            if port not in module.directions:
                raise ConversionError(f"port {port} of {module.name} has no direction")
        return module

    def declaration(self, module):
        keyword = self.take().text
        msb = lsb = None
        if self.next_text() == "[":
            self.take("[")
            msb = self.number()
            self.take(":")
            lsb = self.number()
            self.take("]")
        names = [self.identifier()]
        while self.next_text() == ",":
            self.take(",")
            names.append(self.identifier())
        self.take(";")

        for name in names:
            known = module.nets.get(name)
            if known is not None and (known.msb, known.lsb) != (msb, lsb):
                self.fail(f"net {name} declared with two widths")
            module.nets[name] = Net(name, msb, lsb)
            if keyword != "wire":
                if name not in module.ports:
                    self.fail(f"{keyword} {name} is not in the port list")
                module.directions[name] = keyword

    def instance(self, module):
        start = self.line()
        cell = self.identifier()
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.next_text() != ")":
            if pins:
                self.take(",")
            if self.next_text() != ".":
                self.fail(f"instance {name}: only named pin connections are supported")
            self.take(".")
            pin = self.identifier()
            if pin in pins:
                self.fail(f"instance {name}: pin {pin} connected twice")
            self.take("(")
            pins[pin] = None if self.next_text() == ")" else self.net_bit(module, name, pin)
            self.take(")")
        self.take(")")
        self.take(";")
        module.instances.append(Instance(cell, name, pins, start))

    def net_bit(self, module, instance, pin):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if token.kind == "constant":
            self.fail(f"instance {instance}: pin {pin} tied to constant {token.text}; use a tie cell")
        if token.text == "{":
            self.fail(f"instance {instance}: pin {pin} connected to a concatenation")
        name = self.identifier()
        net = module.nets.get(name)
        if net is None:
            self.fail(f"instance {instance}: net {name} is not declared")
        bit = None
        if self.next_text() == "[":
            self.take("[")
            bit = self.number()
            self.take("]")
        if bit not in net.bits():
            if bit is None:
                self.fail(f"instance {instance}: bus {name} on single-bit pin {pin}")
            self.fail(f"instance {instance}: bit {bit} is outside {name}")
        return (name, bit)


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def spice_name(name, bit):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if bit is None else f"{base}{bit}"


def convert(netlist_text, cell_text, top=None, vdd="vddl", vss="vss", source="netlist"):
    cells = read_cell_ports(cell_text)
    modules = Parser(tokenize(netlist_text)).modules()
    if top is None:
        if len(modules) != 1:
            raise ConversionError(f"{len(modules)} modules in the netlist; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise ConversionError(f"module {top} not found")
    module = modules[top]

    # One SPICE name for each net bit, case-insensitive as in ngspice
    names = {}
    taken = {vdd.lower(): vdd, vss.lower(): vss}
    for net in module.nets.values():
        for bit in net.bits():
            spice = spice_name(net.name, bit)
            if spice.lower() in GROUND_NAMES:
                raise ConversionError(f"net {net.name} would become the ground node {spice}")
            if spice.lower() in taken:
                raise ConversionError(f"nets {net.name} and {taken[spice.lower()]} both become {spice}")
            taken[spice.lower()] = net.name
            names[(net.name, bit)] = spice

    ports = [names[(port, bit)] for port in module.ports for bit in module.nets[port].bits()]
    used = set()
    instance_names = set()
    lines = []
    for instance in module.instances:
        order = cells.get(instance.cell)
        if order is None:
            raise ConversionError(f"line {instance.line}: unknown cell {instance.cell} ({instance.name})")
        missing = [pin for pin in SUPPLY_PINS if pin not in order]
        if missing:
            raise ConversionError(f"cell {instance.cell} has no {' or '.join(missing)} pin")
        signals = [pin for pin in order if pin not in SUPPLY_PINS]
        for pin, connection in instance.pins.items():
            if pin not in signals:
                raise ConversionError(f"line {instance.line}: {instance.cell} has no pin {pin} ({instance.name})")
            if connection is None:
                raise ConversionError(f"line {instance.line}: pin {pin} of {instance.name} is unconnected")
        for pin in signals:
            if pin not in instance.pins:
                raise ConversionError(f"line {instance.line}: pin {pin} of {instance.name} is unconnected")

        element = "X" + spice_name(instance.name, None)
        if element.lower() in instance_names:
            raise ConversionError(f"instance name {element} is used twice")
        instance_names.add(element.lower())

        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(vdd)
            elif pin == "VSS":
                nodes.append(vss)
            else:
                key = instance.pins[pin]
                used.add(key)
                nodes.append(names[key])
        lines.append(" ".join([element, *nodes, instance.cell]))

    for port in module.ports:
        for bit in module.nets[port].bits():
            if (port, bit) not in used:
                raise ConversionError(f"port {names[(port, bit)]} reaches no cell")

    rule = "* " + "=" * 78
    header = [rule, f"* {top}.sp  {top} mapped to kit stdcells, generated from {source}", rule, ""]
    body = [f".subckt {top} {' '.join(ports + [vdd, vss])}", *lines, f".ends {top}", ""]
    return "\n".join(header + body)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Yosys write_verilog netlist")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--cells", type=Path, help="kit stdcell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--vdd", default="vddl", help="net tied to each cell's VDD")
    parser.add_argument("--vss", default="vss", help="net tied to each cell's VSS")
    parser.add_argument("--ports", help="expected subcircuit ports, space separated, supplies included")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise ConversionError("PDK_ROOT is not set and --cells was not given")
            cells = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        try:
            cell_text = cells.read_text()
            netlist_text = args.netlist.read_text()
        except OSError as error:
            raise ConversionError(str(error)) from None

        spice = convert(netlist_text, cell_text, args.top, args.vdd, args.vss, args.netlist.name)
        if args.ports is not None:
            subckt = next(line for line in spice.splitlines() if line.startswith(".subckt"))
            if subckt.split()[2:] != args.ports.split():
                raise ConversionError(f"subcircuit ports differ from the expected ones: {subckt}")
    except ConversionError as error:
        print(f"seq_to_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
