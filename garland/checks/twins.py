"""Routed length of twin nets"""

import sys

import klayout.db as db

from garland.checks.rings import CheckError, load, own
from garland.tech import LAYERS

USAGE = "usage: python -m garland.checks.twins GDS CELL NET TWIN [NET TWIN ...]"

# Every track and drop of the block's routing is this wide, so a wire's length is its area over it
WIRE = 400


def routing(cell, net):
    """The met2 and met3 of the cell's own routing that reach the net's met3 label through via2, or,
    for a net without a label in the cell, that reach the pins of that name on its tiles."""
    met2, met3, cuts = own(cell, "met2").merged(), own(cell, "met3").merged(), own(cell, "via2")
    texts = [shape.text for shape in cell.shapes(cell.layout().layer(*LAYERS["met3_label"])).each() if shape.is_text()]
    points = [text.trans.disp for text in texts if text.string == net]
    if points:
        start = db.Region([db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1) for point in points])
        upper, lower = met3.interacting(start), db.Region()
        if upper.is_empty():
            raise CheckError(f"the met3 label {net!r} of cell {cell.name} lies on no met3 of that cell")
    else:
        pins = tile_pins(cell, net)
        if not any(not region.is_empty() for region in pins.values()):
            raise CheckError(f"cell {cell.name} has no met3 label {net!r} and no tile with a pin of that name")
        upper = met3.interacting(pins["met3"]) + met3.interacting(cuts.interacting(pins["met2"]))
        lower = met2.interacting(pins["met2"])
        if upper.is_empty() and lower.is_empty():
            raise CheckError(f"no routing of cell {cell.name} reaches a tile's pin {net!r}")

    # grow through via2 until nothing more joins
    while True:
        joined = cuts.interacting(upper) + cuts.interacting(lower)
        grown_lower = met2.interacting(joined) + lower
        grown_upper = met3.interacting(joined) + upper
        if grown_lower.merged().count() == lower.merged().count() and grown_upper.merged().count() == upper.merged().count():
            return lower.merged(), upper.merged()
        lower, upper = grown_lower.merged(), grown_upper.merged()


def tile_pins(cell, net):
    """The met2 and met3 pin shapes labelled net in the cell's tiles, in the cell's coordinates."""
    layout = cell.layout()
    found = {"met2": db.Region(), "met3": db.Region()}
    for instance in cell.each_inst():
        child = instance.cell
        for metal in found:
            texts = [shape.text for shape in child.shapes(layout.layer(*LAYERS[f"{metal}_label"])).each()
                     if shape.is_text() and shape.text.string == net]
            if not texts:
                continue
            shapes = db.Region(child.shapes(layout.layer(*LAYERS[f"{metal}_pin"])))
            marks = db.Region([db.Box(t.trans.disp.x - 1, t.trans.disp.y - 1, t.trans.disp.x + 1, t.trans.disp.y + 1)
                               for t in texts])
            found[metal] += shapes.interacting(marks).transformed(instance.cplx_trans)
    return found


def routed_length(cell, net):
    """The net's routed length in um: the area of its met2 and met3 over the wire width."""
    lower, upper = routing(cell, net)
    dbu = cell.layout().dbu
    return (lower.area() + upper.area()) / WIRE * dbu


def check(path, name, pairs):
    """Return (net, length, twin, length) for each pair and the pairs whose lengths differ."""
    _, cell = load(path, name)
    rows, failures = [], []
    for net, twin in pairs:
        lengths = routed_length(cell, net), routed_length(cell, twin)
        rows.append((net, lengths[0], twin, lengths[1]))
        if abs(lengths[0] - lengths[1]) > 1e-6:
            failures.append(f"{name}: {net} is routed over {lengths[0]:.3f} um and its twin {twin} over {lengths[1]:.3f} um")
    return rows, failures


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        print(f"twin length check: expected GDS, CELL and pairs of nets ({USAGE})", file=sys.stderr)
        return 2
    pairs = list(zip(argv[2::2], argv[3::2]))
    try:
        rows, failures = check(argv[0], argv[1], pairs)
    except CheckError as error:
        print(f"twin length check: {error}", file=sys.stderr)
        return 2
    for net, length, twin, other in rows:
        print(f"{net:6s} {length:10.3f} um   {twin:6s} {other:10.3f} um")
    for line in failures:
        print(line)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
