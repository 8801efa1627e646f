"""Pattern variants of the matched tiles"""

from garland.array import interdigitated, side_by_side
from garland.cells import mirror, pair

# The units of each tile, placed side by side and interdigitated in the same two rows
TILES = {
    "gt_pair": (pair.pair_tile, (pair.FINGER_W, pair.FINGER_L, pair.FINGERS), pair.UNITS),
    "gt_mirror": (mirror.mirror_tile, (mirror.FINGER_W, mirror.FINGER_L, mirror.FINGERS), mirror.UNITS),
}
PATTERNS = {"side": side_by_side, "inter": interdigitated}


def builders():
    found = {}
    for tile, (draw, size, units) in TILES.items():
        for key, pattern in PATTERNS.items():
            name = f"{tile}_{key}"
            rows = pattern({"A": units, "B": units}, rows=2)
            found[name] = lambda name=name, draw=draw, size=size, rows=rows: draw(name, *size, rows)
    return found
