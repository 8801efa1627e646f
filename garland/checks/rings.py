"""Guard ring check"""

import sys
from pathlib import Path

import klayout.db as db

from garland.tech import LAYERS, rule

USAGE = "usage: python -m garland.checks.rings GDS CELL"

# Every GDS stream opens with a HEADER record of six bytes.
GDS_HEADER = b"\x00\x06\x00\x02"

# ring kind that each device kind needs
NEEDS = {"NMOS gate": "ptap", "PMOS gate": "ntap", "resistor body": "ptap"}
PLURALS = {"resistor body": "resistor bodies"}

# implant of each ring kind and the kit's rule for its margin around the tap
IMPLANTS = {"ptap": ("psdm", "psd.5b"), "ntap": ("nsdm", "nsd.5b")}

# widest bare tap in nm between neighbouring contacts, one contact pitch of garland.ring
ACCEPTED_GAP = 510

# largest implant margin in nm that the check measures
MEASURED_MARGIN = 1000

# Measure gaps in doubled units, so that growing every contact by one unit bridges exactly one unit of gap.
DOUBLED = db.ICplxTrans(2.0)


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


def implant_margin(tap, implant, limit):
    """Return the margin by which implant passes tap all round, up to limit, or -1 where tap leaves the implant."""
    def holds(margin):
        return (tap.sized(margin) - implant).is_empty()

    if not holds(0):
        return -1
    if holds(limit):
        return limit
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if holds(middle) else (low, middle)
    return low


def borders(polygon):
    """Return a frame one unit wide inside the loop along its outer edge and along each hole."""
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    found = [hull - hull.sized(-1)]
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        found.append(hole.sized(1) - hole)
    return found


def cuts(loop, edges, cover):
    """Return the pieces of the loop outside cover that run from one of its edges to another, cutting it."""
    bare = loop - cover
    found = db.Region()
    for first in range(len(edges)):
        touching = bare.overlapping(edges[first])
        for second in range(first + 1, len(edges)):
            found += touching.overlapping(edges[second])
    return found.merged()


def widest_gap(loop, edges, contacts):
    """Return the widest stretch of bare tap between neighbouring contacts, from shapes in doubled units."""
    def bridged(gap):
        return cuts(loop, edges, contacts.sized(gap)).is_empty()

    low, high = 0, 2 * max(loop.bbox().width(), loop.bbox().height())
    if bridged(low):
        return low
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if bridged(middle) else (middle, high)
    return high


def places(pieces, dbu):
    """Name the first of some pieces by its box in um, and how many others there are."""
    first, *others = in_order(pieces)
    return box(first, dbu) + (f" and {count(len(others), 'other place')}" if others else "")


def units_per_nm(layout):
    """Return how many database units make 1 nm, refusing a unit that does not divide it."""
    ratio = 0.001 / layout.dbu
    if round(ratio) < 1 or abs(ratio - round(ratio)) > 1e-6:
        raise CheckError(f"the database unit of {layout.dbu} um does not divide 1 nm, so no margin can be measured")
    return round(ratio)


def judge(cell, kind, polygon):
    """Measure one loop and return its figures and every reason that it does not count as a guard ring."""
    layout = cell.layout()
    scale = units_per_nm(layout)
    implant_name, rule_name = IMPLANTS[kind]
    margin = rule(rule_name)
    loop = db.Region(polygon)
    reasons = []

    # measure the implant around every tap shape of the loop
    tap = own(cell, "tap").merged().interacting(loop)
    implant = own(cell, implant_name)
    found = implant_margin(tap, implant, MEASURED_MARGIN * scale) / scale
    if found < 0:
        figure = f"its tap leaves {implant_name}"
        reasons.append(f"its tap leaves {implant_name} at {places(tap - implant, layout.dbu)}, where {rule_name} "
                       f"asks for {margin} nm of {implant_name} around it")
    else:
        figure = f"{implant_name} {'at least ' if found == MEASURED_MARGIN else ''}{found:g} nm around its tap"
        if found < margin:
            short = tap.sized(margin * scale) - implant
            reasons.append(f"{implant_name} passes its tap by only {found:g} nm at {places(short, layout.dbu)}, "
                           f"where {rule_name} asks for {margin} nm")

    # measure the gaps between the contacts along the loop
    doubled, edges = loop.transformed(DOUBLED), borders(polygon.transformed(DOUBLED))
    met1 = own(cell, "met1")
    contacts = own(cell, "licon") & own(cell, "mcon") & own(cell, "li") & met1 & loop
    if contacts.is_empty():
        figures = [figure, "no contacts"]
        reasons.append("it carries no contact (licon on its tap with mcon over it, under li and met1)")
    else:
        contacts = contacts.transformed(DOUBLED)
        gap = widest_gap(doubled, edges, contacts) / scale
        figures = [figure, count(contacts.count(), "contact"), f"widest gap {gap / 1000:.3f} um"]
        if gap > ACCEPTED_GAP:
            stretches = db.Region()
            accepted = ACCEPTED_GAP * scale
            for piece in cuts(doubled, edges, contacts.sized(accepted)).each():
                reach = (db.Region(piece).sized(accepted) & doubled) - contacts
                stretches += reach.interacting(db.Region(piece))
            reasons.append(f"its contacts leave up to {gap / 1000:.3f} um of bare tap between neighbours at "
                           f"{places(stretches, layout.dbu / 2)}, where the check accepts {ACCEPTED_GAP / 1000:.3f} um")

    # follow the met1 strap along the loop
    broken = cuts(doubled, edges, met1.transformed(DOUBLED))
    if not broken.is_empty():
        reasons.append(f"its met1 strap is broken at {places(broken, layout.dbu / 2)}")
    return ", ".join(figures), reasons


