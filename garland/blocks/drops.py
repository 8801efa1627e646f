"""Met3 drops from the channels onto tiles"""

from dataclasses import dataclass

import klayout.db as db

from garland.array import VIA1, snap, via
from garland.ring import TAP_WIDTH
from garland.route import DROP_PITCH, DROP_WIDTH, Pin
from garland.tech import rule

# Drops land this far inside a met3 column, and a ring pad is a met2 square over one via1
COLUMN_LAND = 300
PAD = 500

# Drops keep this far from a ring's corners, and the planner tries points this far apart
RING_END = 1000
CANDIDATE_STEP = 100


@dataclass
class Landing:
    """A drop still to be placed: its net, channel and side, the x range it may take and where it ends."""

    net: str
    channel: str
    side: str
    y: int
    layer: str
    low: int
    high: int
    prefer: int
    target: object = None
    owner: str = None


def column(placed, net, side, channel):
    """A drop onto a met3 column: near its lower end from below the tile, near its upper end from above."""
    metal, box, _ = placed.pin(net)
    if metal != "met3":
        raise ValueError(f"{placed.name}: {net} is on {metal}, not on a met3 column")
    x = snap((box.left + box.right) // 2)
    y = box.top - COLUMN_LAND if side == "below" else box.bottom + COLUMN_LAND
    return Landing(net, channel, side, y, "met3", x, x, x, box, placed.name)


def track(placed, net, side, channel, x, name=None):
    """A drop onto a met2 track, near a point along the tile or back from the track's right end where
    x is negative."""
    metal, box, label = placed.pin(net)
    if metal != "met2":
        raise ValueError(f"{placed.name}: {net} is on {metal}, not on a met2 track")
    x = placed.local_x(x) if x >= 0 else box.right + x
    return Landing(name or net, channel, side, label.y, "met2", box.left + DROP_WIDTH, box.right - DROP_WIDTH, snap(x))


def land(placed, net, side, channel, x, name=None):
    """A drop onto a net's met3 column, or onto its met2 track where the net has a single track."""
    metal, _, _ = placed.pin(net)
    if metal == "met3":
        return renamed(column(placed, net, side, channel), name or net)
    return track(placed, net, side, channel, x, name)


def ring_side(placed, net, side, channel, x):
    """A drop onto a pad on the ring's side that faces the channel, near a point along the tile."""
    ring = placed.ring()
    y = ring.top - TAP_WIDTH // 2 if side == "below" else ring.bottom + TAP_WIDTH // 2
    return Landing(net, channel, side, y, "pad", ring.left + RING_END, ring.right - RING_END, snap(placed.local_x(x)))


class DropPlanner:
    """Choose the x of every met3 drop, feedthrough and strap so that none touches a tile's met3 or
    another net's wire. Inside a channel two drops on one side keep the router's drop pitch, and a
    drop keeps that pitch from the other side's drops too wherever it can, so that the router needs
    few vertical constraints.

    The sizes map a tile's key to the names of the sizes that set its columns, which the refusal of
    a column in line with another tile's met3 names.
    """

    def __init__(self, placed, channels, sizes=None):
        self.channels = channels
        self.sizes = sizes or {}
        self.obstacles = []
        for item in placed.values():
            for polygon in item.drawing.region("met3").merged().each():
                self.obstacles.append((item.name, item.trans * polygon.bbox()))
        self.wires = []
        self.claims = []

    def span(self, landing):
        """The y range of a drop between its channel's edge and its landing."""
        bottom, top = self.channels[landing.channel]
        if landing.side == "above":
            return top, landing.y + PAD // 2
        return landing.y - PAD // 2, bottom

    def blocking(self, x, span, target=None):
        """The tiles whose met3, other than the target, a met3 wire at x over the span would come too near."""
        room = wire(x, span).enlarged(rule("m3.2") - 1, 0)
        return sorted({name for name, obstacle in self.obstacles
                       if (target is None or obstacle != target) and room.overlaps(obstacle.enlarged(0, rule("m3.2") - 1))})

    def free(self, net, x, span, target, claims, strict):
        """Whether a met3 wire at x over the span keeps its spacing to everything placed so far, and
        its channel pins keep the drop pitch."""
        if self.blocking(x, span, target):
            return False
        room = wire(x, span).enlarged(rule("m3.2") - 1, 0)
        for other_net, other in self.wires:
            if other_net != net and room.overlaps(other.enlarged(0, rule("m3.2") - 1)):
                return False
        for channel, side in claims:
            for other_net, other_channel, other_side, other_x in self.claims:
                near = abs(other_x - x) < DROP_PITCH
                if other_channel != channel or not near:
                    continue
                if other_net == net and other_x != x:
                    return False
                if other_side == side and other_net != net:
                    return False
                if strict and other_side != side and other_net != net:
                    return False
        return True

    def choose(self, net, low, high, prefer, span, target=None, claims=()):
        """The free x nearest the preferred one within the range; refuse where there is none."""
        if low > high:
            raise ValueError(f"{net}: no room for a drop between x = {low} and {high} nm")
        for strict, x in candidates(low, high, prefer):
            if self.free(net, x, span, target, claims, strict):
                self.wires.append((net, wire(x, span)))
                self.claims += [(net, channel, side, x) for channel, side in claims]
                return x
        raise ValueError(f"{net}: every drop between x = {low} and {high} nm would touch another net's metal")

    def choose_twins(self, first, second, prefer):
        """The free x nearest the preferred one for the first of two drops, whose mirror image about
        x = 0 is free for the second; each drop is (net, low, high, span, target, claims). Return x."""
        net, low, high, span, target, claims = first
        other, other_low, other_high, other_span, other_target, other_claims = second
        low, high = max(low, -other_high), min(high, -other_low)
        if low > high:
            raise ValueError(f"{net} and {other}: no room for mirrored drops between x = {low} and {high} nm")
        for strict, x in candidates(low, high, prefer):
            if not self.free(net, x, span, target, claims, strict):
                continue
            mark = len(self.wires), len(self.claims)
            self.wires.append((net, wire(x, span)))
            self.claims += [(net, channel, side, x) for channel, side in claims]
            if self.free(other, -x, other_span, other_target, other_claims, strict):
                self.wires.append((other, wire(-x, other_span)))
                self.claims += [(other, channel, side, -x) for channel, side in other_claims]
                return x
            del self.wires[mark[0]:], self.claims[mark[1]:]
        raise ValueError(f"{net} and {other}: every pair of mirrored drops between x = {low} and {high} nm would "
                         f"touch another net's metal")

    def place_twins(self, first, second):
        """Place two landings' drops at mirror images about x = 0 and return their router pins."""
        drops = [(landing.net, landing.low, landing.high, self.span(landing), landing.target,
                  [(landing.channel, landing.side)]) for landing in (first, second)]
        x = self.choose_twins(*drops, first.prefer)
        return [Pin(landing.net, at, landing.side, landing.y, "met3" if landing.layer == "met3" else "met2")
                for landing, at in ((first, x), (second, -x))]

    def place(self, landing):
        """Place one landing's drop and return its router pin."""
        owner = landing.owner
        if owner and landing.low == landing.high:
            others = self.blocking(landing.low, self.span(landing), landing.target)
            if others:
                message = (f"the {landing.net} column of {owner} lies in line with met3 of {', '.join(others)}, "
                           f"so its drop can't reach the {landing.channel} channel")
                sizes = ", ".join(sorted({size for key in (owner, *others) for size in self.sizes.get(key, ())}))
                raise ValueError(f"{message}; change the sizes {sizes}" if sizes else message)
        x = self.choose(landing.net, landing.low, landing.high, landing.prefer, self.span(landing),
                        landing.target, [(landing.channel, landing.side)])
        return Pin(landing.net, x, landing.side, landing.y, "met3" if landing.layer == "met3" else "met2")


def candidates(low, high, prefer):
    """Each x to try within the range, nearest the preferred one first, as (strict, x): first keeping
    the drop pitch from the other side's drops, then not."""
    prefer = snap(min(max(prefer, low), high))
    steps = range(0, (high - low) // CANDIDATE_STEP + 2)
    for strict in (True, False):
        for step in steps:
            for x in (prefer + step * CANDIDATE_STEP, prefer - step * CANDIDATE_STEP):
                if low <= x <= high:
                    yield strict, x


def wire(x, span):
    """The box of a met3 drop at x over a y range."""
    return db.Box(x - DROP_WIDTH // 2, span[0], x + DROP_WIDTH // 2, span[1])


def drop(draw, x, span):
    """Draw a met3 drop at x over a y range."""
    draw.rect("met3", x - DROP_WIDTH // 2, span[0], x + DROP_WIDTH // 2, span[1])


def renamed(landing, net):
    """A landing on a tile's port, carrying the block's net of that port."""
    landing.net = net
    return landing


def pad(draw, x, y):
    """Drop a via1 and a met2 pad onto a ring's met1."""
    via(draw, "via1", VIA1, x, y)
    draw.rect("met2", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
