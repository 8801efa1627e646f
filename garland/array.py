"""Array compiler"""

from dataclasses import dataclass

import klayout.db as db

from garland.devices import STRIP, STRIP_MET1, mos_fingers
from garland.geometry import Drawing
from garland.ring import TAP_WIDTH, tap_ring, tap_strip
from garland.tech import GRID, rule

DUMMY = "D"

# Spacing between units, rows and the ring, in nm
UNIT_GAP = 600
DUMMY_ROW_GAP = 2400
RING_MARGIN = 1000

# Gate channel between the two matched rows: two met2 tracks above the lower row's gate bar
CHANNEL = 3500
GATE_TRACKS = ((1000, 1500), (2000, 2500))

# Row tracks in met2 over each row's diffusion, as fractions of the finger width
ROW_TRACKS = {"s": 0.2, "a": 0.5, "b": 0.8}
TRACK_WIDTH = 500

# Met3 columns over the end dummies, measured in from the array's outer edge
COLUMN_WIDTH = 1500
COLUMNS = {"d": 1000, "s": 4000}

STUB_WIDTH = 340
STRIP_OVERHANG = STRIP_MET1 // 2 - STRIP // 2
VIA1 = 150
VIA2 = 200


def common_centroid(counts):
    """Two-row common-centroid rows for two groups of equal unit count: ABBA over BAAB."""
    names = sorted(counts)
    if len(names) != 2:
        raise ValueError(f"a two-row common centroid takes two groups, got {names}")
    first, second = names
    if counts[first] != counts[second] or counts[first] % 4:
        raise ValueError(f"a two-row common centroid needs equal counts divisible by 4, got {counts}")
    quad = first + second + second + first
    flip = second + first + first + second
    repeat = counts[first] // 4
    return [quad * repeat, flip * repeat]


