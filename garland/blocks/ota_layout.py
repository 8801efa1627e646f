"""Layout of the OTA"""

from dataclasses import dataclass

import klayout.db as db

from garland.array import VIA1, VIA2, pin, snap, via
from garland.geometry import Drawing
from garland.ring import TAP_WIDTH
from garland.route import DROP_PITCH, DROP_WIDTH, Pin, draw_channel, plan_channel
from garland.tech import rule

# Spacing in nm: between tiles in a row, between the rows of a band, and around the rails
TILE_GAP = 3000
ROW_GAP = 3000
RAIL_WIDTH = 3000
RAIL_GAP = 2000

# Drops land this far inside a met3 column, and a ring pad is a met2 square over one via1
COLUMN_LAND = 300
PAD = 500

# Where drops land on the matched tiles' gate tracks, from the tile's left end
SENSE_GATE_X = {"g": 7000, "ref": 11000}

# Feedthroughs over the input pair, from the axis; each carries a net from one channel to the other
FEEDTHROUGHS = {"outn": -30000, "outp": 30000, "vdd": -20000, "vbp": -10000, "vcn": 0, "vcp": 10000, "cmfb": 20000}

# Straps from each ring next to a rail, near a block x or the ring's middle
STRAPS = {"sources": 0, "pcascodes": 0, "pbias": 40000, "sinks": 0, "ncascodes": 0, "nbias": None,
          "diode": None, "degen": None}

# The sizes of OtaSizes that set each tile's columns
TILE_SIZES = {
    "pair": ("pair_w", "pair_l", "pair_nf", "pair_units"), "sense_p": ("cmfb_w", "cmfb_l", "cmfb_nf"),
    "sense_n": ("cmfb_w", "cmfb_l", "cmfb_nf"), "sources": ("source_w", "source_l", "tail_ratio"),
    "pcascodes": ("pcascode_w", "pcascode_l", "tail_ratio"), "sinks": ("sink_w", "sink_l", "tail_ratio"),
    "ncascodes": ("ncascode_w", "ncascode_l", "tail_ratio"),
    "pbias": ("load_w", "load_l", "source_w", "source_l", "pcascode_w", "pcascode_l", "pgen_w", "pgen_l", "tail_ratio"),
    "nbias": ("nbias_w", "nbias_l", "ngen_w", "ngen_l", "tail_ratio"),
    "diode": ("sink_w", "sink_l", "ncascode_w", "ncascode_l", "tail_ratio"), "degen": ("degen_w", "degen_l"),
}

# Drops keep this far from a ring's corners, and the planner tries points this far apart
RING_END = 1000
CANDIDATE_STEP = 100
GRID_STEP = 500

# Input stubs run from the pair's gate tracks to its edges: inp down from the lower track and inn
# up from the upper one, which the pair's symmetry about its gate channel makes equally long
INPUTS = {"inp": ("ga", -40000, "bottom"), "inn": ("gb", 40000, "top")}


@dataclass
class Placed:
    """One tile instance: its drawing and where it sits in the block."""

    name: str
    drawing: Drawing
    trans: db.Trans

    def box(self):
        return self.trans * self.drawing.bbox()

    def pin(self, net):
        """The metal of a net's first label, the box of the merged shape under it and the label's point,
        in block coordinates. A gate pin's shape can be two tracks bridged at their ends, so a drop
        lands at the label's height rather than in the middle of the box."""
        for layer, text, x, y in sorted(self.drawing.labels):
            metal = layer.removesuffix("_label")
            if text == net and metal in ("met2", "met3"):
                for polygon in self.drawing.region(metal).merged().each():
                    if polygon.bbox().contains(db.Point(x, y)):
                        return metal, self.trans * polygon.bbox(), self.trans * db.Point(x, y)
        raise ValueError(f"tile {self.name} has no met2 or met3 pin labelled {net!r}")

    def ring(self):
        """The outer box of the tile's ring, in block coordinates.

        A tile without any tap is taken at its own box, so that a tile that has lost its ring still
        places and routes, and the guard ring check names it rather than the block failing to build.
        """
        taps = self.drawing.region("tap")
        return self.trans * (self.drawing.bbox() if taps.is_empty() else taps.merged().bbox())

    def local_x(self, x):
        """A block x for an x measured along the tile from its left end, mirrored with the tile."""
        return (self.trans * db.Point(x, 0)).x


