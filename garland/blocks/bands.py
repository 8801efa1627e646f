"""Tiles placed in bands"""

from dataclasses import dataclass

import klayout.db as db

from garland.geometry import Drawing
from garland.route import DROP_WIDTH
from garland.tech import rule

# Spacing in nm between tiles in a row and between the rows of a band
TILE_GAP = 3000
ROW_GAP = 3000

# Step in nm by which a side tile moves outwards
GRID_STEP = 500


@dataclass
class Placed:
    """One tile instance: its drawing and where it sits in the block."""

    name: str
    drawing: Drawing
    trans: db.Trans

    def box(self):
        return self.trans * self.drawing.bbox()

    def pin(self, net):
        """The metal of a net's first label, the box of the merged shape under it and the label's point,
        in block coordinates. A gate pin's shape can be two tracks bridged at their ends, so a drop
        lands at the label's height rather than in the middle of the box."""
        for layer, text, x, y in sorted(self.drawing.labels):
            metal = layer.removesuffix("_label")
            if text == net and metal in ("met2", "met3"):
                for polygon in self.drawing.region(metal).merged().each():
                    if polygon.bbox().contains(db.Point(x, y)):
                        return metal, self.trans * polygon.bbox(), self.trans * db.Point(x, y)
        raise ValueError(f"tile {self.name} has no met2 or met3 pin labelled {net!r}")

    def ring(self):
        """The outer box of the tile's ring, in block coordinates.

        A tile without any tap is taken at its own box, so that a tile that has lost its ring still
        places and routes, and the guard ring check names it rather than the block failing to build.
        """
        taps = self.drawing.region("tap")
        return self.trans * (self.drawing.bbox() if taps.is_empty() else taps.merged().bbox())

    def local_x(self, x):
        """A block x for an x measured along the tile from its left end, mirrored with the tile."""
        return (self.trans * db.Point(x, 0)).x


def centre_of(drawing):
    """The middle of a tile's met2 tracks, which is its axis of symmetry."""
    box = drawing.region("met2").bbox()
    return (box.left + box.right) // 2


def place_row(tiles, bottom=None, top=None):
    """Place a row of (name, drawing, x, mirrored) with bottoms or tops aligned; x is the tile's origin."""
    placed = []
    for name, drawing, x, mirrored in tiles:
        box = drawing.bbox()
        y = bottom - box.bottom if bottom is not None else top - box.top
        trans = db.Trans(db.Trans.M90, x, y) if mirrored else db.Trans(x, y)
        placed.append(Placed(name, drawing, trans))
    return placed


def columns_of(drawing, x):
    """The x ranges of a tile's met3 columns with the tile's origin at x."""
    return [(box.left + x, box.right + x) for box in (polygon.bbox() for polygon in drawing.region("met3").merged().each())]


def clear_of(drawing, x, blocked, direction):
    """Move a tile's origin outwards from x until its met3 keeps a drop's room from every blocked x
    range, through which drops from the row beyond pass."""
    room = DROP_WIDTH + 2 * rule("m3.2")
    while True:
        clash = [(left, right) for left, right in columns_of(drawing, x)
                 for low, high in blocked if left < high + room and low - room < right]
        if not clash:
            return x
        x += direction * GRID_STEP


def pair_interior(pair):
    """The x range over a placed pair between its met3 columns, where a drop may cross it."""
    middle = pair.box().center().x
    columns = columns_of(pair.drawing, pair.trans.disp.x)
    left = max(right for _, right in columns if right < middle)
    right = min(left for left, _ in columns if left > middle)
    return left + rule("m3.2") + DROP_WIDTH, right - rule("m3.2") - DROP_WIDTH
