"""Lumps the wiring resistance of the core's RF nets, from Magic's extresist netlist, into its merged netlists.

usage: python3 flow/rc_lump.py RC_NETLIST MERGED_STEM OUT_STEM
reads MERGED_STEM.bare.spice and MERGED_STEM.estimate.spice, and writes
OUT_STEM-bare.spice and OUT_STEM-estimate.spice with every lump, and
OUT_STEM-bare-NET.spice with one net's lumps alone (g, s, d, vss, x)
"""
import re
import sys

import numpy

# SPICE scale suffixes that Magic writes
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    number, suffix = found.groups()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return float(number) * SCALES[key]
    return float(number)


def base(node):
    """A net's name without Magic's suffix for a node of its resistor network."""
    return node.split(".", 1)[0]


def read_rc(path):
    """Resistors as (a, b, ohms), and the fingers as (drain, gate, source, model)."""
    resistors, fingers = [], []
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind == "R":
            resistors.append((words[1], words[2], value(words[3])))
        elif kind == "X" and len(words) > 5 and re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            fingers.append((words[1], words[2], words[3], words[5]))
        elif kind not in "XC":
            raise ValueError(f"{path}: cannot read '{line}'")
    return resistors, fingers


def resistance(resistors, net, one, zero):
    """Resistance from the node set `one` to the node set `zero` of a net,
    each set shorted, with the net's other nodes free."""
    edges = [(a, b, ohms) for a, b, ohms in resistors if base(a) == net and base(b) == net]
    nodes = sorted({node for a, b, ohms in edges for node in (a, b)} | set(one) | set(zero))
    group = {}
    for node in nodes:
        group[node] = "one" if node in one else "zero" if node in zero else node
    free = sorted({group[node] for node in nodes} - {"one", "zero"})
    index = {node: k for k, node in enumerate(free)}
    size = len(free)
    matrix = numpy.zeros((size, size))
    right = numpy.zeros(size)
    current_terms = []
    for a, b, ohms in edges:
        a, b = group[a], group[b]
        if a == b:
            continue
        conductance = 1.0 / max(ohms, 1e-6)
        for p, q in ((a, b), (b, a)):
            if p in index:
                matrix[index[p], index[p]] += conductance
                if q in index:
                    matrix[index[p], index[q]] -= conductance
                elif q == "one":
                    right[index[p]] += conductance
        if "zero" in (a, b):
            current_terms.append((b if a == "zero" else a, conductance))
    # nodes cut off from both sets float; a small leak keeps the matrix regular
    matrix += numpy.eye(size) * 1e-12
    voltages = numpy.linalg.solve(matrix, right) if size else numpy.zeros(0)
    current = 0.0
    for node, conductance in current_terms:
        current += conductance * (1.0 if node == "one" else voltages[index[node]])
    if current <= 0.0:
        raise ValueError(f"net {net}: no path between the two node sets")
    return 1.0 / current


def terminals(fingers, gate, diffusions, pick):
    """Nodes of one terminal (drain, gate or source by the net it is on) of
    the fingers on a gate net and a pair of diffusion nets."""
    found = set()
    for drain, gate_node, source, model in fingers:
        if base(gate_node) != gate or sorted((base(drain), base(source))) != sorted(diffusions):
            continue
        for node in (drain, gate_node, source):
            if base(node) == pick and (node != gate_node or pick == gate):
                found.add(node)
    if not found:
        raise ValueError(f"no finger on gate {gate} between {diffusions}")
    return found