def centre_of(drawing):
    """The middle of a tile's met2 tracks, which is its axis of symmetry."""
    box = drawing.region("met2").bbox()
    return (box.left + box.right) // 2


def place_row(tiles, bottom=None, top=None):
    """Place a row of (name, drawing, x, mirrored) with bottoms or tops aligned; x is the tile's origin."""
    placed = []
    for name, drawing, x, mirrored in tiles:
        box = drawing.bbox()
        y = bottom - box.bottom if bottom is not None else top - box.top
        trans = db.Trans(db.Trans.M90, x, y) if mirrored else db.Trans(x, y)
        placed.append(Placed(name, drawing, trans))
    return placed


def floorplan(tiles, channel_heights):
    """Place the three bands about the axis x = 0 and return the instances and the channels' y ranges.

    Top: the PMOS cascodes on the axis with the PMOS bias to their right, under the sources.
    Middle: the input pair on the axis between the two CMFB pairs, mirrored. Bottom: the NMOS
    cascodes on the axis, the NMOS bias to their left and the diode and degeneration to their
    right, over the sinks.
    """
    pair, sense, sources, pcascodes = (tiles[key] for key in ("pair", "sense", "sources", "pcascodes"))
    sinks, ncascodes, diode, nbias, degen, pbias = (tiles[key] for key in ("sinks", "ncascodes", "diode", "nbias", "degen", "pbias"))
    low, high = channel_heights

    # middle band: the pair on the axis and the CMFB pairs mirrored about it
    x_pair = -centre_of(pair)
    pair_box = pair.bbox().moved(db.Vector(x_pair, 0))
    x_sense = pair_box.right + TILE_GAP - sense.bbox().left
    middle = [("pair", pair, x_pair, False), ("sense_p", sense, x_sense, False), ("sense_n", sense, -x_sense, True)]
    facing = columns_of(pair, x_pair) + columns_of(sense, x_sense) + [(-right, -left) for left, right in columns_of(sense, x_sense)]

    # bottom band, hung from the lower channel, its side tiles clear of the sinks' and the middle band's columns
    bottom_top = 0
    x_nc = -centre_of(ncascodes)
    nc_box = ncascodes.bbox().moved(db.Vector(x_nc, 0))
    x_sinks = -centre_of(sinks)
    blocked = columns_of(sinks, x_sinks) + facing
    x_nbias = clear_of(nbias, nc_box.left - TILE_GAP - nbias.bbox().right, blocked, -1)
    x_diode = clear_of(diode, nc_box.right + TILE_GAP - diode.bbox().left, blocked, 1)
    x_degen = clear_of(degen, x_diode + diode.bbox().right + TILE_GAP - degen.bbox().left, blocked, 1)
    row_b1 = place_row([("ncascodes", ncascodes, x_nc, False), ("nbias", nbias, x_nbias, False),
                        ("diode", diode, x_diode, False), ("degen", degen, x_degen, False)], top=bottom_top)
    b1_floor = min(item.box().bottom for item in row_b1)
    row_b2 = place_row([("sinks", sinks, x_sinks, False)], top=b1_floor - ROW_GAP)

    # middle band over the lower channel
    middle_bottom = bottom_top + low
    row_m = place_row(middle, bottom=middle_bottom)
    middle_top = max(item.box().top for item in row_m)

    # top band over the upper channel, the PMOS bias clear of the sources' and the middle band's columns
    top_bottom = middle_top + high
    x_pc = -centre_of(pcascodes)
    pc_box = pcascodes.bbox().moved(db.Vector(x_pc, 0))
    x_sources = -centre_of(sources)
    x_pbias = clear_of(pbias, pc_box.right + TILE_GAP - pbias.bbox().left, columns_of(sources, x_sources) + facing, 1)
    row_t1 = place_row([("pcascodes", pcascodes, x_pc, False), ("pbias", pbias, x_pbias, False)], bottom=top_bottom)
    t1_roof = max(item.box().top for item in row_t1)
    row_t2 = place_row([("sources", sources, x_sources, False)], bottom=t1_roof + ROW_GAP)

    placed = {item.name: item for item in row_b1 + row_b2 + row_m + row_t1 + row_t2}
    channels = {"lower": (bottom_top, middle_bottom), "upper": (middle_top, top_bottom)}
    return placed, channels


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


