"""Pattern variants of the matched tiles"""

from garland.array import interdigitated, pairs_side_by_side, side_by_side
from garland.cells import mirror, ota_tiles, pair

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
    found["gt_vga_pairs_side"] = vga_pairs_side
    return found


def vga_pairs_side(name="gt_vga_pairs_side"):
    """The VGA's two pairs at its sizes, the signal pair on the left half and the feedback pair on the right."""
    # Import the block here, because the blocks import the cells.
    from garland.blocks.vga import AMPLIFIER

    size = {"w": AMPLIFIER.pair_w, "l": AMPLIFIER.pair_l, "nf": AMPLIFIER.pair_nf}
    return ota_tiles.two_pair_tile(name, AMPLIFIER.pair_units, pairs_side_by_side, **size)
