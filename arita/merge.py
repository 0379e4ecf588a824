# ==============================================================================
# merge.py   Parallel fingers of an extraction merged into one device
# ==============================================================================

"""Reduce Magic's flat extraction of a cell to one MOSFET per parallel group.

Fingers with the same model, nets and sizes, junction areas and perimeters
included, become one device with m equal to their count. A finger drawn with
drain and source the other way round is the same device with its junctions
exchanged. A MOSFET whose four terminals sit on one net carries no current and
no charge and is left out. Every other line is kept as written, so at nominal
the merged netlist is exactly the extracted circuit.

The kit's models scale the mismatch spread by their mult parameter and not by
m, so mult is set to the count as well. A merged device then draws one offset
for all its fingers with the spread of their mean, which gives the statistics
of independent fingers but not the same samples.

The generated netlist is written to build/ and never committed.
"""

import argparse
import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MULTIPLIERS = ("m", "mult")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mosfet(words):
    return (len(words) >= 6 and words[0][0] in "xX"
            and re.search(r"__[np]fet_", words[5]) is not None)


def mosfet(line):
    words = line.split()
    nodes, model, pairs = words[1:5], words[5], words[6:]
    params = {}
    for pair in pairs:
        if pair.count("=") != 1:
            raise NetlistError(f"cannot read {pair!r} in: {line}")
        key, text = pair.split("=")
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return nodes, model, params


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def oriented(nodes, params):
    """The finger with its drain on the first of its two channel nets by name."""
    drain, gate, source, bulk = nodes
    if drain <= source:
        return nodes, params
    swapped = {SWAPPED.get(key, key): text for key, text in params.items()}
    return [source, gate, drain, bulk], swapped


def group_key(nodes, model, params):
    sizes = tuple(sorted((key, value(text)) for key, text in params.items()
                         if key not in MULTIPLIERS))
    return model, tuple(nodes), sizes


def multiplier(line, params):
    count = value(params.get("m", "1"))
    if value(params.get("mult", str(count))) != count:
        raise NetlistError(f"m and mult differ in: {line}")
    return count


def merged_line(name, key, fingers):
    model, nodes, _ = key
    params = {k: text for k, text in fingers[0][1].items() if k not in MULTIPLIERS}
    count = sum(multiplier(line, finger) for line, finger in fingers)
    params["m"] = params["mult"] = f"{count:g}"
    words = [name, *nodes, model] + [f"{key}={text}" for key, text in params.items()]
    return " ".join(words)


def merge_body(body):
    groups = OrderedDict()
    for line in body:
        words = line.split()
        if not is_mosfet(words):
            groups[("line", len(groups))] = line
            continue
        nodes, model, params = mosfet(line)
        if len(set(nodes)) == 1:
            continue
        nodes, params = oriented(nodes, params)
        key = group_key(nodes, model, params)
        groups.setdefault(key, []).append((line, params))

    out = []
    for index, (key, item) in enumerate(groups.items()):
        if key[0] == "line":
            out.append(item)
        else:
            out.append(merged_line(f"XM{index}", key, item))
    return out


def merge(text):
    out = []
    body = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if body is not None:
                raise NetlistError("a subcircuit opens inside another")
            out.append(line)
            body = []
        elif head == ".ends":
            if body is None:
                raise NetlistError(".ends without .subckt")
            out.extend(merge_body(body))
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise NetlistError("the last subcircuit has no .ends")
    return out


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = merge(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"{args.extracted}: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.extracted}: no subcircuit")
    header = (f"* generated by arita/merge.py from {args.extracted}, "
              "parallel fingers merged")
    with open(args.merged, "w") as handle:
        handle.write("\n".join([header] + lines) + "\n")


if __name__ == "__main__":
    main()
