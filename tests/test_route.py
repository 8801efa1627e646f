"""Channel router"""

import klayout.db as db
import pytest

from garland.geometry import Drawing
from garland.route import MARGIN, TRACK_PITCH, TRACK_WIDTH, Pin, draw_channel, plan_channel
from garland.tech import rule

# Pins land well clear of a channel drawn from y = 0, and an axis this far off leaves every net on the left
ABOVE_Y = 20000
BELOW_Y = -2000
FAR = 100000


def net(name, *drops, layer="met3"):
    """Pins of one net from (x, side) pairs, or (x, side, layer) triples."""
    pins = []
    for drop in drops:
        x, side = drop[:2]
        pins.append(Pin(name, x, side, ABOVE_Y if side == "above" else BELOW_Y, drop[2] if len(drop) > 2 else layer))
    return pins


def track_y(plan, net_name, bottom=0):
    return bottom + plan.height - MARGIN - TRACK_WIDTH // 2 - plan.tracks[net_name] * TRACK_PITCH


def mirrored(box, axis):
    return db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


@pytest.mark.parametrize("reverse", [False, True])
def test_overlapping_nets_take_separate_tracks(reverse):
    print(f"overlapping spans, {'reversed' if reverse else 'given'} order: separate tracks")
    pins = net("A", (0, "above"), (2000, "below")) + net("B", (1000, "above"), (3000, "below"))
    plan = plan_channel(pins[::-1] if reverse else pins, FAR)
    assert plan.tracks["A"] != plan.tracks["B"]
    assert plan.count == 2


def test_apart_nets_share_a_track():
    print("spans a micron apart: one shared track")
    pins = net("A", (0, "above"), (1000, "below")) + net("B", (2000, "above"), (3000, "below"))
    plan = plan_channel(pins, FAR)
    assert plan.tracks == {"A": 0, "B": 0}
    assert plan.height == 2 * MARGIN + TRACK_WIDTH


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("upper, lower", [("P", "Q"), ("Q", "P")])
def test_vertical_constraint_is_kept(upper, lower, reverse):
    print(f"{upper} above and {lower} below at x = 1000 nm: {upper} takes the higher track")
    pins = net(upper, (1000, "above"), (4000, "above")) + net(lower, (1000, "below"), (6000, "below"))
    plan = plan_channel(pins[::-1] if reverse else pins, FAR)
    assert plan.tracks[upper] < plan.tracks[lower]


def test_mirrored_twins_get_mirrored_tracks():
    print("twins about a 5 um axis share their left nets' tracks, leave room for a lone net and draw mirror-image met2")
    axis = 5000
    pins = (
        net("a_left", (0, "above"), (2000, "below")) + net("b_left", (1000, "above"), (3000, "below"))
        + net("a_right", (10000, "above"), (8000, "below")) + net("b_right", (9000, "above"), (7000, "below"))
        + net("c", (3800, "above"), (4500, "below"))
    )
    plan = plan_channel(pins, axis)
    assert plan.tracks["c"] == plan.tracks["a_left"]
    assert plan.tracks["a_right"] == plan.tracks["a_left"]
    assert plan.tracks["b_right"] == plan.tracks["b_left"]
    assert plan.tracks["a_left"] != plan.tracks["b_left"]

    draw = Drawing()
    draw_channel(draw, plan, 0)
    for left, left_x, right, right_x in (("a_left", 0, "a_right", 10000), ("b_left", 1000, "b_right", 9000)):
        left_box, = [box for box in draw.boxes["met2"] if box.contains(db.Point(left_x, track_y(plan, left)))]
        right_box, = [box for box in draw.boxes["met2"] if box.contains(db.Point(right_x, track_y(plan, right)))]
        assert mirrored(left_box, axis) == right_box


def test_track_count_matches_hand_count():
    print("constraint chain X over Y over Z at density two: three tracks")
    # Density is two at x = 1 um and 3 um, but X above Y at 1 um and Y above Z at 3 um chain into three tracks
    pins = (
        net("X", (0, "below"), (1000, "above")) + net("Y", (1000, "below"), (3000, "above"))
        + net("Z", (3000, "below"), (4000, "above"))
    )
    plan = plan_channel(pins, FAR)
    assert plan.tracks == {"X": 0, "Y": 1, "Z": 2}
    assert plan.height == 2 * MARGIN + 2 * TRACK_PITCH + TRACK_WIDTH


