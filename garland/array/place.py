"""Placing the units"""

import klayout.db as db

from garland.array.patterns import DUMMY
from garland.devices import implants, res_implants


def place_units(draw, plan):
    """Place every unit, dummy rows and end dummies included; return (letter, x, y) of each."""
    placed = []
    rows = ((plan.top, DUMMY * plan.columns), (plan.upper, DUMMY + plan.rows[0] + DUMMY),
            (plan.lower, DUMMY + plan.rows[1] + DUMMY), (plan.bottom, DUMMY * plan.columns))
    for y, letters in rows:
        for column, letter in enumerate(letters):
            x = column * plan.pitch_x
            draw.add(plan.unit.drawing, db.Trans(x, y))
            placed.append((letter, x, y))
    return placed


def cover_rows(draw, plan):
    """Cover each row with one band of every implant and well of its finger group."""
    for y in (plan.bottom, plan.lower, plan.upper, plan.top):
        for layer, enclosure in implants(plan.unit.kind):
            draw.rect(layer, -enclosure, y - enclosure, plan.width + enclosure, y + plan.w + enclosure)


def place_row(draw, row, groups, rail):
    """Place the row's units with an end dummy at each side and cover them with the implants;
    return (drain, gate, source, body, w, l) of every finger."""
    fingers = []
    size = (row.spec.w, row.spec.l)
    for column, letter in enumerate(row.letters):
        draw.add(row.unit.drawing, db.Trans(column * row.pitch_x, row.y))
        for _ in range(row.spec.nf):
            if letter == DUMMY:
                fingers.append((rail, rail, rail, rail, *size))
            else:
                group = groups[letter]
                fingers.append((group.drain, group.gate, group.source or rail, rail, *size))
    for layer, enclosure in implants(row.unit.kind):
        draw.rect(layer, -enclosure, row.y - enclosure, row.width + enclosure, row.y + row.spec.w + enclosure)
    return fingers


def place_resistors(draw, plan):
    """Place every unit and cover the row with one band of psdm, npc and rpm."""
    for column in range(len(plan.row)):
        draw.add(plan.unit.drawing, db.Trans(column * plan.pitch, 0))
    res_implants(draw, 0, plan.unit.bottom, plan.width, plan.unit.top)
