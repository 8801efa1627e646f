"""Gradient error of a resistor ladder"""

import argparse
import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from garland.checks.gradient import extract_nets, fixed, load
from garland.devices import res_figures
from garland.tech import LAYERS

READ = ["poly", "polyres", "rpm", "psdm", "npc", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]
STACK = [
    ("head", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"),
    ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
]
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}

# The implants that make a poly body under polyres a res_high_po
COVER = ("rpm", "psdm", "npc")

UM_PER_MM = 1000


@dataclass
class Unit:
    """One resistor unit: its end nets, body centre and size in um, and its kit resistance in Ohm."""

    ends: tuple
    x: float
    y: float
    w: float
    l: float
    body_ohm: float
    head_ohm: float

    @property
    def dummy(self):
        return self.ends[0] == self.ends[1]

    @property
    def where(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Ladder:
    """A string of units from its start pin to its end pin, with the nodes between them."""

    units: list
    nodes: list
    pins: set

    @property
    def start(self):
        return self.nodes[0]

    @property
    def end(self):
        return self.nodes[-1]

    def tap_pairs(self):
        """Each pair of pins that lie at the same node count from the two ends, outermost first."""
        count = len(self.units)
        pairs = []
        for index in range(count // 2 + 1):
            first, second = self.nodes[index], self.nodes[count - index]
            if index == count - index:
                continue
            labelled = [net in self.pins for net in (first, second)]
            if labelled == [True, True]:
                pairs.append((index, count - index))
            elif any(labelled):
                pin, mirror = (first, count - index) if labelled[0] else (second, index)
                raise ValueError(f"pin {pin} of the string has no pin at node {mirror} of {count},"
                                 f" its mirror about the string's centre")
        if len(pairs) < 2:
            plural = "" if len(pairs) == 1 else "s"
            raise ValueError(f"found {len(pairs)} tap pair{plural} on the string, fewer than the two of a step")
        return pairs

    def sections(self):
        """The unit indices between each pin on the string and the next."""
        cuts = [index for index, net in enumerate(self.nodes) if net in self.pins]
        return [list(range(low, high)) for low, high in zip(cuts, cuts[1:])]


@dataclass
class Span:
    """One tap pair's span: its units and resistance in Ohm, nominal and under each gradient."""

    name: str
    units: int
    dx: float
    dy: float
    nominal: float
    ohm_x: float
    ohm_y: float


@dataclass
class Step:
    """The ratio of an outer span to the next inner one, as its error in dB against the unit count ratio."""

    outer: Span
    inner: Span
    ideal: float
    error_x: float
    error_y: float

    @property
    def key(self):
        return f"{self.outer.name}/{self.inner.name}"


def find_units(layout, cell):
    """Extract every resistor unit of a flat cell: a poly body under polyres between two poly heads."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in READ}
    texts = {metal: l2n.make_text_layer(layout.layer(*LAYERS[label]), label) for metal, label in LABELS.items()}
    body = layers["poly"] & layers["polyres"]
    layers["head"] = layers["poly"] - layers["polyres"]
    l2n.register(body, "body")
    l2n.register(layers["head"], "head")

    # bodies that are res_high_po
    if body.is_empty():
        raise ValueError(f"cell {cell.name} has no resistor body (poly under polyres)")
    cover = layers[COVER[0]] & layers[COVER[1]] & layers[COVER[2]]
    bare = body - cover
    if not bare.is_empty():
        centre = bare.bbox().center()
        raise ValueError(f"cell {cell.name}: the resistor body at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um"
                         f" lies outside {', '.join(COVER)}, so it is no res_high_po")

    # devices, then the conductor stack and its labels
    extractor = db.DeviceExtractorResistor("RES", 1.0)
    l2n.extract_devices(extractor, {"R": body, "C": layers["head"]})
    extract_nets(l2n, cell, layers, texts, STACK)

    circuit = l2n.netlist().circuit_by_name(cell.name)
    units = [read_unit(device) for device in circuit.each_device()] if circuit else []
    if not units:
        raise ValueError(f"cell {cell.name} has no resistor unit with a head at each end of its body")
    pins = {net.name for net in circuit.each_net() if net.name}
    return units, pins


def read_unit(device):
    """Turn one extracted resistor into a Unit, sized by the kit's model for its drawn width and length."""
    ends = []
    centre = device.trans.disp
    for terminal in ("A", "B"):
        net = device.net_for_terminal(device.device_class().terminal_id(terminal))
        if net is None:
            raise ValueError(f"resistor at ({centre.x:.3f}, {centre.y:.3f}) um has no net on its end {terminal}")
        ends.append(net.expanded_name())
    w, l = device.parameter("W"), device.parameter("L")
    figures = res_figures(round(w * 1000), round(l * 1000))
    return Unit(tuple(ends), centre.x, centre.y, w, l, figures["body_ohm"], figures["head_ohm"])


def build_string(units, pins):
    """Walk the units that are not dummies from one pin to the other, refusing any branch, break or loop."""
    string = [unit for unit in units if not unit.dummy]
    if not string:
        counted = "1 resistor unit, with" if len(units) == 1 else f"{len(units)} resistor units, each with"
        raise ValueError(f"found {counted} both ends on one net")
    touching = defaultdict(list)
    for unit in string:
        for net in unit.ends:
            touching[net].append(unit)
    for net, found in touching.items():
        if len(found) > 2:
            raise ValueError(f"net {net} joins {len(found)} units, so the string branches there")

    # Check the ends, then start at the one whose unit lies furthest left.
    ends = [net for net, found in touching.items() if len(found) == 1]
    ends.sort(key=lambda net: (touching[net][0].x, touching[net][0].y))
    if not ends:
        raise ValueError(f"the {len(string)} units close in a loop with no end")
    if len(ends) > 2:
        shown = ", ".join(f"{net} at {touching[net][0].where}" for net in ends)
        raise ValueError(f"the string is broken: it has {len(ends)} open ends ({shown}) rather than two")
    for net in ends:
        if net not in pins:
            raise ValueError(f"the string ends on net {net} at {touching[net][0].where}, which is no pin")

    # walk from the start
    nodes, order = [ends[0]], []
    while len(order) < len(string):
        ahead = [unit for unit in touching[nodes[-1]] if not order or unit is not order[-1]]
        if not ahead:
            break
        unit = ahead[0]
        order.append(unit)
        nodes.append(unit.ends[1] if unit.ends[0] == nodes[-1] else unit.ends[0])
    if len(order) < len(string):
        stray = next(unit for unit in string if all(unit is not other for other in order))
        raise ValueError(f"the string from {nodes[0]} to {nodes[-1]} runs through {len(order)} of the"
                         f" {len(string)} units, and misses the unit at {stray.where}")

    for unit in units:
        if unit.dummy and unit.ends[0] in nodes:
            raise ValueError(f"the unit at {unit.where} has both ends on node {unit.ends[0]} of the string")
    return Ladder(order, nodes, pins)


def twin_order(count):
    """Section indices with each section beside its twin: first, last, second, second last, ..."""
    indices = list(range(count))
    order = []
    while indices:
        order.append(indices.pop(0))
        if indices:
            order.append(indices.pop())
    return order


def side_by_side(ladder, drawn):
    """The drawn positions taken by the string's units in twin order, with the sections' names in that order."""
    sections = ladder.sections()
    order = [index for section in twin_order(len(sections)) for index in sections[section]]
    placed = [None] * len(order)
    for slot, index in enumerate(order):
        placed[index] = drawn[slot]
    names = [f"{ladder.nodes[sections[k][0]]}-{ladder.nodes[sections[k][-1] + 1]}" for k in twin_order(len(sections))]
    return placed, names


def spans(ladder, placed, gradient):
    """Each tap pair's span with the string's units at the given positions, under gradient %/mm.

    The gradient scales each unit's body term by its distance from the centroid of every position,
    and holds its heads' term, which the contacts set.
    """
    slope = gradient / 100 / UM_PER_MM
    centre_x = sum(x for x, _ in placed) / len(placed)
    centre_y = sum(y for _, y in placed) / len(placed)
    found = []
    for low, high in ladder.tap_pairs():
        members = range(low, high)
        nominal = ohm_x = ohm_y = 0.0
        for index in members:
            unit = ladder.units[index]
            x, y = placed[index]
            nominal += unit.body_ohm + unit.head_ohm
            ohm_x += unit.body_ohm * (1 + slope * (x - centre_x)) + unit.head_ohm
            ohm_y += unit.body_ohm * (1 + slope * (y - centre_y)) + unit.head_ohm
        dx = sum(placed[index][0] for index in members) / len(members) - centre_x
        dy = sum(placed[index][1] for index in members) / len(members) - centre_y
        name = f"{ladder.nodes[low]}-{ladder.nodes[high]}"
        found.append(Span(name, len(members), dx, dy, nominal, ohm_x, ohm_y))
    return found


def steps(found):
    """Each outer span against the next inner one, in dB away from their unit count ratio."""
    result = []
    for outer, inner in zip(found, found[1:]):
        ideal = outer.units / inner.units
        error_x = 20 * math.log10(outer.ohm_x / inner.ohm_x / ideal)
        error_y = 20 * math.log10(outer.ohm_y / inner.ohm_y / ideal)
        result.append(Step(outer, inner, ideal, error_x, error_y))
    return result


def report(found, gradient, prefix=""):
    width = max(len("pair"), *(len(span.name) for span in found))
    print(f"tap pairs under {gradient:g} %/mm of sheet resistance, span centroid from the string's centre")
    print(f"{'pair':<{width}}  {'units':>5}  {'dx um':>9}  {'dy um':>9}  {'nominal Ohm':>12}"
          f"  {'x Ohm':>12}  {'y Ohm':>12}")
    for span in found:
        print(f"{span.name:<{width}}  {span.units:>5}  {fixed(span.dx, 3):>9}  {fixed(span.dy, 3):>9}"
              f"  {span.nominal:>12.3f}  {span.ohm_x:>12.3f}  {span.ohm_y:>12.3f}")
    taken = steps(found)
    for step in taken:
        print(f"step {step.key}: ratio {step.ideal:g} ideally, error {fixed(step.error_x, 6)} dB along x,"
              f" {fixed(step.error_y, 6)} dB along y")
    for span in found:
        print(f"{prefix}{span.name}.span_x_ohm = {fixed(span.ohm_x, 3)}")
        print(f"{prefix}{span.name}.span_y_ohm = {fixed(span.ohm_y, 3)}")
    for step in taken:
        print(f"{prefix}{step.key}.error_x_db = {fixed(step.error_x, 6)}")
        print(f"{prefix}{step.key}.error_y_db = {fixed(step.error_y, 6)}")
    return taken


def run(path, name, gradient):
    print(f"reading cell {name} of {path}")
    layout, cell = load(path, name)
    units, pins = find_units(layout, cell)
    dummies = sum(unit.dummy for unit in units)
    print(f"found {len(units)} resistor units, {dummies} of them dummies")

    ladder = build_string(units, pins)
    taps = " ".join(net for net in ladder.nodes[1:-1] if net in pins)
    print(f"string of {len(ladder.units)} units from {ladder.start} to {ladder.end}, taps {taps or 'none'}")
    drawn = [(unit.x, unit.y) for unit in ladder.units]
    report(spans(ladder, drawn, gradient), gradient)

    # Take the drawn positions in twin order.
    placed, names = side_by_side(ladder, drawn)
    print(f"side-by-side order, not drawn: sections {' '.join(names)} from the {ladder.start} end,"
          f" on the drawn unit positions")
    report(spans(ladder, placed, gradient), gradient, "side.")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m garland.checks.ladder_gradient",
        description="Tap spans and gain steps of a resistor ladder under a linear sheet-resistance gradient,"
                    " from the GDS alone.",
    )
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--gradient", type=float, default=1.0, metavar="PERCENT_PER_MM")
    args = parser.parse_args(argv)
    try:
        run(args.gds, args.cell, args.gradient)
    except ValueError as error:
        raise SystemExit(f"ladder gradient check: {error}") from None


if __name__ == "__main__":
    main()
