"""Array compiler"""

from garland.array.patterns import (
    DUMMY, Pattern, centroids, check_centroids, common_centroid, interdigitated, pair_counts, pairs_side_by_side,
    quad_centroid, side_by_side, split_rows,
)
from garland.array.pins import label_pins, label_segment_pins, label_stack_pins, label_string_pins, pin
from garland.array.place import cover_rows, finger_circuit, place_resistors, place_row, place_units
from garland.array.plans import (
    COLUMN_WIDTH, COLUMNS, DUMMY_FINGERS, DUMMY_ROW_GAP, GATE_TRACK, GATE_TRACK_GAP, GATE_TRACK_SPACE, NARROW_TRACK,
    PAIR_ENVELOPE, RING_MARGIN, ROW_TAP_CLEAR, ROW_TRACKS, SPLIT_TRACKS, STRIP_OVERHANG, STUB_WIDTH, TRACK_WIDTH,
    UNIT_GAP, VIA1, VIA2, MosGroup, PairPlan, RowTracks, check_ends, check_envelope, end_group, row_slots, slots_width, snap,
)
from garland.array.res_plan import (
    LADDER_ENVELOPE, RES_ENVELOPE, RES_GAP, RES_TRACK_GAP, RES_TRACK_SPACE, RES_TRACKS, RES_WIRE, ResGroup, ResPlan,
    check_ladder,
)
from garland.array.segment_plan import SEGMENT_ENVELOPE, SEGMENT_OVERHANG, pack_lanes, plan_segment_row, segment_spans
from garland.array.segments import mos_segment_row, segment_tile
from garland.array.stack_plan import (
    PIN_LENGTH, STACK_COLUMN, STACK_COLUMN_SPACE, STACK_ENVELOPE, STACK_FIELD_GAP, STRIP_CLEAR, TRACK_PAST, MosRow,
    StackRow, check_row_groups, even_fractions, ordered, plan_stack, size_row, stack_columns, stack_nets, stack_ring_box,
    stack_strips,
)
from garland.array.taps import (
    draw_resistor_ring, draw_ring, draw_stack_ring, tie_dummies, tie_resistor_dummies, tie_row_dummies,
)
from garland.array.wiring import (
    join_gates, join_rows, join_source_to_ring, join_stack_nets, join_stack_rail, riser, route_gates, route_ladder,
    route_row, route_rows, route_segments, route_strings, tie_units, track_to_ring, via, via2_array,
)
from garland.devices import res_kind, res_unit, mos_fingers
from garland.geometry import Drawing
from garland.netlist import Circuit


def mos_pair_array(kind, w, l, nf, groups, pattern, source, rail, dummies=DUMMY_FINGERS, dummy_rows=False):
    """Place, tie and route a two-row matched MOS array with dummies and a tap ring.

    groups maps the letters A and B, or A to D, to MosGroup nets, and pattern holds the two
    matched rows. Each row ends in a group of dummies fingers at both sides, and a dummy row is
    drawn above and below the matched rows where dummy_rows is set.
    A gate net that is also a drain net (a mirror's diode side) is joined to that drain's
    column, two groups on one gate net get their gate tracks joined, and a source on the rail
    is joined to the ring. A group with a source of its own (a cascode) takes it from its side's
    source column. Four groups share two drain nets, those of A and B, and two source nets, each
    on one side's columns. Returns the drawing and a list of (drain, gate, source, body) for every
    finger.
    """
    rows = pattern.rows
    letters = sorted(groups)
    if letters not in (["A", "B"], ["A", "B", "C", "D"]) or len(rows) != 2:
        raise ValueError("the pair array takes groups A and B, or A to D, in two rows")
    for row in rows:
        if set(row) - set(letters):
            raise ValueError(f"row {row} holds a group other than {', '.join(letters)}")
    if len(rows[0]) != len(rows[1]):
        raise ValueError(f"rows of a pattern must be of equal length, got {rows}")
    for letter in letters:
        if not any(letter in row for row in rows):
            raise ValueError(f"group {letter} has no unit in rows {rows}")
    sources = {letter: groups[letter].source or source for letter in letters}
    check_nets(groups, sources, rail)
    check_ends(dummies, dummy_rows)
    check_envelope(PAIR_ENVELOPE, w=w, l=l, nf=nf, units=len(rows[0]), dummies=dummies)
    split = len(set(sources.values())) > 1
    tracks = RowTracks.for_width(w, split)
    unit = mos_fingers(kind, w, l, nf, tracks.reach)
    end = end_group(kind, w, l, dummies, tracks.reach)
    source_roles = {letter: "s" if sources[letter] == sources["A"] else "t" for letter in letters}
    drain_roles = {letter: "a" if groups[letter].drain == groups["A"].drain else "b" for letter in letters}
    plan = PairPlan(unit, end, tracks, rows, source_roles, dummy_rows, drain_roles)
    if pattern.centred:
        check_centroids(rows, plan.pitch_x, plan.upper)

    draw = Drawing()
    placed = place_units(draw, plan)
    fingers = []
    for letter, _, _, group in placed:
        for _ in range(group.nf):
            if letter == DUMMY:
                fingers.append((rail, rail, rail, rail))
            else:
                fingers.append((groups[letter].drain, groups[letter].gate, sources[letter], rail))
    cover_rows(draw, plan)
    draw_ring(draw, plan, rail)
    tie_dummies(draw, plan)
    route_gates(draw, plan, placed)
    row_tracks = route_rows(draw, plan, placed)
    columns = join_rows(draw, plan, row_tracks)
    join_gates(draw, plan, groups, columns)
    if sources["A"] == rail:
        join_source_to_ring(draw, plan, row_tracks)
    label_pins(draw, plan, groups, sources, columns)
    return draw, fingers


