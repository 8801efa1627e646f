"""Input pair tile gt_pair"""

from garland.array import DUMMY_FINGERS, MosGroup, array_tile, common_centroid
from garland.tech import um

NAME = "gt_pair"
KIND = "sky130_fd_pr__nfet_g5v0d10v5"
PORTS = ["ga", "gb", "da", "db", "s", "vss"]

# Four units a side, each 16 fingers of 10 um by 1 um: 640 um2 of gate a side
FINGER_W = um(10)
FINGER_L = um(1)
FINGERS = 16
UNITS = 4


def pair_tile(name, w, l, nf, pattern, dummies=DUMMY_FINGERS, dummy_rows=False):
    """Return the drawing and the circuit of a matched pair from one description."""
    groups = {"A": MosGroup(drain="da", gate="ga"), "B": MosGroup(drain="db", gate="gb")}
    return array_tile(name, PORTS, KIND, w, l, nf, groups, pattern, "s", "vss", dummies, dummy_rows)


def build():
    return pair_tile(NAME, FINGER_W, FINGER_L, FINGERS, common_centroid({"A": UNITS, "B": UNITS}))