def columns_of(drawing, x):
    """The x ranges of a tile's met3 columns with the tile's origin at x."""
    return [(box.left + x, box.right + x) for box in (polygon.bbox() for polygon in drawing.region("met3").merged().each())]


def clear_of(drawing, x, blocked, direction):
    """Move a tile's origin outwards from x until its met3 keeps a drop's room from every blocked x
    range, through which drops from the row beyond pass."""
    room = DROP_WIDTH + 2 * rule("m3.2")
    while True:
        clash = [(left, right) for left, right in columns_of(drawing, x)
                 for low, high in blocked if left < high + room and low - room < right]
        if not clash:
            return x
        x += direction * GRID_STEP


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
    few vertical constraints."""

    def __init__(self, placed, channels):
        self.channels = channels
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
        prefer = snap(min(max(prefer, low), high))
        steps = range(0, (high - low) // CANDIDATE_STEP + 2)
        for strict in (True, False):
            for step in steps:
                for x in (prefer + step * CANDIDATE_STEP, prefer - step * CANDIDATE_STEP):
                    if low <= x <= high and self.free(net, x, span, target, claims, strict):
                        self.wires.append((net, wire(x, span)))
                        self.claims += [(net, channel, side, x) for channel, side in claims]
                        return x
        raise ValueError(f"{net}: every drop between x = {low} and {high} nm would touch another net's metal")

    def place(self, landing):
        """Place one landing's drop and return its router pin."""
        owner = landing.owner
        if owner and landing.low == landing.high:
            others = self.blocking(landing.low, self.span(landing), landing.target)
            if others:
                sizes = ", ".join(sorted({size for key in (owner, *others) for size in TILE_SIZES[key]}))
                raise ValueError(f"the {landing.net} column of {owner} lies in line with met3 of {', '.join(others)}, "
                                 f"so its drop can't reach the {landing.channel} channel; change the sizes {sizes}")
        x = self.choose(landing.net, landing.low, landing.high, landing.prefer, self.span(landing),
                        landing.target, [(landing.channel, landing.side)])
        return Pin(landing.net, x, landing.side, landing.y, "met3" if landing.layer == "met3" else "met2")