def write(merged_stem, reading, out_stem, name, moves, added):
    """One reading's merged netlist with its devices moved behind the lumps."""
    with open(f"{merged_stem}.{reading}.spice") as handle:
        lines = handle.read().splitlines()
    moved = set()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("xm") and len(words) > 5:
            for old, new in moves:
                if tuple(words[1:4]) == old and new not in moved:
                    words[1:4] = new
                    moved.add(new)
                    line = " ".join(words)
                    break
        if line.startswith(".ends"):
            out.append("* wiring resistance lumped from Magic's extresist by flow/rc_lump.py")
            out.extend(added)
        out.append(line)
    if len(moved) != len(moves):
        sys.exit(f"{merged_stem}.{reading}.spice: found {len(moved)} of the {len(moves)} devices to move")
    with open(f"{out_stem}-{name}.spice", "w") as handle:
        handle.write("\n".join(out) + "\n")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[2])
    rc_path, merged_stem, out_stem = sys.argv[1:4]
    resistors, fingers = read_rc(rc_path)

    m1 = ("g", ["s", "x"])
    m2 = ("gcas", ["d", "x"])
    m3 = ("gsteer", ["vdd", "x"])
    replica = ("iref", ["iref", "vss"])
    lumps = {
        "g": resistance(resistors, "g", {"g"}, terminals(fingers, *m1, "g")),
        "s": resistance(resistors, "s", {"s"}, terminals(fingers, *m1, "s")),
        "d": resistance(resistors, "d", {"d"}, terminals(fingers, *m2, "d")),
        "vss": resistance(resistors, "vss", {"vss"}, terminals(fingers, *replica, "vss")),
    }
    # x as a star of three arms, from the resistances between the sets of
    # M1's drains and M2's and M3's sources, taken two at a time
    drains = terminals(fingers, *m1, "x")
    main_sources = terminals(fingers, *m2, "x")
    steer_sources = terminals(fingers, *m3, "x")
    r12 = resistance(resistors, "x", drains, main_sources)
    r13 = resistance(resistors, "x", drains, steer_sources)
    r23 = resistance(resistors, "x", main_sources, steer_sources)
    lumps["x_m1"] = max((r12 + r13 - r23) / 2.0, 0.0)
    lumps["x_m2"] = max((r12 + r23 - r13) / 2.0, 0.0)
    lumps["x_m3"] = max((r13 + r23 - r12) / 2.0, 0.0)
    for name, ohms in lumps.items():
        print(f"r_{name}_ohm = {ohms:.4g}")
    print(f"r_x_m1_m2_ohm = {r12:.4g}")
    print(f"r_x_m1_m3_ohm = {r13:.4g}")

    # each merged device's terminal moves to its own node behind its lump
    moves = [
        (("x", "g", "s"), ("x_m1", "g_m1", "s_m1")),
        (("d", "gcas", "x"), ("d_m2", "gcas", "x_m2")),
        (("vdd", "gsteer", "x"), ("vdd", "gsteer", "x_m3")),
        (("iref", "iref", "vss"), ("iref", "iref", "vss_replica")),
    ]
    added = [
        f"Rlump_g g g_m1 {lumps['g']:.6g}",
        f"Rlump_s s s_m1 {lumps['s']:.6g}",
        f"Rlump_d d d_m2 {lumps['d']:.6g}",
        f"Rlump_vss vss vss_replica {lumps['vss']:.6g}",
        f"Rlump_x1 x x_m1 {lumps['x_m1']:.6g}",
        f"Rlump_x2 x x_m2 {lumps['x_m2']:.6g}",
        f"Rlump_x3 x x_m3 {lumps['x_m3']:.6g}",
    ]
    # every lump, and on the bare reading each net's lumps alone, the others
    # shorted by 1 uohm so that the nodes stay as they are
    variants = [("bare", "bare", None), ("estimate", "estimate", None)]
    variants += [(f"bare-{net}", "bare", net) for net in ("g", "s", "d", "vss", "x")]
    for name, reading, alone in variants:
        lines_added = []
        for line in added:
            words = line.split()
            if alone and words[0][len("Rlump_"):].rstrip("123") != alone:
                words[3] = "1e-6"
            lines_added.append(" ".join(words))
        write(merged_stem, reading, out_stem, name, moves, lines_added)


if __name__ == "__main__":
    main()