def check_nets(groups, sources, rail):
    """Refuse nets that the routing can't join: two drains on columns of their own, at most two
    sources, and gates on a drain or on a track of their own."""
    drains = [groups[letter].drain for letter in ("A", "B")]
    if drains[0] == drains[1] or ({rail} | set(sources.values())) & set(drains):
        raise ValueError(f"drains {drains} must be two nets apart from the sources {sorted(set(sources.values()))} "
                         f"and the rail {rail!r}")
    for letter in sorted(groups):
        if groups[letter].drain not in drains:
            raise ValueError(f"drain {groups[letter].drain!r} of group {letter} is neither that of A nor that of B")
    if len(set(sources.values())) > 2:
        raise ValueError(f"sources {sorted(set(sources.values()))} are more than the two that the columns hold")
    if len(set(sources.values())) > 1 and rail in sources.values():
        raise ValueError(f"sources {sorted(set(sources.values()))} differ, so neither can be the rail {rail!r}")
    for letter in sorted(groups):
        if groups[letter].gate in set(sources.values()) | {rail}:
            raise ValueError(f"gate {groups[letter].gate!r} of group {letter} is on a source or the rail")
    gates = [groups[letter].gate for letter in sorted(groups) if groups[letter].gate not in drains]
    if len(groups) > 2 and len(set(gates)) < len(gates):
        raise ValueError(f"gates {gates} of four groups must each be a net of its own or a drain")


def array_tile(name, ports, kind, w, l, nf, groups, pattern, source, rail, dummies=DUMMY_FINGERS, dummy_rows=False):
    """Return the drawing of a matched array and its circuit, one device for every finger."""
    draw, fingers = mos_pair_array(kind, w, l, nf, groups, pattern, source, rail, dummies, dummy_rows)
    circuit = Circuit(name, ports)
    for drain, gate, finger_source, body in fingers:
        circuit.device(kind, {"d": drain, "g": gate, "s": finger_source, "b": body}, w=w, l=l)
    return draw, circuit


def mos_stack_array(kind, rows, groups, rail, ports, dummies=DUMMY_FINGERS):
    """Place, tie and route rows of units in one ring, bottom row first.

    groups maps each letter to a MosGroup; a group without a source of its own has it on the
    rail. Each row ends in a group of dummies fingers at both sides, and carries a met2 track
    for every source and drain net over its units and one for every gate net above them, with
    a tap strip between rows. A net with more than one
    track is joined by a met3 column left of the rows, and a port on one track is labelled at
    its right end. Returns the drawing and (drain, gate, source, body, w, l) of every finger.
    """
    check_envelope(STACK_ENVELOPE, rows=len(rows))
    placed_rows = plan_stack(kind, rows, groups, rail, dummies)
    nets = stack_nets(placed_rows, groups, rail, ports)
    columns = stack_columns(nets)
    inner = stack_ring_box(placed_rows, columns)

    draw = Drawing()
    fingers = []
    for row in placed_rows:
        fingers += place_row(draw, row, groups, rail)
    draw_stack_ring(draw, kind, placed_rows, inner, rail)
    for row, below in zip(placed_rows, [inner[1]] + [strip[1] for strip in stack_strips(placed_rows)]):
        tie_row_dummies(draw, row, below)
        route_row(draw, row, groups, rail)
    join_stack_nets(draw, nets, columns)
    join_stack_rail(draw, placed_rows, inner, rail)
    label_stack_pins(draw, nets, columns, ports, rail)
    return draw, fingers


