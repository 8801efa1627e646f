"""Channel router"""

from dataclasses import dataclass
from itertools import combinations

from garland.array import VIA2, via
from garland.tech import GRID, rule

SIDES = ("above", "below")
METALS = ("met2", "met3")

# Tracks in met2 and drops in met3, in nm
TRACK_WIDTH = 400
DROP_WIDTH = 400
TRACK_PITCH = 600
MARGIN = 400
DROP_PITCH = DROP_WIDTH + rule("m3.2")

# Each crossing cut sits off the track's centre line toward its pin, as far as the met2 enclosure allows.
# An above drop one track over a below drop at the same x then ends 390 nm from it, where centred cuts
# would leave 270 nm, under the met3 spacing.
VIA_SHIFT = TRACK_WIDTH // 2 - VIA2 // 2 - rule("via2.4")
DROP_END = VIA2 // 2 + rule("m3.4")


@dataclass(frozen=True)
class Pin:
    """One landing of a net beside the channel, reached by a met3 drop at x."""

    net: str
    x: int
    side: str
    y: int
    layer: str


@dataclass(frozen=True)
class ChannelPlan:
    """Pins, mirror axis and the track of each net, 0 being the top track."""

    pins: tuple
    axis: int
    tracks: dict
    count: int
    height: int


@dataclass
class Entity:
    """What the left-edge pass places: one net, or a net and its mirrored twin."""

    nets: tuple
    pins: list
    left: int
    right: int
    crossing: bool

    @property
    def name(self):
        return "/".join(self.nets)


def plan_channel(pins, axis):
    """Give each net a met2 track by the constrained left-edge rule, folded about the mirror axis."""
    if (2 * axis) % GRID:
        raise ValueError(f"mirror axis at {axis} nm does not mirror the {GRID} nm grid onto itself")
    pins = tuple(dict.fromkeys(pins))
    entities = make_entities(net_pins(pins), axis)
    over = vertical_constraints(entities)
    placed = left_edge(entities, over)
    tracks = {net: placed[i] for i, entity in enumerate(entities) for net in entity.nets}
    count = max(placed) + 1
    height = 2 * MARGIN + (count - 1) * TRACK_PITCH + TRACK_WIDTH
    return ChannelPlan(pins, axis, tracks, count, height)


def net_pins(pins):
    """Group the pins by net, refusing a pin that no drop can land on."""
    nets = {}
    owners = {}
    for pin in pins:
        if pin.side not in SIDES:
            raise ValueError(f"net {pin.net}: side {pin.side!r} is neither above nor below")
        if pin.layer not in METALS:
            raise ValueError(f"net {pin.net}: a drop lands on met2 or met3, not on {pin.layer}")
        for name, value in (("x", pin.x), ("y", pin.y)):
            if value % GRID:
                raise ValueError(f"net {pin.net}: pin {name} = {value} nm is off the {GRID} nm grid")
        owner = owners.setdefault((pin.x, pin.side), pin.net)
        if owner != pin.net:
            raise ValueError(f"nets {owner} and {pin.net} share the {pin.side} pin at x = {pin.x} nm")
        nets.setdefault(pin.net, []).append(pin)
    if not nets:
        raise ValueError("a channel needs at least one net")
    for net, found in nets.items():
        if len(found) < 2:
            raise ValueError(f"net {net} has a single pin, at x = {found[0].x} nm, and needs no channel")
    return nets


def make_entities(nets, axis):
    """Pair each right-hand net with its left-hand mirror image and fold every span onto the left half."""
    mirror = 2 * axis

    def halves(found):
        return {(pin.x > axis) - (pin.x < axis) for pin in found}

    def image(found, flip):
        return tuple(sorted((pin.side, mirror - pin.x if flip else pin.x, pin.y, pin.layer) for pin in found))

    # Find the twins
    lefts = {image(nets[net], False): net for net in sorted(nets) if halves(nets[net]) == {-1}}
    twins = {}
    for net in sorted(nets):
        partner = lefts.get(image(nets[net], True)) if halves(nets[net]) == {1} else None
        if partner:
            twins[partner] = net

    # Fold the spans
    entities = []
    for net in sorted(set(nets) - set(twins.values())):
        members = (net, twins[net]) if net in twins else (net,)
        found = [pin for member in members for pin in nets[member]]
        folded = [min(pin.x, mirror - pin.x) for pin in found]
        crossing = {-1, 1} <= halves(nets[net])
        entities.append(Entity(members, found, min(folded), axis if crossing else max(folded), crossing))
    return entities


