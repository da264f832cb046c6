"""Common-centroid MIM array"""

from vibrix.layout.draw import Drawing
from vibrix.placement import DUMMY, SIDE, place, row_side

# Unit geometry, um from the lower-left corner of the capm
BOTTOM_ENCLOSURE = 0.14
TAB_BOTTOM = -0.46
VIA2_Y = (-0.35, -0.15)
TAB_VIA3_Y = (-0.40, -0.20)
TOP_CUT_INSET = 0.5
TOP_METAL_INSET = 0.4
LEG_BOTTOM = -0.465

# Bottom-plate tracks on met1 under each row, centres from the row's capm bottom
TRACK_FIRST = -1.5
TRACK_PITCH = 0.5
TRACK_SLOTS = 9
TRACK_WIDTH = 0.3
STUB_HALF = 0.185

# Vertical met2 buses beside the dummy ring
BUS_WIDTH = 0.3
BUS_PITCH = 0.6
BUS_CLEARANCE = 0.46

# Top-plate spines and jogs on met4
SPINE_WIDTH = 1.0
JOG_SPACING = 0.5


def _tab(drawing, x0, y0, unit):
    """Draw the bottom plate with its via2 tab and the met2 pad"""
    middle = x0 + unit / 2
    drawing.rect("met3", x0 - BOTTOM_ENCLOSURE, y0 - BOTTOM_ENCLOSURE,
                 x0 + unit + BOTTOM_ENCLOSURE, y0 + unit + BOTTOM_ENCLOSURE)
    drawing.rect("met3", middle - 0.5, y0 + TAB_BOTTOM, middle + 0.5, y0)
    drawing.rect("via2", middle - 0.4, y0 + VIA2_Y[0], middle - 0.2, y0 + VIA2_Y[1])


def _top_contacts(drawing, x0, y0, unit):
    """Draw the capm with its via3 contacts"""
    drawing.rect("capm", x0, y0, x0 + unit, y0 + unit)
    drawing.cuts("via3", x0 + TOP_CUT_INSET, y0 + TOP_CUT_INSET,
                 x0 + unit - TOP_CUT_INSET, y0 + unit - TOP_CUT_INSET, enclosure=0)


def _top_pad(drawing, x0, y0, unit):
    """Cover a unit's via3 contacts with met4"""
    drawing.rect("met4", x0 + TOP_METAL_INSET, y0 + TOP_METAL_INSET,
                 x0 + unit - TOP_METAL_INSET, y0 + unit - TOP_METAL_INSET)


def _dummy_tie(drawing, x0, y0, unit):
    """Tie a dummy's top plate down to its own bottom-plate tab"""
    middle = x0 + unit / 2
    _top_pad(drawing, x0, y0, unit)
    drawing.rect("met4", middle, y0 + LEG_BOTTOM, middle + 0.4, y0 + TOP_METAL_INSET)
    drawing.rect("via3", middle + 0.1, y0 + TAB_VIA3_Y[0], middle + 0.3, y0 + TAB_VIA3_Y[1])


def _stub(drawing, x0, y0, unit, track_y):
    """Draw the met2 stub from a unit's via2 down or up to its track"""
    middle = x0 + unit / 2 - 0.3
    pad = (y0 + VIA2_Y[0] - 0.04, y0 + VIA2_Y[1] + 0.04)
    low, high = min(pad[0], track_y - 0.16), max(pad[1], track_y + 0.16)
    drawing.rect("met2", middle - STUB_HALF, low, middle + STUB_HALF, high)
    drawing.rect("via1", middle - 0.075, track_y - 0.075, middle + 0.075, track_y + 0.075)


def mim_unit(drawing, x0, y0, unit, top, bottom):
    """Draw one lone unit with its top plate on met4 and its bottom plate on met3"""
    _top_contacts(drawing, x0, y0, unit)
    _tab(drawing, x0, y0, unit)
    _top_pad(drawing, x0, y0, unit)
    middle = x0 + unit / 2 - 0.3
    drawing.rect("met2", middle - STUB_HALF, y0 + VIA2_Y[0] - 0.04, middle + STUB_HALF, y0 + VIA2_Y[1] + 0.04)
    drawing.port(top, "met4", x0 + unit / 2, y0 + unit / 2)
    drawing.port(bottom, "met3", x0 + unit / 2 + 0.3, y0 + TAB_BOTTOM + 0.1)


