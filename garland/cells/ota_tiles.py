"""Tiles of the OTA: the input pair, current sources, cascodes, CMFB pairs and the bias stacks"""

from functools import partial

from garland.array import DUMMY_FINGERS, MosGroup, MosRow, array_tile, common_centroid, quad_centroid, stack_tile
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

# Fingers of the bias stacks, as (w, l) in nm
DEGEN = (500, 3500)
LOAD = (4000, 4000)
PGEN = (2000, 4500)
NBIAS = (12000, 5000)
NGEN = (2000, 5000)

PORTS = {
    "pair": ["ga", "gb", "da", "db", "s", "vss"],
    "pairs": ["sp", "sn", "fp", "fn", "da", "db", "ts", "tf", "vss"],
    "sources": ["vbp", "fa", "fb", "vdd"],
    "pcascodes": ["vcp", "fa", "fb", "oa", "ob", "vdd"],
    "sinks": ["cmfb", "sa", "sb", "vss"],
    "ncascodes": ["vcn", "sa", "sb", "oa", "ob", "vss"],
    "sense": ["g", "ref", "dx", "dy", "sa", "sb", "vss"],
    "diode": ["cmfb", "vcn", "vss"],
    "degen": ["ta", "tb", "tc", "td", "vdd", "vss"],
    "pbias": ["cx", "cy", "cmfb", "vbp", "vcp", "vcn", "vdd"],
    "nbias": ["ibias", "tail", "ta", "tb", "tc", "td", "vbp", "vcp", "vcn", "vss"],
}


def pattern(units):
    return common_centroid({"A": units, "B": units})


def end_fingers(*counts):
    """Dummy fingers at each row end: the default, but no more than the fewest fingers of a unit.

    A row of single-finger units ends in one dummy finger, because two would make the end group
    wider than a unit.
    """
    return min(DUMMY_FINGERS, *counts)


def stack_ends(rows):
    return end_fingers(*(row.nf for row in rows))


def input_pair_tile(name="gt_ota_pair", units=UNITS, **size):
    """The input pair: gt_pair's generator with 640 um2 a side in longer fingers."""
    w, l, nf = (size.get(key, PAIR[key]) for key in ("w", "l", "nf"))
    return pair_tile(name, w, l, nf, pattern(units), end_fingers(nf))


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
    return array_tile(name or f"gt_ota_{key}", PORTS[key], kind, w, l, nf, groups, pattern(units), source, rail,
                      end_fingers(nf))


def quarters(count, words):
    """A quarter of a count, refusing one that four does not share."""
    if count < 4 or count % 4:
        raise ValueError(f"{words} = {count} must be a positive multiple of 4")
    return count // 4


def diode_tile(name="gt_ota_diode", fingers=4, sink=(SINK["w"], SINK["l"]), cascode=(NCASCODE["w"], NCASCODE["l"])):
    """The sinks' diode: sink fingers under as many cascode fingers, so it sees the sinks' drain voltage.

    fingers is one side of the sinks tile, so the diode carries what each sink carries.
    """
    rows = [MosRow(*sink, 1, "S" * fingers), MosRow(*cascode, 1, "C" * fingers)]
    groups = {"S": MosGroup("sd", "cmfb"), "C": MosGroup("cmfb", "vcn", "sd")}
    return stack_tile(name, PORTS["diode"], NFET, rows, groups, "vss", stack_ends(rows))


def degen_tile(name="gt_ota_degen", size=DEGEN):
    """The triode devices between the two tails of each CMFB pair, gates on vdd."""
    groups = {"P": MosGroup("ta", "vdd", "tb"), "Q": MosGroup("tc", "vdd", "td")}
    rows = [MosRow(*size, 1, "PQ")]
    return stack_tile(name, PORTS["degen"], NFET, rows, groups, "vss", stack_ends(rows))


