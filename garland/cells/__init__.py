"""Tiles built by the array compiler"""

from garland.cells import mirror, ota_tiles, pair, resarray, sweep, variants, vga_tiles

CELLS = {"gt_pair": pair.build, "gt_mirror": mirror.build, "gt_resarray": resarray.build, **ota_tiles.builders(), **variants.builders(), **sweep.builders(), **vga_tiles.builders()}
