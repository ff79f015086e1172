# ==============================================================================
# stress.py  worst terminal voltage of every MOS device
# ==============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasureError, spice_number
from measure.raw import read_raw


class NetlistError(MeasureError):
    pass


class StressError(MeasureError):
    pass


LIMITS = {"sg13_hv_nmos": 3.6, "sg13_hv_pmos": 3.6, "sg13_lv_nmos": 1.65, "sg13_lv_pmos": 1.65}
THICK = {"sg13_hv_nmos", "sg13_hv_pmos"}
GROUND = {"0", "gnd"}

# Dot cards that carry no connectivity
IGNORED_CARDS = {
    ".title", ".option", ".options", ".opt", ".temp", ".param", ".params", ".func", ".csparam",
    ".model", ".tran", ".ac", ".dc", ".op", ".noise", ".tf", ".sens", ".pz", ".disto", ".four",
    ".save", ".print", ".plot", ".probe", ".meas", ".measure", ".ic", ".nodeset", ".width",
}


@dataclass
class Line:
    source: str
    number: int
    text: str

    def where(self):
        return f"{self.source}:{self.number}"


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    line: Line


@dataclass
class Subckt:
    name: str
    ports: list
    parent: "Subckt | None"
    line: Line | None = None
    instances: list = field(default_factory=list)
    children: dict = field(default_factory=dict)
    body: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    cell: str
    drain: str
    gate: str
    source: str


# ------------------------------------------------------------------------------
# Reading the deck
# ------------------------------------------------------------------------------

def _strip_comment(text):
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0].rstrip()


def _logical_lines(path, stack=()):
    path = Path(path).resolve()
    if path in stack:
        raise NetlistError(f"{path}: includes itself")
    try:
        physical = path.read_text(errors="strict").splitlines()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    lines = []
    for number, text in enumerate(physical, start=1):
        if not stack and number == 1:
            continue
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped)
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line to continue")
            lines[-1].text += " " + stripped[1:].strip()
            continue
        if stripped:
            lines.append(Line(str(path), number, stripped))

    # Includes, in place
    expanded = []
    for line in lines:
        words = line.text.split(None, 1)
        if words[0].lower() not in (".include", ".inc"):
            if not stack or words[0].lower() != ".end":
                expanded.append(line)
            continue
        if len(words) < 2:
            raise NetlistError(f"{line.where()}: include without a file")
        name = words[1].strip().strip("'\"")
        candidates = [path.parent / name, Path.cwd() / name]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise NetlistError(f"{line.where()}: included file {name!r} not found")
        expanded.extend(_logical_lines(found, stack + (path,)))
    return expanded


def _tokens(line):
    text = re.sub(r"\s*=\s*", "=", line.text)
    tokens, current, closing = [], "", []
    pairs = {"{": "}", "(": ")", "'": "'", '"': '"'}
    for char in text:
        if closing:
            current += char
            if char == closing[-1]:
                closing.pop()
            elif char in pairs and closing[-1] not in "'\"":
                closing.append(pairs[char])
        elif char.isspace():
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
            if char in pairs:
                closing.append(pairs[char])
            elif char in "})":
                raise NetlistError(f"{line.where()}: unbalanced {char!r} in {line.text!r}")
    if closing:
        raise NetlistError(f"{line.where()}: unbalanced brackets or quotes in {line.text!r}")
    if current:
        tokens.append(current)
    return tokens


def _split_parameters(tokens, line):
    """Names before the first parameter, with every later token a parameter."""
    for index, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            rest = [word for word in tokens[index:] if word.lower() != "params:"]
            bad = [word for word in rest if "=" not in word or word.startswith("=")]
            if bad:
                raise NetlistError(f"{line.where()}: {bad[0]!r} is not a parameter in {line.text!r}")
            return tokens[:index]
    return tokens


NAME = re.compile(r"[^\s=(){}'\",;]+")


def _net(token, line):
    net = token.lower()
    if not NAME.fullmatch(net):
        raise NetlistError(f"{line.where()}: {token!r} is not a net name in {line.text!r}")
    return net