def pbias_tile(name="gt_ota_pbias", mirror=4, load=LOAD, source=(SOURCE["w"], SOURCE["l"]),
               cascode=(PCASCODE["w"], PCASCODE["l"]), diode=PGEN):
    """The CMFB loads and the PMOS bias: four rows in one ntap ring.

    The loads row holds the two diodes cx and cy of two fingers each and the mirror of cx into
    the sinks' diode, in one-row common centroid. Above it the vbp and vcn feeds, each a source
    finger under a cascode finger, and the long vcp diode on top.
    """
    quarter = "N" * quarters(mirror, "mirror")
    rows = [
        MosRow(*load, 1, quarter + "LM" + 2 * quarter + "ML" + quarter, centred=True),
        MosRow(*source, 1, "PQ"),
        MosRow(*cascode, 1, "RS"),
        MosRow(*diode, 1, "T"),
    ]
    groups = {
        "L": MosGroup("cx", "cx"), "M": MosGroup("cy", "cy"), "N": MosGroup("cmfb", "cx"),
        "P": MosGroup("pb", "vbp"), "Q": MosGroup("pg", "vbp"),
        "R": MosGroup("vbp", "vcp", "pb"), "S": MosGroup("vcn", "vcp", "pg"),
        "T": MosGroup("vcp", "vcp"),
    }
    return stack_tile(name, PORTS["pbias"], PFET, rows, groups, "vdd", stack_ends(rows))


def nbias_tile(name="gt_ota_nbias", tail=8, size=NBIAS, diode=NGEN, second=0):
    """The NMOS bias: the reference diode, the tail and six branch feeds in two rows, and the vcn diode.

    The tail and the reference diode sit in the middle of both rows, the six single feeds at
    the row ends. A second tail of its own fingers (tail2, for a second input pair) takes a row of
    its own on top.
    """
    half = "T" * quarters(tail, "tail")
    rows = [
        MosRow(*size, 1, "a" + half + "RR" + half + "b"),
        MosRow(*size, 1, "c" + half + "dp" + half + "q"),
        MosRow(*diode, 1, "V"),
    ]
    groups = {"R": MosGroup("ibias", "ibias"), "T": MosGroup("tail", "ibias"), "V": MosGroup("vcn", "vcn")}
    for letter, net in zip("abcdpq", ("ta", "tb", "tc", "td", "vbp", "vcp")):
        groups[letter] = MosGroup(net, "ibias")
    ports = PORTS["nbias"]
    if second:
        rows.append(MosRow(*size, 1, "U" * second))
        groups["U"] = MosGroup("tail2", "ibias")
        ports = ports[:2] + ["tail2"] + ports[2:]
    return stack_tile(name, ports, NFET, rows, groups, "vss", stack_ends(rows))


# The signal pair on tail ts and the feedback pair on tail tf, drains crossed
TWO_PAIRS = {"A": MosGroup("da", "sp", "ts"), "B": MosGroup("db", "sn", "ts"),
             "C": MosGroup("db", "fp", "tf"), "D": MosGroup("da", "fn", "tf")}


def two_pair_tile(name="gt_vga_pairs", units=UNITS, pattern=quad_centroid, **size):
    """Two input pairs on tails of their own, their drains crossed onto one pair of folding nodes.

    The signal pair (gates sp and sn, tail ts) drives da and db. The feedback pair's gate fp
    lands on db and fn on da (tail tf), so the loop forces fp less fn to equal sp less sn. The
    four groups share one two-row common centroid, so a linear gradient moves neither pair's
    offset nor their gm ratio. Another pattern of the four groups is for the gradient study.
    """
    w, l, nf = (size.get(key, PAIR[key]) for key in ("w", "l", "nf"))
    rows = pattern({letter: units for letter in TWO_PAIRS})
    return array_tile(name, PORTS["pairs"], NFET, w, l, nf, TWO_PAIRS, rows, None, "vss", end_fingers(nf))


STACKS = {"gt_ota_diode": diode_tile, "gt_ota_degen": degen_tile, "gt_ota_pbias": pbias_tile, "gt_ota_nbias": nbias_tile}
TILES = {"gt_ota_pair": input_pair_tile, **{f"gt_ota_{key}": partial(ota_tile, key) for key in SPECS}, **STACKS}


def builders():
    return {name: tile for name, tile in TILES.items()}
