import re
import sys
from collections import defaultdict
from pathlib import Path

SUPPLIES = ("VDDA", "VSS")
THRESHOLD = 0.05e-15            # a pair under this is left out
TOLERANCE = 0.05e-15            # a remainder below minus this fails
BEGIN = "* EDGE WIRING"
END = "* END EDGE WIRING"
COMMAND = "make edge-wiring"

# A node that the match could not name comes as net_ and its place, with no instance to own it.
UNNAMED = re.compile(r"net_[0-9_]+$")
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WiringError(ValueError):
    pass


# READING

def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise WiringError("%s: %r is not a capacitance" % (where, text))
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(text, path, first=1):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), first):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise WiringError("%s:%d: continuation with nothing to continue" % (path, number))
            joined[-1][1] += " " + stripped[1:].strip()
        else:
            joined.append([number, stripped])
    return [(number, line) for number, line in joined if line]


def read_extraction(path):
    """Subcircuit name, ports and capacitors (node, node, farads) of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError("missing extraction %s (%s extracts it)" % (path, COMMAND))
    name, ports, capacitors, closed = None, None, [], False
    for number, line in statements(path.read_text(), path):
        where = "%s:%d" % (path, number)
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("*"):
            continue
        if closed:
            raise WiringError("%s: %r after the subcircuit's end" % (where, line))
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise WiringError("%s: a second or nameless .subckt" % where)
            name, ports = words[1], words[2:]
        elif name is None:
            raise WiringError("%s: %r before any .subckt" % (where, line))
        elif keyword == ".ends":
            closed = True
        elif keyword.startswith("x"):
            continue
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise WiringError("%s: capacitor %r is not NAME NODE NODE VALUE" % (where, line))
            farads = value(words[3], where)
            if words[1] == words[2] or farads < 0:
                raise WiringError("%s: capacitor %s is negative or on one node" % (where, words[0]))
            capacitors.append((words[1], words[2], farads))
        else:
            raise WiringError("%s: cannot read %r" % (where, line))
    if not closed:
        raise WiringError("%s holds no complete subcircuit" % path)
    if len(set(ports)) != len(ports):
        raise WiringError("%s: subcircuit %s names a port twice" % (path, name))
    return name, ports, capacitors


def read_core(path):
    """The core netlist's name, ports and instances, and its lines around the edge wiring."""
    path = Path(path)
    if not path.is_file():
        raise WiringError("missing %s" % path)
    lines = path.read_text().splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise WiringError("%s needs one %r line and after it one %r line" % (path, BEGIN, END))
    head, old, tail = lines[:begins[0]], lines[begins[0] + 1:ends[0]], lines[ends[0] + 1:]

    name, ports, instances = None, None, []
    for number, line in statements("\n".join(head), path):
        where = "%s:%d" % (path, number)
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("*"):
            continue
        if keyword == ".subckt" and name is None and len(words) > 2:
            name, ports = words[1], words[2:]
        elif keyword.startswith("x") and name is not None and len(words) > 2:
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            raise WiringError("%s: %r does not belong before the edge wiring" % (where, line))
    if name is None:
        raise WiringError("%s has no .subckt before the edge wiring" % path)
    for instance, nodes, cell in instances:
        for node in nodes:
            if node not in ports:
                raise WiringError("%s: %s reaches %s, which is no port" % (path, instance, node))
    if [line.strip().lower() for line in tail if line.strip()] != [".ends " + name.lower()]:
        raise WiringError("%s: only '.ends %s' may follow %r" % (path, name, END))
    for supply in SUPPLIES:
        if supply not in ports:
            raise WiringError("%s: the core has no port %s" % (path, supply))

    if len({instance for instance, _, _ in instances}) != len(instances):
        raise WiringError("%s names an instance twice" % path)
    # section as it stands
    previous = []
    for number, line in statements("\n".join(old), path, begins[0] + 2):
        where = "%s:%d" % (path, number)
        words = line.split()
        if words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("c") or len(words) != 4:
            raise WiringError("%s: %r in the edge wiring is not NAME NODE NODE VALUE"
                              % (where, line))
        previous.append((words[1], words[2], value(words[3], where)))
    return {"name": name, "ports": ports, "instances": instances, "head": head, "tail": tail,
            "previous": previous}


