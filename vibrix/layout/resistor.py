"""Resistor string of res_high_po units"""

import math
from dataclasses import dataclass

from vibrix.layout.draw import Drawing, snap
from vibrix.layout.guard import guard_ring
from vibrix.spec import GRID_UM

# Unit geometry, um, with the body along y
HEAD_UM = 2.08
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_BORDER = 0.08
SLOT_SPACE = 0.52
GAP_UM = 0.5
MCON_ENCLOSURE = 0.06

# Enclosures of the resistor's implant and marker layers over all poly, um
RPM_ENCLOSURE = 0.2
PSDM_ENCLOSURE = 0.2
NPC_ENCLOSURE = 0.1

# Head and body terms of the kit's res_high_po model
HEAD_OHM = 345.8312
HEAD_WIDTH_UM = 0.1558
BODY_LENGTH_UM = 0.247
BODY_WIDTH_UM = -0.001
NARROW_WIDTH_UM = 0.69
NARROW_SLOPE = 0.0672
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM_C = 30.0


@dataclass(frozen=True)
class Corner:
    """Kit parameters of res_high_po at one sign-off corner"""

    name: str
    sheet_shift_ohm: float
    head_scale: float
    width_shift_um: float
    temp_c: float


# Sign-off corners of the res_high_po model
# The body's width shift is the kit's sw_polycd times 2e6, which adds 11 nm at ss and takes 11 nm at ff.
CORNERS = {
    "tt": Corner("tt", 0.0, 1.0, 0.0, 27.0),
    "ss_hot": Corner("ss_hot", 45.0, 1.125, 0.011, 125.0),
    "ff_cold": Corner("ff_cold", -48.0, 0.875, -0.011, -40.0),
}


@dataclass(frozen=True)
class Tap:
    """A node between two units of the string"""

    node: int
    lower: int
    upper: int
    side: str
    x: float
    y: float
    port: str | None


# Hand calculation


def unit_ohm(width, length, sheet_ohm, corner=CORNERS["tt"]):
    """Return one unit's resistance by the kit's model, head and body

    length is the drawn POLYRES length, which is the l that Magic extracts.
    """
    effective = width + BODY_WIDTH_UM + corner.width_shift_um - NARROW_SLOPE * max(NARROW_WIDTH_UM - width, 0.0)
    head = HEAD_OHM * corner.head_scale / (effective + HEAD_WIDTH_UM)
    rise = corner.temp_c - TNOM_C
    body = (sheet_ohm + corner.sheet_shift_ohm) * (length + BODY_LENGTH_UM) / effective
    return head + body * (1 + TC1 * rise + TC2 * rise * rise)


def string_figures(width, lengths, sheet_ohm, taps, corner=CORNERS["tt"]):
    """Return the string's resistance and the ratio of each tap to the top

    lengths holds the units from VSS up and taps maps a name to its node, the
    count of units below it.
    """
    if not lengths:
        raise ValueError("string has no units")
    units = [unit_ohm(width, length, sheet_ohm, corner) for length in lengths]
    total = sum(units)
    ratios = {}
    for name, node in taps.items():
        if not 0 < node < len(units):
            raise ValueError(f"tap {name} at node {node} is not inside a string of {len(units)} units")
        ratios[name] = sum(units[:node]) / total
    return total, ratios


def spec_figures(spec, corner=CORNERS["tt"], lengths=None):
    """Return the resistance and the VR_AD and VR_CM ratios of a spec's string"""
    string = spec["string"]
    if lengths is None:
        lengths = [string["unit_length_um"]] * string["units"]
    taps = {"VR_AD": string["vr_ad_tap"], "VR_CM": string["vr_cm_tap"]}
    return string_figures(string["unit_width_um"], lengths, string["sheet_ohm"], taps, corner)


def unit_length_for(total_ohm, units, width, sheet_ohm, corner=CORNERS["tt"]):
    """Return the unit length on the grid that gives a total resistance

    The unit's resistance is linear in its length, so two points give the length.
    """
    wanted = total_ohm / units
    short = unit_ohm(width, 0.0, sheet_ohm, corner)
    slope = unit_ohm(width, 1.0, sheet_ohm, corner) - short
    return snap((wanted - short) / slope)


# Layout


