"""Size sweep of the two-row arrays and the stacks"""

from garland.array import (
    DUMMY_FINGERS, LADDER_ENVELOPE, PAIR_ENVELOPE, RES_ENVELOPE, ROW_TRACKS, SEGMENT_ENVELOPE, SPLIT_TRACKS, STACK_ENVELOPE,
    MosGroup, MosRow, RowTracks, array_tile, common_centroid, even_fractions, interdigitated, quad_centroid,
    res_ladder_tile, segment_tile, stack_tile,
)
from garland.cells.mirror import mirror_tile
from garland.cells.ota_tiles import NFET, PFET, PORTS, TWO_PAIRS, ota_tile
from garland.cells.pair import pair_tile
from garland.cells.resarray import resarray_tile
from garland.devices import RES_WIDTHS


def bound(key, end):
    return PAIR_ENVELOPE[key][1 if end == "least" else 2]


def first_spread_width(split=False, fractions=None):
    """The narrowest finger whose row tracks are spread rather than packed: the two-row array's
    tracks, with split sources or not, or the given fractions of the finger width."""
    fractions = fractions or (SPLIT_TRACKS if split else ROW_TRACKS)
    w = bound("w", "least")
    while RowTracks.for_roles(w, fractions).packed:
        w += 5
    return w


def sizes():
    """The sweep sizes as (w, l, nf, units, dummies, dummy rows): each bound of the envelope, with
    the other sizes small, and a few between."""
    w0, w1 = bound("w", "least"), bound("w", "most")
    l0, l1 = bound("l", "least"), bound("l", "most")
    nf0, nf1 = bound("nf", "least"), bound("nf", "most")
    u0, u1 = bound("units", "least"), bound("units", "most")
    d0, d1 = bound("dummies", "least"), bound("dummies", "most")
    ends = (DUMMY_FINGERS, False)
    return {
        "narrow": (w0, l0, 2, u0, *ends),
        "wide": (w1, l0, nf0, u0, *ends),
        "long": (w0, l1, nf0, u0, *ends),
        "fingers": (w0, l0, nf1, u0, *ends),
        "units": (w0, l0, nf0, u1, *ends),
        "odd": (w0 + 5, l0 + 5, 3, 8, *ends),
        "packed": (first_spread_width() - 5, 800, 2, u0, *ends),
        "spread": (first_spread_width(), 800, 2, u0, *ends),
        "bare": (w0, l0, 2, u0, d0, False),
        "ends": (w0, l0, 2, u0, d1, False),
        "dummy_rows": (w1, l0, nf0, u0, DUMMY_FINGERS, True),
    }


def res_sizes():
    """Resistor array sweep: the narrowest and widest kit width, each length bound and unit bound."""
    narrow, wide = RES_WIDTHS[0], RES_WIDTHS[-1]
    l0, l1 = RES_ENVELOPE["l"][1:]
    u0, u1 = RES_ENVELOPE["units"][1:]
    return {
        "narrow": (narrow, l0, common_centroid({"A": u0, "B": u0}, rows=1)),
        "wide": (wide, l0, common_centroid({"A": u0, "B": u0}, rows=1)),
        "long": (narrow, l1, common_centroid({"A": u0, "B": u0}, rows=1)),
        "units": (narrow, l0, common_centroid({"A": u1, "B": u1}, rows=1)),
        "odd": (RES_WIDTHS[1], l0 + 4005, interdigitated({"A": 3, "B": 3})),
    }


def cells():
    """Every sweep cell: the NMOS pair and the PMOS mirror at each size, a 1:4 mirror and the resistor arrays."""
    found = {}
    for key, (w, l, nf, units, dummies, dummy_rows) in sizes().items():
        pattern = common_centroid({"A": units, "B": units})
        found[f"gt_sweep_{key}"] = (pair_tile, (w, l, nf, pattern, dummies, dummy_rows))
        found[f"gt_sweep_pmos_{key}"] = (mirror_tile, (w, l, nf, pattern, dummies, dummy_rows))
    found["gt_sweep_ratio"] = (mirror_tile, (bound("w", "least"), 1000, 2, interdigitated({"A": 2, "B": 8}, rows=2)))
    found.update(shared_and_split_cells())
    found.update(stack_cells())
    found.update(segment_cells())
    for key, size in res_sizes().items():
        found[f"gt_sweep_res_{key}"] = (resarray_tile, size)
    for key, size in ladder_sizes().items():
        found[f"gt_sweep_ladder_{key}"] = (ladder_sweep_tile, size)
    for key, size in quad_sizes().items():
        found[f"gt_sweep_quad_{key}"] = (quad_sweep_tile, size)
    return found


