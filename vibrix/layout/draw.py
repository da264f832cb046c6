"""Drawing helpers"""

import math

import gdstk

from vibrix import kit

GRID_UM = 0.005


def snap(value):
    """Round a coordinate to the 5 nm drawing grid"""
    return round(round(value / GRID_UM) * GRID_UM, 3)


class Drawing:
    """A gdstk cell drawn on the kit's layers, with its ports"""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = {}

    def rect(self, layer, x0, y0, x1, y1):
        """Draw a rectangle on a named layer"""
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.cell.name}: empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = kit.LAYERS[layer]
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
        self.cell.add(shape)
        return shape

    def cuts(self, layer, x0, y0, x1, y1, enclosure, pitch=None):
        """Fill a box with a centred array of square cuts"""
        size = kit.CUT[layer]
        pitch = pitch or size + kit.SPACING[layer]
        spans = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * enclosure
            count = int((room - size) // pitch + 1 + 1e-9)
            if count < 1:
                raise ValueError(f"{self.cell.name}: no room for a {layer} cut in {high - low:.3f} um")
            # Split the slack on the grid so that every cut keeps its size
            slack = room - size - (count - 1) * pitch
            start = low + enclosure + math.floor(slack / 2 / GRID_UM + 1e-6) * GRID_UM
            spans.append([start + k * pitch for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.rect(layer, x, y, x + size, y + size)
        return len(spans[0]) * len(spans[1])

    def label(self, layer, text, x, y):
        """Put a port label on a routing layer"""
        number, texttype = kit.LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def port(self, name, layer, x, y):
        """Label a port and record it"""
        self.label(layer, name, x, y)
        self.ports.setdefault(name, []).append((layer, snap(x), snap(y)))

    def mark(self, kind, box):
        """Mark a device group that needs a guard ring of a kind"""
        x0, y0, x1, y1 = box
        self.rect("mark", x0, y0, x1, y1)
        number, datatype = kit.LAYERS["mark"]
        self.cell.add(gdstk.Label(f"guard={kind}", (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=datatype))

    def layer_box(self, layer):
        """Return the bounding box of one layer, or None"""
        number, datatype = kit.LAYERS[layer]
        boxes = [shape.bounding_box() for shape in self.cell.polygons
                 if shape.layer == number and shape.datatype == datatype]
        if not boxes:
            return None
        return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))

    def abutment_box(self):
        """Return the outline that keeps each layer's keep-out inside it"""
        box = None
        for layer in kit.LAYERS:
            extent = self.layer_box(layer)
            if extent is None or layer in ("boundary", "mark"):
                continue
            keep = kit.margin(layer)
            grown = (extent[0] - keep, extent[1] - keep, extent[2] + keep, extent[3] + keep)
            box = grown if box is None else (min(box[0], grown[0]), min(box[1], grown[1]),
                                             max(box[2], grown[2]), max(box[3], grown[3]))
        if box is None:
            raise ValueError(f"{self.cell.name}: nothing drawn")

        # Round outward onto the grid
        low = [math.floor(v / GRID_UM - 1e-6) * GRID_UM for v in box[:2]]
        high = [math.ceil(v / GRID_UM + 1e-6) * GRID_UM for v in box[2:]]
        return tuple(round(v, 3) for v in low + high)

    def close(self):
        """Draw the abutment box and return it"""
        box = self.abutment_box()
        self.rect("boundary", *box)
        self.box = box
        return box
