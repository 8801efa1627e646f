"""Array compiler"""

from dataclasses import dataclass

import klayout.db as db

from garland.devices import (
    MOS_KINDS, STRIP, STRIP_INSET, STRIP_MET1, implants, mos_fingers, res_implants, res_kind, res_unit,
)
from garland.geometry import Drawing
from garland.netlist import Circuit
from garland.ring import TAP_WIDTH, tap_ring, tap_strip, well_margin
from garland.tech import GRID, rule

DUMMY = "D"

# Spacing between units, rows and the ring, in nm
UNIT_GAP = 600
DUMMY_ROW_GAP = 2400
RING_MARGIN = 1000

# Least clearance from a row's gate heads and bars to a tap, where the heads reach far out
ROW_TAP_CLEAR = 200

# Gate channel between the two matched rows: two met2 tracks clear of both rows' gate bars
GATE_TRACK = 500
GATE_TRACK_GAP = 580
GATE_TRACK_SPACE = 500

# Row tracks in met2 over each row: spread over a wide finger, packed at least pitch on a narrow one.
# A row whose groups have sources of their own carries a fourth track, t, for the source of B.
ROW_TRACKS = {"s": 0.2, "a": 0.5, "b": 0.8}
SPLIT_TRACKS = {"s": 0.125, "a": 0.375, "b": 0.625, "t": 0.875}
TRACK_WIDTH = 500
NARROW_TRACK = 280

# Met3 columns over the end dummies, measured in from the array's outer edge
COLUMN_WIDTH = 1500
COLUMNS = {"d": 1000, "s": 3000}

STUB_WIDTH = 340
STRIP_OVERHANG = STRIP_MET1 // 2 - STRIP // 2
VIA1 = 150
VIA2 = 200

# Sizes the two-row array draws clean, in nm and matched units per row. The least sizes are
# the finger group's own; the most width keeps the far edge of each matched row within 15 um
# of a tap contact (LU.2).
PAIR_ENVELOPE = {
    "w": ("finger width", min(kind["wmin"] for kind in MOS_KINDS.values()), 12000),
    "l": ("gate length", rule("poly.13"), 20000),
    "nf": ("finger count", 1, 32),
    "units": ("units per row", 4, 16),
}


def check_envelope(envelope, **sizes):
    """Refuse a size outside the envelope, naming the parameter and the bound it passes."""
    for key, value in sizes.items():
        words, least, most = envelope[key]
        length = key in ("w", "l")
        shown = (lambda nm: f"{nm / 1000:g} um") if length else str
        if value < least:
            raise ValueError(f"{words} {key} = {shown(value)} is under the array's least of {shown(least)}")
        if value > most:
            raise ValueError(f"{words} {key} = {shown(value)} is over the array's most of {shown(most)}")


@dataclass
class Pattern:
    """Matched rows, top first, without their end dummies."""

    name: str
    rows: list
    centred: bool


def pair_counts(counts):
    names = sorted(counts)
    if len(names) != 2:
        raise ValueError(f"a matched pattern takes two groups, got {names}")
    for name in names:
        if counts[name] < 1:
            raise ValueError(f"group {name} has {counts[name]} units, at least one is needed")
    return names


def common_centroid(counts, rows=2):
    """Common-centroid rows for two groups of equal unit count: ABBA over BAAB, or ABBA in one row."""
    if rows not in (1, 2):
        raise ValueError(f"a common centroid is drawn in one or two rows, not {rows}")
    first, second = pair_counts(counts)
    share = 2 * rows
    if counts[first] != counts[second] or counts[first] % share:
        words = "two-row" if rows == 2 else "one-row"
        raise ValueError(f"a {words} common centroid needs equal counts divisible by {share}, got {counts}")
    quad = first + second + second + first
    flip = second + first + first + second
    repeat = counts[first] // share
    return Pattern("common centroid", [quad * repeat, flip * repeat][:rows], True)


