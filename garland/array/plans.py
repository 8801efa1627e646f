"""Array plans: spacings, envelopes and row tracks"""

from dataclasses import dataclass

from garland.array.patterns import DUMMY
from garland.devices import MOS_KINDS, STRIP, STRIP_INSET, STRIP_MET1, mos_fingers
from garland.ring import TAP_WIDTH
from garland.tech import GRID, rule, snap_up

# Spacing between units, rows and the ring, in nm
UNIT_GAP = 600
DUMMY_ROW_GAP = 2400
RING_MARGIN = 1000

# Least clearance from a row's gate heads and bars to a tap, where the heads reach far out
ROW_TAP_CLEAR = 200

# Gate channel between the two matched rows: a met2 track a group, clear of both rows' gate bars
GATE_TRACK = 500
GATE_TRACK_GAP = 580
GATE_TRACK_SPACE = 500

# Row tracks in met2 over each row: spread over a wide finger, packed at least pitch on a narrow one.
# A row whose groups have sources of their own carries a fourth track, t, for the source of B.
ROW_TRACKS = {"s": 0.2, "a": 0.5, "b": 0.8}
SPLIT_TRACKS = {"s": 0.125, "a": 0.375, "b": 0.625, "t": 0.875}
TRACK_WIDTH = 500
NARROW_TRACK = 280

# Dummy fingers at each row end, the default of every MOS tile
DUMMY_FINGERS = 2

# Met3 columns at the row ends, measured in from the array's outer edge
COLUMN_WIDTH = 1500
COLUMNS = {"d": 1000, "s": 3000}

# Row and gate tracks run past the array's edges, so that a via on an edge strip keeps its met2 enclosure
TRACK_END = 100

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
    "dummies": ("dummy fingers at each row end", 0, 4),
}


def check_ends(dummies, dummy_rows=False):
    """Refuse a dummy count that is not a whole number, and a dummy row choice that is not True or False."""
    if isinstance(dummies, bool) or not isinstance(dummies, int):
        raise ValueError(f"dummy fingers at each row end dummies = {dummies!r} must be a whole number")
    if not isinstance(dummy_rows, bool):
        raise ValueError(f"dummy rows dummy_rows = {dummy_rows!r} must be True or False")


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


def end_group(kind, w, l, dummies, reach):
    """The finger group that ends a row, or None where a row ends in no dummy finger."""
    return mos_fingers(kind, w, l, dummies, reach) if dummies else None


def row_slots(unit, end, letters, pad=0):
    """Each unit of a row from the left as (letter, x, finger group): an end group, the units, an end group."""
    pitch = unit.width + UNIT_GAP
    start = pad + (end.width + UNIT_GAP if end else 0)
    slots = [(letter, start + column * pitch, unit) for column, letter in enumerate(letters)]
    if end:
        slots = [(DUMMY, pad, end)] + slots + [(DUMMY, start + len(letters) * pitch, end)]
    return slots


def slots_width(slots):
    _, x, group = slots[-1]
    return x + group.width


@dataclass
class PairPlan:
    """The sizes that follow from one unit: pitches, rows and the gate channel."""

    unit: object
    end: object
    tracks: RowTracks
    rows: list
    source_roles: dict
    dummy_rows: bool = False
    drain_roles: dict = None

    def __post_init__(self):
        if self.drain_roles is None:
            self.drain_roles = {letter: letter.lower() for letter in self.source_roles}

    @property
    def letters(self):
        """The matched groups in the order of their gate tracks, from the lower row up."""
        return sorted(self.source_roles)

    @property
    def w(self):
        return self.unit.w

    @property
    def pitch_x(self):
        return self.unit.width + UNIT_GAP

    @property
    def pad(self):
        """Room left empty at each row end where the rows alone are too short for the four met3 columns."""
        least = 2 * (COLUMNS["s"] + COLUMN_WIDTH) + rule("m3.2")
        rows = slots_width(row_slots(self.unit, self.end, self.rows[0]))
        return max(0, snap_up(-(-(least - rows) // 2)))

    def row_slots(self, letters):
        return row_slots(self.unit, self.end, letters, self.pad)

    def placed_rows(self):
        """Each row's y and letters from the top, dummy rows included where the tile asks for them."""
        rows = [(self.upper, self.rows[0]), (self.lower, self.rows[1])]
        if self.dummy_rows:
            blank = DUMMY * len(self.rows[0])
            rows = [(self.top, blank)] + rows + [(self.bottom, blank)]
        return rows

    @property
    def gate_tracks(self):
        """Each group's gate track, as a y range above the lower row's diffusion."""
        first = self.unit.bar_reach + GATE_TRACK_GAP
        pitch = GATE_TRACK + GATE_TRACK_SPACE
        return {letter: (first + index * pitch, first + index * pitch + GATE_TRACK)
                for index, letter in enumerate(self.letters)}

    def gate_track(self, letter):
        """One group's gate track as a y range in the array."""
        return tuple(self.lower + self.w + edge for edge in self.gate_tracks[letter])

    @property
    def channel(self):
        tracks = len(self.letters)
        return 2 * self.unit.bar_reach + 2 * GATE_TRACK_GAP + tracks * GATE_TRACK + (tracks - 1) * GATE_TRACK_SPACE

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
        """Gap between the outermost row and the ring above or below it."""
        return max(RING_MARGIN, snap(self.heads))

    @property
    def bottom(self):
        return self.lower - self.dummy_gap - self.w

    @property
    def top(self):
        return self.upper + self.w + self.dummy_gap

    @property
    def outer(self):
        """The lower edge of the lowest row and the upper edge of the highest."""
        if self.dummy_rows:
            return self.bottom, self.top + self.w
        return self.lower, self.upper + self.w

    @property
    def width(self):
        return slots_width(self.row_slots(self.rows[0])) + self.pad


def snap(value):
    return int(round(value / GRID)) * GRID
