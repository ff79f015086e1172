#!/usr/bin/env python3
# ==============================================================================
# reduce_extracted.py  merge parallel MOS fingers of an extracted netlist
# ==============================================================================
"""Merge the parallel fingers that Magic extracts one by one into one instance.

Fingers with the same model, gate, bulk, width, length and other parameters
whose drain and source join the same two nets (in either order) become one
instance with m equal to their count. The junction area and perimeter that the
fingers put on each net is kept in total, so the diode capacitance is exact,
and the kit's mismatch scales with m*w*l, so the merged instance keeps the
statistics of the fingers. Wiring capacitors and every other element pass
through unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)


class ReduceError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReduceError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def reduce_netlist(text, source="netlist"):
    """Return the netlist text with parallel MOS fingers merged, and the counts."""
    lines = text.splitlines()
    joined = []
    for number_, line in enumerate(lines, start=1):
        if line.startswith("+"):
            if not joined:
                raise ReduceError(f"{source}:{number_}: continuation without a line")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number_, line.rstrip()))

    out, groups, subckt, seen = [], None, None, 0
    for number_, line in joined:
        where = f"{source}:{number_}"
        words = line.split()
        if not words:
            out.append(line)
            continue
        card = words[0].lower()
        if card == ".subckt":
            if subckt is not None:
                raise ReduceError(f"{where}: nested .subckt")
            subckt, groups = words[1], OrderedDict()
            out.append(line)
            continue
        if card == ".ends":
            if subckt is None:
                raise ReduceError(f"{where}: .ends without .subckt")
            out.extend(merged_lines(groups))
            out.append(line)
            subckt = None
            continue
        if card.startswith("x") and len(words) >= 6 and words[5].lower() in MOS:
            if subckt is None:
                raise ReduceError(f"{where}: device outside a .subckt")
            seen += 1
            drain, gate, source_, bulk, model = words[1:6]
            parameters = {}
            for word in words[6:]:
                name, equals, value = word.partition("=")
                if not equals or not name or not value:
                    raise ReduceError(f"{where}: {word!r} is not name=value")
                parameters[name.lower()] = value
            missing = [name for name in ("w", "l") + JUNCTION if name not in parameters]
            if missing:
                raise ReduceError(f"{where}: {model} without {', '.join(missing)}")
            if parameters.get("m", "1") != "1":
                raise ReduceError(f"{where}: finger already has m={parameters['m']}")
            fixed = tuple(sorted((name, value) for name, value in parameters.items()
                                 if name not in JUNCTION))
            ends = tuple(sorted((drain, source_)))
            key = (model.lower(), gate, bulk, ends, fixed)
            group = groups.setdefault(key, {"name": words[0], "count": 0,
                                            "area": {}, "perimeter": {}})
            group["count"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source_, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(parameters[area], where)
                group["perimeter"][net] = (group["perimeter"].get(net, 0.0)
                                           + number(parameters[perimeter], where))
            continue
        if subckt is not None and card.startswith(("x", "c", "r")) and len(words) < 4:
            raise ReduceError(f"{where}: element with too few fields: {line!r}")
        out.append(line)

    if subckt is not None:
        raise ReduceError(f"{source}: .subckt {subckt} has no .ends")
    if not seen:
        raise ReduceError(f"{source}: no MOS finger found")
    return "\n".join(out) + "\n", seen


def merged_lines(groups):
    lines = []
    for (model, gate, bulk, ends, fixed), group in groups.items():
        count = group["count"]
        drain, source_ = ends
        parameters = dict(fixed)
        if drain == source_:
            # A shorted dummy carries both junctions on one net
            parameters.update(ad=group["area"][drain] / 2 / count, as_=group["area"][drain] / 2 / count,
                              pd=group["perimeter"][drain] / 2 / count,
                              ps=group["perimeter"][drain] / 2 / count)
        else:
            parameters.update(ad=group["area"][drain] / count, as_=group["area"][source_] / count,
                              pd=group["perimeter"][drain] / count,
                              ps=group["perimeter"][source_] / count)
        parameters["m"] = count
        text = " ".join(f"{name.rstrip('_')}={value:.6g}" if isinstance(value, float)
                        else f"{name.rstrip('_')}={value}" for name, value in parameters.items())
        lines.append(f"{group['name']} {drain} {gate} {source_} {bulk} {model} {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("-o", "--output", required=True, help="reduced netlist")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        reduced, fingers = reduce_netlist(text, args.netlist)
    except (OSError, UnicodeDecodeError, ReduceError) as error:
        print(f"reduce_extracted: error: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by scripts/reduce_extracted.py from {args.netlist}: "
              f"parallel MOS fingers merged, do not edit\n")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header + reduced)
    devices = sum(1 for line in reduced.splitlines()
                  if line[:1].lower() == "x" and len(line.split()) > 5
                  and line.split()[5].lower() in MOS)
    print(f"{args.netlist}: {fingers} MOS fingers merged into {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
