"""Tiles built by the array compiler"""

from garland.cells import mirror, pair, sweep, variants

CELLS = {"gt_pair": pair.build, "gt_mirror": mirror.build, **variants.builders(), **sweep.builders()}