def quad_sizes():
    """The four-group array as (w, l, nf, units a group, dummies): narrow and short with no end
    finger and with the default, and wide with the most units a row and the most end fingers."""
    w0, w1 = bound("w", "least"), bound("w", "most")
    l0 = bound("l", "least")
    return {
        "bare": (w0, l0, 1, 4, bound("dummies", "least")),
        "narrow": (w0, l0, 2, 4, DUMMY_FINGERS),
        "most": (w1, 1000, 1, bound("units", "most") // 2, bound("dummies", "most")),
    }


def quad_sweep_tile(name, w, l, nf, units, dummies):
    pattern = quad_centroid({letter: units for letter in TWO_PAIRS})
    return array_tile(name, PORTS["pairs"], NFET, w, l, nf, TWO_PAIRS, pattern, None, "vss", dummies)


def ladder_sizes():
    """The ladder at its least (two sections of two short narrow units) and its most (64 long wide units in 8 sections)."""
    l0, l1 = LADDER_ENVELOPE["l"][1:]
    most = LADDER_ENVELOPE["units"][2] // LADDER_ENVELOPE["sections"][2]
    return {
        "least": (RES_WIDTHS[0], l0, [(2, "a"), (2, "b")]),
        "most": (RES_WIDTHS[-1], l1, [(most, f"t{index}") for index in range(LADDER_ENVELOPE["sections"][2])]),
    }


def ladder_sweep_tile(name, w, l, sections):
    ports = ["s"] + [tap for _, tap in sections if tap] + ["vss"]
    return res_ladder_tile(name, ports, w, l, sections, "s", "vss")


def shared_and_split_cells():
    """Arrays whose two groups share one gate, or each have a source of their own, at the width bounds."""
    w0, w1 = bound("w", "least"), bound("w", "most")
    l0, l1 = bound("l", "least"), bound("l", "most")
    spread = first_spread_width(split=True)
    sizes = {
        "split_narrow": ("ncascodes", w0, l0, 2, 4),
        "split_packed": ("ncascodes", spread - 5, 800, 2, 4),
        "split_spread": ("ncascodes", spread, 800, 2, 4),
        "split_wide": ("ncascodes", w1, l1, 1, 8),
        "pmos_split_narrow": ("pcascodes", w0, l0, 2, 4),
        "pmos_split_spread": ("pcascodes", spread, 800, 3, 4),
        "shared_narrow": ("sinks", w0, l0, 1, 4),
        "pmos_shared_wide": ("sources", w1, l1, 2, 4),
    }
    return {f"gt_sweep_{key}": (lambda name, w, l, nf, units, tile=tile: ota_tile(tile, name, units, w=w, l=l, nf=nf), (w, l, nf, units))
            for key, (tile, w, l, nf, units) in sizes.items()}


# Stack sweep: three groups whose every net has a track in every row they share, so each net is
# joined by a column. Group A has a source of its own, B another, C has its source on the rail.
STACK_GROUPS = {"A": MosGroup("da", "ga", "sa"), "B": MosGroup("db", "gb", "sb"), "C": MosGroup("dc", "gc")}
STACK_PORTS = ["da", "ga", "sa", "db", "gb", "sb", "dc", "gc"]


def stack_cells():
    """Stacks of four rows, each row at one bound: the least sizes with the most nets, the most
    width and length, the most fingers and the most units; rows on each side of the width
    where six and two tracks stop being packed; and those rows with no dummy finger and with
    the most."""
    w0, w1 = bound("w", "least"), bound("w", "most")
    l0, l1 = bound("l", "least"), bound("l", "most")
    nf1 = bound("nf", "most")
    units = STACK_ENVELOPE["units"][2]
    bounds = [MosRow(w0, l0, 1, "ABC"), MosRow(w1, l1, 1, "CBA"), MosRow(w0, l0, nf1, "B"), MosRow(w0, l0, 1, "ABC" * (units // 3))]
    six = first_spread_width(fractions=even_fractions(range(6)))
    two = first_spread_width(fractions=even_fractions(range(2)))
    tracks = [MosRow(six - 5, 800, 2, "ABC"), MosRow(six, 800, 2, "CAB"), MosRow(two - 5, 800, 2, "A"), MosRow(two, 800, 2, "A")]
    ends = STACK_ENVELOPE["dummies"][1:]
    found = {}
    for key, rows, dummies in (("bounds", bounds, DUMMY_FINGERS), ("tracks", tracks, DUMMY_FINGERS),
                               ("bare", tracks, ends[0]), ("ends", tracks, ends[1])):
        for kind, prefix, rail in ((NFET, "gt_sweep_stack", "vss"), (PFET, "gt_sweep_pmos_stack", "vdd")):
            found[f"{prefix}_{key}"] = (stack_sweep_tile, (kind, rows, rail, dummies))
    return found


def stack_sweep_tile(name, kind, rows, rail, dummies):
    return stack_tile(name, STACK_PORTS + [rail], kind, rows, STACK_GROUPS, rail, dummies)


# Segmented row sweep. Two groups share a source at the least sizes. At the most, three groups
# overlap over six units in six lanes with the rail, and three more reuse those lanes to the right.
LEAST_SEGMENT_GROUPS = {"A": MosGroup("da", "g", "s"), "B": MosGroup("db", "g", "s")}
SEGMENT_GROUPS = {**STACK_GROUPS, "D": MosGroup("dd", "gd", "sd"), "E": MosGroup("de", "gd", "sd"), "F": MosGroup("df", "ga", "sa")}
MOST_SEGMENTS = "ABCABCDEDEFFFFFF"


def segment_cells():
    """Segmented rows at the least sizes with two units and no dummy finger, at the most units,
    gate nets and lanes with the widest finger and the most dummy fingers, and at the most
    length and the most fingers with the least width."""
    w0, w1 = bound("w", "least"), bound("w", "most")
    l0, l1 = bound("l", "least"), bound("l", "most")
    d0, d1 = SEGMENT_ENVELOPE["dummies"][1:]
    sizes = {
        "least": (MosRow(w0, l0, 1, "AB"), LEAST_SEGMENT_GROUPS, d0),
        "most": (MosRow(w1, l0, 1, MOST_SEGMENTS), SEGMENT_GROUPS, d1),
        "long": (MosRow(w0, l1, 1, "ABCABC"), SEGMENT_GROUPS, DUMMY_FINGERS),
        "fingers": (MosRow(w0, l0, bound("nf", "most"), "ABC"), SEGMENT_GROUPS, DUMMY_FINGERS),
    }
    found = {}
    for key, (row, groups, dummies) in sizes.items():
        found[f"gt_sweep_segments_{key}"] = (segment_sweep_tile, (NFET, row, groups, "vss", dummies))
        if key in ("least", "most"):
            found[f"gt_sweep_pmos_segments_{key}"] = (segment_sweep_tile, (PFET, row, groups, "vdd", dummies))
    return found


def segment_ports(row, groups, rail):
    """Every net of the row's groups, and the rail."""
    nets = [net for letter in dict.fromkeys(row.units) for net in vars(groups[letter]).values() if net]
    return list(dict.fromkeys(nets)) + [rail]


def segment_sweep_tile(name, kind, row, groups, rail, dummies):
    return segment_tile(name, segment_ports(row, groups, rail), kind, row, groups, rail, dummies)


def builders():
    return {name: (lambda name=name, tile=tile, size=size: tile(name, *size)) for name, (tile, size) in cells().items()}
