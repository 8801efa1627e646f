"""Layout of the VGA"""

import klayout.db as db

from garland.array import VIA2, pin, snap, via
from garland.blocks import amplifier_layout
from garland.blocks.amplifier_layout import TILE_SIZES, UPWARD, fixed_landings, middle_row, movable_landings
from garland.blocks.bands import Placed, centre_of, pair_interior
from garland.blocks.drops import COLUMN_LAND, PAD, RING_END, DropPlanner, Landing, column, drop, pad, ring_side
from garland.blocks.rails import draw_rails
from garland.geometry import Drawing
from garland.ring import TAP_WIDTH
from garland.route import DROP_PITCH, DROP_WIDTH, Pin, draw_channel, plan_channel

# Feedthroughs over the two pairs and the divider, each net with its twin at the mirror image, from the axis
FEEDTHROUGHS = {("outn", "outp"): -30000, ("vdd", None): -20000, ("vbp", None): -10000, ("vcn", None): 0,
                ("vcp", None): 10000, ("cmfb", None): 20000}

# Feedthroughs of the switches' outputs across the sink band, from the axis
SINK_FEEDTHROUGHS = {("xp", "xn"): -3000}

# Straps from each ring next to a rail, near a block x or the ring's middle
STRAPS = {"sources": 0, "pcascodes": 0, "pbias": 40000, "ladder": 0}

# The sinks' drain columns lie under the cascodes' source columns, and each pair is joined by a
# straight met3 run rather than through the lower channel
SINK_JOINS = ("sa", "sb")
JOIN_OVERLAP = 300

# The signal pair's gates take the switches' outputs, the feedback pair's the divider's taps
SIGNAL_GATES = {"xp": "sp", "xn": "sn"}
SIGNAL_GATE_X = -4000
FEEDBACK_GATES = {"fbp": "fp", "fbn": "fn"}

# The vss strap from the divider's ring down to the pairs' ring, from the axis
DIVIDER_STRAP = 8000

# Ports at the block's edges: (channel, side, edge, step in from the edge); the edge is -1 for left
EDGE_PORTS = {
    "outn": ("upper", "below", -1, 0), "outp": ("upper", "below", 1, 0), "vcm": ("upper", "above", 1, 1),
    "ibias": ("lower", "above", -1, 0),
    "sel0": ("bottom", "above", -1, 0), "sel1": ("bottom", "below", -1, 1),
    "sel2": ("bottom", "above", -1, 2), "sel3": ("bottom", "below", -1, 3),
    "inp": ("taps", "below", -1, 0), "inn": ("taps", "below", 1, 0),
}

# Room between the outermost tile and the edge ports, and the length of a port's stub past its channel
EDGE_GAP = 2000
STUB = 1500

TAPS = ("inp", "inn", "p6", "n6", "p12", "n12", "p18", "n18")
CHANNELS = ("upper", "lower", "bottom", "taps")


def floorplan(tiles, heights):
    """Place the amplifier's three bands with the two pairs on the middle axis and the divider turned
    half round over them, so that each output's string lies on its own side, then the switches and
    the ladder upside down in a fourth band under the sinks. Return the instances and the y range
    of each channel."""
    middle = middle_row(tiles["pair"], tiles["sense"])
    stacked = [("divider", tiles["divider"])]
    placed, channels = amplifier_layout.floorplan(tiles, (heights["lower"], heights["upper"]), middle, stacked)

    # switches under the bottom channel, the ladder under the tap channel
    floor = min(item.box().bottom for item in placed.values())
    channels["bottom"] = (floor - heights["bottom"], floor)
    switches = tiles["switches"]
    y = channels["bottom"][0] - switches.bbox().top
    placed["switches"] = Placed("switches", switches, db.Trans(-centre_of(switches), y))
    floor = placed["switches"].box().bottom
    channels["taps"] = (floor - heights["taps"], floor)
    ladder = tiles["ladder"]
    y = channels["taps"][0] + ladder.bbox().bottom
    placed["ladder"] = Placed("ladder", ladder, db.Trans(db.Trans.M0, -centre_of(ladder), y))
    return placed, channels


def spot(placed, net, side, channel):
    """A drop onto the middle of a small met2 pad."""
    metal, box, label = placed.pin(net)
    if metal != "met2":
        raise ValueError(f"{placed.name}: {net} is on {metal}, not on a met2 pad")
    x = snap(box.center().x)
    return Landing(net, channel, side, label.y, "met2", x, x, x)


def segment(placed, net, side, channel):
    """A drop onto a met2 segment, near its label."""
    metal, box, label = placed.pin(net)
    if metal != "met2":
        raise ValueError(f"{placed.name}: {net} is on {metal}, not on a met2 segment")
    return Landing(net, channel, side, label.y, "met2", box.left + DROP_WIDTH, box.right - DROP_WIDTH, snap(label.x))


def edge_x(placed):
    """The x of the edge ports on the right; the left ones mirror it."""
    boxes = [item.box() for item in placed.values()]
    return snap(max(max(-box.left, box.right) for box in boxes) + EDGE_GAP)


