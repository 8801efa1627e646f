"""Matched tiles of the OTA's input pair, current sources and cascodes"""

from functools import partial

from garland.array import MosGroup, array_tile, common_centroid
from garland.cells.pair import pair_tile

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Four units a side in common centroid, ABBA over BAAB; the sizes are the OTA's
UNITS = 4
PAIR = {"w": 10000, "l": 4000, "nf": 4}
SOURCE = {"w": 8000, "l": 8000, "nf": 2}
PCASCODE = {"w": 10000, "l": 1000, "nf": 1}
SINK = {"w": 8000, "l": 6000, "nf": 1}
NCASCODE = {"w": 10000, "l": 1000, "nf": 1}
SENSE = {"w": 2000, "l": 2000, "nf": 1}

PORTS = {
    "pair": ["ga", "gb", "da", "db", "s", "vss"],
    "sources": ["vbp", "fa", "fb", "vdd"],
    "pcascodes": ["vcp", "fa", "fb", "oa", "ob", "vdd"],
    "sinks": ["cmfb", "sa", "sb", "vss"],
    "ncascodes": ["vcn", "sa", "sb", "oa", "ob", "vss"],
    "sense": ["g", "ref", "dx", "dy", "sa", "sb", "vss"],
}


def pattern(units):
    return common_centroid({"A": units, "B": units})


def input_pair_tile(name="gt_ota_pair", units=UNITS, **size):
    """The input pair: gt_pair's generator with 640 um2 a side in longer fingers."""
    w, l, nf = (size.get(key, PAIR[key]) for key in ("w", "l", "nf"))
    return pair_tile(name, w, l, nf, pattern(units))


# Each tile: device, default finger, groups A and B, common source and ring net
SPECS = {
    "sources": (PFET, SOURCE, {"A": MosGroup("fa", "vbp"), "B": MosGroup("fb", "vbp")}, "vdd", "vdd"),
    "pcascodes": (PFET, PCASCODE, {"A": MosGroup("oa", "vcp", "fa"), "B": MosGroup("ob", "vcp", "fb")}, None, "vdd"),
    "sinks": (NFET, SINK, {"A": MosGroup("sa", "cmfb"), "B": MosGroup("sb", "cmfb")}, "vss", "vss"),
    "ncascodes": (NFET, NCASCODE, {"A": MosGroup("oa", "vcn", "sa"), "B": MosGroup("ob", "vcn", "sb")}, None, "vss"),
    "sense": (NFET, SENSE, {"A": MosGroup("dx", "g", "sa"), "B": MosGroup("dy", "ref", "sb")}, None, "vss"),
}


def ota_tile(key, name=None, units=UNITS, **size):
    """One source, sink, cascode or CMFB tile of the OTA, at the OTA's finger unless w, l or nf is given.

    In the source, sink and cascode tiles both groups share one gate net. The sources and sinks
    have theirs on the ring's net, and each cascode group takes its own side's source from the
    tile below it. A CMFB tile is one pair: an output against vcm, each device on its own tail.
    """
    kind, finger, groups, source, rail = SPECS[key]
    w, l, nf = (size.get(item, finger[item]) for item in ("w", "l", "nf"))
    return array_tile(name or f"gt_ota_{key}", PORTS[key], kind, w, l, nf, groups, pattern(units), source, rail)


TILES = {"gt_ota_pair": input_pair_tile, **{f"gt_ota_{key}": partial(ota_tile, key) for key in SPECS}}


def builders():
    return {name: tile for name, tile in TILES.items()}