def channel_pins(draw, placed, channels):
    """Place every drop of the two channels and the feedthroughs between them; return the pins of each
    channel and the x of each feedthrough. Ring pads are drawn as they are placed."""
    planner = DropPlanner(placed, channels)
    sources, pcascodes, pbias = placed["sources"], placed["pcascodes"], placed["pbias"]
    pair, sense_p, sense_n = placed["pair"], placed["sense_p"], placed["sense_n"]
    ncascodes, sinks, diode, nbias, degen = (placed[key] for key in ("ncascodes", "sinks", "diode", "nbias", "degen"))

    # columns first, since their drops cannot move
    fixed = []
    for net, drain in (("fa", "da"), ("fb", "db")):
        fixed += [column(sources, net, "above", "upper"), column(pcascodes, net, "above", "upper")]
        fixed.append(renamed(column(pair, drain, "below", "upper"), net))
    for net, cascode in (("outn", "oa"), ("outp", "ob")):
        fixed.append(renamed(column(pcascodes, cascode, "above", "upper"), net))
        fixed.append(renamed(column(ncascodes, cascode, "below", "lower"), net))
    for net, drain in (("cx", "dx"), ("cy", "dy")):
        fixed.append(column(pbias, net, "above", "upper"))
        fixed += [renamed(column(sense, drain, "below", "upper"), net) for sense in (sense_n, sense_p)]
    fixed += [column(pbias, "vbp", "above", "upper"), column(pbias, "vcp", "above", "upper")]
    fixed.append(renamed(column(pair, "s", "above", "lower"), "tail"))
    for sense, nets in ((sense_p, ("ta", "tb")), (sense_n, ("tc", "td"))):
        fixed += [renamed(column(sense, own, "above", "lower"), net) for own, net in zip(("sa", "sb"), nets)]
    for net in ("sa", "sb"):
        fixed += [column(ncascodes, net, "below", "lower"), column(sinks, net, "below", "lower")]
    fixed += [column(nbias, "vcn", "below", "lower"), column(diode, "cmfb", "below", "lower")]
    pins = {"upper": [], "lower": []}
    for landing in fixed:
        pins[landing.channel].append(planner.place(landing))

    # input stubs over the pair's inner rows, clear of its columns
    inner = pair_interior(pair)
    feeds = {}
    for port, (_, prefer, _) in INPUTS.items():
        feeds[port] = planner.choose(port, inner[0], inner[1], prefer, input_stub(pair, port)[1])

    # feedthroughs across the middle band, over a tile's inner rows or between tiles
    band = [item.box() for item in (pair, sense_p, sense_n)]
    low, high = min(box.left for box in band) + RING_END, max(box.right for box in band) - RING_END
    span = (channels["lower"][1], channels["upper"][0])
    for net, prefer in FEEDTHROUGHS.items():
        x = planner.choose(net, low, high, prefer, span, claims=[("upper", "below"), ("lower", "above")])
        feeds[net] = x
        drop(draw, x, span)
        pins["upper"].append(Pin(net, x, "below", channels["upper"][0] - COLUMN_LAND, "met3"))
        pins["lower"].append(Pin(net, x, "above", channels["lower"][1] + COLUMN_LAND, "met3"))

    # tracks and ring pads, each near its preferred point
    movable = [
        track(sense_n, "g", "below", "upper", SENSE_GATE_X["g"], "outn"),
        track(sense_p, "g", "below", "upper", SENSE_GATE_X["g"], "outp"),
        track(sense_n, "ref", "below", "upper", SENSE_GATE_X["ref"], "vcm"),
        track(sense_p, "ref", "below", "upper", SENSE_GATE_X["ref"], "vcm"),
        track(sources, "vbp", "above", "upper", 22000),
        track(pcascodes, "vcp", "above", "upper", centre_of(pcascodes.drawing)),
        track(pbias, "vcn", "above", "upper", 4000),
        track(pbias, "cmfb", "above", "upper", 20000),
        ring_side(pbias, "vdd", "above", "upper", 45000),
        land(nbias, "tail", "below", "lower", -8000),
    ]
    for index, net in enumerate(("ta", "tb", "tc", "td")):
        movable += [track(degen, net, "below", "lower", 9000 + 700 * index),
                    track(nbias, net, "below", "lower", -2000 - 700 * index)]
    movable += [
        track(ncascodes, "vcn", "below", "lower", centre_of(ncascodes.drawing)),
        track(diode, "vcn", "below", "lower", 6000),
        track(sinks, "cmfb", "below", "lower", 8240),
        track(nbias, "vbp", "below", "lower", -4800),
        track(nbias, "vcp", "below", "lower", -5500),
        track(degen, "vdd", "below", "lower", 12000),
    ]
    movable += [ring_side(tile, "vss", "above", "lower", x) for tile, x in ((pair, 8850), (sense_p, 9240), (sense_n, 9240))]
    movable.append(ring_side(ncascodes, "vss", "below", "lower", -700))
    for landing in movable:
        found = planner.place(landing)
        if landing.layer == "pad":
            pad(draw, found.x, found.y)
        pins[landing.channel].append(found)
    return pins["upper"], pins["lower"], feeds, planner


