"""Matched tiles of the OTA's input pair, current sources and cascodes"""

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

PORTS = {
    "pair": ["ga", "gb", "da", "db", "s", "vss"],
    "sources": ["vbp", "fa", "fb", "vdd"],
    "pcascodes": ["vcp", "fa", "fb", "oa", "ob", "vdd"],
    "sinks": ["cmfb", "sa", "sb", "vss"],
    "ncascodes": ["vcn", "sa", "sb", "oa", "ob", "vss"],
}


def pattern(units):
    return common_centroid({"A": units, "B": units})


def input_pair_tile(name="gt_ota_pair", units=UNITS, **size):
    """The input pair: gt_pair's generator with 640 um2 a side in longer fingers."""
    w, l, nf = (size.get(key, PAIR[key]) for key in ("w", "l", "nf"))
    return pair_tile(name, w, l, nf, pattern(units))


def sources_tile(name="gt_ota_sources", units=UNITS, **size):
    """PMOS sources of both sides on one gate, vbp, with their sources on the ntap ring's vdd."""
    w, l, nf = (size.get(key, SOURCE[key]) for key in ("w", "l", "nf"))
    groups = {"A": MosGroup(drain="fa", gate="vbp"), "B": MosGroup(drain="fb", gate="vbp")}
    return array_tile(name, PORTS["sources"], PFET, w, l, nf, groups, pattern(units), source="vdd", rail="vdd")


def pcascodes_tile(name="gt_ota_pcascodes", units=UNITS, **size):
    """PMOS cascodes of both sides on one gate, vcp, each on its own side's source."""
    w, l, nf = (size.get(key, PCASCODE[key]) for key in ("w", "l", "nf"))
    groups = {"A": MosGroup(drain="oa", gate="vcp", source="fa"), "B": MosGroup(drain="ob", gate="vcp", source="fb")}
    return array_tile(name, PORTS["pcascodes"], PFET, w, l, nf, groups, pattern(units), source=None, rail="vdd")


def sinks_tile(name="gt_ota_sinks", units=UNITS, **size):
    """NMOS sinks of both sides on the CMFB's gate, cmfb, with their sources on the ptap ring's vss."""
    w, l, nf = (size.get(key, SINK[key]) for key in ("w", "l", "nf"))
    groups = {"A": MosGroup(drain="sa", gate="cmfb"), "B": MosGroup(drain="sb", gate="cmfb")}
    return array_tile(name, PORTS["sinks"], NFET, w, l, nf, groups, pattern(units), source="vss", rail="vss")


def ncascodes_tile(name="gt_ota_ncascodes", units=UNITS, **size):
    """NMOS cascodes of both sides on one gate, vcn, each on its own side's sink."""
    w, l, nf = (size.get(key, NCASCODE[key]) for key in ("w", "l", "nf"))
    groups = {"A": MosGroup(drain="oa", gate="vcn", source="sa"), "B": MosGroup(drain="ob", gate="vcn", source="sb")}
    return array_tile(name, PORTS["ncascodes"], NFET, w, l, nf, groups, pattern(units), source=None, rail="vss")


TILES = {"gt_ota_pair": input_pair_tile, "gt_ota_sources": sources_tile, "gt_ota_pcascodes": pcascodes_tile,
         "gt_ota_sinks": sinks_tile, "gt_ota_ncascodes": ncascodes_tile}


def builders():
    return {name: tile for name, tile in TILES.items()}