# SUBTRACTION

def pair(ports, first, second):
    return tuple(sorted((first, second), key=ports.index))


def subtract(core, extracted, cells):
    """What the extracted core carries beyond its instances' own extractions, pair by pair."""
    ports = core["ports"]
    name, extracted_ports, capacitors = extracted
    if name != core["name"]:
        raise WiringError("the core extraction is of %s, not %s" % (name, core["name"]))
    if sorted(extracted_ports) != sorted(ports):
        raise WiringError("the core extraction's ports differ from the netlist's")

    # the nets each instance owns
    inner = {}
    for instance, nodes, cell in core["instances"]:
        if cell not in cells:
            raise WiringError("no extraction of %s, instanced as %s" % (cell, instance))
        pins = cells[cell][1]
        if len(pins) != len(nodes):
            raise WiringError("%s has %d pins in its extraction and %d nodes on %s"
                              % (cell, len(pins), len(nodes), instance))
        for net in {net for a, b, _ in cells[cell][2] for net in (a, b)} - set(pins):
            inner[instance + "_" + net] = instance

    # the core as extracted
    pairs = defaultdict(float)
    to_inner = defaultdict(float)
    within = 0.0
    found = defaultdict(set)
    for first, second, farads in capacitors:
        ends = []
        for net in (first, second):
            if net in ports:
                ends.append(net)
            elif net in inner:
                found["named"].add(net)
            elif UNNAMED.match(net):
                found["unnamed"].add(net)
            else:
                raise WiringError("the core extraction's net %s is neither a port of %s nor inside "
                                  "one of its instances" % (net, core["name"]))
        if len(ends) == 2:
            pairs[pair(ports, *ends)] += farads
        elif len(ends) == 1:
            to_inner[ends[0]] += farads
        else:
            within += farads
    core_pairs = dict(pairs)

    # less each instance's own
    shorted = 0.0
    cell_pairs = defaultdict(float)
    for instance, nodes, cell in core["instances"]:
        _, pins, leaf = cells[cell]
        net_of = dict(zip(pins, nodes))
        for first, second, farads in leaf:
            ends = [net_of[net] for net in (first, second) if net in net_of]
            if len(ends) == 2 and ends[0] == ends[1]:
                shorted += farads
            elif len(ends) == 2:
                key = pair(ports, *ends)
                pairs[key] -= farads
                cell_pairs[key] += farads
            elif len(ends) == 1:
                to_inner[ends[0]] -= farads
            else:
                within -= farads

    # Coupling to other cells' inner nodes goes to VSS, since core.sp cannot reach those nodes.
    lumped = {net: farads for net, farads in to_inner.items() if net not in SUPPLIES}
    for net, farads in lumped.items():
        pairs[pair(ports, net, "VSS")] += farads
    unplaced = within + sum(to_inner.get(supply, 0.0) for supply in SUPPLIES)

    negative = ["%s-%s %.4f fF (core %.4f, cells %.4f, other cells' inner nodes %.4f)"
                % (a, b, farads * 1e15, core_pairs.get((a, b), 0.0) * 1e15,
                   cell_pairs[(a, b)] * 1e15, lumped.get(a, 0.0) * 1e15 if b == "VSS" else 0.0)
                for (a, b), farads in sorted(pairs.items(), key=lambda item: item[1])
                if farads < -TOLERANCE]
    if negative:
        raise WiringError("the cells carry more than the extracted core on %d pairs:\n  %s"
                          % (len(negative), "\n  ".join(negative)))
    return {"pairs": dict(pairs), "lumped": lumped, "unplaced": unplaced, "shorted": shorted,
            "named": len(found["named"]), "unnamed": len(found["unnamed"])}


# WRITING

