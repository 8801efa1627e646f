"""Gradient offset of matched groups"""

import argparse
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from garland.tech import LAYERS

READ = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]
STACK = [
    ("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
    ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
]
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}


@dataclass
class Gate:
    """One MOS gate: its nets, its centre in um and its area in um2."""

    gate: str
    sd: tuple
    x: float
    y: float
    area: float

    @property
    def dummy(self):
        return self.sd == (self.gate,)


@dataclass
class Group:
    """Matched gates that share a gate net and a set of source-drain nets."""

    name: str
    gate: str
    sd: tuple
    count: int
    area: float
    x: float
    y: float


@dataclass
class Pair:
    """Centroid distance and offsets in uV of two groups, first minus second."""

    first: Group
    second: Group
    dx: float
    dy: float
    offset_x: float
    offset_y: float

    @property
    def key(self):
        return f"{self.first.name}-{self.second.name}"


def load(path, name):
    """Read a GDS file and return its layout and the named cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(str(error).splitlines()[0].removesuffix(" in Layout.read")) from None
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(other.name for other in layout.each_cell())) or "none"
        raise ValueError(f"{path} has no cell named {name!r} (its cells: {names})")
    cell.flatten(True)
    return layout, cell


def find_gates(layout, cell):
    """Extract every MOS gate of a flat cell, one per merged polygon of poly and diffusion."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in READ}
    texts = {metal: l2n.make_text_layer(layout.layer(*LAYERS[label]), label) for metal, label in LABELS.items()}
    layers["sd"] = layers["diff"] - layers["poly"]
    gates = layers["poly"] & layers["diff"]

    # devices, then the conductor stack and its labels
    extractor = db.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": layers["sd"], "G": gates, "P": layers["poly"]})
    extract_nets(l2n, cell, layers, texts, STACK)

    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = [read_gate(device) for device in circuit.each_device()] if circuit else []
    if not found:
        raise ValueError(f"cell {cell.name} has no MOS gate (poly over diffusion)")
    return found


def extract_nets(l2n, cell, layers, texts, stack):
    """Connect the conductor stack and its labels, extract the netlist and refuse every warning.

    The extractor drops a device it cannot read with a warning only, so a warning fails the cell.
    """
    for name in sorted({name for pair in stack for name in pair}):
        l2n.connect(layers[name])
    for lower, upper in stack:
        l2n.connect(layers[lower], layers[upper])
    for metal, text in texts.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    for entry in l2n.each_log_entry():
        if entry.severity in (db.LogEntryData.Warning, db.LogEntryData.Error):
            where = f" at {entry.geometry.bbox().center()} um" if entry.geometry else ""
            raise ValueError(f"cell {cell.name}{where}: {entry.message}")


def read_gate(device):
    """Turn one extracted MOS3 device into a Gate."""
    names = {}
    for terminal in ("G", "S", "D"):
        net = device.net_for_terminal(device.device_class().terminal_id(terminal))
        if net is None:
            raise ValueError(f"gate at {device.trans.disp} um has no net on terminal {terminal}")
        names[terminal] = net.expanded_name()

    # The extractor places a device at the centre of its gate's bounding box, and W times L
    # is the gate area only for a rectangular gate.
    centre = device.trans.disp
    area = device.parameter("W") * device.parameter("L")
    return Gate(names["G"], tuple(sorted({names["S"], names["D"]})), centre.x, centre.y, area)


def group_names(keys):
    """Name each group by its source-drain nets that not every group shares.

    This gives da and db for the pair, and din and dout for a mirror. When that leaves a name
    empty or repeated, every group is named by its gate net and its source-drain nets (ga:da+s).
    """
    common = set.intersection(*(set(sd) for _, sd in keys))
    names = ["+".join(net for net in sd if net not in common) for _, sd in keys]
    if "" in names or len(set(names)) < len(names):
        names = [f"{gate}:{'+'.join(sd)}" for gate, sd in keys]
    return names


def group_gates(gates):
    """Group the gates that are not dummies and return each group with its area-weighted centroid."""
    matched = [gate for gate in gates if not gate.dummy]
    keys = sorted({(gate.gate, gate.sd) for gate in matched})
    if len(keys) < 2:
        plural = "" if len(keys) == 1 else "s"
        raise ValueError(f"found {len(keys)} matched group{plural} of gates, fewer than the two of a pair")
    groups = {}
    for key, name in zip(keys, group_names(keys)):
        members = [gate for gate in matched if (gate.gate, gate.sd) == key]
        area = sum(gate.area for gate in members)
        x = sum(gate.x * gate.area for gate in members) / area
        y = sum(gate.y * gate.area for gate in members) / area
        groups[name] = Group(name, key[0], key[1], len(members), area, x, y)
    return groups


def pair_offsets(groups, gradient):
    """Offsets in uV of every pair of groups under gradient mV/mm along x and along y."""
    pairs = []
    for first, second in itertools.combinations(sorted(groups), 2):
        a, b = groups[first], groups[second]
        dx, dy = a.x - b.x, a.y - b.y
        pairs.append(Pair(a, b, dx, dy, gradient * dx, gradient * dy))
    if len({pair.key for pair in pairs}) < len(pairs):
        raise ValueError("net names that contain '-' make two pair names equal")
    return pairs


