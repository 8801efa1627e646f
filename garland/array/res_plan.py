"""Resistor array plans"""

from dataclasses import dataclass

from garland.array.plans import snap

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

# A ladder: one string of units in sections, each section ending in a tap, placed in string order.
# Its units may be longer than the array's, for the feedback divider's 125 kOhm units of 0.35 um.
LADDER_ENVELOPE = {
    "l": ("body length", 1000, 130000),
    "units": ("units in the string", 4, 64),
    "sections": ("sections", 2, 8),
}


def check_ladder(sections):
    """Refuse sections that the row cannot place symmetrically about its centre.

    sections is a list of (units, tap) from the start of the string, the last tap being its end.
    The counts must read the same from both ends, so that every tap pair lies about the centre.
    """
    sizes = [units for units, _ in sections]
    if len(sizes) % 2:
        raise ValueError(f"sections = {len(sizes)}: a ladder takes an even count of sections, to have a centre")
    for index, units in enumerate(sizes):
        if units < 1:
            raise ValueError(f"section {index + 1} holds {units} units, where each section needs at least one")
    for index, (units, mirror) in enumerate(zip(sizes, reversed(sizes))):
        if units != mirror:
            raise ValueError(f"section {index + 1} holds {units} units against {mirror} in section "
                             f"{len(sizes) - index}, its mirror about the centre")
    if sections[-1][1] is None:
        raise ValueError("the last section must end in the string's end port")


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
