"""Tiles built by the array compiler"""

from garland.cells import pair

CELLS = {"gt_pair": pair.build}