def centroids(rows, pitch_x, pitch_y):
    """Centroid of each group in nm; rows are listed top first."""
    sums = {}
    for row_index, row in enumerate(rows):
        y = -row_index * pitch_y
        for column, name in enumerate(row):
            if name == DUMMY:
                continue
            x = column * pitch_x
            total = sums.setdefault(name, [0, 0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {name: (sx / n, sy / n) for name, (sx, sy, n) in sums.items()}


def check_centroids(rows, pitch_x, pitch_y):
    """Refuse a pattern whose group centroids differ by more than one grid step."""
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError(f"rows of a pattern must be non-empty and of equal length, got {rows}")
    found = centroids(rows, pitch_x, pitch_y)
    if len(found) < 2:
        raise ValueError(f"a matched pattern needs two groups, got {sorted(found)}")
    names = sorted(found)
    for name in names[1:]:
        dx = found[name][0] - found[names[0]][0]
        dy = found[name][1] - found[names[0]][1]
        if abs(dx) > GRID or abs(dy) > GRID:
            raise ValueError(
                f"pattern {' / '.join(rows)}: centroid of {name} is ({dx:.0f}, {dy:.0f}) nm from "
                f"that of {names[0]}, more than one {GRID} nm grid step"
            )
    return found


@dataclass
class MosGroup:
    """One matched group: its drain and gate nets."""

    drain: str
    gate: str


def mos_pair_array(kind, w, l, nf, groups, rows, source, rail):
    """Place, tie and route a two-row matched MOS array with dummies and a tap ring.

    groups maps the letters A and B to MosGroup nets; rows holds the two matched rows, top
    first. Returns the drawing and a list of (drain, gate, source, body) for every finger.
    """
    if sorted(groups) != ["A", "B"] or len(rows) != 2:
        raise ValueError("the pair array takes groups A and B in two rows")
    for row in rows:
        if set(row) - {"A", "B"}:
            raise ValueError(f"row {row} holds a group other than A and B")
    unit = mos_fingers(kind, w, l, nf)
    pitch_x = unit.width + UNIT_GAP
    upper_y = w + CHANNEL
    check_centroids(rows, pitch_x, upper_y)

    # place the units, dummy row and end dummies included
    columns = len(rows[0]) + 2
    lower = 0
    upper = lower + upper_y
    bottom = lower - DUMMY_ROW_GAP - w
    top = upper + w + DUMMY_ROW_GAP
    placed = []
    for y, letters in ((top, DUMMY * columns), (upper, DUMMY + rows[0] + DUMMY),
                       (lower, DUMMY + rows[1] + DUMMY), (bottom, DUMMY * columns)):
        for column, letter in enumerate(letters):
            placed.append((letter, column * pitch_x, y))
    width = columns * pitch_x - UNIT_GAP

    draw = Drawing()
    fingers = []
    for letter, x, y in placed:
        draw.add(unit.drawing, db.Trans(x, y))
        for _ in range(nf):
            if letter == DUMMY:
                fingers.append((rail, rail, rail, rail))
            else:
                fingers.append((groups[letter].drain, groups[letter].gate, source, rail))

    # cover each row with one implant band and one threshold marker band
    for y in (bottom, lower, upper, top):
        for layer, enclosure in (("nsdm", rule("nsd.5a")), ("hvntm", rule("hvntm.4"))):
            draw.rect(layer, -enclosure, y - enclosure, width + enclosure, y + w + enclosure)

    # draw the ring
    inner = (-RING_MARGIN, bottom - RING_MARGIN, width + RING_MARGIN, top + w + RING_MARGIN)
    ring, outer = tap_ring("ptap", *inner, rail)
    draw.add(ring)

    # run a tap strip across each dummy row gap, so no diffusion is further than a row from a tap
    for y in (bottom + w, upper + w):
        middle = y + DUMMY_ROW_GAP // 2
        draw.add(tap_strip("ptap", inner[0], middle - TAP_WIDTH // 2, inner[2], middle + TAP_WIDTH // 2))
    enclosure = rule("hvi.2a")
    draw.rect("hvi", outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)

    # tie the dummy rows to the ring on their outer side
    left, right = -STRIP_OVERHANG, width + STRIP_OVERHANG
    draw.rect("met1", left, bottom - RING_MARGIN, right, bottom + 200)
    draw.rect("met1", left, top + w - 200, right, top + w + RING_MARGIN)

    # tie the end dummies of the matched rows: upper row on its top side, lower row on its bottom side
    for x_from, x_to in ((-RING_MARGIN, unit.width + STRIP_OVERHANG), (width - unit.width - STRIP_OVERHANG, width + RING_MARGIN)):
        draw.rect("met1", x_from, upper + w - 200, x_to, upper + w + 420)
        draw.rect("met1", x_from, lower - 420, x_to, lower + 200)

    # route the gates: stubs from the bars facing the channel to two met2 tracks
    gate_track = {"A": GATE_TRACKS[0], "B": GATE_TRACKS[1]}
    bar_low = unit.head_bars()[1][0] - w
    bar_left = sum(unit.gate_x(0)) // 2 - rule("licon.1") // 2 - rule("m1.5")
    bar_right = sum(unit.gate_x(nf - 1)) // 2 + rule("licon.1") // 2 + rule("m1.5")
    for letter, x, y in placed:
        if letter == DUMMY or y not in (lower, upper):
            continue
        track = [lower + w + edge for edge in gate_track[letter]]
        centre_y = sum(track) // 2
        if y == lower:
            stub_x = x + bar_left
            draw.rect("met1", stub_x, lower + w + bar_low, stub_x + STUB_WIDTH, track[1])
        else:
            stub_x = x + bar_right - STUB_WIDTH
            draw.rect("met1", stub_x, track[0], stub_x + STUB_WIDTH, upper - bar_low)
        centre_x = stub_x + STUB_WIDTH // 2
        draw.rect("via1", centre_x - VIA1 // 2, centre_y - VIA1 // 2, centre_x + VIA1 // 2, centre_y + VIA1 // 2)
    for letter in ("A", "B"):
        y1, y2 = (lower + w + edge for edge in gate_track[letter])
        draw.rect("met2", 0, y1, width, y2)

    # route sources and drains: met2 tracks over each row, a via on every strip of its net
    tracks = {}
    for y in (lower, upper):
        for role, fraction in ROW_TRACKS.items():
            centre = y + snap(w * fraction)
            tracks[(y, role)] = (centre - TRACK_WIDTH // 2, centre + TRACK_WIDTH // 2)
            draw.rect("met2", 0, centre - TRACK_WIDTH // 2, width, centre + TRACK_WIDTH // 2)
    for letter, x, y in placed:
        if letter == DUMMY or y not in (lower, upper):
            continue
        for index in range(nf + 1):
            role = "s" if unit.strip_role(index) == "s" else letter.lower()
            centre_y = sum(tracks[(y, role)]) // 2
            centre_x = x + unit.strip_x(index)
            draw.rect("via1", centre_x - VIA1 // 2, centre_y - VIA1 // 2, centre_x + VIA1 // 2, centre_y + VIA1 // 2)

    # join the rows in met3 columns over the end dummies: A drain and source left, B drain and source right
    column_boxes = {}
    for side, letter in (("left", "a"), ("right", "b")):
        for role, inset in (("d", COLUMNS["d"]), ("s", COLUMNS["s"])):
            x1 = inset if side == "left" else width - inset - COLUMN_WIDTH
            x2 = x1 + COLUMN_WIDTH
            draw.rect("met3", x1, lower, x2, upper + w)
            net_role = letter if role == "d" else "s"
            column_boxes[(side, role)] = (x1, x2)
            for y in (lower, upper):
                y1, y2 = tracks[(y, net_role)]
                draw.cuts("via2", VIA2, rule("via2.2"), x1 + 100, y1 + 100, x2 - 100, y2 - 100)

    # label the pins
    for net, letter in ((groups["A"].gate, "A"), (groups["B"].gate, "B")):
        y1, y2 = (lower + w + edge for edge in gate_track[letter])
        pin(draw, "met2", net, 0, y1, 2000, y2)
    for net, key in ((groups["A"].drain, ("left", "d")), (groups["B"].drain, ("right", "d")), (source, ("left", "s"))):
        x1, x2 = column_boxes[key]
        pin(draw, "met3", net, x1, lower, x2, lower + 2000)
    return draw, fingers


def pin(draw, metal, net, x1, y1, x2, y2):
    """Label a net on a metal with a pin shape and a text at its centre."""
    draw.rect(f"{metal}_pin", x1, y1, x2, y2)
    draw.label(f"{metal}_label", net, snap((x1 + x2) // 2), snap((y1 + y2) // 2))


def snap(value):
    return int(round(value / GRID)) * GRID