class _Rows:
    """Track slots of the bottom-plate nets, row by row"""

    def __init__(self):
        self.tracks = {}

    def track(self, row, net, y0):
        slots = self.tracks.setdefault(row, {DUMMY: 0})
        if net not in slots:
            if len(slots) == TRACK_SLOTS:
                raise ValueError(f"row {row} needs more than {TRACK_SLOTS} bottom-plate tracks")
            slots[net] = len(slots)
        return y0 + TRACK_FIRST + slots[net] * TRACK_PITCH


def _top_plates(drawing, placement, side, spine):
    """Draw the met4 strips of one side's rows, joined to its spine"""
    pitch, unit, columns = placement.pitch, placement.unit, placement.columns
    gap = pitch - unit
    jog_low = unit - TOP_METAL_INSET + JOG_SPACING
    jog_high = min(jog_low + SPINE_WIDTH, pitch + LEG_BOTTOM - 0.3)
    if jog_high - jog_low < 0.5:
        raise ValueError(f"a pitch of {pitch} um leaves no room for a top-plate jog")
    spine_column = -1 if side == "TP" else columns
    lows, highs = [], []

    def drop(column, after):
        # Centre a vertical met4 piece in the gap after or before a column
        centre = column * pitch + unit + gap / 2 if after else column * pitch - gap / 2
        return centre - SPINE_WIDTH / 2, centre + SPINE_WIDTH / 2

    for row in range(placement.rows):
        if row_side(row, placement.rows) != side:
            continue
        y0 = row * pitch
        active = [c for c in range(columns) if placement.slots[(row, c)] != DUMMY]
        runs = []
        for column in active:
            if runs and runs[-1][1] == column - 1:
                runs[-1][1] = column
            else:
                runs.append([column, column])
        chain = sorted(runs + [[spine_column, spine_column]])
        left = {id(run): run[0] * pitch + TOP_METAL_INSET for run in runs}
        right = {id(run): run[1] * pitch + unit - TOP_METAL_INSET for run in runs}
        for a, b in zip(chain, chain[1:]):
            if b[0] == a[1] + 1:
                # Join neighbours along the strip
                if a[0] == spine_column:
                    left[id(b)] = spine[0]
                elif b[0] == spine_column:
                    right[id(a)] = spine[1]
                continue

            # Bridge dummies through the gap above the row
            a_drop, b_drop = drop(a[1], after=True), drop(b[0], after=False)
            for run, piece in ((a, a_drop), (b, b_drop)):
                if run[0] != spine_column:
                    drawing.rect("met4", piece[0], y0 + TOP_METAL_INSET, piece[1], y0 + jog_high)
            if a[0] != spine_column:
                right[id(a)] = a_drop[1]
            if b[0] != spine_column:
                left[id(b)] = b_drop[0]
            drawing.rect("met4", a_drop[0], y0 + jog_low, b_drop[1], y0 + jog_high)
            highs.append(y0 + jog_high)
        for run in runs:
            drawing.rect("met4", left[id(run)], y0 + TOP_METAL_INSET, right[id(run)], y0 + unit - TOP_METAL_INSET)
        lows.append(y0 + TOP_METAL_INSET)
        highs.append(y0 + unit - TOP_METAL_INSET)

    # Draw the spine over every row of the side
    drawing.rect("met4", spine[0], min(lows), spine[1], max(highs))
    return min(lows), max(highs)


