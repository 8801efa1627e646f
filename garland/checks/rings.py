"""Guard ring check"""

import sys
from pathlib import Path

import klayout.db as db

from garland.tech import LAYERS

USAGE = "usage: python -m garland.checks.rings GDS CELL"

# Every GDS stream opens with a HEADER record of six bytes.
GDS_HEADER = b"\x00\x06\x00\x02"

# ring kind that each device kind needs
NEEDS = {"NMOS gate": "ptap", "PMOS gate": "ntap", "resistor body": "ptap"}
PLURALS = {"resistor body": "resistor bodies"}


class CheckError(Exception):
    """A reason that the check could not be made at all."""


def load(path, name):
    """Read a GDS file and return its layout and the named cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        raise CheckError(f"{path} can't be read: {reason}") from None
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(other.name for other in layout.each_cell())) or "none"
        raise CheckError(f"{path} has no cell named {name!r} (its cells: {names})")
    return layout, cell


def own(cell, name):
    """Return the shapes that the cell itself draws on a layer, without its children."""
    return db.Region(cell.shapes(cell.layout().layer(*LAYERS[name])))


def find_devices(cell):
    """Return the cell's own devices by kind and its gates in neither or both implants."""
    poly, nsdm, psdm = own(cell, "poly"), own(cell, "nsdm"), own(cell, "psdm")
    gates = poly & own(cell, "diff")
    nmos = gates.inside(nsdm).not_overlapping(psdm)
    pmos = gates.inside(psdm).not_overlapping(nsdm)
    devices = {"NMOS gate": nmos, "PMOS gate": pmos, "resistor body": poly & own(cell, "polyres")}
    return devices, gates - nmos - pmos


def closed(tap):
    """Return the polygons of tap that close around a hole."""
    # Pieces that touch only at a corner are kept apart, because a point contact does not close a ring.
    tap.min_coherence = True
    return db.Region([polygon for polygon in tap.each_merged() if polygon.holes()])


def find_loops(cell):
    """Return the cell's own ptap and ntap loops."""
    tap, nsdm, psdm = own(cell, "tap"), own(cell, "nsdm"), own(cell, "psdm")
    ptap = closed((tap & psdm) - nsdm)
    ntap = closed((tap & nsdm) - psdm).inside(own(cell, "nwell"))
    return {"ptap": ptap, "ntap": ntap}


def drawn_across(top, parts):
    """Return the device area of the flattened top cell that no single cell draws by itself."""
    layout = top.layout()
    scratch = layout.layer()
    for cell, region in parts:
        cell.shapes(scratch).insert(region)

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    poly = flat("poly")
    every = (poly & flat("diff")) + (poly & flat("polyres"))
    return every - db.Region(top.begin_shapes_rec(scratch))


def in_order(region):
    """Return a region's polygons from bottom to top, then from left to right."""
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def box(polygon, dbu):
    """Format a polygon's bounding box in um."""
    edges = polygon.bbox().to_dtype(dbu)
    return f"({edges.left:.3f}, {edges.bottom:.3f})-({edges.right:.3f}, {edges.top:.3f}) um"


def count(number, noun):
    return f"{number} {noun if number == 1 else PLURALS.get(noun, noun + 's')}"


def check(path, name):
    """Judge every cell of the hierarchy on its own and return the failures."""
    print(f"reading cell {name} of {path}")
    layout, top = load(path, name)
    cells = [top] + sorted((layout.cell(index) for index in top.called_cells()), key=lambda cell: cell.name)

    failures, parts, found = [], [], 0
    for cell in cells:
        devices, unknown = find_devices(cell)
        loops = find_loops(cell)
        parts.append((cell, sum(devices.values(), unknown)))
        total = sum(region.count() for region in devices.values()) + unknown.count()
        if not total:
            continue
        found += total

        # report the cell, then every device that its own loops do not enclose
        summary = [count(region.count(), kind) for kind, region in devices.items()]
        summary += [count(region.count(), f"{kind} loop") for kind, region in loops.items()]
        print(f"{cell.name}: {', '.join(summary)}")
        for kind, region in devices.items():
            ring = NEEDS[kind]
            for polygon in in_order(region.not_inside(loops[ring].holes())):
                failures.append(f"{cell.name}: {kind} at {box(polygon, layout.dbu)} not enclosed by any {ring} loop"
                                f" of its own cell")
        for polygon in in_order(unknown):
            failures.append(f"{cell.name}: gate at {box(polygon, layout.dbu)} can't be classified, because it"
                            f" does not lie in nsdm alone or in psdm alone")

    # catch loops that guard another cell's devices, such as a block's ring around a band
    failures += foreign_devices(top)

    # catch devices that only flattening makes, which no cell above could see
    across = drawn_across(top, parts)
    for polygon in in_order(across):
        failures.append(f"{name}: device at {box(polygon, layout.dbu)} is drawn from shapes of more than one cell,"
                        f" so no ring can be judged for it")
    if not found + across.count():
        raise CheckError(f"cell {name} and its children hold no MOS gate or resistor body, so nothing was checked")
    return failures


def placements(cell, trans=None):
    """The cell and every cell placed under it, each with its transformation into the cell."""
    trans = trans or db.ICplxTrans()
    found = [(cell, trans)]
    for instance in cell.each_inst():
        for placed in instance.cell_inst.each_cplx_trans():
            found += placements(instance.cell, trans * placed)
    return found


def foreign_devices(top):
    """Report every device that a loop of another placed cell encloses."""
    layout = top.layout()
    placed = placements(top)
    devices = [(cell, trans, find_devices(cell)[0]) for cell, trans in placed]
    failures = []
    for index, (cell, trans) in enumerate(placed):
        for ring, loops in find_loops(cell).items():
            if loops.is_empty():
                continue
            holes = loops.holes().transformed(trans)
            for other, (guest, guest_trans, kinds) in enumerate(devices):
                if other == index:
                    continue
                for kind, region in kinds.items():
                    for polygon in in_order(region.transformed(guest_trans).inside(holes)):
                        failures.append(f"{cell.name}: a {ring} loop encloses the {kind} of {guest.name} at "
                                        f"{box(polygon, layout.dbu)}, a device of another cell")
    return failures


def main(argv):
    if len(argv) != 2:
        print(f"guard ring check: expected GDS and CELL, got {count(len(argv), 'argument')} ({USAGE})", file=sys.stderr)
        return 2
    try:
        failures = check(*argv)
    except CheckError as error:
        print(f"guard ring check: {error}", file=sys.stderr)
        return 2
    for line in failures:
        print(line)
    if failures:
        print(f"guard ring check fails for {argv[1]} on {count(len(failures), 'device')}")
        return 1
    print(f"guard ring check passes for {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
