"""Bands and drops of the folded-cascode amplifier"""

import klayout.db as db

from garland.blocks.bands import ROW_GAP, TILE_GAP, Placed, centre_of, clear_of, columns_of, place_row
from garland.blocks.drops import column, land, renamed, ring_side, track

# Where drops land on the matched tiles' gate tracks, from the tile's left end
SENSE_GATE_X = {"g": 7000, "ref": 11000}

# Tiles strapped up to vdd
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


def middle_row(pair, sense):
    """The input pair on the axis and the CMFB pairs mirrored about it, as (name, drawing, x, mirrored)."""
    x_pair = -centre_of(pair)
    pair_box = pair.bbox().moved(db.Vector(x_pair, 0))
    x_sense = pair_box.right + TILE_GAP - sense.bbox().left
    return [("pair", pair, x_pair, False), ("sense_p", sense, x_sense, False), ("sense_n", sense, -x_sense, True)]


def row_columns(row):
    """The x ranges of the met3 columns of a row of (name, drawing, x, mirrored)."""
    found = []
    for _, drawing, x, mirrored in row:
        if mirrored:
            found += [(-right, -left) for left, right in columns_of(drawing, -x)]
        else:
            found += columns_of(drawing, x)
    return found


def floorplan(tiles, channel_heights, middle, stacked=()):
    """Place the three bands about the axis x = 0 and return the instances and the channels' y ranges.

    Top: the PMOS cascodes on the axis with the PMOS bias to their right, under the sources.
    Middle: the row of (name, drawing, x, mirrored) given, with the stacked tiles (name, drawing)
    turned half round on the axis above it. Bottom: the NMOS cascodes on the axis, the NMOS
    bias to their left and the diode and degeneration to their right, over the sinks.
    """
    sources, pcascodes, pbias = (tiles[key] for key in ("sources", "pcascodes", "pbias"))
    sinks, ncascodes, diode, nbias, degen = (tiles[key] for key in ("sinks", "ncascodes", "diode", "nbias", "degen"))
    low, high = channel_heights
    facing = row_columns(middle)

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

    # middle band over the lower channel, the stacked tiles over its row
    middle_bottom = bottom_top + low
    row_m = place_row(middle, bottom=middle_bottom)
    roof = max(item.box().top for item in row_m)
    for name, drawing in stacked:
        box = drawing.bbox()
        row_m += [Placed(name, drawing, db.Trans(db.Trans.R180, centre_of(drawing), roof + ROW_GAP + box.top))]
        roof = row_m[-1].box().top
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


def fixed_landings(placed, tails, joined=()):
    """The drops onto the amplifier's met3 columns, which cannot move; tails lists (pin, net) of the
    input pair's tail columns, and the sinks' columns of the nets in joined are left to the block."""
    sources, pcascodes, pbias = placed["sources"], placed["pcascodes"], placed["pbias"]
    pair, sense_p, sense_n = placed["pair"], placed["sense_p"], placed["sense_n"]
    ncascodes, sinks, diode, nbias = (placed[key] for key in ("ncascodes", "sinks", "diode", "nbias"))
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
    fixed += [renamed(column(pair, own, "above", "lower"), net) for own, net in tails]
    for sense, nets in ((sense_p, ("ta", "tb")), (sense_n, ("tc", "td"))):
        fixed += [renamed(column(sense, own, "above", "lower"), net) for own, net in zip(("sa", "sb"), nets)]
    for net in ("sa", "sb"):
        if net not in joined:
            fixed += [column(ncascodes, net, "below", "lower"), column(sinks, net, "below", "lower")]
    fixed += [column(nbias, "vcn", "below", "lower"), column(diode, "cmfb", "below", "lower")]
    return fixed


def movable_landings(placed, tails):
    """The drops onto the amplifier's met2 tracks and ring pads, each near its preferred point; tails
    lists the nets of the input pair's tails."""
    sources, pcascodes, pbias = placed["sources"], placed["pcascodes"], placed["pbias"]
    pair, sense_p, sense_n = placed["pair"], placed["sense_p"], placed["sense_n"]
    ncascodes, sinks, diode, nbias, degen = (placed[key] for key in ("ncascodes", "sinks", "diode", "nbias", "degen"))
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
    ]
    movable += [land(nbias, net, "below", "lower", -8000 - 2000 * index) for index, net in enumerate(tails)]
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
    return movable
