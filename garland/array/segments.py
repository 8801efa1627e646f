"""Segmented rows"""

from garland.array.pins import label_segment_pins
from garland.array.place import finger_circuit, place_row
from garland.array.plans import DUMMY_FINGERS
from garland.array.segment_plan import plan_segment_row
from garland.array.stack_plan import stack_ring_box
from garland.array.taps import draw_stack_ring, tie_row_dummies
from garland.array.wiring import route_segments
from garland.geometry import Drawing


def mos_segment_row(kind, row, groups, rail, ports, dummies=DUMMY_FINGERS):
    """Place, tie and route one row of units in a ring, each source and drain net on a segment of its own units.

    groups maps each letter of row.units to a MosGroup; a group without a source of its own has it
    on the rail. The row ends in a group of dummies fingers at both sides. Each source and drain
    net runs on a met2 segment from its first unit to its last, the segments packed into as few
    lanes over the row as their overlaps allow, and each gate net on a met2 track above the row.
    Every net is labelled as a port over its whole segment or track. A row in mirror order draws
    as its own mirror image. Returns the drawing and (drain, gate, source, body, w, l) of every finger.
    """
    placed, spans = plan_segment_row(kind, row, groups, rail, ports, dummies)
    inner = stack_ring_box([placed], {})

    draw = Drawing()
    fingers = place_row(draw, placed, groups, rail)
    draw_stack_ring(draw, kind, [placed], inner, rail)
    tie_row_dummies(draw, placed, inner[1])
    route_segments(draw, placed, spans, groups, rail, inner)
    label_segment_pins(draw, placed, spans, ports, rail)
    return draw, fingers


def segment_tile(name, ports, kind, row, groups, rail, dummies=DUMMY_FINGERS):
    """Return the drawing of a segmented row and its circuit, one device for every finger."""
    draw, fingers = mos_segment_row(kind, row, groups, rail, ports, dummies)
    return draw, finger_circuit(name, ports, kind, fingers)
