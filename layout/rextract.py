#!/usr/bin/env python3
"""pa_array: the extracted wiring resistance reduced to the figures that pa_core lumps."""

import collections
import os
import re
import subprocess
import sys

# Floor plan of layout/pa_array.tcl, in micrometres. It is kept by hand in step with the
# script, and a run stops when the OUTP bus does not reach the length found here.

CELLS = 31
PITCH = 60.0
CORRIDOR = 33.0
FEED_AFTER = CELLS // 2
SLICE_L = 27.7 * 27.7 / 2.0 / 26.5
XCD_L = 70.6 * 70.6 / 8.0 / 25.0
XCDD_L = 49.85 * 49.85 / 4.0 / 25.0
ROW_GAP = 1.68
MIM_KEEP = 1.4

Y_CA = (14.14, 14.14 + SLICE_L)
Y_Z1 = Y_CA[1] + MIM_KEEP
Y_LOW0 = Y_Z1 + 2.0 + MIM_KEEP
Y_LOW_TOP = Y_LOW0 + 2 * XCD_L + XCDD_L + 2 * ROW_GAP
Y_PHASE0 = Y_LOW_TOP + 1.8
Y_PHASE = {name: Y_PHASE0 + 4.5 + 8.0 * i for i, name in enumerate(("PHA", "PHBB", "PHB", "PHAB"))}
Y_PHASE_TOP = Y_PHASE0 + 33.0
Y_HIGH0 = Y_PHASE_TOP + MIM_KEEP + 0.4
Y_HIGH_TOP = Y_HIGH0 + XCDD_L + 2 * XCD_L + 2 * ROW_GAP
Y_Z2 = Y_HIGH_TOP + MIM_KEEP
Y_CB = (Y_Z2 + 2.0 + MIM_KEEP, Y_Z2 + 2.0 + MIM_KEEP + SLICE_L)
Y_OUTN = (Y_CB[1] + 2.0, Y_CB[1] + 14.0)

# phase taps in the channel (x in the cell) and the corridor feeds
X_TAP = {"PHA": 27.7, "PHBB": 32.3, "PHB": 32.3, "PHAB": 27.7}
X_FEED = {name: (FEED_AFTER + 1) * PITCH + 1.2 + 0.6 * FEED_AFTER + 2.85 + 2.4 * i
          for i, name in enumerate(("PHA", "PHBB", "PHB", "PHAB"))}

# Every path from a device into metal1 passes an mcon, 9.3 ohm a cut in Magic's rules, so
# cutting every resistor of CUT or more leaves the metal of a net. Magic models the fingers'
# diffusion and contacts from one point at the gate edge (up to 370 ohm for an end finger).
CUT = 9.2

# Magic's internal grid after reading the GDS
UNIT = 0.005

# nodes this close along the row count as one column across a strap
COLUMN = 0.5

# each cell's current enters a bus or strap across its width at these two points of the cell
TAP_X = (13.0, 47.0)


def cell_x(k):
    return k * PITCH + (CORRIDOR if k > FEED_AFTER else 0.0)


LENGTH = cell_x(CELLS - 1) + PITCH


def cell_of(x):
    for k in range(CELLS):
        if cell_x(k) <= x < cell_x(k) + PITCH:
            return k
    return None


def net_of(node):
    return node.split(".")[0]


# Reading the network

class Net:
    def __init__(self, name):
        self.name = name
        self.nodes = {}
        self.resistors = []


FET_TERMINALS = set()


def read_network(path):
    nets = {}
    devices = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "rnode":
            name = fields[1].strip('"')
            net = nets.setdefault(net_of(name), Net(net_of(name)))
            net.nodes[name] = (int(fields[4]) * UNIT, int(fields[5]) * UNIT)
        elif fields[0] == "resist":
            a, b = fields[1].strip('"'), fields[2].strip('"')
            nets.setdefault(net_of(a), Net(net_of(a))).resistors.append((a, b, float(fields[3])))
        elif fields[0] == "device":
            terminals = re.findall(r'"([^"]*)"', line)
            if "fet" in fields[2]:
                FET_TERMINALS.update(terminals)
            devices.append((fields[2], int(fields[3]) * UNIT, int(fields[4]) * UNIT, terminals))
    return nets, devices


