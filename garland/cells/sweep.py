"""Size sweep of the two-row common-centroid array"""

from garland.array import PAIR_ENVELOPE, MosGroup, RowTracks, common_centroid, mos_pair_array
from garland.netlist import Circuit

KIND = "sky130_fd_pr__nfet_g5v0d10v5"
PORTS = ["ga", "gb", "da", "db", "s", "vss"]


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


def pair_cell(name, w, l, nf, units):
    """One sweep cell: a pair array of the given size with the ports of gt_pair."""
    groups = {"A": MosGroup(drain="da", gate="ga"), "B": MosGroup(drain="db", gate="gb")}
    rows = common_centroid({"A": units, "B": units})
    draw, fingers = mos_pair_array(KIND, w, l, nf, groups, rows, source="s", rail="vss")
    circuit = Circuit(name, PORTS)
    for drain, gate, source, body in fingers:
        circuit.device(KIND, {"d": drain, "g": gate, "s": source, "b": body}, w=w, l=l)
    return draw, circuit


def builders():
    return {name: (lambda name=name, size=size: pair_cell(name, *size)) for name, size in sizes().items()}
