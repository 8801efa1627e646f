"""Layout of the OTA"""

import klayout.db as db

from garland.array import VIA2, pin, via
from garland.blocks.bands import ROW_GAP, TILE_GAP, centre_of, clear_of, columns_of, place_row
from garland.blocks.drops import (COLUMN_LAND, PAD, RING_END, DropPlanner, column, drop, land, pad, renamed,
                                  ring_side, track)
from garland.blocks.rails import draw_rails
from garland.geometry import Drawing
from garland.route import DROP_WIDTH, Pin, draw_channel, plan_channel
from garland.tech import rule

# Where drops land on the matched tiles' gate tracks, from the tile's left end
SENSE_GATE_X = {"g": 7000, "ref": 11000}

# Feedthroughs over the input pair, from the axis; each carries a net from one channel to the other
FEEDTHROUGHS = {"outn": -30000, "outp": 30000, "vdd": -20000, "vbp": -10000, "vcn": 0, "vcp": 10000, "cmfb": 20000}

# Straps from each ring next to a rail, near a block x or the ring's middle
STRAPS = {"sources": 0, "pcascodes": 0, "pbias": 40000, "sinks": 0, "ncascodes": 0, "nbias": None,
          "diode": None, "degen": None}

# Tiles strapped up to vdd, the others down to vss
UPWARD = ("sources", "pcascodes", "pbias")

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

# Input stubs run from the pair's gate tracks to its edges: inp down from the lower track and inn
# up from the upper one, which the pair's symmetry about its gate channel makes equally long
INPUTS = {"inp": ("ga", -40000, "bottom"), "inn": ("gb", 40000, "top")}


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


def channel_pins(draw, placed, channels):
    """Place every drop of the two channels and the feedthroughs between them; return the pins of each
    channel and the x of each feedthrough. Ring pads are drawn as they are placed."""
    planner = DropPlanner(placed, channels, TILE_SIZES)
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


def pair_interior(pair):
    """The x range over the pair between its met3 columns, where a stub may cross it."""
    middle = pair.box().center().x
    columns = columns_of(pair.drawing, pair.trans.disp.x)
    left = max(right for _, right in columns if right < middle)
    right = min(left for left, _ in columns if left > middle)
    return left + rule("m3.2") + DROP_WIDTH, right - rule("m3.2") - DROP_WIDTH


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
    draw_rails(draw, placed, planner, STRAPS, UPWARD)
    label_ports(draw, placed, channels, feeds, upper)
    return draw


def tile_cell(name, key):
    return f"{name}_{key.removesuffix('_p').removesuffix('_n')}"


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
