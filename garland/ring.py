"""Guard rings"""

from garland.geometry import Drawing, snap_down
from garland.tech import rule

TAP_WIDTH = 410
CONTACT_PITCH = 510

RING_KINDS = {
    "ptap": {"implant": "psdm", "enclosure": "psd.5b", "well": None},
    "ntap": {"implant": "nsdm", "enclosure": "nsd.5b", "well": "nwell"},
}


def ring_kind(kind):
    if kind not in RING_KINDS:
        raise ValueError(f"unknown ring {kind!r}: the library draws {', '.join(sorted(RING_KINDS))}")
    return RING_KINDS[kind]


def tap_bar(draw, kind, x1, y1, x2, y2):
    """Draw one straight piece of tap with its implant, li and met1 strap, without contacts."""
    implant = ring_kind(kind)["implant"]
    enclosure = rule(ring_kind(kind)["enclosure"])
    draw.rect("tap", x1, y1, x2, y2)
    draw.rect(implant, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    draw.rect("li", x1, y1, x2, y2)
    draw.rect("met1", x1, y1, x2, y2)


def tap_ring(kind, left, bottom, right, top, net):
    """Draw a closed tap loop whose inner edge is the given box, with contacts and a met1 strap."""
    ring_kind(kind)
    draw = Drawing()
    width = TAP_WIDTH
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], outer[2], bottom),      # bottom
        (outer[0], top, outer[2], outer[3]),         # top
        (outer[0], bottom, left, top),               # left
        (right, bottom, outer[2], top),              # right
    ]
    for x1, y1, x2, y2 in sides:
        tap_bar(draw, kind, x1, y1, x2, y2)

    # fill the ring with its well, so every device inside shares it
    margin = well_margin(kind)
    if margin:
        well = ring_kind(kind)["well"]
        draw.rect(well, outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)

    # contacts along each side, clear of the corners
    size = rule("licon.1")
    margin = (width - size) // 2
    for x1, y1, x2, y2 in sides[:2]:
        along(draw, x1 + width + margin, y1 + margin, x2 - width - margin, y1 + margin + size, horizontal=True)
    for x1, y1, x2, y2 in sides[2:]:
        along(draw, x1 + margin, y1 + margin, x1 + margin + size, y2 - margin, horizontal=False)
    for x1, y1 in ((outer[0], outer[1]), (outer[2] - width, outer[1]), (outer[0], outer[3] - width), (outer[2] - width, outer[3] - width)):
        for layer in ("licon", "mcon"):
            draw.rect(layer, x1 + margin, y1 + margin, x1 + margin + size, y1 + margin + size)

    draw.label("met1_label", net, snap_down(outer[0] + width // 2), snap_down((bottom + top) // 2))
    draw.rect("met1_pin", outer[0], bottom, left, top)
    return draw, outer


def well_margin(kind):
    """How far the ring's well passes its outer edge, or 0 for a ring without a well."""
    return rule("diff/tap.19") if ring_kind(kind)["well"] else 0


def tap_strip(kind, x1, y1, x2, y2):
    """Draw a straight tap strip with contacts and a met1 strap, for joining to a ring."""
    draw = Drawing()
    tap_bar(draw, kind, x1, y1, x2, y2)
    size = rule("licon.1")
    margin = (y2 - y1 - size) // 2
    along(draw, x1 + margin, y1 + margin, x2 - margin, y1 + margin + size, horizontal=True)
    return draw


def along(draw, x1, y1, x2, y2, horizontal):
    """Place licon and mcon at a fixed pitch along one side."""
    size = rule("licon.1")
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, (length - size) // CONTACT_PITCH + 1)
    span = (count - 1) * CONTACT_PITCH + size
    start = ((length - span) // 2 // 5) * 5
    for index in range(count):
        offset = start + index * CONTACT_PITCH
        if horizontal:
            box = (x1 + offset, y1, x1 + offset + size, y2)
        else:
            box = (x1, y1 + offset, x2, y1 + offset + size)
        for layer in ("licon", "mcon"):
            draw.rect(layer, *box)
