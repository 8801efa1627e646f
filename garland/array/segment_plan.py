"""Segmented row plans: segments, lanes and the row"""

from garland.array.patterns import DUMMY
from garland.array.plans import (
    PAIR_ENVELOPE, RING_MARGIN, TRACK_END, UNIT_GAP, RowTracks, check_ends, check_envelope, row_slots, slots_width,
)
from garland.array.stack_plan import check_row_groups, even_fractions, ordered, size_row
from garland.devices import FingerGroup
from garland.ring import TAP_WIDTH
from garland.tech import rule

# Segmented rows: one row of units whose source and drain nets each run on a met2 segment over
# their own units only, so that a row in mirror order gives each net a mirror-image twin.
SEGMENT_ENVELOPE = {
    "w": PAIR_ENVELOPE["w"],
    "l": PAIR_ENVELOPE["l"],
    "nf": PAIR_ENVELOPE["nf"],
    "units": ("units in the row", 2, 16),
    "lanes": ("met2 lanes over the row", 2, 6),
    "gates": ("gate nets in the row", 1, 4),
    "dummies": PAIR_ENVELOPE["dummies"],
}

# A segment passes its outer units' edges as a full track passes the row's ends. Segments of one
# lane therefore end in different unit gaps and stay UNIT_GAP less two overhangs apart.
SEGMENT_OVERHANG = TRACK_END
if UNIT_GAP - 2 * SEGMENT_OVERHANG < rule("m2.2"):
    raise ValueError(f"segments {UNIT_GAP - 2 * SEGMENT_OVERHANG} nm apart break the met2 spacing of {rule('m2.2')} nm")


def plan_segment_row(kind, spec, groups, rail, ports, dummies):
    """Size the row, give each source and drain net its segment and pack the segments into lanes.

    Returns the placed row, whose tracks hold each net's lane, and each net's segment as an x range.
    """
    check_ends(dummies)
    check_envelope(SEGMENT_ENVELOPE, w=spec.w, l=spec.l, nf=spec.nf, units=len(spec.units), dummies=dummies)
    check_row_groups(spec, groups, rail)
    gates = ordered(groups[letter].gate for letter in spec.units)
    check_envelope(SEGMENT_ENVELOPE, gates=len(gates))
    spans = segment_spans(kind, spec, groups, rail, dummies)
    check_segment_nets(spans, gates, rail, ports)
    lanes = pack_lanes(spans)

    # give every net the track of its lane
    count = max(lanes.values()) + 1
    lane_tracks = RowTracks.for_roles(spec.w, even_fractions(range(count)))
    spans_by_net = {net: lane_tracks.spans[lane] for net, lane in lanes.items()}
    tracks = RowTracks(spans_by_net, lane_tracks.reach, lane_tracks.packed)
    return size_row(kind, spec, tracks, gates, dummies), spans


def segment_spans(kind, spec, groups, rail, dummies):
    """Each source and drain net's segment as an x range, in the order of first appearance.

    A segment runs from its first unit's left edge to its last unit's right edge with an overhang
    at each end. The rail's segment crosses the whole row and the ring on both sides.
    """
    unit = FingerGroup(kind, spec.w, spec.l, spec.nf)
    end = FingerGroup(kind, spec.w, spec.l, dummies) if dummies else None
    slots = row_slots(unit, end, spec.units)
    spans = {}
    for letter, x, group in slots:
        if letter == DUMMY:
            continue
        for net in (groups[letter].source or rail, groups[letter].drain):
            x1, x2 = spans.get(net, (x, x + group.width))
            spans[net] = (min(x1, x), max(x2, x + group.width))
    spans = {net: (x1 - SEGMENT_OVERHANG, x2 + SEGMENT_OVERHANG) for net, (x1, x2) in spans.items()}
    if rail in spans:
        spans[rail] = (-RING_MARGIN - TAP_WIDTH, slots_width(slots) + RING_MARGIN + TAP_WIDTH)
    return spans


def pack_lanes(spans):
    """Give each segment a lane, as few lanes as the overlaps need; refuse a row that needs more than the most.

    The segments are taken from the left, the longer first where two start together, and each
    goes to the lowest lane whose last segment ends at least met2 spacing before it.
    """
    words, _, most = SEGMENT_ENVELOPE["lanes"]
    lane_ends = []
    lanes = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], -spans[net][1])):
        x1, x2 = spans[net]
        free = [lane for lane, end in enumerate(lane_ends) if end + rule("m2.2") <= x1]
        if free:
            lanes[net] = free[0]
            lane_ends[free[0]] = x2
            continue
        if len(lane_ends) == most:
            raise ValueError(f"{words} lanes = {most + 1} is over the array's most of {most}, for the segment of net {net!r}")
        lanes[net] = len(lane_ends)
        lane_ends.append(x2)
    return lanes


def check_segment_nets(spans, gates, rail, ports):
    """Refuse a gate on a source or drain net, a net that is no port and a port on no segment or gate track."""
    for gate in gates:
        if gate in spans:
            raise ValueError(f"gate {gate!r} is also a source or drain net, and the row has no column to join them")
    for net in list(spans) + gates:
        if net != rail and net not in ports:
            raise ValueError(f"net {net!r} is not a port, so nothing would reach its segment or track")
    missing = set(ports) - set(spans) - set(gates) - {rail}
    if missing:
        raise ValueError(f"ports {sorted(missing)} are on no segment or gate track of the row")
