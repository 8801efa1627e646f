"""Tiles built by the array compiler"""

from garland.cells import pair, sweep

CELLS = {"gt_pair": pair.build, **sweep.builders()}