def read_deck(path):
    """Parse a deck and its includes; return the top level and the global nets."""
    top = Subckt("", [], None)
    scope = top
    global_nets = set(GROUND)
    skipping = None
    for line in _logical_lines(path):
        card = line.text.split()[0].lower()

        if skipping:
            if card == skipping:
                skipping = None
            continue
        if card == ".control":
            skipping = ".endc"
            continue
        if card == ".lib":
            if len(line.text.split()) == 2:
                skipping = ".endl"
            continue
        if card == ".end":
            break
        if scope is not top:
            scope.body.append(" ".join(line.text.lower().split()))

        if card == ".subckt":
            names = _split_parameters(_tokens(line)[1:], line)
            if not names:
                raise NetlistError(f"{line.where()}: .subckt without a name")
            name = names[0].lower()
            ports = [_net(word, line) for word in names[1:]]
            scope = Subckt(name, ports, scope, line)
        elif card == ".ends":
            words = line.text.split()
            if scope is top:
                raise NetlistError(f"{line.where()}: .ends without .subckt")
            if len(words) > 1 and words[1].lower() != scope.name:
                raise NetlistError(f"{line.where()}: .ends {words[1]} closes .subckt {scope.name}")
            finished, scope = scope, scope.parent
            finished.body.pop()
            earlier = scope.children.get(finished.name)
            if earlier and (earlier.ports, earlier.body) != (finished.ports, finished.body):
                raise NetlistError(f"{line.where()}: .subckt {finished.name} differs from its "
                                   f"definition at {earlier.line.where()}")
            scope.children[finished.name] = finished
        elif card == ".global":
            global_nets.update(_net(word, line) for word in line.text.split()[1:])
        elif card in IGNORED_CARDS:
            continue
        elif card.startswith("x"):
            names = _split_parameters(_tokens(line), line)
            if len(names) < 2:
                raise NetlistError(f"{line.where()}: instance without a subcircuit: {line.text!r}")
            cell = names[-1].lower()
            nets = [_net(word, line) for word in names[1:-1]]
            if cell in LIMITS and len(nets) != 4:
                raise NetlistError(f"{line.where()}: {cell} needs 4 nets, has {len(nets)}")
            scope.instances.append(Instance(names[0].lower(), nets, cell, line))
        elif card.startswith("m"):
            raise NetlistError(f"{line.where()}: bare MOS element {card}; only the kit's "
                               f"subcircuit MOS can be judged")
        elif card[0].isalpha():
            continue
        else:
            raise NetlistError(f"{line.where()}: line not understood: {line.text!r}")

    if skipping:
        raise NetlistError(f"{path}: {skipping} missing at the end of the deck")
    if scope is not top:
        raise NetlistError(f"{path}: .subckt {scope.name} has no .ends")
    return top, global_nets


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def _lookup(scope, name):
    while scope is not None:
        if name in scope.children:
            return scope.children[name]
        scope = scope.parent
    return None


def flatten(top, global_nets):
    """Return the kit MOS devices with hierarchical net names, and undefined leaf cells."""
    devices = []
    leaves = {}

    def walk(definition, prefix, nets, depth):
        if depth > 64:
            raise NetlistError(f"hierarchy deeper than 64 levels at {prefix}; recursive .subckt?")

        def resolve(net):
            if net in global_nets:
                return "0" if net in GROUND else net
            return nets.get(net, prefix + net)

        for instance in definition.instances:
            actual = [resolve(net) for net in instance.nets]
            name = prefix + instance.name
            if instance.cell in LIMITS:
                devices.append(Device(name, instance.cell, *actual[:3]))
                continue
            child = _lookup(definition, instance.cell)
            if child is None:
                leaves[instance.cell] = leaves.get(instance.cell, 0) + 1
                continue
            if len(actual) != len(child.ports):
                raise NetlistError(f"{instance.line.where()}: {instance.cell} has "
                                   f"{len(child.ports)} ports, {instance.name} gives {len(actual)}")
            walk(child, name + ".", dict(zip(child.ports, actual)), depth + 1)

    walk(top, "", {}, 0)
    return devices, leaves


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@dataclass
class Stress:
    device: Device
    pair: str
    value: float
    time: float

    @property
    def limit(self):
        return LIMITS[self.device.cell]


