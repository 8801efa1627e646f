"""Routing the nets"""

from garland.array.patterns import DUMMY
from garland.array.plans import (
    COLUMN_WIDTH, COLUMNS, GATE_TRACK, RING_MARGIN, STUB_WIDTH, TRACK_END, VIA1, VIA2, snap,
)
from garland.array.res_plan import RES_TRACKS, RES_WIRE
from garland.array.stack_plan import TRACK_PAST
from garland.ring import TAP_WIDTH
from garland.tech import rule


def route_gates(draw, plan, placed):
    """Run a met1 stub from each unit's channel-side gate bar to its group's met2 gate track.

    The lower row's stub sits at the bar's left end and the upper row's at its right end. A
    single finger's bar is widened in the upper row so that the two stubs keep met1 spacing.
    """
    unit = plan.unit
    bar_left, bar_right = unit.bar_x
    stub_right = max(bar_right, bar_left + 2 * STUB_WIDTH + rule("m1.2"))
    lower_bar = unit.head_bars()[1]
    upper_bar = [plan.upper + edge for edge in unit.head_bars()[0]]
    for letter, x, y, _ in placed:
        if letter == DUMMY:
            continue
        track = plan.gate_track(letter)
        if y == plan.lower:
            stub_x = x + bar_left
            draw.rect("met1", stub_x, plan.lower + lower_bar[0], stub_x + STUB_WIDTH, track[1])
        else:
            stub_x = x + stub_right - STUB_WIDTH
            if stub_right > bar_right:
                draw.rect("met1", x + bar_left, upper_bar[0], x + stub_right, upper_bar[1])
            draw.rect("met1", stub_x, track[0], stub_x + STUB_WIDTH, upper_bar[1])
        via(draw, "via1", VIA1, stub_x + STUB_WIDTH // 2, sum(track) // 2)
    for letter in plan.letters:
        y1, y2 = plan.gate_track(letter)
        draw.rect("met2", -TRACK_END, y1, plan.width + TRACK_END, y2)


def route_rows(draw, plan, placed):
    """Run the source and drain met2 tracks over each matched row, with a via on every strip of its net."""
    tracks = {}
    for y in (plan.lower, plan.upper):
        for role, (y1, y2) in plan.tracks.spans.items():
            tracks[(y, role)] = (y + y1, y + y2)
            draw.rect("met2", -TRACK_END, y + y1, plan.width + TRACK_END, y + y2)
    for letter, x, y, _ in placed:
        if letter == DUMMY:
            continue
        for index in range(plan.unit.nf + 1):
            role = plan.source_roles[letter] if plan.unit.strip_role(index) == "s" else plan.drain_roles[letter]
            via(draw, "via1", VIA1, x + plan.unit.strip_x(index), y + plan.tracks.centre(role))
    return tracks


def join_rows(draw, plan, tracks):
    """Join the rows in met3 columns at the row ends: the a drain and s source left, the b drain and the
    other source right."""
    low = min(plan.lower, plan.lower + plan.tracks.extent()[0] - rule("m3.4"))
    high = max(plan.upper + plan.w, plan.upper + plan.tracks.extent()[1] + rule("m3.4"))
    columns = {}
    split = "t" in plan.source_roles.values()
    roles = {("left", "d"): "a", ("left", "s"): "s", ("right", "d"): "b", ("right", "s"): "t" if split else "s"}
    for side in ("left", "right"):
        for role, inset in COLUMNS.items():
            x1 = inset if side == "left" else plan.width - inset - COLUMN_WIDTH
            x2 = x1 + COLUMN_WIDTH
            draw.rect("met3", x1, low, x2, high)
            net_role = roles[(side, role)]
            columns[(side, role)] = (x1, x2)
            for y in (plan.lower, plan.upper):
                via2_array(draw, (x1, x2), tracks[(y, net_role)])
    return columns


def join_gates(draw, plan, groups, columns):
    """Join each gate track to the drain column of the same net, or else to the other track of its net."""
    drains = {groups["A"].drain: ("left", "d"), groups["B"].drain: ("right", "d")}
    for letter in plan.letters:
        key = drains.get(groups[letter].gate)
        if key is None:
            continue
        via2_array(draw, columns[key], plan.gate_track(letter))

    # bridge the two gate tracks in met2 at both ends of the channel
    if groups["A"].gate == groups["B"].gate and groups["A"].gate not in drains:
        low, high = plan.gate_track("A")[0], plan.gate_track("B")[1]
        for x in (0, plan.width - GATE_TRACK):
            draw.rect("met2", x, low, x + GATE_TRACK, high)


def join_source_to_ring(draw, plan, tracks):
    """Run each row's source track out to both sides of the ring and drop a via onto its strap."""
    for y in (plan.lower, plan.upper):
        track_to_ring(draw, -RING_MARGIN, plan.width + RING_MARGIN, tracks[(y, "s")])


def track_to_ring(draw, inner_left, inner_right, track):
    """Run a met2 track out to both sides of a ring whose inner edges are given, with a via1 onto each side."""
    left, right = inner_left - TAP_WIDTH, inner_right + TAP_WIDTH
    y1, y2 = track
    draw.rect("met2", left, y1, right, y2)
    for x in (left + TAP_WIDTH // 2, right - TAP_WIDTH // 2):
        via(draw, "via1", VIA1, snap(x), snap((y1 + y2) // 2))


def route_row(draw, row, groups, rail):
    """Run the row's met2 tracks and drop a via on every strip and every gate stub of its net."""
    for y1, y2 in [row.strip_track(net) for net in row.tracks.spans] + [row.gate_track(net) for net in row.gates]:
        draw.rect("met2", -TRACK_END, y1, row.width + TRACK_END, y2)
    tie_units(draw, row, groups, rail)


def tie_units(draw, row, groups, rail, mirrored=False):
    """Drop a via1 on every strip at its net's track and run each unit's gate stub up to its gate track.

    A stub leaves the upper gate bar at its left end. Where mirrored is set, the units right of
    the row's centre take it at the right end, so that a row in mirror order draws as its own
    mirror image.
    """
    unit = row.unit
    bar_left, bar_right = unit.bar_x
    upper_bar = unit.head_bars()[1]
    for letter, x, _ in row.slots():
        if letter == DUMMY:
            continue
        group = groups[letter]
        for index in range(unit.nf + 1):
            net = (group.source or rail) if unit.strip_role(index) == "s" else group.drain
            via(draw, "via1", VIA1, x + unit.strip_x(index), row.y + row.tracks.centre(net))
        y1, y2 = row.gate_track(group.gate)
        stub_x = x + bar_left
        if mirrored and 2 * x + unit.width > row.width:
            stub_x = x + bar_right - STUB_WIDTH
        draw.rect("met1", stub_x, row.y + upper_bar[0], stub_x + STUB_WIDTH, y2)
        via(draw, "via1", VIA1, stub_x + STUB_WIDTH // 2, (y1 + y2) // 2)


def route_segments(draw, row, spans, groups, rail, inner):
    """Run each net's met2 segment over its own units and each gate track over the row, then tie the units to them.

    The rail's segment runs out onto both sides of the ring, whose inner box is given.
    """
    for net, (x1, x2) in spans.items():
        if net == rail:
            track_to_ring(draw, inner[0], inner[2], row.strip_track(net))
        else:
            y1, y2 = row.strip_track(net)
            draw.rect("met2", x1, y1, x2, y2)
    for net in row.gates:
        y1, y2 = row.gate_track(net)
        draw.rect("met2", -TRACK_END, y1, row.width + TRACK_END, y2)
    tie_units(draw, row, groups, rail, mirrored=True)


def join_stack_nets(draw, nets, columns):
    """Run each joined net's tracks left to its met3 column and fill each crossing with via2."""
    for net, (x1, x2) in columns.items():
        spans = [span for _, span in nets[net]]
        for y1, y2 in spans:
            draw.rect("met2", x1 - TRACK_PAST, y1, 0, y2)
            via2_array(draw, (x1, x2), (y1, y2))
        draw.rect("met3", x1, min(y1 for y1, _ in spans) - TRACK_PAST, x2, max(y2 for _, y2 in spans) + TRACK_PAST)


def join_stack_rail(draw, rows, inner, rail):
    """Run each row's rail track out to both sides of the ring and drop a via onto its strap."""
    for row in rows:
        if rail in row.tracks.spans:
            track_to_ring(draw, inner[0], inner[2], row.strip_track(rail))


def route_strings(draw, plan, groups, rail):
    """Join each group's units in series, alternating between the upper and lower tracks.

    The string enters its first unit from the lower side, so the links run upper, lower, upper
    and the last unit leaves on the lower side when the count is even. Returns (r0, r1, body)
    of every unit.
    """
    units = [(rail, rail, rail), (rail, rail, rail)]
    for letter, columns in plan.strings().items():
        nets = [groups[letter].start] + [f"{letter.lower()}_{index}" for index in range(1, len(columns))] + [groups[letter].end]
        for index, column in enumerate(columns):
            units.append((nets[index], nets[index + 1], rail))
            for side in ("upper", "lower"):
                riser(draw, plan, column, plan.track(side, RES_TRACKS[(letter, side)]), side)
        for index in range(len(columns) - 1):
            side = "upper" if index % 2 == 0 else "lower"
            y1, y2 = plan.track(side, RES_TRACKS[(letter, side)])
            draw.rect("met2", plan.centre(columns[index]) - RES_WIRE // 2, y1, plan.centre(columns[index + 1]) + RES_WIRE // 2, y2)

        # leads from the string's ends out to the array's edges
        y1, y2 = plan.end_track(letter, "start")
        draw.rect("met2", 0, y1, plan.centre(columns[0]) + RES_WIRE // 2, y2)
        y1, y2 = plan.end_track(letter, "end")
        draw.rect("met2", plan.centre(columns[-1]) - RES_WIRE // 2, y1, plan.width, y2)
    return units


def riser(draw, plan, column, track, side):
    """Run a met1 riser from a unit's head pad to a met2 track and fill the crossing with via1."""
    x1, x2 = plan.centre(column) - RES_WIRE // 2, plan.centre(column) + RES_WIRE // 2
    lower, upper = plan.unit.pads()
    if side == "upper":
        y1, y2 = upper[0], track[1]
    else:
        y1, y2 = track[0], lower[1]
    draw.rect("met1", x1, y1, x2, y2)
    edge = rule("via.5a")
    draw.cuts("via1", VIA1, rule("via.2"), x1 + edge, track[0] + edge, x2 - edge, track[1] - edge)


def via2_array(draw, column, track):
    """Fill the crossing of a met3 column and a met2 track with via2 cuts."""
    (x1, x2), (y1, y2) = column, track
    draw.cuts("via2", VIA2, rule("via2.2"), x1 + rule("m3.4"), y1 + rule("via2.4"),
              x2 - rule("m3.4"), y2 - rule("via2.4"))


def via(draw, layer, size, x, y):
    """Draw one square cut centred on a point."""
    draw.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def route_ladder(draw, plan, nets):
    """Join neighbouring units head to head, on the upper heads and the lower heads by turns.

    nets holds the string's nodes from its start, one more than its units; unit k (column k + 1,
    after the dummy) runs from node k to node k + 1. The start and every even node lie on the lower
    heads and every odd node on the upper heads. Each named node gets a riser to a met2 pad beyond
    the heads, under or over the unit on its inner side, toward the row's centre, so that the pads
    mirror about the row's centre. Returns the pads by net.
    """
    pad = plan.unit.pad_x()
    lower, upper = plan.unit.pads()
    pads = {}
    total = len(nets) - 1
    for index in range(len(nets)):
        side = "lower" if index % 2 == 0 else "upper"
        if 0 < index < total:
            y1, y2 = lower if side == "lower" else upper
            draw.rect("met1", index * plan.pitch + pad[1], y1, (index + 1) * plan.pitch + pad[0], y2)
        if nets[index]:
            column = index + 1 if 2 * index < total else index
            track = plan.track(side, "near")
            riser(draw, plan, column, track, side)
            x1, x2 = plan.centre(column) - RES_WIRE // 2, plan.centre(column) + RES_WIRE // 2
            draw.rect("met2", x1, track[0], x2, track[1])
            pads[nets[index]] = (x1, track[0], x2, track[1])
    return pads
