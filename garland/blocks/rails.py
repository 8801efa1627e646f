"""Supply rails and ring straps"""

from garland.array import VIA2, pin, snap, via
from garland.blocks.drops import PAD, RING_END, drop, pad
from garland.ring import TAP_WIDTH

# Rail width and its gap from the tiles, in nm
RAIL_WIDTH = 3000
RAIL_GAP = 2000


def draw_rails(draw, placed, planner, straps, upward):
    """Draw vdd over the top band and vss under the bottom one, and strap each ring to its rail.

    The straps map a tile to the x its strap prefers, or to None for the middle of its ring. The
    tiles in upward are strapped up to vdd and the others down to vss.
    """
    boxes = [item.box() for item in placed.values()]
    left, right = min(box.left for box in boxes), max(box.right for box in boxes)
    top, bottom = max(box.top for box in boxes) + RAIL_GAP, min(box.bottom for box in boxes) - RAIL_GAP
    for net, y in (("vdd", top), ("vss", bottom - RAIL_WIDTH)):
        draw.rect("met3", left, y, right, y + RAIL_WIDTH)
        pin(draw, "met3", net, left, y, right, y + RAIL_WIDTH)

    # straps: each from a pad on the ring's outer side to its rail
    for key, prefer in straps.items():
        item = placed[key]
        ring = item.ring()
        up = key in upward
        y = ring.top - TAP_WIDTH // 2 if up else ring.bottom + TAP_WIDTH // 2
        span = (y - PAD // 2, top + RAIL_WIDTH // 2) if up else (bottom - RAIL_WIDTH // 2, y + PAD // 2)
        x = planner.choose("vdd" if up else "vss", ring.left + RING_END, ring.right - RING_END,
                           prefer if prefer is not None else snap(ring.center().x), span)
        pad(draw, x, y)
        via(draw, "via2", VIA2, x, y)
        drop(draw, x, span)
