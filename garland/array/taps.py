"""Rings, tap strips and dummy ties"""

from garland.array.patterns import DUMMY
from garland.array.plans import RING_MARGIN, STRIP_OVERHANG
from garland.array.stack_plan import stack_strips
from garland.devices import MOS_KINDS
from garland.ring import TAP_WIDTH, tap_ring, tap_strip, well_margin
from garland.tech import rule


def draw_ring(draw, plan, rail):
    """Draw the ring, a tap strip across each dummy row gap and the thick-oxide marker over all."""
    kind = MOS_KINDS[plan.unit.kind]["ring"]
    low, high = plan.outer
    inner = (-RING_MARGIN, low - plan.ring_gap, plan.width + RING_MARGIN, high + plan.ring_gap)
    ring, outer = tap_ring(kind, *inner, rail)
    draw.add(ring)

    # keep every diffusion within a row of a tap
    if plan.dummy_rows:
        for y in (plan.bottom + plan.w, plan.upper + plan.w):
            middle = y + plan.dummy_gap // 2
            draw.add(tap_strip(kind, inner[0], middle - TAP_WIDTH // 2, inner[2], middle + TAP_WIDTH // 2))

    # cover the ring and its well with the thick-oxide marker
    enclosure = max(rule("hvi.2a"), well_margin(kind))
    draw.rect("hvi", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)


def tie_dummies(draw, plan):
    """Tie the dummy rows and the end groups to the ring in met1, on the sides away from the channel."""
    w, reach, inset = plan.w, plan.unit.bar_reach, 200

    # dummy rows on their outer side
    if plan.dummy_rows:
        left, right = -STRIP_OVERHANG, plan.width + STRIP_OVERHANG
        draw.rect("met1", left, plan.bottom - plan.ring_gap, right, plan.bottom + inset)
        draw.rect("met1", left, plan.top + w - inset, right, plan.top + w + plan.ring_gap)

    # end groups of the matched rows: upper row on its top side, lower row on its bottom side
    if plan.end is None:
        return
    slots = plan.row_slots(plan.rows[0])
    (_, first, group), (_, last, _) = slots[0], slots[-1]
    ends = ((-RING_MARGIN, first + group.width + STRIP_OVERHANG), (last - STRIP_OVERHANG, plan.width + RING_MARGIN))
    for x_from, x_to in ends:
        draw.rect("met1", x_from, plan.upper + w - inset, x_to, plan.upper + w + reach)
        draw.rect("met1", x_from, plan.lower - reach, x_to, plan.lower + inset)


def draw_stack_ring(draw, kind, rows, inner, rail):
    """Draw the ring, a tap strip between each two rows and the thick-oxide marker over all."""
    ring_type = MOS_KINDS[kind]["ring"]
    ring, outer = tap_ring(ring_type, *inner, rail)
    draw.add(ring)
    for y1, y2 in stack_strips(rows):
        draw.add(tap_strip(ring_type, inner[0], y1, inner[2], y2))
    enclosure = max(rule("hvi.2a"), well_margin(ring_type))
    draw.rect("hvi", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)


def tie_row_dummies(draw, row, below):
    """Tie each end group to the tap below it in met1: its lower strips and gate bar."""
    for letter, x, group in row.slots():
        if letter == DUMMY:
            draw.rect("met1", x - STRIP_OVERHANG, below, x + group.width + STRIP_OVERHANG, row.y + 200)


def draw_resistor_ring(draw, plan, rail):
    """Draw the ptap ring around the units and their tracks."""
    low, high = plan.track("lower", "far")[0], plan.track("upper", "far")[1]
    ring, _ = tap_ring("ptap", -RING_MARGIN, low - RING_MARGIN, plan.width + RING_MARGIN, high + RING_MARGIN, rail)
    draw.add(ring)


def tie_resistor_dummies(draw, plan):
    """Run both heads of each end dummy out to the ring's strap in met1."""
    pad = plan.unit.pad_x()
    left, right = pad[1], (len(plan.row) - 1) * plan.pitch + pad[0]
    strap = RING_MARGIN + TAP_WIDTH
    for y1, y2 in plan.unit.pads():
        draw.rect("met1", -strap, y1, left, y2)
        draw.rect("met1", right, y1, plan.width + strap, y2)
