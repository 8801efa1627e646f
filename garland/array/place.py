"""Placing the units"""

import klayout.db as db

from garland.array.patterns import DUMMY
from garland.devices import implants, res_implants
from garland.netlist import Circuit


def place_units(draw, plan):
    """Place every unit and end group, dummy rows included; return (letter, x, y, finger group) of each."""
    placed = []
    for y, letters in plan.placed_rows():
        for letter, x, group in plan.row_slots(letters):
            draw.add(group.drawing, db.Trans(x, y))
            placed.append((letter, x, y, group))
    return placed


def cover_rows(draw, plan):
    """Cover each row with one band of every implant and well of its finger group."""
    for y, _ in plan.placed_rows():
        for layer, enclosure in implants(plan.unit.kind):
            draw.rect(layer, -enclosure, y - enclosure, plan.width + enclosure, y + plan.w + enclosure)


def place_row(draw, row, groups, rail):
    """Place the row's units between its end groups and cover them with the implants;
    return (drain, gate, source, body, w, l) of every finger."""
    fingers = []
    size = (row.spec.w, row.spec.l)
    for letter, x, unit in row.slots():
        draw.add(unit.drawing, db.Trans(x, row.y))
        for _ in range(unit.nf):
            if letter == DUMMY:
                fingers.append((rail, rail, rail, rail, *size))
            else:
                group = groups[letter]
                fingers.append((group.drain, group.gate, group.source or rail, rail, *size))
    for layer, enclosure in implants(row.unit.kind):
        draw.rect(layer, -enclosure, row.y - enclosure, row.width + enclosure, row.y + row.spec.w + enclosure)
    return fingers


def finger_circuit(name, ports, kind, fingers):
    """A circuit of one kit device for every (drain, gate, source, body, w, l) of fingers."""
    circuit = Circuit(name, ports)
    for drain, gate, source, body, w, l in fingers:
        circuit.device(kind, {"d": drain, "g": gate, "s": source, "b": body}, w=w, l=l)
    return circuit


def place_resistors(draw, plan):
    """Place every unit and cover the row with one band of psdm, npc and rpm."""
    for column in range(len(plan.row)):
        draw.add(plan.unit.drawing, db.Trans(column * plan.pitch, 0))
    res_implants(draw, 0, plan.unit.bottom, plan.width, plan.unit.top)