def input_stub(pair, port):
    """The y of an input's gate track and the y range of its stub from there to the pair's edge."""
    gate, _, edge = INPUTS[port]
    _, _, label = pair.pin(gate)
    if edge == "top":
        return label.y, (label.y - PAD // 2, pair.box().top)
    return label.y, (pair.box().bottom, label.y + PAD // 2)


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


def pair_interior(pair):
    """The x range over the pair between its met3 columns, where a stub may cross it."""
    middle = pair.box().center().x
    columns = columns_of(pair.drawing, pair.trans.disp.x)
    left = max(right for _, right in columns if right < middle)
    right = min(left for left, _ in columns if left > middle)
    return left + rule("m3.2") + DROP_WIDTH, right - rule("m3.2") - DROP_WIDTH


def pad(draw, x, y):
    """Drop a via1 and a met2 pad onto a ring's met1."""
    via(draw, "via1", VIA1, x, y)
    draw.rect("met2", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


def ota_layout(name, tiles):
    """Place the tiles' drawings in three bands, route the two channels, draw the rails and label the ports."""

    # plan with roomy channels, then place again with the heights that the plans need
    heights = (40000, 40000)
    for _ in range(2):
        draw = Drawing()
        placed, channels = floorplan(tiles, heights)
        upper, lower, feeds, planner = channel_pins(draw, placed, channels)
        plans = {"upper": plan_channel(upper, 0), "lower": plan_channel(lower, 0)}
        heights = (plans["lower"].height, plans["upper"].height)

    for item in placed.values():
        draw.place(tile_cell(name, item.name), item.drawing, item.trans)
    for key, plan in plans.items():
        draw_channel(draw, plan, channels[key][0])
    draw_rails(draw, placed, planner)
    label_ports(draw, placed, channels, feeds, upper)
    return draw


def tile_cell(name, key):
    return f"{name}_{key.removesuffix('_p').removesuffix('_n')}"


def draw_rails(draw, placed, planner):
    """Draw vdd over the top band and vss under the bottom one, and strap each ring to its rail."""
    boxes = [item.box() for item in placed.values()]
    left, right = min(box.left for box in boxes), max(box.right for box in boxes)
    top, bottom = max(box.top for box in boxes) + RAIL_GAP, min(box.bottom for box in boxes) - RAIL_GAP
    for net, y in (("vdd", top), ("vss", bottom - RAIL_WIDTH)):
        draw.rect("met3", left, y, right, y + RAIL_WIDTH)
        pin(draw, "met3", net, left, y, right, y + RAIL_WIDTH)

    # straps: each from a pad on the ring's outer side to its rail
    for key, prefer in STRAPS.items():
        item = placed[key]
        ring = item.ring()
        upward = key in ("sources", "pcascodes", "pbias")
        y = ring.top - TAP_WIDTH // 2 if upward else ring.bottom + TAP_WIDTH // 2
        span = (y - PAD // 2, top + RAIL_WIDTH // 2) if upward else (bottom - RAIL_WIDTH // 2, y + PAD // 2)
        x = planner.choose("vdd" if upward else "vss", ring.left + RING_END, ring.right - RING_END,
                           prefer if prefer is not None else snap(ring.center().x), span)
        pad(draw, x, y)
        via(draw, "via2", VIA2, x, y)
        drop(draw, x, span)


def label_ports(draw, placed, channels, feeds, upper):
    """Label the inputs on stubs from the pair's gates, the outputs on their feedthroughs, vcm on
    its drop to the right CMFB pair and ibias on the bias stack's column."""
    pair = placed["pair"]
    for port, (_, _, edge) in INPUTS.items():
        (y, span), x = input_stub(pair, port), feeds[port]
        via(draw, "via2", VIA2, x, y)
        drop(draw, x, span)
        end = span[1] if edge == "top" else span[0]
        inside = end - 2000 if edge == "top" else end + 2000
        pin(draw, "met3", port, x - DROP_WIDTH // 2, min(end, inside), x + DROP_WIDTH // 2, max(end, inside))
    low_top = channels["lower"][1]
    for port in ("outp", "outn"):
        x = feeds[port]
        pin(draw, "met3", port, x - DROP_WIDTH // 2, low_top + 2000, x + DROP_WIDTH // 2, low_top + 4000)
    vcm = max((found for found in upper if found.net == "vcm"), key=lambda found: found.x)
    pin(draw, "met3", "vcm", vcm.x - DROP_WIDTH // 2, vcm.y + 500, vcm.x + DROP_WIDTH // 2, vcm.y + 1500)
    _, box, _ = placed["nbias"].pin("ibias")
    draw.rect("met3", box.left, box.bottom, box.right, box.bottom + 2000)
    pin(draw, "met3", "ibias", box.left, box.bottom, box.right, box.bottom + 2000)
