"""Unit-resistor array tile gt_resarray"""

from garland.array import ResGroup, common_centroid, res_array_tile
from garland.tech import um

NAME = "gt_resarray"
PORTS = ["a0", "a1", "b0", "b1", "vss"]

# Eight units a group of 2.85 um by 40 um, long enough that the heads' own mismatch stays a
# minor part of the unit's
UNIT_W = um(2.85)
UNIT_L = um(40)
UNITS = 8


def resarray_tile(name, w, l, pattern):
    """Return the drawing and the circuit of two matched resistor strings from one description."""
    groups = {"A": ResGroup(start="a0", end="a1"), "B": ResGroup(start="b0", end="b1")}
    return res_array_tile(name, PORTS, w, l, groups, pattern, rail="vss")


def build():
    return resarray_tile(NAME, UNIT_W, UNIT_L, common_centroid({"A": UNITS, "B": UNITS}, rows=1))
