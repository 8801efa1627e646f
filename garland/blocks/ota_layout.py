"""Layout of the OTA"""

from dataclasses import dataclass

import klayout.db as db

from garland.array import VIA1, VIA2, via
from garland.blocks import ota
from garland.cells import ota_tiles
from garland.geometry import Drawing
from garland.ring import TAP_WIDTH
from garland.route import DROP_WIDTH, Pin, draw_channel, plan_channel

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
        """The outer box of the tile's ring, in block coordinates."""
        return self.trans * self.drawing.region("tap").merged().bbox()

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

    # bottom band, hung from the lower channel
    bottom_top = 0
    x_nc = -centre_of(ncascodes)
    nc_box = ncascodes.bbox().moved(db.Vector(x_nc, 0))
    x_nbias = nc_box.left - TILE_GAP - nbias.bbox().right
    x_diode = nc_box.right + TILE_GAP - diode.bbox().left
    x_degen = x_diode + diode.bbox().right + TILE_GAP - degen.bbox().left
    row_b1 = place_row([("ncascodes", ncascodes, x_nc, False), ("nbias", nbias, x_nbias, False),
                        ("diode", diode, x_diode, False), ("degen", degen, x_degen, False)], top=bottom_top)
    b1_floor = row_b1[0].box().bottom
    row_b2 = place_row([("sinks", sinks, -centre_of(sinks), False)], top=b1_floor - ROW_GAP)

    # middle band over the lower channel, the CMFB pairs mirrored about the axis
    middle_bottom = bottom_top + low
    x_pair = -centre_of(pair)
    pair_box = pair.bbox().moved(db.Vector(x_pair, 0))
    x_sense = pair_box.right + TILE_GAP - sense.bbox().left
    row_m = place_row([("pair", pair, x_pair, False), ("sense_p", sense, x_sense, False),
                       ("sense_n", sense, -x_sense, True)], bottom=middle_bottom)
    middle_top = max(item.box().top for item in row_m)

    # top band over the upper channel
    top_bottom = middle_top + high
    x_pc = -centre_of(pcascodes)
    pc_box = pcascodes.bbox().moved(db.Vector(x_pc, 0))
    x_pbias = pc_box.right + TILE_GAP - pbias.bbox().left
    row_t1 = place_row([("pcascodes", pcascodes, x_pc, False), ("pbias", pbias, x_pbias, False)], bottom=top_bottom)
    t1_roof = max(item.box().top for item in row_t1)
    row_t2 = place_row([("sources", sources, -centre_of(sources), False)], bottom=t1_roof + ROW_GAP)

    placed = {item.name: item for item in row_b1 + row_b2 + row_m + row_t1 + row_t2}
    channels = {"lower": (bottom_top, middle_bottom), "upper": (middle_top, top_bottom)}
    return placed, channels