def capacitors(core, remainder):
    """The edge capacitors (name, node, node, farads) in groups, and those left out."""
    ports = core["ports"]
    supplies, lines, dropped = [], [], []
    for (first, second), farads in sorted(remainder["pairs"].items(),
                                          key=lambda item: [ports.index(n) for n in item[0]]):
        entry = ("C%s_%s" % (first.lower(), second.lower()), first, second, farads)
        if farads < THRESHOLD:
            dropped.append(entry)
        else:
            (supplies if second in SUPPLIES else lines).append(entry)
    return [("to the supplies", supplies), ("line to line", lines)], dropped


def section(groups):
    text = [BEGIN,
            "* Written by layout/edge_wiring.py (%s) from the extracted core less the sum"
            % COMMAND,
            "* of its leaf cells' own extractions, pair by pair. Pairs under %.2f fF are left out,"
            % (THRESHOLD * 1e15),
            "* and a line's coupling to other cells' inner nodes is taken to VSS. Regenerate it",
            "* rather than editing it."]
    for label, group in groups:
        if group:
            text.append("* " + label)
            text += ["%s %s %s %.3ff" % (name, a, b, farads * 1e15) for name, a, b, farads in group]
    text.append(END)

    # The LVS schematic is this file less every line that starts with c or C, so only
    # capacitors may.
    for line in text:
        if not (line.startswith("*") or (line.startswith("C") and len(line.split()) == 4)):
            raise WiringError("line %r of the edge wiring is neither comment nor capacitor" % line)
    return text


def totals(entries, ports):
    per_net = defaultdict(float)
    for *_, first, second, farads in entries:
        per_net[first] += farads
        per_net[second] += farads
    return {net: per_net[net] for net in ports if net not in SUPPLIES}


def report(core, remainder, groups, dropped):
    kept = [entry for _, group in groups for entry in group]
    lumped = remainder["lumped"].values()
    out = ["%d edge capacitors, %.3f fF in all: %s"
           % (len(kept), sum(entry[3] for entry in kept) * 1e15,
              ", ".join("%s %d" % (label, len(group)) for label, group in groups)),
           "left out under %.2f fF: %d pairs, %.4f fF in all"
           % (THRESHOLD * 1e15, len(dropped), sum(entry[3] for entry in dropped) * 1e15),
           "inner nodes in the core extraction: %d named by their instance, %d unnamed"
           % (remainder["named"], remainder["unnamed"]),
           "lines to other cells' inner nodes, taken to VSS: %.4f fF in all (%.4f to %.4f a line)"
           % (sum(lumped) * 1e15, min(lumped, default=0.0) * 1e15, max(lumped, default=0.0) * 1e15),
           "left out, inner nodes to each other and to the supplies: %.4f fF"
           % (remainder["unplaced"] * 1e15),
           "cells' own capacitance between pins that the core ties together: %.4f fF"
           % (remainder["shorted"] * 1e15),
           "%-8s %10s %10s" % ("net", "before fF", "after fF")]
    before = totals(core["previous"], core["ports"])
    for net, farads in totals(kept, core["ports"]).items():
        out.append("%-8s %10.3f %10.3f" % (net, before[net] * 1e15, farads * 1e15))
    return out


def main(argv):
    if len(argv) < 4:
        raise WiringError("usage: edge_wiring.py CORE.sp CORE_EXTRACTION CELL_EXTRACTION...")
    netlist = Path(argv[1])
    core = read_core(netlist)
    extracted = read_extraction(argv[2])
    cells = {}
    for path in argv[3:]:
        cell = read_extraction(path)
        cells[cell[0]] = cell
    remainder = subtract(core, extracted, cells)
    groups, dropped = capacitors(core, remainder)
    text = core["head"] + section(groups) + core["tail"]
    netlist.write_text("\n".join(text) + "\n")
    print("\n".join(report(core, remainder, groups, dropped)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (WiringError, OSError) as error:
        print("edge_wiring: %s" % error, file=sys.stderr)
        sys.exit(1)
