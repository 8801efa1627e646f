"""Size sweep of the two-row common-centroid array"""

from garland.array import PAIR_ENVELOPE, RowTracks
from garland.cells.pair import pair_tile


def bound(key, end):
    return PAIR_ENVELOPE[key][1 if end == "least" else 2]


def first_spread_width():
    """The narrowest finger whose row tracks are spread rather than packed."""
    w = bound("w", "least")
    while RowTracks.for_width(w).packed:
        w += 5
    return w


def sizes():
    """The sweep cells: each bound of the envelope, with the other sizes small, and a few between."""
    w0, w1 = bound("w", "least"), bound("w", "most")
    l0, l1 = bound("l", "least"), bound("l", "most")
    nf0, nf1 = bound("nf", "least"), bound("nf", "most")
    u0, u1 = bound("units", "least"), bound("units", "most")
    return {
        "gt_sweep_narrow": (w0, l0, 2, u0),
        "gt_sweep_wide": (w1, l0, nf0, u0),
        "gt_sweep_long": (w0, l1, nf0, u0),
        "gt_sweep_fingers": (w0, l0, nf1, u0),
        "gt_sweep_units": (w0, l0, nf0, u1),
        "gt_sweep_odd": (w0 + 5, l0 + 5, 3, 8),
        "gt_sweep_packed": (first_spread_width() - 5, 800, 2, u0),
        "gt_sweep_spread": (first_spread_width(), 800, 2, u0),
    }


def builders():
    return {name: (lambda name=name, size=size: pair_tile(name, *size)) for name, size in sizes().items()}