def judge_loops(cell, loops):
    """Print the figures of every loop and return the loops that count, by kind, and the refusals."""
    dbu = cell.layout().dbu
    kept, refused = {}, []
    for kind, region in loops.items():
        kept[kind] = db.Region()
        for polygon in in_order(region):
            figures, reasons = judge(cell, kind, polygon)
            where = f"{cell.name}: {kind} loop at {box(polygon, dbu)}"
            print(f"{where}: {figures}")
            refused += [f"{where} refused, because {reason}" for reason in reasons]
            if not reasons:
                kept[kind].insert(polygon)
    return kept, refused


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
    """Judge every cell of the hierarchy on its own and return the ring faults and the failed devices.

    A device counts as enclosed only by a closed tap loop of its own cell that is a guard ring. A loop
    is one where its tap keeps the kit's implant margin all round (psd.5b for a ptap loop, nsd.5b for
    an ntap loop, 125 nm), where its met1 strap runs unbroken along it, and where contacts follow it
    with at most ACCEPTED_GAP (510 nm) of bare tap between neighbours. A contact is a licon on the
    loop's tap with an mcon over it, both under li and met1. The gap is the widest stretch of the loop
    that no contact reaches, from contact edge to contact edge, and across a corner the larger of its
    two sides.

    The kit has no rule for the spacing of tap contacts, so the accepted gap is measured from the
    rings of garland.ring. Their contacts are 170 nm at a 510 nm pitch, which leaves 340 nm between
    neighbours along a side. The contacts of a side are centred between its two corner contacts,
    240 nm clear of each, and the centring leaves up to 255 nm more at one end, so a gap at a corner
    reaches 495 nm. One contact pitch, 510 nm, passes every ring that the library draws and refuses
    a ring with any one contact left out (850 nm).
    """
    print(f"reading cell {name} of {path}")
    layout, top = load(path, name)
    cells = [top] + sorted((layout.cell(index) for index in top.called_cells()), key=lambda cell: cell.name)

    refused, failures, parts, found = [], [], [], 0
    for cell in cells:
        devices, unknown = find_devices(cell)
        loops = find_loops(cell)
        parts.append((cell, sum(devices.values(), unknown)))
        total = sum(region.count() for region in devices.values()) + unknown.count()
        if not total:
            continue
        found += total

        # report the cell and its loops, then every device that no loop it keeps encloses
        summary = [count(region.count(), kind) for kind, region in devices.items()]
        summary += [count(region.count(), f"{kind} loop") for kind, region in loops.items()]
        print(f"{cell.name}: {', '.join(summary)}")
        kept, refusals = judge_loops(cell, loops)
        refused += refusals
        for kind, region in devices.items():
            ring = NEEDS[kind]
            for polygon in in_order(region.not_inside(kept[ring].holes())):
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
    return refused, failures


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
        refused, failures = check(*argv)
    except CheckError as error:
        print(f"guard ring check: {error}", file=sys.stderr)
        return 2
    for line in refused + failures:
        print(line)
    if refused or failures:
        counts = [count(len(failures), "device")] + ([count(len(refused), "ring fault")] if refused else [])
        print(f"guard ring check fails for {argv[1]} on {' and '.join(counts)}")
        return 1
    print(f"guard ring check passes for {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
