"""Tiles built by the array compiler"""

from garland.cells import mirror, pair, resarray, sweep, variants

CELLS = {"gt_pair": pair.build, "gt_mirror": mirror.build, "gt_resarray": resarray.build, **variants.builders(), **sweep.builders()}