@dataclass
class TailPair:
    """The groups on one tail net, with their area-weighted centroid in um."""

    tail: str
    groups: list
    x: float
    y: float


def tail_pairs(groups, tails):
    """The groups whose source-drain nets hold each tail, refusing a tail of other than two groups."""
    if len(set(tails)) < len(tails):
        raise ValueError(f"tails {' and '.join(tails)} must be two nets")
    pairs = []
    for tail in tails:
        members = [groups[name] for name in sorted(groups) if tail in groups[name].sd]
        if len(members) != 2:
            found = ", ".join(group.name for group in members) or "none"
            plural = "" if len(members) == 1 else "s"
            raise ValueError(f"tail {tail} holds {len(members)} matched group{plural} ({found}),"
                             f" where a pair holds two")
        area = sum(group.area for group in members)
        x = sum(group.x * group.area for group in members) / area
        y = sum(group.y * group.area for group in members) / area
        pairs.append(TailPair(tail, members, x, y))
    shared = {group.name for group in pairs[0].groups} & {group.name for group in pairs[1].groups}
    if shared:
        raise ValueError(f"group {sorted(shared)[0]} lies on both tails {' and '.join(tails)}")
    return pairs


def gm_ratio(first, second, kp_gradient):
    """The gm of the first pair over the second's, less 1, in percent along x and along y.

    KP is taken linear in position, kp_gradient %/mm about the midpoint of the two centroids. At a
    fixed tail current a pair's gm goes with the square root of its mean KP, which is the KP at
    its centroid.
    """
    slope = kp_gradient / 100 / 1000
    errors = []
    for a, b in ((first.x, second.x), (first.y, second.y)):
        centre = (a + b) / 2
        ratio = (1 + slope * (a - centre)) / (1 + slope * (b - centre))
        errors.append(100 * (math.sqrt(ratio) - 1))
    return errors


def fixed(value, places):
    """Format a number without a negative zero."""
    return f"{round(value, places) + 0.0:.{places}f}"


def report(pairs, gradient):
    width = max(len(name) for pair in pairs for name in (pair.first.name, pair.second.name))
    width = max(width, len("second"))
    print(f"offsets under {gradient:g} mV/mm, first group minus second")
    print(f"{'first':<{width}}  {'second':<{width}}  {'gates':>9}  {'dx um':>10}  {'dy um':>10}"
          f"  {'x uV':>10}  {'y uV':>10}")
    for pair in pairs:
        counts = f"{pair.first.count}/{pair.second.count}"
        values = "  ".join(f"{fixed(value, 3):>10}" for value in (pair.dx, pair.dy, pair.offset_x, pair.offset_y))
        print(f"{pair.first.name:<{width}}  {pair.second.name:<{width}}  {counts:>9}  {values}")
    for pair in pairs:
        print(f"{pair.key}.offset_x_uv = {fixed(pair.offset_x, 6)}")
        print(f"{pair.key}.offset_y_uv = {fixed(pair.offset_y, 6)}")


def report_tails(pairs, kp_gradient):
    first, second = pairs
    error_x, error_y = gm_ratio(first, second, kp_gradient)
    key = f"{first.tail}/{second.tail}"
    print(f"gm of the pair on {first.tail} over the pair on {second.tail}, less 1, under {kp_gradient:g} %/mm of KP")
    for pair in pairs:
        names = " ".join(group.name for group in pair.groups)
        print(f"pair on {pair.tail}: groups {names}, centroid ({pair.x:.3f}, {pair.y:.3f}) um")
    print(f"{key}.gm_ratio_x_pct = {fixed(error_x, 6)}")
    print(f"{key}.gm_ratio_y_pct = {fixed(error_y, 6)}")


def run(path, name, gradient, tails=None, kp_gradient=1.0):
    print(f"reading cell {name} of {path}")
    layout, cell = load(path, name)
    gates = find_gates(layout, cell)
    dummies = sum(gate.dummy for gate in gates)
    print(f"found {len(gates)} gates, {dummies} of them dummies")

    groups = group_gates(gates)
    for group in groups.values():
        print(f"group {group.name}: gate {group.gate}, source-drain {' '.join(group.sd)}, {group.count} gates,"
              f" {group.area:g} um2, centroid ({group.x:.3f}, {group.y:.3f}) um")
    report(pair_offsets(groups, gradient), gradient)
    if tails:
        report_tails(tail_pairs(groups, tails), kp_gradient)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m garland.checks.gradient",
        description="Offset of matched groups under a linear threshold gradient, from the GDS alone.",
    )
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--gradient", type=float, default=1.0, metavar="MV_PER_MM")
    parser.add_argument("--tails", nargs=2, metavar=("SIGNAL", "FEEDBACK"),
                        help="also print the gm ratio of the pairs on these two tail nets")
    parser.add_argument("--kp-gradient", type=float, default=1.0, metavar="PERCENT_PER_MM")
    args = parser.parse_args(argv)
    try:
        run(args.gds, args.cell, args.gradient, args.tails, args.kp_gradient)
    except ValueError as error:
        raise SystemExit(f"gradient check: {error}") from None


if __name__ == "__main__":
    main()