def test_axis_crossing_net_has_its_own_track():
    print("tail net across a 5 um axis: a track no other net shares")
    pins = (
        net("tail", (3000, "above"), (7000, "below")) + net("A", (0, "above"), (1000, "below"))
        + net("C", (8500, "above"), (9500, "below"))
    )
    plan = plan_channel(pins, 5000)
    others = [name for name, track in plan.tracks.items() if name != "tail"]
    assert all(plan.tracks[name] != plan.tracks["tail"] for name in others)
    assert plan.count == 3


def test_constraint_cycle_is_refused():
    print("A over B at 1 um and B over A at 3 um: refused, naming both")
    pins = net("A", (1000, "above"), (3000, "below")) + net("B", (1000, "below"), (3000, "above"))
    with pytest.raises(ValueError, match="nets A above B above A form a vertical-constraint cycle"):
        plan_channel(pins, FAR)


REFUSALS = {
    "x off the grid": (net("n", (1002, "above"), (3000, "below")), r"net n: pin x = 1002 nm is off the 5 nm grid"),
    "y off the grid": (
        [Pin("n", 1000, "above", 20003, "met3")] + net("n", (3000, "below")),
        r"net n: pin y = 20003 nm is off the 5 nm grid",
    ),
    "single pin": (net("n", (1000, "above")) + net("m", (3000, "above"), (5000, "below")), r"net n has a single pin"),
    "one pin, two nets": (
        net("m", (1000, "above"), (3000, "below")) + net("n", (1000, "above"), (5000, "below")),
        r"nets m and n share the above pin at x = 1000 nm",
    ),
    "side": (net("n", (1000, "left"), (3000, "below")), r"net n: side 'left' is neither above nor below"),
    "layer": (net("n", (1000, "above"), (3000, "below"), layer="met1"), r"net n: a drop lands on met2 or met3"),
    "drops too close": (
        net("m", (1000, "above"), (3000, "below")) + net("n", (1500, "above"), (5000, "below")),
        r"nets m and n have above drops at x = 1000 and 1500 nm, closer than the 700 nm drop pitch",
    ),
    "one net's drops off the pitch": (
        net("n", (1000, "above"), (1500, "below")),
        r"net n has drops at x = 1000 and 1500 nm, neither in line nor the 700 nm drop pitch apart",
    ),
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_refusal(case):
    print(f"refuses: {case}")
    pins, message = REFUSALS[case]
    with pytest.raises(ValueError, match=message):
        plan_channel(pins, FAR)


def test_pin_inside_the_channel_is_refused():
    print("an above pin under the channel's top edge: refused on drawing")
    plan = plan_channel([Pin("n", 1000, "above", 500, "met3")] + net("n", (3000, "below")), FAR)
    with pytest.raises(ValueError, match=r"net n: the above pin at \(1000, 500\) nm lies inside the channel"):
        draw_channel(Drawing(), plan, 0)


def test_drawing_encloses_cuts_and_parts_nets():
    print("twins, a tail and a stacked pair: cuts enclosed, met3 of each net clear of the others")
    axis = 5000
    pins = (
        net("a_left", (0, "above", "met2"), (2000, "below"))
        + net("b_left", (2000, "above"), (3000, "below", "met2"))
        + net("a_right", (10000, "above", "met2"), (8000, "below"))
        + net("b_right", (8000, "above"), (7000, "below", "met2"))
        + net("tail", (4000, "above", "met2"), (6000, "above"))
    )
    plan = plan_channel(pins, axis)
    assert plan.tracks["b_left"] < plan.tracks["a_left"]
    draw = Drawing()
    draw_channel(draw, plan, 0)

    # Check the cuts
    cuts = draw.region("via2")
    channel = db.Region(db.Box(-FAR, 0, FAR, plan.height))
    assert cuts.not_inside(draw.region("met3")).is_empty()
    assert (cuts & channel).not_inside(draw.region("met2")).is_empty()
    assert (cuts - channel).count() == sum(pin.layer == "met2" for pin in pins)

    # Check each net's met3 against the others
    met3 = draw.region("met3").merged()
    shapes = {}
    for pin in pins:
        probe = db.Region(db.Box(pin.x - 5, pin.y - 5, pin.x + 5, pin.y + 5))
        shapes.setdefault(pin.net, db.Region()).insert(met3.interacting(probe))
    for first in shapes:
        for second in shapes:
            if first < second:
                assert (shapes[first] & shapes[second]).is_empty(), (first, second)
                assert shapes[first].separation_check(shapes[second], rule("m3.2")).is_empty(), (first, second)
