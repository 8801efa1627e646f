"""Rectangles, contact arrays and labels"""

import klayout.db as db

from garland.tech import CUT_LAYERS, DBU_UM, GRID, LAYERS


class Drawing:
    """Shapes of one cell, kept per layer in integer nm."""

    def __init__(self):
        self.boxes = {}
        self.labels = []
        self.instances = []

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer!r}")
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        for value in (left, right, bottom, top):
            if value % GRID:
                raise ValueError(f"{layer} edge at {value} nm is off the {GRID} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} rectangle ({x1}, {y1}, {x2}, {y2})")
        self.boxes.setdefault(layer, []).append(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """Fill a box with a centred array of square cuts; return how many."""
        columns = max(0, (x2 - x1 + space) // (size + space))
        rows = max(0, (y2 - y1 + space) // (size + space))
        if not columns or not rows:
            raise ValueError(f"no room for a {layer} cut in ({x1}, {y1}, {x2}, {y2})")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = x1 + snap_down((x2 - x1 - width) // 2)
        bottom = y1 + snap_down((y2 - y1 - height) // 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def add(self, other, trans=None):
        """Copy another drawing in, moved by a klayout.db.Trans."""
        trans = trans or db.Trans()
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(trans * box for box in boxes)
        for layer, text, x, y in other.labels:
            point = trans * db.Point(x, y)
            self.labels.append((layer, text, point.x, point.y))

    def place(self, name, drawing, trans=None):
        """Place another drawing as an instance of a cell of its own, moved by a klayout.db.Trans."""
        self.instances.append((name, drawing, trans or db.Trans()))

    def region(self, layer):
        return db.Region(self.boxes.get(layer, []))

    def bbox(self, layers=None):
        box = db.Box()
        for layer, boxes in self.boxes.items():
            if layers is None or layer in layers:
                for item in boxes:
                    box += item
        for _, drawing, trans in self.instances:
            inner = drawing.bbox(layers)
            if not inner.empty():
                box += trans * inner
        return box

    def write(self, name, path):
        """Write the drawing and the cells it places; the output depends on the shapes alone."""
        layout = db.Layout()
        layout.dbu = DBU_UM
        self.fill(layout, layout.create_cell(name), {})
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        layout.write(str(path), options)

    def fill(self, layout, top, cells):
        """Write the shapes and labels into a cell, and each placed drawing into a cell of its own."""
        for layer in sorted(self.boxes):
            index = layout.layer(*LAYERS[layer])
            region = self.region(layer)
            if layer not in CUT_LAYERS:
                region.merge()
            for polygon in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p))):
                top.shapes(index).insert(polygon)
        for layer, text, x, y in sorted(self.labels):
            index = layout.layer(*LAYERS[layer])
            top.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        for name, drawing, trans in sorted(self.instances, key=lambda item: (item[0], str(item[2]))):
            if name not in cells:
                cells[name] = (layout.create_cell(name), drawing)
                drawing.fill(layout, cells[name][0], cells)
            elif cells[name][1] is not drawing:
                raise ValueError(f"two different drawings are placed as cell {name!r}")
            top.insert(db.CellInstArray(cells[name][0].cell_index(), trans))


def snap_down(value):
    return (value // GRID) * GRID