def edge_pin(net, channels, edge):
    """The router pin of an edge port: a stub out of its channel at the block's edge."""
    channel, side, sign, step = EDGE_PORTS[net]
    bottom, top = channels[channel]
    x = sign * (edge - step * DROP_PITCH)
    y = top + STUB if side == "above" else bottom - STUB
    return Pin(net, x, side, y, "met3")


def channel_pins(draw, placed, channels):
    """Place every drop of the four channels and the feedthroughs between them; return the pins of each
    channel, the x of each feedthrough and the planner. Ring pads are drawn as they are placed."""
    planner = DropPlanner(placed, channels, TILE_SIZES)
    pair, divider, switches, ladder = (placed[key] for key in ("pair", "divider", "switches", "ladder"))
    pins = {key: [] for key in CHANNELS}

    # columns and pads first, since their drops cannot move
    fixed = fixed_landings(placed, [("ts", "tail"), ("tf", "tail2")], joined=SINK_JOINS)
    fixed += [spot(divider, net, "below", "upper") for net in ("outp", "outn")]
    fixed += [spot(ladder, net, "below", "taps") for net in TAPS]
    for landing in fixed:
        pins[landing.channel].append(planner.place(landing))

    # feedback taps straight down from the divider onto the feedback pair's gate tracks
    feeds = {}
    for net, gate in FEEDBACK_GATES.items():
        _, box, _ = divider.pin(net)
        _, _, label = pair.pin(gate)
        x = snap(box.center().x)
        feeds[net] = planner.choose(net, x, x, x, (label.y - PAD // 2, box.center().y + PAD // 2))

    # edge ports, clear of every tile
    edge = edge_x(placed)
    for net in EDGE_PORTS:
        found = edge_pin(net, channels, edge)
        channel, side, _, _ = EDGE_PORTS[net]
        bottom, top = channels[channel]
        span = (bottom, found.y + PAD) if side == "above" else (found.y - PAD, top)
        planner.choose(net, found.x, found.x, found.x, span, claims=[(channel, side)])
        pins[channel].append(found)
    pins["lower"].append(planner.place(column(placed["nbias"], "ibias", "below", "lower")))

    # signal gates up from the lower channel over the pairs' inner rows
    inner = pair_interior(pair)
    gates = []
    for net, gate in SIGNAL_GATES.items():
        _, _, label = pair.pin(gate)
        gates.append(Landing(net, "lower", "above", label.y, "met2", inner[0], inner[1], SIGNAL_GATE_X))
    pins["lower"] += planner.place_twins(*gates)

    # the sinks' joins to the cascodes
    for net, box in sink_joins(placed):
        planner.wires.append((net, box))

    # feedthroughs across the middle band, over a tile's inner rows or between tiles
    band = [item.box() for item in (pair, placed["sense_p"], placed["sense_n"], divider)]
    feeds.update(feedthroughs(draw, planner, pins, channels, band, FEEDTHROUGHS, ("lower", "upper")))

    # feedthroughs of the switches' outputs across the sink band
    band = [placed[key].box() for key in ("sinks", "ncascodes")]
    feeds.update(feedthroughs(draw, planner, pins, channels, band, SINK_FEEDTHROUGHS, ("bottom", "lower")))

    # twin tracks and segments at mirror images, each pair near the left one's preferred point
    movable = movable_landings(placed, ["tail", "tail2"])
    outputs = {landing.net: landing for landing in movable if landing.net in ("outn", "outp")}
    movable = [landing for landing in movable if landing.net not in outputs]
    twins = [(outputs["outn"], outputs["outp"]), (segment(switches, "xp", "below", "bottom"),
                                                  segment(switches, "xn", "below", "bottom"))]
    twins += [(segment(switches, net, "above", "taps"), segment(switches, twin, "above", "taps"))
              for net, twin in zip(TAPS[::2], TAPS[1::2])]
    for first, second in twins:
        for landing, found in zip((first, second), planner.place_twins(first, second)):
            pins[landing.channel].append(found)

    # tracks, segments and ring pads, each near its preferred point
    movable.append(ring_side(placed["nbias"], "vss", "below", "lower", 2000))
    movable += [ring_side(placed[key], "vss", "above", "bottom", 2000) for key in ("sinks", "nbias", "diode", "degen")]
    movable += [segment(switches, f"sel{index}", "below", "bottom") for index in range(4)]
    movable += [ring_side(switches, "vss", "below", "bottom", 1000), ring_side(switches, "vss", "above", "taps", 1000),
                ring_side(ladder, "vss", "below", "taps", 2000)]
    for landing in movable:
        found = planner.place(landing)
        if landing.layer == "pad":
            pad(draw, found.x, found.y)
        pins[landing.channel].append(found)
    return pins, feeds, planner


def feedthroughs(draw, planner, pins, channels, band, prefer, between):
    """Run a met3 feedthrough for each net across a band from the lower channel to the upper one of
    between, near its preferred x, and one for its twin at the mirror image; return the x of each."""
    below, above = between
    low, high = min(box.left for box in band) + RING_END, max(box.right for box in band) - RING_END
    span = (channels[below][1], channels[above][0])
    claims = [(above, "below"), (below, "above")]
    found = {}
    for (net, twin), x in prefer.items():
        if twin:
            x = planner.choose_twins((net, low, high, span, None, claims), (twin, low, high, span, None, claims), x)
            found[net], found[twin] = x, -x
        else:
            found[net] = planner.choose(net, low, high, x, span, claims=claims)
    for net, x in found.items():
        drop(draw, x, span)
        pins[above].append(Pin(net, x, "below", channels[above][0] - COLUMN_LAND, "met3"))
        pins[below].append(Pin(net, x, "above", channels[below][1] + COLUMN_LAND, "met3"))
    return found


def vga_layout(name, tiles):
    """Place the tiles' drawings in four bands, route the four channels, draw the rails and label the ports."""

    # plan with roomy channels, then place again until the plans fit their channels
    heights = {key: 40000 for key in CHANNELS}
    for _ in range(4):
        draw = Drawing()
        placed, channels = floorplan(tiles, heights)
        pins, feeds, planner = channel_pins(draw, placed, channels)
        plans = {key: plan_channel(pins[key], 0) for key in CHANNELS}
        needed = {key: plan.height for key, plan in plans.items()}
        if needed == heights:
            break
        heights = needed
    else:
        raise ValueError(f"the channel heights do not settle: {heights}")

    for item in placed.values():
        draw.place(tile_cell(name, item.name), item.drawing, item.trans)
    for key, plan in plans.items():
        draw_channel(draw, plan, channels[key][0])
    edge = edge_x(placed)
    draw_rails(draw, placed, planner, STRAPS, UPWARD, (-edge - DROP_WIDTH // 2, edge + DROP_WIDTH // 2))
    join_feedback(draw, placed, feeds)
    join_sinks(draw, placed)
    strap_divider(draw, placed, planner)
    label_ports(draw, channels, edge)
    return draw


def tile_cell(name, key):
    if key == "pair":
        return f"{name}_pairs"
    return f"{name}_{key.removesuffix('_p').removesuffix('_n')}"


def join_feedback(draw, placed, feeds):
    """Drop each divider tap onto its feedback gate track, with a via2 at both ends."""
    divider, pair = placed["divider"], placed["pair"]
    for net, gate in FEEDBACK_GATES.items():
        _, box, _ = divider.pin(net)
        _, _, label = pair.pin(gate)
        x, top = feeds[net], box.center().y
        via(draw, "via2", VIA2, x, top)
        via(draw, "via2", VIA2, x, label.y)
        drop(draw, x, (label.y - PAD // 2, top + PAD // 2))


def join_sinks(draw, placed):
    """Join each sink column to the cascode column above it by a met3 run over their common x range."""
    for _, box in sink_joins(placed):
        draw.rect("met3", box.left, box.bottom, box.right, box.top)


def sink_joins(placed):
    """The met3 run from each sink column up to the cascode column of its net, as (net, box)."""
    found = []
    for net in SINK_JOINS:
        _, upper, _ = placed["ncascodes"].pin(net)
        _, lower, _ = placed["sinks"].pin(net)
        left, right = max(upper.left, lower.left), min(upper.right, lower.right)
        if right - left < JOIN_OVERLAP:
            raise ValueError(f"the {net} columns of the sinks and the cascodes share {max(0, right - left)} nm of x, "
                             f"under the {JOIN_OVERLAP} nm that a straight join needs; change the sizes "
                             f"{', '.join(sorted(set(TILE_SIZES['sinks'] + TILE_SIZES['ncascodes'])))}")
        found.append((net, db.Box(left, lower.top - COLUMN_LAND, right, upper.bottom + COLUMN_LAND)))
    return found


def strap_divider(draw, placed, planner):
    """Strap the divider's ring to the pairs' ring below it in met3."""
    upper, lower = placed["divider"].ring(), placed["pair"].ring()
    low = max(upper.left, lower.left) + RING_END
    high = min(upper.right, lower.right) - RING_END
    top, bottom = upper.bottom + TAP_WIDTH // 2, lower.top - TAP_WIDTH // 2
    x = planner.choose("vss", low, high, DIVIDER_STRAP, (bottom - PAD // 2, top + PAD // 2))
    for y in (top, bottom):
        pad(draw, x, y)
        via(draw, "via2", VIA2, x, y)
    drop(draw, x, (bottom - PAD // 2, top + PAD // 2))


def label_ports(draw, channels, edge):
    """Label each signal port on its stub at the block's edge, out of its channel."""
    for net in EDGE_PORTS:
        found = edge_pin(net, channels, edge)
        channel, side, _, _ = EDGE_PORTS[net]
        bottom, top = channels[channel]
        y1, y2 = (top, found.y) if side == "above" else (found.y, bottom)
        pin(draw, "met3", net, found.x - DROP_WIDTH // 2, y1, found.x + DROP_WIDTH // 2, y2)