def stack_tile(name, ports, kind, rows, groups, rail, dummies=DUMMY_FINGERS):
    """Return the drawing of a stack and its circuit, one device for every finger."""
    draw, fingers = mos_stack_array(kind, rows, groups, rail, ports, dummies)
    return draw, finger_circuit(name, ports, kind, fingers)


def res_pair_array(w, l, groups, pattern, rail):
    """Place, tie and route two matched strings of resistor units in one row with a ptap ring.

    groups maps A and B to ResGroup nets. A dummy unit at each end of the row has both heads
    on the rail. Returns the drawing and (r0, r1, body) of every unit.
    """
    if sorted(groups) != ["A", "B"] or len(pattern.rows) != 1:
        raise ValueError("the resistor array takes groups A and B in one row")
    row = pattern.rows[0]
    if set(row) - {"A", "B"}:
        raise ValueError(f"row {row} holds a group other than A and B")
    counts = {letter: row.count(letter) for letter in ("A", "B")}
    check_envelope(RES_ENVELOPE, l=l, units=min(counts.values()))
    check_envelope(RES_ENVELOPE, units=max(counts.values()))
    unit = res_unit(w, l)
    plan = ResPlan(unit, DUMMY + row + DUMMY)
    if pattern.centred:
        check_centroids([row], plan.pitch, 0)

    draw = Drawing()
    place_resistors(draw, plan)
    draw_resistor_ring(draw, plan, rail)
    tie_resistor_dummies(draw, plan)
    units = route_strings(draw, plan, groups, rail)
    label_string_pins(draw, plan, groups)
    return draw, units


def res_array_tile(name, ports, w, l, groups, pattern, rail):
    """Return the drawing of a resistor array and its circuit, one kit resistor for every unit."""
    draw, units = res_pair_array(w, l, groups, pattern, rail)
    return draw, resistor_circuit(name, ports, w, l, units)


def resistor_circuit(name, ports, w, l, units):
    """A circuit of one kit resistor of w by l for every (r0, r1, body) of units."""
    circuit = Circuit(name, ports)
    for r0, r1, body in units:
        circuit.device(res_kind(w), {"r0": r0, "r1": r1, "b": body}, l=l)
    return circuit


def res_ladder_array(w, l, sections, start, rail):
    """Place, tie and route one string of resistor units in sections, in string order, with a ptap ring.

    sections is a list of (units, tap) from the string's start net; a tap of None is a node
    without a pin. Symmetric sections put every tap pair about the row's centre, so a linear
    gradient moves no ratio of their spans. Returns the drawing and (r0, r1, body) of every unit.
    """
    check_ladder(sections)
    total = sum(units for units, _ in sections)
    check_envelope(LADDER_ENVELOPE, l=l, units=total, sections=len(sections))
    nets = [start]
    for units, tap in sections:
        nets += [None] * (units - 1) + [tap]
    unit = res_unit(w, l)
    plan = ResPlan(unit, DUMMY + "L" * total + DUMMY)

    draw = Drawing()
    place_resistors(draw, plan)
    draw_resistor_ring(draw, plan, rail)
    tie_resistor_dummies(draw, plan)
    pads = route_ladder(draw, plan, nets)
    for net, box in pads.items():
        pin(draw, "met2", net, *box)
    names = [net or f"r{index}" for index, net in enumerate(nets)]
    units = [(rail, rail, rail), (rail, rail, rail)]
    units += [(names[index], names[index + 1], rail) for index in range(total)]
    return draw, units


def res_ladder_tile(name, ports, w, l, sections, start, rail):
    """Return the drawing of a ladder and its circuit, one kit resistor for every unit."""
    draw, units = res_ladder_array(w, l, sections, start, rail)
    return draw, resistor_circuit(name, ports, w, l, units)