def _slots(drawing, x0, x1, y0):
    """Draw the licon slots of one head across the unit's width"""
    room = x1 - x0 - 2 * SLOT_BORDER
    count = int((room - SLOT_WIDTH) // (SLOT_WIDTH + SLOT_SPACE) + 1 + 1e-9)
    pitch = SLOT_WIDTH + SLOT_SPACE
    start = x0 + SLOT_BORDER + (room - SLOT_WIDTH - (count - 1) * pitch) / 2
    for k in range(count):
        left = math.floor((start + k * pitch) / GRID_UM + 1e-6) * GRID_UM
        drawing.rect("licon", left, y0, left + SLOT_WIDTH, y0 + SLOT_LENGTH)


def _unit(drawing, x0, width, length):
    """Draw one unit with its body from y = 0 to its length

    Return the head boxes, bottom then top. POLYRES ends at the inner edge of the
    licon slots, as Magic writes it, so that Magic's extracted l is the POLYRES
    length: Magic reads each contact head 0.08 um into POLYRES and adds 0.16 um back.
    """
    x1 = x0 + width
    drawing.rect("poly", x0, -HEAD_UM, x1, length + HEAD_UM)
    drawing.rect("polyres", x0, 0, x1, length)
    heads = []
    for y0, y1, slot in ((-HEAD_UM, SLOT_BORDER, -SLOT_LENGTH),
                         (length - SLOT_BORDER, length + HEAD_UM, length)):
        _slots(drawing, x0, x1, slot)
        box = (x0, y0, x1, y1)
        drawing.rect("li1", *box)
        drawing.cuts("mcon", *box, enclosure=MCON_ENCLOSURE)
        drawing.rect("met1", *box)
        heads.append(box)
    return heads


def draw_units(drawing, width, lengths):
    """Draw res_high_po units of one width side by side under one implant, and return their heads

    Unit k stands at k times the pitch. The rpm, psdm and npc cover all of them
    up to the longest unit's top head.
    """
    pitch = width + GAP_UM
    heads = [_unit(drawing, k * pitch, width, length) for k, length in enumerate(lengths)]
    top = max(lengths) + HEAD_UM
    right = len(lengths) * pitch - GAP_UM
    for layer, enclosure in (("rpm", RPM_ENCLOSURE), ("psdm", PSDM_ENCLOSURE), ("npc", NPC_ENCLOSURE)):
        drawing.rect(layer, -enclosure, -HEAD_UM - enclosure, right + enclosure, top + enclosure)
    return heads


def ring_units(drawing, spec, grounded):
    """Mark the drawn units as a group, ring it on VSS, and run each grounded head to the ring

    A bottom head runs down to the ring's lower side and a top head up to its
    upper side, on met1. Returns the ring's inner box and its width.
    """
    group = drawing.abutment_box()
    drawing.mark("sub", group)
    ring_width = spec["guard_ring"]["width_um"]
    clearance = spec["guard_ring"]["clearance_um"]
    inner = (group[0] - clearance, group[1] - clearance, group[2] + clearance, group[3] + clearance)
    guard_ring("sub", inner, width=ring_width, net="VSS", drawing=drawing)
    for x0, y0, x1, y1 in grounded:
        if y0 < 0:
            drawing.rect("met1", x0, inner[1] - ring_width / 2, x1, y1)
        else:
            drawing.rect("met1", x0, y0, x1, inner[3] + ring_width / 2)
    return inner, ring_width


def _tap_port(node, string):
    """Return the port of a tap, or None for a tap with no port"""
    return {string["vr_ad_tap"]: "VR_AD", string["vr_cm_tap"]: "VR_CM"}.get(node)


def res_string(spec, name="res_string", lengths=None):
    """Draw a res_high_po string with its taps, end dummies and guard ring

    Units stand side by side, a dummy first, unit 0 at VSS, unit n - 1 at VR_P and
    a dummy last. Node k joins unit k - 1 and unit k on met1, at the top heads for
    odd k and at the bottom heads for even k. lengths, from VSS up, draws units of
    other lengths for studies of one unit's error; the dummies keep the spec's length.
    Returns the closed drawing and the list of taps.
    """
    string = spec["string"]
    width = string["unit_width_um"]
    units = string["units"]
    lengths = list(lengths) if lengths is not None else [string["unit_length_um"]] * units
    if len(lengths) != units:
        raise ValueError(f"{name}: {len(lengths)} lengths for a string of {units} units")
    drawing = Drawing(name)

    # Draw the dummies and the units side by side
    dummy = string["unit_length_um"]
    heads = draw_units(drawing, width, [dummy] + lengths + [dummy])

    # Join the units' heads node by node
    taps = []
    for node in range(1, units):
        side = 1 if node % 2 else 0
        lower, upper = heads[node][side], heads[node + 1][side]
        strap = (lower[0], min(lower[1], upper[1]), upper[2], max(lower[3], upper[3]))
        drawing.rect("met1", *strap)
        x, y = (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2
        port = _tap_port(node, string)
        if port:
            drawing.port(port, "met1", x, y)
        taps.append(Tap(node, node - 1, node, ("bottom", "top")[side], snap(x), snap(y), port))

    # Label the top end on the free head of the last unit
    end = heads[units][units % 2]
    drawing.port("VR_P", "met1", (end[0] + end[2]) / 2, (end[1] + end[3]) / 2)

    # Ring the group, and run VSS from the bottom head of unit 0 and both heads of each dummy to the ring
    ring_units(drawing, spec, [heads[1][0], *heads[0], *heads[-1]])
    drawing.close()
    return drawing, taps
