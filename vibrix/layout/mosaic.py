"""Abutment mosaic of the primitives"""

from vibrix import kit
from vibrix.layout.draw import Drawing, snap

# Test cell of each primitive of the library, in mosaic order
PRIMITIVES = (
    "mim_array_small",
    "guard_ring_sub",
    "guard_ring_nwell",
    "res_string_ref",
    "mos_pair_nfet",
    "mos_pair_pfet",
    "mos_mirror_nfet",
    "mos_mirror_pfet",
    "reference_buffer",
)

# Net that every primitive ties to the substrate, which joins all its pieces
SUBSTRATE_NET = "VSS"

# Space between the row and the column, um
GAP_UM = 10.0


def sequence(names):
    """Return a walk that puts every ordered pair of names side by side once

    The walk is an Euler circuit of the complete directed graph with loops, so
    it holds n * n + 1 places for n names and every pair (a, b), a == b too,
    appears once as neighbours a then b.
    """
    names = list(names)
    if not names:
        raise ValueError("mosaic: no primitives to place")
    if len(set(names)) != len(names):
        raise ValueError(f"mosaic: primitives repeat in {names}")

    # Walk unused edges, splicing closed loops in (Hierholzer)
    unused = {name: list(reversed(names)) for name in names}
    stack = [names[0]]
    walk = []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def net_name(prefix, net):
    """Name a primitive's net in the mosaic, substrate nets shared"""
    return net if net == SUBSTRATE_NET else f"{prefix}_{net}"


def places(names):
    """Return (prefix, primitive, direction) for every place of the row and the column"""
    walk = sequence(names)
    row = [(f"R{k}", name, "row") for k, name in enumerate(walk)]
    column = [(f"C{k}", name, "column") for k, name in enumerate(walk)]
    return row + column


def _copy_shifted(source, target, dx, dy, prefix):
    """Copy a drawing's shapes and renamed labels into the mosaic"""
    boundary = kit.LAYERS["boundary"]
    for polygon in source.cell.polygons:
        if (polygon.layer, polygon.datatype) == boundary:
            continue
        target.cell.add(polygon.copy().translate(dx, dy))
    for label in source.cell.labels:
        moved = label.copy()
        moved.origin = (label.origin[0] + dx, label.origin[1] + dy)
        if label.layer != kit.LAYERS["mark"][0]:
            moved.text = net_name(prefix, label.text)
        target.cell.add(moved)
    for net, spots in source.ports.items():
        for layer, x, y in spots:
            target.ports.setdefault(net_name(prefix, net), []).append((layer, x + dx, y + dy))


def mosaic(spec, drawings, names=PRIMITIVES, name="abutment_mosaic"):
    """Draw every primitive beside every other, in both orders, along each side

    drawings maps a primitive's name to a function of the spec that returns its
    closed drawing. The row joins right sides to left sides with the boxes'
    centres level, and the column joins top sides to bottom sides with their
    centres aligned, so two neighbours touch only along their abutment boxes.
    Returns the closed drawing and, for every place, its prefix, primitive,
    direction and abutment box in the mosaic.
    """
    cells = {primitive: drawings[primitive](spec) for primitive in names}
    layout = places(names)
    top = Drawing(name)
    placed = []

    # Lay the row out left to right
    x = 0.0
    for prefix, primitive, direction in layout:
        if direction != "row":
            continue
        x0, y0, x1, y1 = cells[primitive].box
        dx, dy = snap(x - x0), snap(-(y0 + y1) / 2)
        _copy_shifted(cells[primitive], top, dx, dy, prefix)
        placed.append((prefix, primitive, direction, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
        x += x1 - x0
    row_bottom = min(snap(-(c.box[3] - c.box[1]) / 2) for c in cells.values())

    # Stack the column downward below the row
    y = row_bottom - GAP_UM
    for prefix, primitive, direction in layout:
        if direction != "column":
            continue
        x0, y0, x1, y1 = cells[primitive].box
        dx, dy = snap(-(x0 + x1) / 2), snap(y - y1)
        _copy_shifted(cells[primitive], top, dx, dy, prefix)
        placed.append((prefix, primitive, direction, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
        y -= y1 - y0
    top.close()
    return top, placed