def mim_array(spec, name="mim_array"):
    """Draw a common-centroid cap_mim_m3_1 array with a dummy ring

    Returns the drawing (cell, ports and abutment box), the centroid of every group
    and the placement.
    """
    placement = place(spec)
    pitch, unit = placement.pitch, placement.unit
    rows, columns = placement.rows, placement.columns
    drawing = Drawing(name)
    tracks = _Rows()

    # Draw every unit of the active grid and the ring
    slots = dict(placement.slots)
    slots.update({slot: DUMMY for slot in placement.ring()})
    reach = {}
    for (row, column), net in sorted(slots.items()):
        x0, y0 = column * pitch, row * pitch
        _top_contacts(drawing, x0, y0, unit)
        _tab(drawing, x0, y0, unit)
        if net == DUMMY:
            _dummy_tie(drawing, x0, y0, unit)
        track_y = tracks.track(row, net, y0)
        _stub(drawing, x0, y0, unit, track_y)
        reach.setdefault((row, net), []).append(x0 + unit / 2 - 0.3)

    # Assign buses: TP-side nets on the left, TN-side nets on the right
    nets = [net for net in placement.nets() if net != DUMMY]
    left_nets = [net for net in nets if SIDE[net.split("_")[0]] == "TP"]
    right_nets = [net for net in nets if SIDE[net.split("_")[0]] == "TN"]
    left_edge = -pitch - BOTTOM_ENCLOSURE - BUS_CLEARANCE
    right_edge = columns * pitch + unit + BOTTOM_ENCLOSURE + BUS_CLEARANCE
    bus = {}
    for k, net in enumerate(left_nets):
        x1 = left_edge - k * BUS_PITCH
        bus[net] = (x1 - BUS_WIDTH, x1)
    for k, net in enumerate(right_nets):
        x0 = right_edge + k * BUS_PITCH
        bus[net] = (x0, x0 + BUS_WIDTH)

    # Join the ground tracks on one more bus at each side
    ground = [(left_edge - len(left_nets) * BUS_PITCH - BUS_WIDTH, left_edge - len(left_nets) * BUS_PITCH),
              (right_edge + len(right_nets) * BUS_PITCH, right_edge + len(right_nets) * BUS_PITCH + BUS_WIDTH)]
    outer_left, outer_right = ground[0][0] - 0.3, ground[1][1] + 0.3

    # Draw the met1 tracks and join each to its bus
    spans = {}
    for (row, net), xs in sorted(reach.items()):
        y = tracks.track(row, net, row * pitch)
        if net == DUMMY:
            drawing.rect("met1", outer_left, y - TRACK_WIDTH / 2, outer_right, y + TRACK_WIDTH / 2)
            drawing.ports.setdefault("VSS", []).extend([("met1", outer_left, y), ("met1", outer_right, y)])
            places = ground
        else:
            x_low, x_high = bus[net]
            drawing.rect("met1", min(x_low - 0.05, min(xs) - 0.2), y - TRACK_WIDTH / 2,
                         max(x_high + 0.05, max(xs) + 0.2), y + TRACK_WIDTH / 2)
            places = [bus[net]]
        for x_low, x_high in places:
            middle = (x_low + x_high) / 2
            drawing.rect("via1", middle - 0.075, y - 0.075, middle + 0.075, y + 0.075)
        spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        for x_low, x_high in ground if net == DUMMY else [bus[net]]:
            drawing.rect("met2", x_low, min(ys) - 0.2, x_high, max(ys) + 0.2)
            if net != DUMMY:
                drawing.port(net, "met2", (x_low + x_high) / 2, (min(ys) + max(ys)) / 2)

    # Draw the top-plate strips and spines
    gap = pitch - unit
    for side, column in (("TP", -1), ("TN", columns)):
        centre = column * pitch + unit + gap / 2 if side == "TP" else column * pitch - gap / 2
        spine = (centre - SPINE_WIDTH / 2, centre + SPINE_WIDTH / 2)
        low, high = _top_plates(drawing, placement, side, spine)
        drawing.port(side, "met4", centre, (low + high) / 2)

    # Label ground and mark the group for its guard ring
    for _, x, y in drawing.ports.get("VSS", [])[:1]:
        drawing.label("met1", "VSS", x + 0.2, y)
    box = drawing.close()
    drawing.mark("sub", box)
    return drawing, placement.centroids(), placement