def judge(devices, t, vectors, start=None, end=None):
    """Largest |Vgs|, |Vgd| or |Vds| of each device over the time window."""
    keep = np.ones(t.shape, dtype=bool)
    if start is not None:
        keep &= t >= start
    if end is not None:
        keep &= t <= end
    if not keep.any():
        raise StressError("no time points in the window")
    window = t[keep]

    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    missing = sorted(net for net in nets - {"0"} if f"v({net})" not in vectors)
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise StressError(f"{len(missing)} device nets missing from the raw file: {shown}")
    voltage = {net: np.asarray(vectors[f"v({net})"])[keep] for net in nets - {"0"}}
    voltage["0"] = np.zeros(window.shape)

    results = []
    for device in devices:
        drain, gate, source = (voltage[device.drain], voltage[device.gate],
                               voltage[device.source])
        best = None
        for pair, difference in (("vgs", gate - source), ("vgd", gate - drain),
                                 ("vds", drain - source)):
            magnitude = np.abs(difference)
            if not np.all(np.isfinite(magnitude)):
                raise StressError(f"{device.name}: NaN or infinite terminal voltage")
            index = int(np.argmax(magnitude))
            if best is None or magnitude[index] > best.value:
                best = Stress(device, pair, float(magnitude[index]), float(window[index]))
        results.append(best)
    results.sort(key=lambda stress: stress.value / stress.limit, reverse=True)
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _number(text):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _exclusion(text):
    prefix, colon, reason = text.partition(":")
    if not colon or not prefix.strip() or not reason.strip():
        raise argparse.ArgumentTypeError(f"exclusion {text!r} is not PREFIX:REASON")
    return prefix.strip().lower(), reason.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress",
                                     description="Worst terminal voltage of every kit MOS device.")
    parser.add_argument("--raw", required=True, help="transient raw file of the bench")
    parser.add_argument("--deck", required=True, help="deck that ngspice ran (run.sp)")
    parser.add_argument("--from", dest="start", type=_number, default=None,
                        help="ignore time before this, in s")
    parser.add_argument("--to", dest="end", type=_number, default=None,
                        help="ignore time after this, in s")
    parser.add_argument("--exclude", action="append", type=_exclusion, default=[],
                        metavar="PREFIX:REASON", help="skip devices whose name starts with PREFIX")
    parser.add_argument("--show", type=int, default=5, help="worst devices listed")
    args = parser.parse_args(argv)

    try:
        devices, leaves = flatten(*read_deck(args.deck))
        if not devices:
            raise StressError(f"{args.deck}: no kit MOS device found")
        for prefix, reason in args.exclude:
            matched = [device for device in devices if device.name.startswith(prefix)]
            if not matched:
                raise StressError(f"exclusion {prefix} matches no device")
            devices = [device for device in devices if not device.name.startswith(prefix)]
            print(f"excluded {len(matched)} devices under {prefix}: {reason}")
        if not devices:
            raise StressError("every device is excluded")
        t, vectors = read_raw(args.raw)
        results = judge(devices, t, vectors, args.start, args.end)
    except (MeasureError, OSError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1

    thick = [result for result in results if result.device.cell in THICK]
    thin = [result for result in results if result.device.cell not in THICK]
    if leaves:
        print("non-MOS cells defined outside the deck: "
              + ", ".join(f"{cell} ({count})" for cell, count in sorted(leaves.items())))
    print(f"judged {len(thick)} thick-oxide and {len(thin)} thin-oxide devices "
          f"from {t[0] if args.start is None else args.start:g} s "
          f"to {t[-1] if args.end is None else args.end:g} s")
    print("worst devices against their own limit:")
    for result in results[:args.show]:
        print(f"  {result.device.name:<32} {result.device.cell:<13} {result.pair} "
              f"{result.value:7.4f} V at {result.time * 1e9:10.3f} ns  "
              f"limit {result.limit:g} V, {100 * result.value / result.limit:5.1f} %")

    # A class without devices prints no figure, so its row cannot pass unseen.
    if thick:
        print(f"stress_v = {figure(max(result.value for result in thick))}")
    else:
        print("no thick-oxide device, stress_v not printed")
    if thin:
        print(f"stress_lv_v = {figure(max(result.value for result in thin))}")
    else:
        print("no thin-oxide device, stress_lv_v not printed")
    return 0


def figure(value):
    """Voltage in V at 1 mV resolution.

    ngspice accepts a node voltage within reltol times its value of the true
    solution, 0.36 mV at 3.6 V with the benches' reltol of 1e-4, so digits
    below 1 mV are not resolved by the simulation.
    """
    return f"{round(value, 3):.3f}"


if __name__ == "__main__":
    sys.exit(main())