def column(placed, net, side):
    """A drop onto a met3 column: near its lower end from below the tile, near its upper end from above."""
    metal, box, _ = placed.pin(net)
    if metal != "met3":
        raise ValueError(f"{placed.name}: {net} is on {metal}, not on a met3 column")
    x = snap((box.left + box.right) // 2)
    y = box.top - COLUMN_LAND if side == "below" else box.bottom + COLUMN_LAND
    return x, y, "met3"


def track(placed, net, x):
    """A drop onto a met2 track at a point along the tile, or back from the track's right end where
    x is negative."""
    metal, box, label = placed.pin(net)
    if metal != "met2":
        raise ValueError(f"{placed.name}: {net} is on {metal}, not on a met2 track")
    x = placed.local_x(x) if x >= 0 else box.right + x
    if not box.left + DROP_WIDTH <= x <= box.right - DROP_WIDTH:
        raise ValueError(f"{placed.name}: a drop at x = {x} misses the {net} track")
    return x, label.y, "met2"


def land(placed, net, side, x):
    """A drop onto a net's met3 column, or onto its met2 track at a point along the tile where the
    net has a single track (a net that the stack does not join)."""
    metal, _, _ = placed.pin(net)
    return column(placed, net, side) if metal == "met3" else track(placed, net, x)


def ring_pad(draw, placed, side, x):
    """Drop a via1 and a met2 pad onto the ring's side that faces the channel; return the landing."""
    ring = placed.ring()
    y = ring.top - TAP_WIDTH // 2 if side == "below" else ring.bottom + TAP_WIDTH // 2
    via(draw, "via1", VIA1, x, y)
    draw.rect("met2", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    return x, y, "met2"


def channel_pins(draw, placed, channels):
    """The pins that each channel joins, as Pin records; ring pads are drawn as they are made."""
    upper, lower = [], []

    def add(pins, net, side, landing):
        x, y, layer = landing
        pins.append(Pin(net, x, side, y, layer))

    sources, pcascodes, pbias = placed["sources"], placed["pcascodes"], placed["pbias"]
    pair, sense_p, sense_n = placed["pair"], placed["sense_p"], placed["sense_n"]
    ncascodes, sinks, diode, nbias, degen = (placed[key] for key in ("ncascodes", "sinks", "diode", "nbias", "degen"))

    # upper channel: folds, outputs, CMFB drains and the PMOS bias
    for net, drain in (("fa", "da"), ("fb", "db")):
        add(upper, net, "above", column(sources, net, "above"))
        add(upper, net, "above", column(pcascodes, net, "above"))
        add(upper, net, "below", column(pair, drain, "below"))
    for net, cascode, sense in (("outn", "oa", sense_n), ("outp", "ob", sense_p)):
        add(upper, net, "above", column(pcascodes, cascode, "above"))
        add(upper, net, "below", track(sense, "g", SENSE_GATE_X["g"]))
    for net, drain in (("cx", "dx"), ("cy", "dy")):
        add(upper, net, "above", column(pbias, net, "above"))
        for sense in (sense_n, sense_p):
            add(upper, net, "below", column(sense, drain, "below"))
    for sense in (sense_n, sense_p):
        add(upper, "vcm", "below", track(sense, "ref", SENSE_GATE_X["ref"]))
    add(upper, "vbp", "above", track(sources, "vbp", 22000))
    add(upper, "vbp", "above", column(pbias, "vbp", "above"))
    add(upper, "vcp", "above", track(pcascodes, "vcp", centre_of(pcascodes.drawing)))
    add(upper, "vcp", "above", column(pbias, "vcp", "above"))
    add(upper, "vcn", "above", track(pbias, "vcn", 4000))
    add(upper, "cmfb", "above", track(pbias, "cmfb", 20000))
    add(upper, "vdd", "above", ring_pad(draw, pbias, "above", pbias.local_x(45000)))

    # lower channel: tail, CMFB tails, outputs, sinks and the NMOS bias
    add(lower, "tail", "above", column(pair, "s", "above"))
    add(lower, "tail", "below", land(nbias, "tail", "below", -8000))
    for net, own in (("ta", "sa"), ("tb", "sb")):
        add(lower, net, "above", column(sense_p, own, "above"))
    for net, own in (("tc", "sa"), ("td", "sb")):
        add(lower, net, "above", column(sense_n, own, "above"))
    for index, net in enumerate(("ta", "tb", "tc", "td")):
        add(lower, net, "below", track(degen, net, 9000 + 700 * index))
        add(lower, net, "below", track(nbias, net, -2000 - 700 * index))
    for net, cascode in (("outn", "oa"), ("outp", "ob")):
        add(lower, net, "below", column(ncascodes, cascode, "below"))
    for net in ("sa", "sb"):
        add(lower, net, "below", column(ncascodes, net, "below"))
        add(lower, net, "below", column(sinks, net, "below"))
    add(lower, "vcn", "below", track(ncascodes, "vcn", centre_of(ncascodes.drawing)))
    add(lower, "vcn", "below", track(diode, "vcn", 6000))
    add(lower, "vcn", "below", column(nbias, "vcn", "below"))
    add(lower, "cmfb", "below", track(sinks, "cmfb", 8240))
    add(lower, "cmfb", "below", column(diode, "cmfb", "below"))
    add(lower, "vbp", "below", track(nbias, "vbp", -4800))
    add(lower, "vcp", "below", track(nbias, "vcp", -5500))
    add(lower, "vdd", "below", track(degen, "vdd", 12000))
    for tile, x in ((pair, pair.local_x(8850)), (sense_p, sense_p.local_x(9240)), (sense_n, sense_n.local_x(9240))):
        add(lower, "vss", "above", ring_pad(draw, tile, "above", x))
    add(lower, "vss", "below", ring_pad(draw, ncascodes, "below", ncascodes.local_x(-700)))

    # feedthroughs over the pair from the upper channel to the lower one
    low_top, up_bottom = channels["lower"][1], channels["upper"][0]
    for net, x in FEEDTHROUGHS.items():
        draw.rect("met3", x - DROP_WIDTH // 2, low_top, x + DROP_WIDTH // 2, up_bottom)
        add(upper, net, "below", (x, up_bottom - COLUMN_LAND, "met3"))
        add(lower, net, "above", (x, low_top + COLUMN_LAND, "met3"))
    return upper, lower


def tile_drawings(name, sizes):
    """Draw each tile of the OTA at its sizes, with the cell names that the circuit gives them."""
    drawn = {"pair": ota_tiles.input_pair_tile(f"{name}_pair", sizes.pair_units, w=sizes.pair_w, l=sizes.pair_l,
                                               nf=sizes.pair_nf)[0]}
    for key, (w, l, nf) in ota.finger_sizes(sizes).items():
        drawn[key] = ota_tiles.ota_tile(key, f"{name}_{key}", ota.TILE_UNITS, w=w, l=l, nf=nf)[0]
    for key, (drawing, _) in ota.stack_views(name, sizes).items():
        drawn[key] = drawing
    return drawn


def ota_layout(name, sizes):
    """Place the tiles in three bands, route the two channels, draw the rails and label the ports."""
    tiles = tile_drawings(name, sizes)

    # plan with roomy channels, then place again with the heights that the plans need
    heights = (40000, 40000)
    for _ in range(2):
        draw = Drawing()
        placed, channels = floorplan(tiles, heights)
        upper, lower = channel_pins(draw, placed, channels)
        plans = {"upper": plan_channel(upper, 0), "lower": plan_channel(lower, 0)}
        heights = (plans["lower"].height, plans["upper"].height)

    for item in placed.values():
        draw.place(tile_cell(name, item.name), item.drawing, item.trans)
    for key, plan in plans.items():
        draw_channel(draw, plan, channels[key][0])
    draw_rails(draw, placed)
    label_ports(draw, placed, channels)
    return draw


def tile_cell(name, key):
    return f"{name}_{key.removesuffix('_p').removesuffix('_n')}"


def draw_rails(draw, placed):
    """Draw vdd over the top band and vss under the bottom one, and strap each ring to its rail."""
    boxes = [item.box() for item in placed.values()]
    left, right = min(box.left for box in boxes), max(box.right for box in boxes)
    top, bottom = max(box.top for box in boxes) + RAIL_GAP, min(box.bottom for box in boxes) - RAIL_GAP
    draw.rect("met3", left, top, right, top + RAIL_WIDTH)
    draw.rect("met3", left, bottom - RAIL_WIDTH, right, bottom)
    draw.label("met3_label", "vdd", snap((left + right) // 2), top + RAIL_WIDTH // 2)
    draw.label("met3_label", "vss", snap((left + right) // 2), bottom - RAIL_WIDTH // 2)
    draw.rect("met3_pin", left, top, right, top + RAIL_WIDTH)
    draw.rect("met3_pin", left, bottom - RAIL_WIDTH, right, bottom)

    # straps: each from a pad on the ring's outer side to its rail
    straps = {"sources": 0, "pcascodes": 0, "pbias": 40000, "sinks": 0, "ncascodes": 0, "nbias": None,
              "diode": None, "degen": None}
    for key, x in straps.items():
        item = placed[key]
        ring = item.ring()
        if x is None:
            x = snap((ring.left + ring.right) // 2)
        upward = key in ("sources", "pcascodes", "pbias")
        y = ring.top - TAP_WIDTH // 2 if upward else ring.bottom + TAP_WIDTH // 2
        via(draw, "via1", VIA1, x, y)
        via(draw, "via2", VIA2, x, y)
        draw.rect("met2", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        if upward:
            draw.rect("met3", x - DROP_WIDTH // 2, y - PAD // 2, x + DROP_WIDTH // 2, top + RAIL_WIDTH // 2)
        else:
            draw.rect("met3", x - DROP_WIDTH // 2, bottom - RAIL_WIDTH // 2, x + DROP_WIDTH // 2, y + PAD // 2)


def label_ports(draw, placed, channels):
    """Label the inputs on stubs from the pair's gates, the outputs on their feedthroughs, vcm on
    its track and ibias on the bias stack's column."""
    pair = placed["pair"]
    for port, (gate, x, edge) in INPUTS.items():
        _, _, label = pair.pin(gate)
        y = label.y
        via(draw, "via2", VIA2, x, y)
        end = pair.box().top if edge == "top" else pair.box().bottom
        lower, upper = sorted((y, end))
        draw.rect("met3", x - DROP_WIDTH // 2, lower - PAD // 2 * (edge == "top"), x + DROP_WIDTH // 2, upper + PAD // 2 * (edge == "bottom"))
        inside = end - 2000 if edge == "top" else end + 2000
        pin(draw, port, x - DROP_WIDTH // 2, min(end, inside), x + DROP_WIDTH // 2, max(end, inside))
    low_top = channels["lower"][1]
    for port in ("outp", "outn"):
        x = FEEDTHROUGHS[port]
        pin(draw, port, x - DROP_WIDTH // 2, low_top + 2000, x + DROP_WIDTH // 2, low_top + 4000)
    x, y = vcm_landing(placed)
    pin(draw, "vcm", x - DROP_WIDTH // 2, y + 500, x + DROP_WIDTH // 2, y + 1500)
    _, box, _ = placed["nbias"].pin("ibias")
    draw.rect("met3", box.left, box.bottom, box.right, box.bottom + 2000)
    pin(draw, "ibias", box.left, box.bottom, box.right, box.bottom + 2000)


def vcm_landing(placed):
    """Where the vcm drop lands on the right CMFB pair's reference gate."""
    x, y, _ = track(placed["sense_p"], "ref", SENSE_GATE_X["ref"])
    return x, y


def pin(draw, net, x1, y1, x2, y2):
    """Label a port on met3 in the top cell."""
    draw.rect("met3_pin", x1, y1, x2, y2)
    draw.label("met3_label", net, snap((x1 + x2) // 2), snap((y1 + y2) // 2))


def snap(value):
    return int(round(value / 5)) * 5
