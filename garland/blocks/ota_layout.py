"""Layout of the OTA"""

from garland.array import VIA2, pin, via
from garland.blocks import amplifier_layout
from garland.blocks.amplifier_layout import TILE_SIZES, UPWARD, fixed_landings, middle_row, movable_landings
from garland.blocks.bands import pair_interior
from garland.blocks.drops import COLUMN_LAND, PAD, RING_END, DropPlanner, drop, pad
from garland.blocks.rails import draw_rails
from garland.geometry import Drawing
from garland.route import DROP_WIDTH, Pin, draw_channel, plan_channel

# Feedthroughs over the input pair, from the axis; each carries a net from one channel to the other
FEEDTHROUGHS = {"outn": -30000, "outp": 30000, "vdd": -20000, "vbp": -10000, "vcn": 0, "vcp": 10000, "cmfb": 20000}

# Straps from each ring next to a rail, near a block x or the ring's middle
STRAPS = {"sources": 0, "pcascodes": 0, "pbias": 40000, "sinks": 0, "ncascodes": 0, "nbias": None,
          "diode": None, "degen": None}

# Input stubs run from the pair's gate tracks to its edges: inp down from the lower track and inn
# up from the upper one, which the pair's symmetry about its gate channel makes equally long
INPUTS = {"inp": ("ga", -40000, "bottom"), "inn": ("gb", 40000, "top")}


def floorplan(tiles, channel_heights):
    """Place the three bands about the axis x = 0, the input pair on the axis of the middle one, and
    return the instances and the channels' y ranges."""
    return amplifier_layout.floorplan(tiles, channel_heights, middle_row(tiles["pair"], tiles["sense"]))


def channel_pins(draw, placed, channels):
    """Place every drop of the two channels and the feedthroughs between them; return the pins of each
    channel and the x of each feedthrough. Ring pads are drawn as they are placed."""
    planner = DropPlanner(placed, channels, TILE_SIZES)
    pair, sense_p, sense_n = placed["pair"], placed["sense_p"], placed["sense_n"]

    # columns first, since their drops cannot move
    fixed = fixed_landings(placed, [("s", "tail")])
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
    movable = movable_landings(placed, ["tail"])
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