def vertical_constraints(entities):
    """List for each entity the entities that must take a higher track, refusing drops no order can part."""
    over = [set() for _ in entities]
    drops = [(i, pin) for i, entity in enumerate(entities) for pin in entity.pins]
    for (i, first), (j, second) in combinations(drops, 2):
        if abs(first.x - second.x) >= DROP_PITCH:
            continue

        # Drops of one net run in line or a pitch apart, since a narrower gap breaks the met3 spacing
        if first.net == second.net:
            if first.x != second.x:
                raise ValueError(
                    f"net {first.net} has drops at x = {first.x} and {second.x} nm, neither in line nor "
                    f"the {DROP_PITCH} nm drop pitch apart"
                )
            continue

        if first.side == second.side:
            raise ValueError(
                f"nets {first.net} and {second.net} have {first.side} drops at x = {first.x} and "
                f"{second.x} nm, closer than the {DROP_PITCH} nm drop pitch"
            )
        if i == j:
            raise ValueError(
                f"twin nets {first.net} and {second.net} share a track, and their drops at x = {first.x} "
                f"and {second.x} nm are closer than the {DROP_PITCH} nm drop pitch"
            )
        upper, lower = (i, j) if first.side == "above" else (j, i)
        over[lower].add(upper)
    return over


def left_edge(entities, over):
    """Fill tracks from the top, each with the leftmost entities whose constraining entities are placed."""
    order = sorted(range(len(entities)), key=lambda i: (entities[i].left, entities[i].name))
    space = rule("m2.2")
    track = {}
    count = 0
    while len(track) < len(entities):
        spans = []
        for i in order:
            entity = entities[i]
            if i in track or not all(j in track and track[j] < count for j in over[i]):
                continue
            if entity.crossing and spans:
                continue
            low = entity.left - DROP_WIDTH // 2
            high = entity.right + DROP_WIDTH // 2
            if any(low < other_high + space and other_low < high + space for other_low, other_high in spans):
                continue
            track[i] = count
            spans.append((low, high))

            # An axis-crossing net keeps its track to itself
            if entity.crossing:
                break
        if not spans:
            raise ValueError(constraint_cycle(entities, over, track))
        count += 1
    return [track[i] for i in range(len(entities))]


def constraint_cycle(entities, over, track):
    """Name the nets of one vertical-constraint cycle among the entities left unplaced."""
    path = [min(i for i in range(len(entities)) if i not in track)]
    while True:
        step = min(j for j in over[path[-1]] if j not in track)
        if step in path:
            loop = path[path.index(step):] + [step]
            break
        path.append(step)
    chain = " above ".join(entities[i].name for i in reversed(loop))
    return f"nets {chain} form a vertical-constraint cycle, which the router does not break with a dogleg"


def draw_channel(draw, plan, bottom):
    """Draw the planned tracks, drops and via2 cuts with the channel's lower edge at bottom."""
    if bottom % GRID:
        raise ValueError(f"channel bottom at {bottom} nm is off the {GRID} nm grid")
    top = bottom + plan.height

    # Check the pins clear the channel
    nets = {}
    for pin in plan.pins:
        if (pin.side == "above" and pin.y < top) or (pin.side == "below" and pin.y > bottom):
            raise ValueError(
                f"net {pin.net}: the {pin.side} pin at ({pin.x}, {pin.y}) nm lies inside the channel "
                f"from y = {bottom} to {top} nm"
            )
        nets.setdefault(pin.net, []).append(pin)

    for net in sorted(nets):
        found = sorted(nets[net], key=lambda pin: (pin.x, pin.side, pin.y))
        y = top - MARGIN - TRACK_WIDTH // 2 - plan.tracks[net] * TRACK_PITCH

        # Draw the track
        draw.rect("met2", found[0].x - DROP_WIDTH // 2, y - TRACK_WIDTH // 2,
                  found[-1].x + DROP_WIDTH // 2, y + TRACK_WIDTH // 2)

        # Draw the drops and their cuts
        cuts = set()
        for pin in found:
            toward = 1 if pin.side == "above" else -1
            cut = y + toward * VIA_SHIFT
            draw.rect("met3", pin.x - DROP_WIDTH // 2, cut - toward * DROP_END,
                      pin.x + DROP_WIDTH // 2, pin.y + toward * DROP_END)
            if pin.x not in cuts:
                via(draw, "via2", VIA2, pin.x, cut)
                cuts.add(pin.x)
            if pin.layer == "met2":
                via(draw, "via2", VIA2, pin.x, pin.y)