def split_rows(counts, rows):
    """Each group's units in one row, refusing a count that the rows do not share evenly."""
    for name, count in counts.items():
        if count % rows:
            raise ValueError(f"group {name} has {count} units, which {rows} rows do not share evenly")
    return {name: count // rows for name, count in counts.items()}


def interdigitated(counts, rows=1):
    """Spread the smaller group evenly through the larger one, the same in every row.

    Each period holds one unit of the smaller group in the middle of its share of the larger
    one (1:4 gives BBABB), so the larger count must be a whole multiple of the smaller.
    """
    first, second = pair_counts(counts)
    per_row = split_rows(counts, rows)
    fewer, more = sorted((first, second), key=lambda name: (per_row[name], name))
    if per_row[more] % per_row[fewer]:
        raise ValueError(
            f"an interdigitated row can't spread {per_row[fewer]} units of {fewer} evenly among "
            f"{per_row[more]} of {more}: the larger count must be a whole multiple of the smaller"
        )
    share = per_row[more] // per_row[fewer]
    period = more * (share // 2) + fewer + more * (share - share // 2)
    return Pattern("interdigitated", [period * per_row[fewer]] * rows, False)


def side_by_side(counts, rows=1):
    """Place each group's units together, the first group on the left in every row."""
    first, second = pair_counts(counts)
    per_row = split_rows(counts, rows)
    return Pattern("side by side", [first * per_row[first] + second * per_row[second]] * rows, False)


def centroids(rows, pitch_x, pitch_y):
    """Centroid of each group in nm; rows are listed top first."""
    sums = {}
    for row_index, row in enumerate(rows):
        y = -row_index * pitch_y
        for column, name in enumerate(row):
            if name == DUMMY:
                continue
            x = column * pitch_x
            total = sums.setdefault(name, [0, 0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {name: (sx / n, sy / n) for name, (sx, sy, n) in sums.items()}


def check_centroids(rows, pitch_x, pitch_y):
    """Refuse a pattern whose group centroids differ by more than one grid step."""
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError(f"rows of a pattern must be non-empty and of equal length, got {rows}")
    found = centroids(rows, pitch_x, pitch_y)
    if len(found) < 2:
        raise ValueError(f"a matched pattern needs two groups, got {sorted(found)}")
    names = sorted(found)
    for name in names[1:]:
        dx = found[name][0] - found[names[0]][0]
        dy = found[name][1] - found[names[0]][1]
        if abs(dx) > GRID or abs(dy) > GRID:
            raise ValueError(
                f"pattern {' / '.join(rows)}: centroid of {name} is ({dx:.0f}, {dy:.0f}) nm from "
                f"that of {names[0]}, more than one {GRID} nm grid step"
            )
    return found


@dataclass
class MosGroup:
    """One matched group: its drain and gate nets, and its source net where it has one of its own."""

    drain: str
    gate: str
    source: str = None


@dataclass
class RowTracks:
    """The s, a and b met2 tracks over a row, as y ranges from the diffusion's lower edge."""

    spans: dict
    reach: int
    packed: bool

    @classmethod
    def for_width(cls, w, split=False):
        """The pair array's s, a and b tracks, and t where the groups have sources of their own."""
        return cls.for_roles(w, SPLIT_TRACKS if split else ROW_TRACKS)

    @classmethod
    def for_roles(cls, w, fractions):
        """Spread the tracks over a wide finger; pack them on a narrow one and let the strips reach."""
        via_clear = VIA1 // 2 + rule("via.4a")
        spread = {role: snap(w * fraction) for role, fraction in fractions.items()}
        centres = sorted(spread.values())
        fits = all(upper - lower - TRACK_WIDTH >= rule("m2.2") for lower, upper in zip(centres, centres[1:]))
        fits = fits and centres[0] - via_clear >= STRIP_INSET and centres[-1] + via_clear <= w - STRIP_INSET
        if fits:
            return cls.around(spread, TRACK_WIDTH, -STRIP_INSET, False)
        pitch = NARROW_TRACK + rule("m2.2")
        middle = snap(w / 2)
        first = middle - pitch * (len(fractions) - 1) // 2
        packed = {role: first + index * pitch for index, role in enumerate(fractions)}
        reach = max(-STRIP_INSET, max(packed.values()) + via_clear - w, via_clear - min(packed.values()))
        return cls.around(packed, NARROW_TRACK, reach, True)

    @classmethod
    def around(cls, centres, width, reach, packed):
        spans = {role: (centre - width // 2, centre + width // 2) for role, centre in centres.items()}
        return cls(spans, reach, packed)

    def centre(self, role):
        return sum(self.spans[role]) // 2

    def extent(self):
        return min(y1 for y1, _ in self.spans.values()), max(y2 for _, y2 in self.spans.values())


@dataclass
class PairPlan:
    """The sizes that follow from one unit: pitches, rows and the gate channel."""

    unit: object
    tracks: RowTracks
    rows: list
    columns: int
    source_roles: dict

    @property
    def w(self):
        return self.unit.w

    @property
    def pitch_x(self):
        return self.unit.width + UNIT_GAP

    @property
    def gate_tracks(self):
        """The A and B gate tracks, as y ranges above the lower row's diffusion."""
        first = self.unit.bar_reach + GATE_TRACK_GAP
        second = first + GATE_TRACK + GATE_TRACK_SPACE
        return {"A": (first, first + GATE_TRACK), "B": (second, second + GATE_TRACK)}

    def gate_track(self, letter):
        """One group's gate track as a y range in the array."""
        return tuple(self.lower + self.w + edge for edge in self.gate_tracks[letter])

    @property
    def channel(self):
        return 2 * self.unit.bar_reach + 2 * GATE_TRACK_GAP + 2 * GATE_TRACK + GATE_TRACK_SPACE

    @property
    def lower(self):
        return 0

    @property
    def upper(self):
        return self.w + self.channel

    @property
    def heads(self):
        """How far a row's gate heads and bars reach past its diffusion, with their clearance to a tap."""
        return max(self.unit.head_top, self.unit.bar_reach) + ROW_TAP_CLEAR

    @property
    def dummy_gap(self):
        """Gap between a matched row and its dummy row, wide enough for the heads on both sides of the tap strip."""
        return max(DUMMY_ROW_GAP, snap(2 * self.heads + TAP_WIDTH))

    @property
    def ring_gap(self):
        """Gap between a dummy row and the ring above or below it."""
        return max(RING_MARGIN, snap(self.heads))

    @property
    def bottom(self):
        return self.lower - self.dummy_gap - self.w

    @property
    def top(self):
        return self.upper + self.w + self.dummy_gap

    @property
    def width(self):
        return self.columns * self.pitch_x - UNIT_GAP


def mos_pair_array(kind, w, l, nf, groups, pattern, source, rail):
    """Place, tie and route a two-row matched MOS array with dummies and a tap ring.

    groups maps the letters A and B to MosGroup nets, and pattern holds the two matched rows.
    A gate net that is also a drain net (a mirror's diode side) is joined to that drain's
    column, two groups on one gate net get their gate tracks joined, and a source on the rail
    is joined to the ring. A group with a source of its own (a cascode) takes it from its side's
    source column. Returns the drawing and a list of (drain, gate, source, body) for every finger.
    """
    rows = pattern.rows
    if sorted(groups) != ["A", "B"] or len(rows) != 2:
        raise ValueError("the pair array takes groups A and B in two rows")
    for row in rows:
        if set(row) - {"A", "B"}:
            raise ValueError(f"row {row} holds a group other than A and B")
    if len(rows[0]) != len(rows[1]):
        raise ValueError(f"rows of a pattern must be of equal length, got {rows}")
    for letter in ("A", "B"):
        if not any(letter in row for row in rows):
            raise ValueError(f"group {letter} has no unit in rows {rows}")
    sources = {letter: groups[letter].source or source for letter in ("A", "B")}
    check_nets(groups, sources, rail)
    check_envelope(PAIR_ENVELOPE, w=w, l=l, nf=nf, units=len(rows[0]))
    split = sources["A"] != sources["B"]
    tracks = RowTracks.for_width(w, split)
    unit = mos_fingers(kind, w, l, nf, tracks.reach)
    plan = PairPlan(unit, tracks, rows, len(rows[0]) + 2, {"A": "s", "B": "t" if split else "s"})
    if pattern.centred:
        check_centroids(rows, plan.pitch_x, plan.upper)

    draw = Drawing()
    placed = place_units(draw, plan)
    fingers = []
    for letter, _, _ in placed:
        for _ in range(nf):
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
    """Refuse nets that the routing can't join: each drain on its own column, gates on a drain or their own track."""
    drains = [groups[letter].drain for letter in ("A", "B")]
    if drains[0] == drains[1] or ({rail} | set(sources.values())) & set(drains):
        raise ValueError(f"drains {drains} must be two nets apart from the sources {sorted(set(sources.values()))} "
                         f"and the rail {rail!r}")
    if sources["A"] != sources["B"] and rail in sources.values():
        raise ValueError(f"sources {sources['A']!r} and {sources['B']!r} differ, so neither can be the rail {rail!r}")
    for letter in ("A", "B"):
        if groups[letter].gate in set(sources.values()) | {rail}:
            raise ValueError(f"gate {groups[letter].gate!r} of group {letter} is on a source or the rail")


def array_tile(name, ports, kind, w, l, nf, groups, pattern, source, rail):
    """Return the drawing of a matched array and its circuit, one device for every finger."""
    draw, fingers = mos_pair_array(kind, w, l, nf, groups, pattern, source, rail)
    circuit = Circuit(name, ports)
    for drain, gate, finger_source, body in fingers:
        circuit.device(kind, {"d": drain, "g": gate, "s": finger_source, "b": body}, w=w, l=l)
    return draw, circuit


def place_units(draw, plan):
    """Place every unit, dummy rows and end dummies included; return (letter, x, y) of each."""
    placed = []
    rows = ((plan.top, DUMMY * plan.columns), (plan.upper, DUMMY + plan.rows[0] + DUMMY),
            (plan.lower, DUMMY + plan.rows[1] + DUMMY), (plan.bottom, DUMMY * plan.columns))
    for y, letters in rows:
        for column, letter in enumerate(letters):
            x = column * plan.pitch_x
            draw.add(plan.unit.drawing, db.Trans(x, y))
            placed.append((letter, x, y))
    return placed


def cover_rows(draw, plan):
    """Cover each row with one band of every implant and well of its finger group."""
    for y in (plan.bottom, plan.lower, plan.upper, plan.top):
        for layer, enclosure in implants(plan.unit.kind):
            draw.rect(layer, -enclosure, y - enclosure, plan.width + enclosure, y + plan.w + enclosure)


def draw_ring(draw, plan, rail):
    """Draw the ring, a tap strip across each dummy row gap and the thick-oxide marker over all."""
    kind = MOS_KINDS[plan.unit.kind]["ring"]
    inner = (-RING_MARGIN, plan.bottom - plan.ring_gap, plan.width + RING_MARGIN, plan.top + plan.w + plan.ring_gap)
    ring, outer = tap_ring(kind, *inner, rail)
    draw.add(ring)

    # keep every diffusion within a row of a tap
    for y in (plan.bottom + plan.w, plan.upper + plan.w):
        middle = y + plan.dummy_gap // 2
        draw.add(tap_strip(kind, inner[0], middle - TAP_WIDTH // 2, inner[2], middle + TAP_WIDTH // 2))

    # cover the ring and its well with the thick-oxide marker
    enclosure = max(rule("hvi.2a"), well_margin(kind))
    draw.rect("hvi", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)


def tie_dummies(draw, plan):
    """Tie the dummy rows and the end dummies to the ring in met1, on the sides away from the channel."""
    w, reach, inset = plan.w, plan.unit.bar_reach, 200

    # dummy rows on their outer side
    left, right = -STRIP_OVERHANG, plan.width + STRIP_OVERHANG
    draw.rect("met1", left, plan.bottom - plan.ring_gap, right, plan.bottom + inset)
    draw.rect("met1", left, plan.top + w - inset, right, plan.top + w + plan.ring_gap)

    # end dummies of the matched rows: upper row on its top side, lower row on its bottom side
    end = plan.unit.width + STRIP_OVERHANG
    for x_from, x_to in ((-RING_MARGIN, end), (plan.width - end, plan.width + RING_MARGIN)):
        draw.rect("met1", x_from, plan.upper + w - inset, x_to, plan.upper + w + reach)
        draw.rect("met1", x_from, plan.lower - reach, x_to, plan.lower + inset)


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
    for letter, x, y in placed:
        if letter == DUMMY or y not in (plan.lower, plan.upper):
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
    for letter in ("A", "B"):
        y1, y2 = plan.gate_track(letter)
        draw.rect("met2", 0, y1, plan.width, y2)


def route_rows(draw, plan, placed):
    """Run the source and drain met2 tracks over each matched row, with a via on every strip of its net."""
    tracks = {}
    for y in (plan.lower, plan.upper):
        for role, (y1, y2) in plan.tracks.spans.items():
            tracks[(y, role)] = (y + y1, y + y2)
            draw.rect("met2", 0, y + y1, plan.width, y + y2)
    for letter, x, y in placed:
        if letter == DUMMY or y not in (plan.lower, plan.upper):
            continue
        for index in range(plan.unit.nf + 1):
            role = plan.source_roles[letter] if plan.unit.strip_role(index) == "s" else letter.lower()
            via(draw, "via1", VIA1, x + plan.unit.strip_x(index), y + plan.tracks.centre(role))
    return tracks


def join_rows(draw, plan, tracks):
    """Join the rows in met3 columns over the end dummies: A drain and source left, B drain and source right."""
    low = min(plan.lower, plan.lower + plan.tracks.extent()[0] - rule("m3.4"))
    high = max(plan.upper + plan.w, plan.upper + plan.tracks.extent()[1] + rule("m3.4"))
    columns = {}
    for side, letter in (("left", "A"), ("right", "B")):
        for role, inset in COLUMNS.items():
            x1 = inset if side == "left" else plan.width - inset - COLUMN_WIDTH
            x2 = x1 + COLUMN_WIDTH
            draw.rect("met3", x1, low, x2, high)
            net_role = letter.lower() if role == "d" else plan.source_roles[letter]
            columns[(side, role)] = (x1, x2)
            for y in (plan.lower, plan.upper):
                via2_array(draw, (x1, x2), tracks[(y, net_role)])
    return columns


def join_gates(draw, plan, groups, columns):
    """Join each gate track to the drain column of the same net, or else to the other track of its net."""
    drains = {groups["A"].drain: ("left", "d"), groups["B"].drain: ("right", "d")}
    for letter in ("A", "B"):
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


def label_pins(draw, plan, groups, sources, columns):
    """Label the gates on their met2 tracks and the drains and sources on their met3 columns."""
    for letter in ("A", "B"):
        y1, y2 = plan.gate_track(letter)
        pin(draw, "met2", groups[letter].gate, 0, y1, 2000, y2)
    nets = [(groups["A"].drain, ("left", "d")), (groups["B"].drain, ("right", "d")), (sources["A"], ("left", "s"))]
    if sources["B"] != sources["A"]:
        nets.append((sources["B"], ("right", "s")))
    for net, key in nets:
        x1, x2 = columns[key]
        pin(draw, "met3", net, x1, plan.lower, x2, plan.lower + 2000)


# Stacks: single rows of units inside one ring, each row its own finger size. The bias devices
# and the CMFB loads are drawn so, since they mirror and feed each other rather than match in pairs.
STACK_ENVELOPE = {
    "w": PAIR_ENVELOPE["w"],
    "l": PAIR_ENVELOPE["l"],
    "nf": PAIR_ENVELOPE["nf"],
    "units": ("units per row", 1, 24),
    "nets": ("source and drain nets per row", 2, 6),
    "gates": ("gate nets per row", 1, 3),
    "rows": ("rows per stack", 1, 4),
}

# Met3 columns left of the rows, one for each net that has more than one track
STACK_COLUMN = 800
STACK_COLUMN_SPACE = 400
STACK_FIELD_GAP = 600
TRACK_PAST = 200
STRIP_CLEAR = 400
PIN_LENGTH = 2000


@dataclass
class MosRow:
    """One row of a stack: finger size and the units from left to right, a letter each."""

    w: int
    l: int
    nf: int
    units: str
    centred: bool = False


@dataclass
class StackRow:
    """One placed row: its unit, tracks, nets and height in the stack."""

    spec: MosRow
    unit: object
    tracks: RowTracks
    gates: list
    y: int

    @property
    def pitch_x(self):
        return self.unit.width + UNIT_GAP

    @property
    def letters(self):
        return DUMMY + self.spec.units + DUMMY

    @property
    def width(self):
        return len(self.letters) * self.pitch_x - UNIT_GAP

    @property
    def heads(self):
        return max(self.unit.head_top, self.unit.bar_reach) + ROW_TAP_CLEAR

    def gate_track(self, net):
        """A gate net's met2 track above the row, as a y range."""
        first = self.y + self.unit.w + self.unit.bar_reach + GATE_TRACK_GAP
        y1 = first + self.gates.index(net) * (GATE_TRACK + GATE_TRACK_SPACE)
        return y1, y1 + GATE_TRACK

    @property
    def top(self):
        """The top of the row's last gate track."""
        return self.gate_track(self.gates[-1])[1]

    def strip_track(self, net):
        y1, y2 = self.tracks.spans[net]
        return self.y + y1, self.y + y2


def mos_stack_array(kind, rows, groups, rail, ports):
    """Place, tie and route rows of units in one ring, bottom row first.

    groups maps each letter to a MosGroup; a group without a source of its own has it on the
    rail. Each row carries a met2 track for every source and drain net over its units and one
    for every gate net above them, with a tap strip between rows. A net with more than one
    track is joined by a met3 column left of the rows, and a port on one track is labelled at
    its right end. Returns the drawing and (drain, gate, source, body, w, l) of every finger.
    """
    check_envelope(STACK_ENVELOPE, rows=len(rows))
    placed_rows = plan_stack(kind, rows, groups, rail)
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


def plan_stack(kind, rows, groups, rail):
    """Size each row's unit and tracks and stack the rows, bottom first, a tap strip between each two."""
    placed = []
    for spec in rows:
        check_envelope(STACK_ENVELOPE, w=spec.w, l=spec.l, nf=spec.nf, units=len(spec.units))
        letters = set(spec.units)
        unknown = letters - set(groups)
        if unknown:
            raise ValueError(f"row {spec.units!r} holds letters {sorted(unknown)} that name no group")
        strips = ordered(net for letter in spec.units for net in (groups[letter].source or rail, groups[letter].drain))
        gates = ordered(groups[letter].gate for letter in spec.units)
        check_envelope(STACK_ENVELOPE, nets=len(strips), gates=len(gates))
        for letter in letters:
            group = groups[letter]
            if group.gate == rail or group.drain == rail:
                raise ValueError(f"group {letter} has its gate or drain on the rail {rail!r}")
            if group.drain == (group.source or rail):
                raise ValueError(f"group {letter} has its drain and source on one net {group.drain!r}")
        tracks = RowTracks.for_roles(spec.w, even_fractions(strips))
        unit = mos_fingers(kind, spec.w, spec.l, spec.nf, tracks.reach)
        row = StackRow(spec, unit, tracks, gates, 0)
        if spec.centred:
            check_centroids([spec.units], row.pitch_x, 0)
        if placed:
            below = placed[-1]
            row.y = snap(below.top + STRIP_CLEAR + TAP_WIDTH + row.heads)
        placed.append(row)
    return placed


def even_fractions(roles):
    """Each role at the middle of its equal share of the finger width."""
    return {role: (index + 0.5) / len(roles) for index, role in enumerate(roles)}


def ordered(items):
    """The items without repeats, in the order of their first appearance."""
    return list(dict.fromkeys(items))


def stack_strips(rows):
    """The tap strip above each row but the last, as y ranges."""
    strips = []
    for row in rows[:-1]:
        y1 = snap(row.top + STRIP_CLEAR)
        strips.append((y1, y1 + TAP_WIDTH))
    return strips


def stack_nets(rows, groups, rail, ports):
    """Every met2 track of each net but the rail's, as (row, y range); refuse a net that is neither joined nor a port."""
    nets = {}
    for row in rows:
        for net in row.tracks.spans:
            if net != rail:
                nets.setdefault(net, []).append((row, row.strip_track(net)))
        for net in row.gates:
            nets.setdefault(net, []).append((row, row.gate_track(net)))
    for net, tracks in nets.items():
        if len(tracks) == 1 and net not in ports:
            raise ValueError(f"net {net!r} has a single track and is not a port, so nothing would reach it")
    missing = set(ports) - set(nets) - {rail}
    if missing:
        raise ValueError(f"ports {sorted(missing)} are on no track of the stack")
    return nets


def stack_columns(nets):
    """A met3 column's x range for each net with more than one track, the first nearest the rows."""
    columns = {}
    for net, tracks in nets.items():
        if len(tracks) > 1:
            right = -STACK_FIELD_GAP - len(columns) * (STACK_COLUMN + STACK_COLUMN_SPACE)
            columns[net] = (right - STACK_COLUMN, right)
    return columns


def stack_ring_box(rows, columns):
    """The ring's inner box: around the rows and their columns."""
    left = min([-RING_MARGIN] + [x1 - RING_MARGIN for x1, _ in columns.values()])
    bottom = rows[0].y - max(RING_MARGIN, snap(rows[0].heads))
    return left, bottom, max(row.width for row in rows) + RING_MARGIN, rows[-1].top + RING_MARGIN


def place_row(draw, row, groups, rail):
    """Place the row's units with an end dummy at each side and cover them with the implants;
    return (drain, gate, source, body, w, l) of every finger."""
    fingers = []
    size = (row.spec.w, row.spec.l)
    for column, letter in enumerate(row.letters):
        draw.add(row.unit.drawing, db.Trans(column * row.pitch_x, row.y))
        for _ in range(row.spec.nf):
            if letter == DUMMY:
                fingers.append((rail, rail, rail, rail, *size))
            else:
                group = groups[letter]
                fingers.append((group.drain, group.gate, group.source or rail, rail, *size))
    for layer, enclosure in implants(row.unit.kind):
        draw.rect(layer, -enclosure, row.y - enclosure, row.width + enclosure, row.y + row.spec.w + enclosure)
    return fingers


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
    """Tie each end dummy to the tap below it in met1: its lower strips and gate bar."""
    for column in (0, len(row.letters) - 1):
        x = column * row.pitch_x
        draw.rect("met1", x - STRIP_OVERHANG, below, x + row.unit.width + STRIP_OVERHANG, row.y + 200)


def route_row(draw, row, groups, rail):
    """Run the row's met2 tracks and drop a via on every strip and every gate stub of its net."""
    unit = row.unit
    for y1, y2 in [row.strip_track(net) for net in row.tracks.spans] + [row.gate_track(net) for net in row.gates]:
        draw.rect("met2", 0, y1, row.width, y2)
    bar_left = unit.bar_x[0]
    upper_bar = unit.head_bars()[1]
    for column, letter in enumerate(row.letters):
        if letter == DUMMY:
            continue
        x = column * row.pitch_x
        group = groups[letter]
        for index in range(unit.nf + 1):
            net = (group.source or rail) if unit.strip_role(index) == "s" else group.drain
            via(draw, "via1", VIA1, x + unit.strip_x(index), row.y + row.tracks.centre(net))
        y1, y2 = row.gate_track(group.gate)
        stub_x = x + bar_left
        draw.rect("met1", stub_x, row.y + upper_bar[0], stub_x + STUB_WIDTH, y2)
        via(draw, "via1", VIA1, stub_x + STUB_WIDTH // 2, (y1 + y2) // 2)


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


def label_stack_pins(draw, nets, columns, ports, rail):
    """Label a joined port on its met3 column, and a port of one track at that track's right end."""
    for net in ports:
        if net == rail:
            continue
        if net in columns:
            x1, x2 = columns[net]
            spans = [span for _, span in nets[net]]
            pin(draw, "met3", net, x1, min(y1 for y1, _ in spans), x2, max(y2 for _, y2 in spans))
        else:
            (row, (y1, y2)), = nets[net]
            pin(draw, "met2", net, max(0, row.width - PIN_LENGTH), y1, row.width, y2)


def stack_tile(name, ports, kind, rows, groups, rail):
    """Return the drawing of a stack and its circuit, one device for every finger."""
    draw, fingers = mos_stack_array(kind, rows, groups, rail, ports)
    circuit = Circuit(name, ports)
    for drain, gate, source, body, w, l in fingers:
        circuit.device(kind, {"d": drain, "g": gate, "s": source, "b": body}, w=w, l=l)
    return draw, circuit


# Resistor array: one row of units, each group a series string between its two pins
RES_GAP = 1000
RES_WIRE = 1000
RES_TRACK_GAP = 800
RES_TRACK_SPACE = 600

# Each group rises to the far track on one side and to the near one on the other, so the two
# groups have the same risers. A string of an even count starts and ends on the lower side.
RES_TRACKS = {("A", "upper"): "far", ("B", "upper"): "near", ("A", "lower"): "near", ("B", "lower"): "far"}

RES_ENVELOPE = {
    "l": ("body length", 1000, 100000),
    "units": ("units per group", 2, 16),
}


@dataclass
class ResGroup:
    """One matched string of resistor units: the nets of its two ends."""

    start: str
    end: str


@dataclass
class ResPlan:
    """The sizes that follow from one resistor unit and the row."""

    unit: object
    row: str

    @property
    def pitch(self):
        return self.unit.w + RES_GAP

    @property
    def width(self):
        return len(self.row) * self.pitch - RES_GAP

    def centre(self, column):
        return snap(column * self.pitch + self.unit.w / 2)

    def track(self, side, order):
        """A met2 track as a y range, near or far from the heads on the upper or lower side."""
        offset = RES_TRACK_GAP + (0 if order == "near" else RES_WIRE + RES_TRACK_SPACE)
        if side == "upper":
            return self.unit.top + offset, self.unit.top + offset + RES_WIRE
        return self.unit.bottom - offset - RES_WIRE, self.unit.bottom - offset

    def end_track(self, letter, end):
        """The track on which a string's start or end leaves for its pin."""
        odd = self.row.count(letter) % 2
        side = "upper" if end == "end" and odd else "lower"
        return self.track(side, RES_TRACKS[(letter, side)])

    def strings(self):
        """Each group's columns from left to right."""
        return {letter: [c for c, name in enumerate(self.row) if name == letter] for letter in ("A", "B")}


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
    circuit = Circuit(name, ports)
    for r0, r1, body in units:
        circuit.device(res_kind(w), {"r0": r0, "r1": r1, "b": body}, l=l)
    return draw, circuit


def place_resistors(draw, plan):
    """Place every unit and cover the row with one band of psdm, npc and rpm."""
    for column in range(len(plan.row)):
        draw.add(plan.unit.drawing, db.Trans(column * plan.pitch, 0))
    res_implants(draw, 0, plan.unit.bottom, plan.width, plan.unit.top)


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


def label_string_pins(draw, plan, groups):
    """Label each string's start on the left edge and its end on the right edge, on met2."""
    for letter in ("A", "B"):
        y1, y2 = plan.end_track(letter, "start")
        pin(draw, "met2", groups[letter].start, 0, y1, RES_WIRE, y2)
        y1, y2 = plan.end_track(letter, "end")
        pin(draw, "met2", groups[letter].end, plan.width - RES_WIRE, y1, plan.width, y2)


def via2_array(draw, column, track):
    """Fill the crossing of a met3 column and a met2 track with via2 cuts."""
    (x1, x2), (y1, y2) = column, track
    draw.cuts("via2", VIA2, rule("via2.2"), x1 + rule("m3.4"), y1 + rule("via2.4"),
              x2 - rule("m3.4"), y2 - rule("via2.4"))


def via(draw, layer, size, x, y):
    """Draw one square cut centred on a point."""
    draw.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def pin(draw, metal, net, x1, y1, x2, y2):
    """Label a net on a metal with a pin shape and a text at its centre."""
    draw.rect(f"{metal}_pin", x1, y1, x2, y2)
    draw.label(f"{metal}_label", net, snap((x1 + x2) // 2), snap((y1 + y2) // 2))


def snap(value):
    return int(round(value / GRID)) * GRID
