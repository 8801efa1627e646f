"""Stack plans: rows, tracks, columns and the ring box"""

from dataclasses import dataclass

from garland.array.patterns import check_centroids
from garland.array.plans import (
    GATE_TRACK, GATE_TRACK_GAP, GATE_TRACK_SPACE, PAIR_ENVELOPE, RING_MARGIN, ROW_TAP_CLEAR, UNIT_GAP, RowTracks,
    check_ends, check_envelope, end_group, row_slots, slots_width, snap,
)
from garland.devices import mos_fingers
from garland.ring import TAP_WIDTH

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
    "dummies": PAIR_ENVELOPE["dummies"],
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
    end: object
    tracks: RowTracks
    gates: list
    y: int

    @property
    def pitch_x(self):
        return self.unit.width + UNIT_GAP

    def slots(self):
        return row_slots(self.unit, self.end, self.spec.units)

    @property
    def width(self):
        return slots_width(self.slots())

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


def plan_stack(kind, rows, groups, rail, dummies):
    """Size each row's unit, end groups and tracks and stack the rows, bottom first, a tap strip between each two."""
    check_ends(dummies)
    check_envelope(STACK_ENVELOPE, dummies=dummies)
    placed = []
    for spec in rows:
        check_envelope(STACK_ENVELOPE, w=spec.w, l=spec.l, nf=spec.nf, units=len(spec.units))
        check_row_groups(spec, groups, rail)
        strips = ordered(net for letter in spec.units for net in (groups[letter].source or rail, groups[letter].drain))
        gates = ordered(groups[letter].gate for letter in spec.units)
        check_envelope(STACK_ENVELOPE, nets=len(strips), gates=len(gates))
        row = size_row(kind, spec, RowTracks.for_roles(spec.w, even_fractions(strips)), gates, dummies)
        if placed:
            below = placed[-1]
            row.y = snap(below.top + STRIP_CLEAR + TAP_WIDTH + row.heads)
        placed.append(row)
    return placed


def check_row_groups(spec, groups, rail):
    """Refuse a letter that names no group, a gate or drain on the rail and a drain on its own source."""
    letters = set(spec.units)
    unknown = letters - set(groups)
    if unknown:
        raise ValueError(f"row {spec.units!r} holds letters {sorted(unknown)} that name no group")
    for letter in sorted(letters):
        group = groups[letter]
        if group.gate == rail or group.drain == rail:
            raise ValueError(f"group {letter} has its gate or drain on the rail {rail!r}")
        if group.drain == (group.source or rail):
            raise ValueError(f"group {letter} has its drain and source on one net {group.drain!r}")


def size_row(kind, spec, tracks, gates, dummies):
    """Draw the row's unit and end groups for its tracks; the row stands at y = 0 until it is stacked."""
    unit = mos_fingers(kind, spec.w, spec.l, spec.nf, tracks.reach)
    end = end_group(kind, spec.w, spec.l, dummies, tracks.reach)
    row = StackRow(spec, unit, end, tracks, gates, 0)
    if spec.centred:
        check_centroids([spec.units], row.pitch_x, 0)
    return row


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
