"""Current mirror tile gt_mirror"""

from garland.array import DUMMY_FINGERS, MosGroup, array_tile, common_centroid
from garland.tech import um

NAME = "gt_mirror"
KIND = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ["din", "dout", "vdd"]

# Four units a side, each two fingers of 4 um by 8 um: 256 um2 of gate a side, long and at a
# large overdrive so that threshold mismatch moves the current little
FINGER_W = um(4)
FINGER_L = um(8)
FINGERS = 2
UNITS = 4


def mirror_tile(name, w, l, nf, pattern, dummies=DUMMY_FINGERS, dummy_rows=False):
    """Return the drawing and the circuit of a PMOS mirror: A is the diode side, B the output."""
    groups = {"A": MosGroup(drain="din", gate="din"), "B": MosGroup(drain="dout", gate="din")}
    return array_tile(name, PORTS, KIND, w, l, nf, groups, pattern, "vdd", "vdd", dummies, dummy_rows)


def build():
    return mirror_tile(NAME, FINGER_W, FINGER_L, FINGERS, common_centroid({"A": UNITS, "B": UNITS}))