def metal_part(net, cut=True):
    """Split off the metal of a net: cut every resistor of CUT or more and keep the part with
    the net's port (or the largest part). Returns its nodes, its resistors and, for each node
    where a cut resistor lands, the conductance cut there."""
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    landing = collections.Counter()
    for a, b, r in net.resistors:
        if cut and r >= CUT:
            landing[a] += 1.0 / r
            landing[b] += 1.0 / r
        else:
            parent[find(a)] = find(b)
    groups = collections.defaultdict(set)
    for node in net.nodes:
        groups[find(node)].add(node)
    if net.name in net.nodes:
        metal = groups[find(net.name)]
    else:
        metal = max(groups.values(), key=len)
    if cut and any(node in metal for node in FET_TERMINALS):
        sys.exit("%s: a transistor terminal is left in the metal" % net.name)
    resistors = [(a, b, r) for a, b, r in net.resistors if a in metal and b in metal and not (cut and r >= CUT)]
    entries = {node: landing[node] for node in metal if landing[node]}
    return metal, resistors, entries


# DC solve in ngspice

def solve(label, net, resistors, taps, feeds, workdir):
    """taps: list of (nodes, weights, current, shorted); feeds: nodes held at 0 V.
    A shorted tap ties its nodes together, any other one shares its current among its nodes
    by weight. Returns the power, sum(V * I) over every tap."""
    feeds = set(feeds)
    alias = {node: "0" for node in feeds}
    for index, (nodes, weights, current, shorted) in enumerate(taps):
        if shorted:
            for node in nodes:
                alias.setdefault(node, "hub%d" % index)
    names = {}

    def spice(node):
        if node in alias:
            return alias[node]
        return names.setdefault(node, "n%d" % len(names))

    deck = [label, "* one net of the resistance extraction, DC"]
    count = 0
    for a, b, r in resistors:
        na, nb = spice(a), spice(b)
        if na != nb:
            count += 1
            deck.append("R%d %s %s %.9g" % (count, na, nb, r))
    probes = []
    for index, (nodes, weights, current, shorted) in enumerate(taps):
        if shorted:
            # a tap inside a feed window sits at 0 V
            if all(node in feeds for node in nodes):
                continue
            deck.append("I%d 0 hub%d DC %.12g" % (index, index, current))
            probes.append(("hub%d" % index, current))
            continue
        total = float(sum(weights))
        for node, weight in zip(nodes, weights):
            share = current * weight / total
            point = spice(node)
            deck.append("I%d_%d 0 %s DC %.12g" % (index, len(probes), point, share))
            probes.append((point, share))
    deck += [".options klu", ".control", "set num_threads=1", "op"]
    points = sorted(set(point for point, share in probes if point != "0"))
    for start in range(0, len(points), 40):
        deck.append("print " + " ".join("v(%s)" % p for p in points[start:start + 40]))
    deck += [".endc", ".end"]
    path = os.path.join(workdir, label + ".sp")
    with open(path, "w") as out:
        out.write("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    volts = {"0": 0.0}
    for match in re.finditer(r"^v\((\w+)\)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M):
        volts[match.group(1)] = float(match.group(2))
    missing = [p for p in points if p not in volts]
    if run.returncode != 0 or missing:
        sys.exit("%s: ngspice failed (%d points missing)\n%s" % (label, len(missing), run.stderr[-2000:]))
    return sum(volts[point] * share for point, share in probes)


# Node picking

def feed_nodes(metal, nodes, points, y1, y2):
    """Feed columns: the tap column of the cells nearest to each point. The network is
    sparse and tree-like inside a wide sheet, so a column at an arbitrary x can fall on a
    side branch, while the tap columns repeat from cell to cell."""
    picked = []
    for point in points:
        x = min((abs(cell_x(k) + t - point), cell_x(k) + t) for k in range(CELLS) for t in TAP_X)[1]
        picked += section(metal, nodes, x, ((y1, y2),))
    return picked


def section(metal, nodes, x, bands):
    """The column of a strap's nodes nearest to x along the row, across all its bands."""
    near = [n for n in metal if any(y1 <= nodes[n][1] <= y2 for y1, y2 in bands)]
    x_near = min((abs(nodes[n][0] - x), nodes[n][0]) for n in near)[1]
    return [n for n in near if abs(nodes[n][0] - x_near) <= COLUMN]


def effective(label, net, resistors, taps, feeds, workdir):
    """The resistance that dissipates the same power as the taps' currents into the feeds."""
    if not feeds or not all(t[0] for t in taps):
        sys.exit("%s: a tap or the feed has no nodes" % label)
    current = sum(t[2] for t in taps)
    return solve(label, net, resistors, taps, feeds, workdir) / current ** 2


# Hand check of the output bus on a square grid

SHEET_M4 = 0.047
SHEET_M5 = 0.029
PLATES = ((0.795, 26.905), (29.895, 56.005))
PLATE_TOP = 28.425


def bus_grid(periods, plates, workdir, step=0.25):
    """Metal4 of the OUTP bus over whole pitches, with or without the metal4 over the slices'
    top plates, as a grid of sheet squares; 1 A from one end to the other."""
    nx = int(round(PITCH * periods / step))
    ny = int(round(PLATE_TOP / step))
    metal = set()
    for i in range(nx + 1):
        x = (i * step) % PITCH
        for j in range(ny + 1):
            y = j * step
            if y <= 12.0 or (plates and any(x1 <= x <= x2 for x1, x2 in PLATES)):
                metal.add((i, j))

    def name(i, j):
        return "a" if i == 0 else "0" if i == nx else "g%d_%d" % (i, j)

    deck = ["OUTP bus metal4 grid", "* hand check, %d pitches" % periods]
    for i, j in sorted(metal):
        for other in ((i + 1, j), (i, j + 1)):
            if other in metal and name(i, j) != name(*other):
                deck.append("R%d %s %s %g" % (len(deck), name(i, j), name(*other), SHEET_M4))
    deck += ["I1 0 a DC 1", ".options klu", ".control", "set num_threads=1", "op", "print v(a)", ".endc", ".end"]
    path = os.path.join(workdir, "bus_grid_%d_%s.sp" % (periods, "plates" if plates else "bus"))
    with open(path, "w") as out:
        out.write("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    match = re.search(r"^v\(a\)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if not match:
        sys.exit("bus grid: ngspice failed\n" + run.stderr[-2000:])
    return float(match.group(1))


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else "build/rext"
    workdir = os.path.join(build, "decks")
    os.makedirs(workdir, exist_ok=True)
    nets, devices = read_network(os.path.join(build, "pa_array.res.ext"))
    rows = []
    reach = max(x for x, y in nets["OUTP"].nodes.values())
    if abs(reach - LENGTH) > 30.0:
        sys.exit("OUTP reaches %.1f um, the floor plan here is %.1f um long" % (reach, LENGTH))

    def report(name, figure, estimate, note):
        rows.append((name, figure, estimate, note))
        print("%-34s %10.4f  %10s  %s" % (name, figure, estimate if estimate is not None else "", note), flush=True)

    quarters = (LENGTH / 4.0, 3.0 * LENGTH / 4.0)
    middle = (LENGTH / 2.0,)
    cell_current = 1.0 / CELLS

    # switches by leg: the transistors in the slice bands
    legs = {}
    for kind, x, y, terminals in devices:
        if "fet" not in kind:
            continue
        for leg, (y1, y2) in (("A", Y_CA), ("B", Y_CB)):
            if y1 - 1.0 <= y <= y2 + 1.0:
                k = cell_of(x)
                legs.setdefault((k, leg, "p" if "pfet" in kind else "n"), []).append((x, y, terminals))

    def switch_box(k, leg, polarity):
        fingers = legs[(k, leg, polarity)]
        xs = [f[0] for f in fingers]
        width = 5.0 if polarity == "p" else 4.0
        cy = (Y_CA[0] + Y_CA[1]) / 2.0 if leg == "A" else (Y_CB[0] + Y_CB[1]) / 2.0
        return min(xs) - 0.4, max(xs) + 0.6, cy - width / 2.0 - 0.1, cy + width / 2.0 + 0.1

    def switch_nets(k, leg, polarity):
        counts = collections.Counter(net_of(t) for f in legs[(k, leg, polarity)] for t in f[2][2:])
        return [n for n, c in counts.most_common()]

    # the strap of each supply within a cell, and the block nearer each leg
    strap_bands = {
        "VDD": ((Y_LOW0 - 1.4, Y_LOW_TOP), (Y_HIGH0, Y_HIGH_TOP + 1.4)),
        "VSS": ((Y_LOW0 - 0.2, Y_LOW_TOP + 0.2), (Y_HIGH0 - 0.2, Y_HIGH_TOP + 0.2)),
        "VDDD": ((Y_LOW_TOP, Y_HIGH0),),
    }

    def in_cell(metal, nodes, k, bands):
        x0 = cell_x(k)
        return [n for n in metal if x0 <= nodes[n][0] < x0 + PITCH
                and any(y1 <= nodes[n][1] <= y2 for y1, y2 in bands)]

    # Output buses
    for bus, band in (("OUTP", (0.0, 12.0)), ("OUTN", Y_OUTN)):
        net = nets[bus]
        metal, resistors, entries = metal_part(net)
        nodes = net.nodes
        plates = []
        for kind, x, y, terminals in devices:
            if "cap_mim" in kind and net_of(terminals[1]) == bus:
                plates.append((cell_of(x), terminals[1]))
        by_cell = collections.defaultdict(list)
        for k, t in plates:
            by_cell[k].append(t)
        slices = [(by_cell[k], [1] * len(by_cell[k]), cell_current, False) for k in range(CELLS)]
        q = feed_nodes(metal, nodes, quarters, *band)
        m = feed_nodes(metal, nodes, middle, *band)
        report(bus + " bus, quarters", effective(bus + "_quarters", net, resistors, slices, q, workdir), "0.059",
               "taps at the slices' top plates")
        report(bus + " bus, middle", effective(bus + "_middle", net, resistors, slices, m, workdir), "0.236",
               "taps at the slices' top plates")

    # the bus per pitch, extracted and on the grid; the difference of two lengths cancels the
    # grid's ends, and the bus alone scales out its discretisation
    net = nets["OUTP"]
    metal, resistors, entries = metal_part(net)
    a = section(metal, net.nodes, cell_x(2) + TAP_X[0], ((0.0, 12.0),))
    b = section(metal, net.nodes, cell_x(12) + TAP_X[0], ((0.0, 12.0),))
    extracted = effective("OUTP_pitch", net, resistors, [(a, [1] * len(a), 1.0, True)], b, workdir) / 10.0
    report("OUTP bus per pitch", extracted, "%.4f" % (2.83 / (LENGTH / PITCH)), "cells 2 to 12")
    alone = bus_grid(3, False, workdir) - bus_grid(2, False, workdir)
    spread = bus_grid(3, True, workdir) - bus_grid(2, True, workdir)
    metal4 = spread * (SHEET_M4 * PITCH / 12.0) / alone
    metal5 = SHEET_M5 * PITCH / 12.0
    combined = 1.0 / (1.0 / metal4 + 1.0 / metal5)
    report("OUTP metal4 per pitch, grid", metal4, "%.4f" % (SHEET_M4 * PITCH / 12.0),
           "with the plates' metal4, bus alone on the grid %.4f" % alone)
    report("OUTP bus per pitch, grid", combined, None, "metal4 on the grid in parallel with %.4f of metal5" % metal5)
    report("OUTP bus, quarters, grid", combined * (LENGTH / PITCH) / 48.0, "0.059", "R end to end / 48")

    # Supply straps: evenly along the strap, and from the devices' own contacts
    for strap, polarity in (("VDD", "p"), ("VSS", "n"), ("VDDD", None)):
        net = nets[strap]
        metal, resistors, entries = metal_part(net)
        nodes = net.nodes
        bands = strap_bands[strap]
        q = []
        for y1, y2 in bands:
            q += feed_nodes(metal, nodes, quarters, y1, y2)
        taps = []
        for k in range(CELLS):
            for x in TAP_X:
                picked = section(metal, nodes, cell_x(k) + x, bands)
                taps.append((picked, [1] * len(picked), cell_current / len(TAP_X), True))
        report(strap + " strap, quarters", effective(strap + "_strap", net, resistors, taps, q, workdir),
               {"VDD": "0.007", "VSS": "0.017", "VDDD": "0.027"}[strap], "taps across the strap")
        a = section(metal, nodes, cell_x(2) + TAP_X[0], bands)
        b = section(metal, nodes, cell_x(12) + TAP_X[0], bands)
        pitch = effective(strap + "_pitch", net, resistors, [(a, [1] * len(a), 1.0, True)], b, workdir) / 10.0
        report(strap + " strap per pitch", pitch, None, "cells 2 to 12, %.3f ohm over the array length"
               % (pitch * LENGTH / PITCH))
        if polarity is None:
            taps = []
            for k in range(CELLS):
                picked = [n for n in entries if cell_x(k) <= nodes[n][0] < cell_x(k) + PITCH
                          and Y_LOW0 <= nodes[n][1] <= Y_HIGH_TOP]
                taps.append((picked, [entries[n] for n in picked], cell_current, False))
            report("VDDD from the drivers, quarters", effective("VDDD_drivers", net, resistors, taps, q, workdir),
                   None, "taps at the driver contacts")
            continue
        figures = []
        for leg in ("A", "B"):
            taps = []
            for k in range(CELLS):
                x1, x2, y1, y2 = switch_box(k, leg, polarity)
                picked = [n for n in entries if x1 <= nodes[n][0] <= x2 and y1 <= nodes[n][1] <= y2]
                taps.append((picked, [entries[n] for n in picked], cell_current, False))
            figures.append(effective("%s_switches_%s" % (strap, leg), net, resistors, taps, q, workdir))
        report(strap + " from the switches, quarters", sum(figures) / 2.0, None,
               "taps at the switch contacts, legs A and B %.4f %.4f" % tuple(figures))

    # Switch spines: from the switch's contacts to its own block's strap, or to the slice's
    # bottom plate
    for k in (15, 16, 17):
        for leg in ("A", "B"):
            for polarity, strap in (("p", "VDD"), ("n", "VSS")):
                x1, x2, y1, y2 = switch_box(k, leg, polarity)
                for netname in switch_nets(k, leg, polarity):
                    net = nets[netname]
                    metal, resistors, entries = metal_part(net)
                    nodes = net.nodes
                    picked = [n for n in entries if x1 <= nodes[n][0] <= x2 and y1 <= nodes[n][1] <= y2]
                    if netname == strap:
                        side = "supply"
                        sink = in_cell(metal, nodes, k, (strap_bands[strap][0 if leg == "A" else 1],))
                    else:
                        side = "switch node"
                        sink = [t[2] for kind, x, y, t in devices
                                if "cap_mim" in kind and net_of(t[2]) == netname]
                    label = "spine_%d%s_%s_%s" % (k, leg, polarity, "supply" if side == "supply" else "sw")
                    report("cell %d leg %s %s-switch, %s" % (k, leg, polarity, side),
                           effective(label, net, resistors, [(picked, [entries[n] for n in picked], 1.0, False)],
                                     sink, workdir),
                           {("p", "supply"): "0.52", ("p", "switch node"): "0.57",
                            ("n", "supply"): "0.66", ("n", "switch node"): "0.43"}[(polarity, side)],
                           "%d entry nodes, %d sink nodes" % (len(picked), len(sink)))

    # Phase lines
    for phase in ("PHA", "PHBB", "PHB", "PHAB"):
        net = nets[phase]
        metal, resistors, entries = metal_part(net, cut=False)
        nodes = net.nodes
        yl = Y_PHASE[phase]

        def on_line(x):
            return [n for n in metal if abs(nodes[n][0] - x) <= 1.0 and abs(nodes[n][1] - yl) <= 1.0]

        junction = on_line(X_FEED[phase])
        port = [phase]
        report(phase + " corridor feed",
               effective(phase + "_feed", net, resistors, [(port, [1], 1.0, True)], junction, workdir),
               "12.2", "port to the line")
        # the line ends past cells 0 and 30 merge into the line, so the pitch is taken inside
        pitches = []
        for k in (1, FEED_AFTER + 1, CELLS - 3):
            a, b = on_line(cell_x(k) + X_TAP[phase]), on_line(cell_x(k + 1) + X_TAP[phase])
            pitches.append(effective("%s_pitch_%d" % (phase, k), net, resistors, [(a, [1] * len(a), 1.0, True)],
                                     b, workdir))
        report(phase + " line per pitch", sum(pitches) / len(pitches), "1.41",
               "cells 1-2, %d-%d, %d-%d: " % (FEED_AFTER + 1, FEED_AFTER + 2, CELLS - 3, CELLS - 2)
               + " ".join("%.3f" % p for p in pitches))
        for k in (1, CELLS - 2):
            tap = on_line(cell_x(k) + X_TAP[phase])
            report("%s port to the line at cell %d" % (phase, k),
                   effective("%s_far_%d" % (phase, k), net, resistors, [(port, [1], 1.0, True)], tap, workdir),
                   None, "feed and line, %.0f um of line" % abs(X_FEED[phase] - cell_x(k) - X_TAP[phase]))

    with open(os.path.join(build, "figures.txt"), "w") as out:
        for name, figure, estimate, note in rows:
            out.write("%-34s %10.4f  %10s  %s\n" % (name, figure, estimate if estimate is not None else "", note))


if __name__ == "__main__":
    main()
