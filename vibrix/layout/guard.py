"""Guard rings"""

from vibrix import kit
from vibrix.layout.draw import Drawing

# Enclosures of the ring's layers, um
CUT_ENCLOSURE = 0.2
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
DEFAULT_NET = {"sub": "VSS", "nwell": "VDD"}


def _sides(box, width):
    """Return the four sides of a ring around a box, corners in the horizontal sides"""
    x0, y0, x1, y1 = box
    return [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]


def guard_ring(kind, box, width=1.0, net=None, name=None, drawing=None):
    """Draw a closed guard ring around a box

    kind "sub" is a p+ tap ring in the substrate, kind "nwell" an n+ tap ring in
    n-well. Metal covers the whole ring. Returns the drawing with the ring's port.
    """
    if kind not in kit.RING_KINDS:
        raise ValueError(f"unknown guard ring kind '{kind}', expected one of {sorted(kit.RING_KINDS)}")
    x0, y0, x1, y1 = box
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"guard ring box {box} is empty")
    if width < 2 * CUT_ENCLOSURE + kit.CUT["licon"]:
        raise ValueError(f"guard ring width {width} um leaves no room for contacts")
    net = net or DEFAULT_NET[kind]
    drawing = drawing or Drawing(name or f"guard_ring_{kind}")
    implant = kit.RING_KINDS[kind]["implant"]
    well = kit.RING_KINDS[kind]["well"]

    # Draw tap, metal and cuts side by side
    for side in _sides(box, width):
        for layer in ("tap", "li1", "met1"):
            drawing.rect(layer, *side)
        drawing.cuts("licon", *side, enclosure=CUT_ENCLOSURE)
        drawing.cuts("mcon", *side, enclosure=CUT_ENCLOSURE)

    # Draw the implant and the well around the tap
    for layer, margin in ((implant, IMPLANT_ENCLOSURE), (well, WELL_ENCLOSURE)):
        if layer is None:
            continue
        grown = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        for side in _sides(grown, width + 2 * margin):
            drawing.rect(layer, *side)

    drawing.port(net, "met1", x0 - width / 2, (y0 + y1) / 2)
    return drawing
