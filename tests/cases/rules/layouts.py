"""Synthetic cells for the own layout rules"""

import math
from pathlib import Path

import gdstk

from vibrix.kit import LABELS, LAYERS, RING_KINDS

UNIT_UM = 3.0
PITCH_UM = 5.0
BOTTOM_ENCLOSURE_UM = 0.14
CUT_UM = 0.2
RING_WIDTH_UM = 1.0
RING_CLEARANCE_UM = 2.0
IMPLANT_ENCLOSURE_UM = 0.125
WELL_ENCLOSURE_UM = 0.18


def shape(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def cut(cell, layer, x, y, size=CUT_UM):
    shape(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=texttype))


# MIM units


def mim_unit(cell, x, y, dummy, fault=None):
    """One cap_mim_m3_1 unit centred at x, y with its bottom-plate tab below"""
    half = UNIT_UM / 2
    plate = half + BOTTOM_ENCLOSURE_UM
    tab_y = y - half - 0.65

    # Draw the plates
    shape(cell, "capm", x - half, y - half, x + half, y + half)
    shape(cell, "met3", x - plate, y - plate, x + plate, y + plate)

    # Draw the tab, cut off from the plate when the fault asks for it
    tab_top = y - plate - 0.3 if fault == "bottom_off" else y - plate
    shape(cell, "met3", x - 0.6, tab_y - 0.35, x + 0.6, tab_top)

    # Contact the top plate
    cut(cell, "via3", x, y)

    # Take the tab down to met2
    cut(cell, "via2", x - 0.3, tab_y)
    shape(cell, "met2", x - 0.45, tab_y - 0.15, x - 0.15, tab_y + 0.15)

    if dummy:
        # Tie the top plate to its own tab and the tab to the ground rail
        shape(cell, "met4", x - half, tab_y - 0.2, x + half, y + half)
        if fault != "top_off":
            cut(cell, "via3", x + 0.3, tab_y)
        cut(cell, "via1", x - 0.3, tab_y, 0.15)
    else:
        # Join the top plate to TP and name the bottom plate
        shape(cell, "met4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        label(cell, "met4", "TP", x, y)
        label(cell, "met2", "B0", x - 0.3, tab_y)


def mim_array(
    cell,
    rows=4,
    columns=8,
    origin=(0.0, 0.0),
    missing=(),
    top_off=(),
    bottom_off=(),
    inner_dummies=(),
    ring=True,
    ground_label=True,
    unit_cells=None,
    pitch=PITCH_UM,
):
    """An active grid of rows by columns with its dummy ring, on ground rails

    Positions are (row, column) of the active grid, so the ring holds rows -1 and rows and columns
    -1 and columns. The function returns the bounding box of everything it drew.
    """
    x0, y0 = origin
    first = -1 if ring else 0
    last_row = rows if ring else rows - 1
    last_column = columns if ring else columns - 1

    # Place the units
    for row in range(first, last_row + 1):
        for column in range(first, last_column + 1):
            place = (row, column)
            if place in missing:
                continue
            in_ring = row in (-1, rows) or column in (-1, columns)
            dummy = in_ring or place in inner_dummies or place in top_off or place in bottom_off
            fault = "top_off" if place in top_off else "bottom_off" if place in bottom_off else None
            x = x0 + column * pitch
            y = y0 + row * pitch
            if unit_cells is not None and fault is None:
                cell.add(gdstk.Reference(unit_cells["dummy" if dummy else "active"], (x, y)))
            else:
                mim_unit(cell, x, y, dummy, fault)

    # Run a met1 ground rail under the tabs of every row
    half = UNIT_UM / 2
    left = x0 + first * pitch - half - 3.0
    right = x0 + last_column * pitch + half + 1.0
    for row in range(first, last_row + 1):
        tab_y = y0 + row * pitch - half - 0.65
        shape(cell, "met1", left, tab_y - 0.2, right, tab_y + 0.2)

    # Join the rails with a bar and name it
    bottom = y0 + first * pitch - half - 1.35
    top = y0 + last_row * pitch - half - 0.45
    shape(cell, "met1", left, bottom, left + 1.0, top)
    if ground_label:
        label(cell, "met1", "VSS", left + 0.5, (bottom + top) / 2)

    plate = half + BOTTOM_ENCLOSURE_UM
    right = x0 + last_column * pitch + plate + 1.0
    return (left, bottom, right, y0 + last_row * pitch + plate)


def unit_library(library):
    """Unit cells for a hierarchical array"""
    cells = {}
    for role in ("active", "dummy"):
        cell = library.new_cell(f"mim_unit_{role}")
        mim_unit(cell, 0.0, 0.0, role == "dummy")
        cells[role] = cell
    return cells


# Guard rings and marks


def bars(box, grow):
    """Four sides of a ring of width RING_WIDTH_UM around box, grown by grow"""
    x0, y0, x1, y1 = box
    outer = RING_CLEARANCE_UM + RING_WIDTH_UM + grow
    inner = RING_CLEARANCE_UM - grow
    ox0, oy0, ox1, oy1 = x0 - outer, y0 - outer, x1 + outer, y1 + outer
    ix0, iy0, ix1, iy1 = x0 - inner, y0 - inner, x1 + inner, y1 + inner
    return {
        "bottom": (ox0, oy0, ox1, iy0),
        "top": (ox0, iy1, ox1, oy1),
        "left": (ox0, iy0, ix0, iy1),
        "right": (ix1, iy0, ox1, iy1),
    }


def guard_ring(cell, kind, box, gap=None, metal=("li1", "met1"), named=True):
    """A closed tap ring of kind sub or nwell around box

    With gap set to a side name, the tap, implant and metal of that side are broken by 1 um in
    the middle.
    """
    implant = RING_KINDS[kind]["implant"]
    well = RING_KINDS[kind]["well"]
    layers = [("tap", 0.0), (implant, IMPLANT_ENCLOSURE_UM)] + [(m, 0.0) for m in metal]

    # Draw each side, split across its length at the gap
    for layer, grow in layers:
        for side, (x0, y0, x1, y1) in bars(box, grow).items():
            if side != gap:
                shape(cell, layer, x0, y0, x1, y1)
            elif x1 - x0 > y1 - y0:
                middle = (x0 + x1) / 2
                shape(cell, layer, x0, y0, middle - 0.5, y1)
                shape(cell, layer, middle + 0.5, y0, x1, y1)
            else:
                middle = (y0 + y1) / 2
                shape(cell, layer, x0, y0, x1, middle - 0.5)
                shape(cell, layer, x0, middle + 0.5, x1, y1)

    # Contact each side once, clear of a gap
    for x0, y0, x1, y1 in bars(box, 0.0).values():
        x = (x0 + x1) / 2 + (1.5 if x1 - x0 > y1 - y0 else 0.0)
        y = (y0 + y1) / 2 + (0.0 if x1 - x0 > y1 - y0 else 1.5)
        cut(cell, "licon", x, y, 0.17)
        if "met1" in metal:
            cut(cell, "mcon", x, y, 0.17)

    # Put a well ring and its group in one well
    if well is not None:
        grow = RING_CLEARANCE_UM + RING_WIDTH_UM + WELL_ENCLOSURE_UM
        shape(cell, well, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)

    # Name the ring's net on its bottom side
    if named:
        x0, y0, x1, y1 = bars(box, 0.0)["bottom"]
        text = "VSS" if kind == "sub" else "VDD"
        label(cell, "met1" if "met1" in metal else "li1", text, x0 + 0.5, (y0 + y1) / 2)


def mark(cell, box, kind):
    """A marked device group, labelled guard=kind unless kind is None"""
    shape(cell, "mark", *box)
    if kind is not None:
        layer_number, datatype = LAYERS["mark"]
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        cell.add(gdstk.Label(f"guard={kind}", (x, y), layer=layer_number, texttype=datatype))


def device_group(cell, origin=(0.0, 0.0)):
    """A stand-in device group, 10 um by 6 um

    It is bare diffusion with no gate, so that the dummy finger rule finds no row in it.
    """
    x, y = origin
    shape(cell, "diff", x + 1.0, y + 1.0, x + 9.0, y + 5.0)
    return (x, y, x + 10.0, y + 6.0)


# MOS rows

FINGER_PITCH_UM = 1.0
GATE_UM = 0.3
FINGER_W_UM = 2.0
HEAD_Y_UM = -0.8
DIFF_END_UM = 0.3

# Net of a finger or contact that the row ties to its ring, and marks for faults
RAIL = None
FLOATING = "floating"
NO_CONTACT = ""

# Nets of a pair row ABBA and a mirror row OORROO, each with one dummy at each end
PAIR_GATES = [RAIL, "GA", "GB", "GB", "GA", RAIL]
PAIR_CONTACTS = [RAIL, "DA", "S", "DB", "S", "DA", RAIL]
MIRROR_GATES = [RAIL] + ["IN"] * 6 + [RAIL]
MIRROR_CONTACTS = [RAIL, RAIL, "OUT1", RAIL, "IN", RAIL, "OUT1", RAIL, RAIL]


def mos_row(cell, kind, gates, contacts, skip=(), marked=True, ring=True, implant=True):
    """A row of fingers on one diffusion strip in a guard ring, fingers along x from 0

    gates holds the net of every gate and contacts the net of every contact column
    between and beyond them: RAIL ties it to the ring, FLOATING leaves a gate with no
    contact, NO_CONTACT leaves a column out, and any other name is a label. Gates
    listed in skip are not drawn, so their diffusion runs on unbroken.
    """
    device = "nfet" if kind == "sub" else "pfet"
    implant_layer = "nsdm" if device == "nfet" else "psdm"
    fingers = len(gates)
    assert len(contacts) == fingers + 1
    box = (-0.5, HEAD_Y_UM - 0.4, fingers * FINGER_PITCH_UM + 0.5, FINGER_W_UM + 0.7)
    ring_bottom = box[1] - RING_CLEARANCE_UM - RING_WIDTH_UM / 2
    ring_top = box[3] + RING_CLEARANCE_UM + RING_WIDTH_UM / 2

    # Draw the diffusion and its implant
    x_high = fingers * FINGER_PITCH_UM + DIFF_END_UM
    shape(cell, "diff", -DIFF_END_UM, 0.0, x_high, FINGER_W_UM)
    if implant:
        grow = IMPLANT_ENCLOSURE_UM
        shape(cell, implant_layer, -DIFF_END_UM - grow, -grow, x_high + grow, FINGER_W_UM + grow)

    # Draw every gate with its head, tied by its net
    for index, net in enumerate(gates):
        if index in skip:
            continue
        x = index * FINGER_PITCH_UM + FINGER_PITCH_UM / 2
        shape(cell, "poly", x - GATE_UM / 2, HEAD_Y_UM - 0.2, x + GATE_UM / 2, FINGER_W_UM + 0.15)
        if net == FLOATING:
            continue
        cut(cell, "licon", x, HEAD_Y_UM, 0.17)
        shape(cell, "li1", x - 0.15, HEAD_Y_UM - 0.2, x + 0.15, HEAD_Y_UM + 0.2)
        if net is RAIL:
            cut(cell, "mcon", x, HEAD_Y_UM, 0.17)
            shape(cell, "met1", x - 0.15, ring_bottom, x + 0.15, HEAD_Y_UM + 0.15)
        else:
            label(cell, "li1", net, x, HEAD_Y_UM)

    # Draw every contact column, tied by its net
    for index, net in enumerate(contacts):
        if net == NO_CONTACT:
            continue
        x = index * FINGER_PITCH_UM
        cut(cell, "licon", x, FINGER_W_UM / 2, 0.17)
        shape(cell, "li1", x - 0.1, 0.3, x + 0.1, FINGER_W_UM + 0.5)
        if net is RAIL:
            cut(cell, "mcon", x, FINGER_W_UM + 0.3, 0.17)
            shape(cell, "met1", x - 0.15, FINGER_W_UM + 0.15, x + 0.15, ring_top)
        else:
            label(cell, "li1", net, x, FINGER_W_UM / 2)

    # Mark the group and ring it
    if marked:
        mark(cell, box, kind)
    if ring:
        guard_ring(cell, kind, box)
    return box


# Cases, each written to the path it is given


def write(library, path):
    path = Path(path)
    library.write_gds(str(path))
    return path


def array_cell(path, ring_gap=None, **array):
    """A MIM array marked guard=sub in a substrate ring"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(Path(path).stem)
    box = mim_array(cell, **array)
    mark(cell, box, "sub")
    guard_ring(cell, "sub", box, gap=ring_gap, named=array.get("ground_label", True))
    return write(library, path)


def group_cell(path, marked, drawn, gap=None, metal=("li1", "met1")):
    """A device group marked for one ring kind and drawn with another, or with none"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(Path(path).stem)
    box = device_group(cell)
    mark(cell, box, marked)
    if drawn is not None:
        guard_ring(cell, drawn, box, gap=gap, metal=metal)
    return write(library, path)


def clean_array(path):
    return array_cell(path)


def clean_nwell(path):
    return group_cell(path, "nwell", "nwell")


def hierarchical_array(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    units = unit_library(library)
    array = library.new_cell("array_core")
    box = mim_array(array, unit_cells=units)
    cell = library.new_cell(Path(path).stem)
    cell.add(gdstk.Reference(array, (100.0, 50.0)))
    shifted = (box[0] + 100.0, box[1] + 50.0, box[2] + 100.0, box[3] + 50.0)
    mark(cell, shifted, "sub")
    guard_ring(cell, "sub", shifted)
    return write(library, path)


def inner_dummies(path):
    return array_cell(path, inner_dummies={(1, 3), (2, 4)})


def inner_dummy_half_tied(path):
    return array_cell(path, inner_dummies={(1, 3)}, top_off={(2, 4)})


def wide_pitch_array(path):
    return array_cell(path, rows=3, columns=5, pitch=6.0)


def dummy_missing(path):
    return array_cell(path, missing={(-1, 3)})


def dummy_top_off(path):
    return array_cell(path, top_off={(4, 5)})


def dummy_bottom_off(path):
    return array_cell(path, bottom_off={(2, -1)})


def two_faults_missing_first(path):
    return array_cell(path, missing={(-1, 0)}, bottom_off={(4, 8)})


def two_faults_missing_last(path):
    return array_cell(path, bottom_off={(-1, 0)}, missing={(4, 8)})


def inner_dummy_deleted(path):
    return array_cell(path, inner_dummies={(0, 0), (3, 7)}, missing={(0, 0)})


def signal_missing_by_ring(path):
    return array_cell(path, missing={(2, 7)})


def ring_and_inner_missing(path):
    return array_cell(path, missing={(-1, 3), (1, 2)})


def inner_row_empty(path):
    return array_cell(path, missing={(1, column) for column in range(8)})


def only_row_empty(path):
    return array_cell(path, rows=1, missing={(0, column) for column in range(8)})


def lone_inner_unit(path):
    around = {(1 + a, 3 + b) for a in (-1, 0, 1) for b in (-1, 0, 1) if (a, b) != (0, 0)}
    return array_cell(path, missing=around)


def ring_deleted(path):
    return array_cell(path, ring=False)


def no_ground_label(path):
    return array_cell(path, ground_label=False)


def two_arrays_bad_first(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(Path(path).stem)
    mim_array(cell, rows=2, columns=2, origin=(0.0, 0.0), missing={(2, 2)})
    mim_array(cell, rows=2, columns=2, origin=(60.0, 0.3))
    return write(library, path)


def two_arrays_bad_last(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(Path(path).stem)
    mim_array(cell, rows=2, columns=2, origin=(0.0, 0.0))
    mim_array(cell, rows=2, columns=2, origin=(60.0, 0.3), missing={(2, 2)})
    return write(library, path)


def guard_gap(path):
    return array_cell(path, ring_gap="top")


def nwell_ring_for_sub(path):
    return group_cell(path, "sub", "nwell")


def sub_ring_for_nwell(path):
    return group_cell(path, "nwell", "sub")


def no_guard_ring(path):
    return group_cell(path, "sub", None)


def nwell_gap(path):
    return group_cell(path, "nwell", "nwell", gap="left")


def unlabelled_mark(path):
    return group_cell(path, None, "sub")


def ring_without_met1(path):
    return group_cell(path, "sub", "sub", metal=("li1",))


def two_groups(path, bad_first):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(Path(path).stem)
    for index, origin in enumerate(((0.0, 0.0), (30.0, 0.0))):
        box = device_group(cell, origin)
        mark(cell, box, "sub")
        if (index == 0) != bad_first:
            guard_ring(cell, "sub", box)
    return write(library, path)


def two_groups_bad_first(path):
    return two_groups(path, bad_first=True)


def two_groups_bad_last(path):
    return two_groups(path, bad_first=False)


def two_top_cells(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    first = library.new_cell("group_good")
    box = device_group(first)
    mark(first, box, "sub")
    guard_ring(first, "sub", box)
    second = library.new_cell("group_bare")
    box = device_group(second)
    mark(second, box, "sub")
    return write(library, path)


def row_cell(path, kind="sub", gates=PAIR_GATES, contacts=PAIR_CONTACTS, **row):
    """One MOS row in its guard ring"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(Path(path).stem)
    mos_row(cell, kind, gates, contacts, **row)
    return write(library, path)


def pair_clean(path):
    return row_cell(path)


def mirror_clean(path):
    return row_cell(path, "nwell", MIRROR_GATES, MIRROR_CONTACTS)


def pair_left_dummy_deleted(path):
    return row_cell(path, gates=PAIR_GATES[1:], contacts=PAIR_CONTACTS[1:])


def pair_right_dummy_deleted(path):
    return row_cell(path, gates=PAIR_GATES[:-1], contacts=PAIR_CONTACTS[:-1])


def mirror_left_dummy_deleted(path):
    return row_cell(path, "nwell", MIRROR_GATES[1:], MIRROR_CONTACTS[1:])


def mirror_right_dummy_deleted(path):
    return row_cell(path, "nwell", MIRROR_GATES[:-1], MIRROR_CONTACTS[:-1])


def pair_right_dummy_gate_removed(path):
    return row_cell(path, skip={len(PAIR_GATES) - 1})


def dummy_gate_on_signal(path):
    return row_cell(path, gates=["GA"] + PAIR_GATES[1:])


def dummy_outer_off_rail(path):
    return row_cell(path, contacts=PAIR_CONTACTS[:-1] + ["DA"])


def dummy_outer_without_contact(path):
    return row_cell(path, contacts=[NO_CONTACT] + PAIR_CONTACTS[1:])


def dummy_gate_floating(path):
    return row_cell(path, gates=PAIR_GATES[:-1] + [FLOATING])


def two_dummies_left(path):
    return row_cell(path, gates=[RAIL] + PAIR_GATES, contacts=[RAIL] + PAIR_CONTACTS)


def two_dummies_right(path):
    return row_cell(path, gates=PAIR_GATES + [RAIL], contacts=PAIR_CONTACTS + [RAIL])


def single_device_row(path):
    gates = [RAIL] + ["G"] * 4 + [RAIL]
    contacts = [RAIL, "D", "S", "D", "S", "D", RAIL]
    return row_cell(path, gates=gates, contacts=contacts)


def single_device_row_bare(path):
    return row_cell(path, gates=["G"] * 4, contacts=["D", "S", "D", "S", "D"])


def row_unmarked(path):
    return row_cell(path, marked=False)


def row_without_ring(path):
    return row_cell(path, ring=False)


def row_without_implant(path):
    return row_cell(path, implant=False)


def pair_rotated_right_dummy_deleted(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("pair_core")
    mos_row(core, "sub", PAIR_GATES[:-1], PAIR_CONTACTS[:-1])
    cell = library.new_cell(Path(path).stem)
    cell.add(gdstk.Reference(core, (0.0, 0.0), rotation=math.pi / 2))
    return write(library, path)


def two_rows(path, bad_first):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    good = library.new_cell("pair_good")
    mos_row(good, "sub", PAIR_GATES, PAIR_CONTACTS)
    bad = library.new_cell("pair_bad")
    mos_row(bad, "sub", PAIR_GATES[1:], PAIR_CONTACTS[1:])
    cell = library.new_cell(Path(path).stem)
    first, last = (bad, good) if bad_first else (good, bad)
    cell.add(gdstk.Reference(first, (0.0, 0.0)))
    cell.add(gdstk.Reference(last, (20.0, 0.0)))
    return write(library, path)


def two_rows_bad_first(path):
    return two_rows(path, bad_first=True)


def two_rows_bad_last(path):
    return two_rows(path, bad_first=False)


def missing_gds(path):
    return Path(path)


def garbled_gds(path):
    path = Path(path)
    path.write_bytes(bytes(range(256)) * 8)
    return path


def truncated_gds(path):
    path = Path(path)
    clean_array(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def empty_gds(path):
    return write(gdstk.Library(unit=1e-6, precision=1e-9), path)


CASES = {
    "clean_array": clean_array,
    "clean_nwell": clean_nwell,
    "hierarchical_array": hierarchical_array,
    "inner_dummies": inner_dummies,
    "inner_dummy_half_tied": inner_dummy_half_tied,
    "wide_pitch_array": wide_pitch_array,
    "dummy_missing": dummy_missing,
    "dummy_top_off": dummy_top_off,
    "dummy_bottom_off": dummy_bottom_off,
    "two_faults_missing_first": two_faults_missing_first,
    "two_faults_missing_last": two_faults_missing_last,
    "inner_dummy_deleted": inner_dummy_deleted,
    "signal_missing_by_ring": signal_missing_by_ring,
    "ring_and_inner_missing": ring_and_inner_missing,
    "inner_row_empty": inner_row_empty,
    "only_row_empty": only_row_empty,
    "lone_inner_unit": lone_inner_unit,
    "ring_deleted": ring_deleted,
    "no_ground_label": no_ground_label,
    "two_arrays_bad_first": two_arrays_bad_first,
    "two_arrays_bad_last": two_arrays_bad_last,
    "guard_gap": guard_gap,
    "nwell_ring_for_sub": nwell_ring_for_sub,
    "sub_ring_for_nwell": sub_ring_for_nwell,
    "no_guard_ring": no_guard_ring,
    "nwell_gap": nwell_gap,
    "unlabelled_mark": unlabelled_mark,
    "ring_without_met1": ring_without_met1,
    "two_groups_bad_first": two_groups_bad_first,
    "two_groups_bad_last": two_groups_bad_last,
    "two_top_cells": two_top_cells,
    "pair_clean": pair_clean,
    "mirror_clean": mirror_clean,
    "pair_left_dummy_deleted": pair_left_dummy_deleted,
    "pair_right_dummy_deleted": pair_right_dummy_deleted,
    "mirror_left_dummy_deleted": mirror_left_dummy_deleted,
    "mirror_right_dummy_deleted": mirror_right_dummy_deleted,
    "pair_right_dummy_gate_removed": pair_right_dummy_gate_removed,
    "dummy_gate_on_signal": dummy_gate_on_signal,
    "dummy_outer_off_rail": dummy_outer_off_rail,
    "dummy_outer_without_contact": dummy_outer_without_contact,
    "dummy_gate_floating": dummy_gate_floating,
    "two_dummies_left": two_dummies_left,
    "two_dummies_right": two_dummies_right,
    "single_device_row": single_device_row,
    "single_device_row_bare": single_device_row_bare,
    "row_unmarked": row_unmarked,
    "row_without_ring": row_without_ring,
    "row_without_implant": row_without_implant,
    "pair_rotated_right_dummy_deleted": pair_rotated_right_dummy_deleted,
    "two_rows_bad_first": two_rows_bad_first,
    "two_rows_bad_last": two_rows_bad_last,
    "missing_gds": missing_gds,
    "garbled_gds": garbled_gds,
    "truncated_gds": truncated_gds,
    "empty_gds": empty_gds,
}


def build(name, directory):
    """Write one case into directory and return the path that the checker is given"""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    return CASES[name](directory / f"{name}.gds")
