"""Interdigitated MOS pair, current mirror and general rows"""

import math
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as db

from vibrix import kit
from vibrix.layout.draw import GRID_UM, Drawing
from vibrix.layout.guard import guard_ring
from vibrix.placement import finger_order

# Diffusion contacts, um
CONTACT = 0.17
CONTACT_TO_GATE = 0.055
DIFF_ENCLOSURE = 0.06
LI_ENCLOSURE = 0.08
IMPLANT_ENCLOSURE = 0.125

# Gates and their heads, um
POLY_ENDCAP = 0.13
POLY_SPACING = 0.21
HEAD_WIDTH = 0.27
HEAD_HEIGHT = 0.33
NPC_ENCLOSURE = 0.1

# Metal columns and cuts, um
MCON_SPACING = 0.19
MCON_ENCLOSURE = 0.06
VIA = 0.15
VIA_END = 0.085
COLUMN_WIDTH = 0.26
MET1_SPACING = 0.14

# Gate buses on met1 and drain buses on met2, um
GATE_BUS_HEIGHT = 0.29
GATE_BUS_GAP = 0.16
BUS_HEIGHT = 0.3
BUS_GAP = 0.2
BUS_END = 0.2

# Centre of the gate heads below the diffusion
# At 0.44 um the heads' li1 clears the contact columns by li.3, their licon clears
# p diffusion by licon.9 (0.235 um), and the gate bus on met1 clears the columns' met1.
HEAD_Y = -0.44

# Gap from the diffusion to the first met2 bus
BUS_START = 0.25

# Space from the marked group to the inner edge of its guard ring
# It keeps the ring's implant, which reaches 0.125 um inside the tap, off the
# devices' implant, and the ring's li1 and met1 clear of the devices' own.
RING_CLEARANCE = 0.5


def pitch_of(length):
    """Return the finger pitch and the gap between gates for a gate length, um

    The gap holds a diffusion contact with licon.11 on both sides, keeps the
    gate heads poly.2 apart and the met1 columns met1.2 apart, and is a whole
    number of 10 nm steps so that each contact sits on the grid between its gates.
    """
    head = max(length, HEAD_WIDTH)
    gap = max(2 * CONTACT_TO_GATE + CONTACT, head + POLY_SPACING - length, COLUMN_WIDTH + MET1_SPACING - length)
    step = 2 * GRID_UM
    gap = math.ceil(gap / step - 1e-6) * step
    return round(length + gap, 3), round(gap, 3)


def _cut_column(drawing, layer, x, y0, y1, enclosure, spacing):
    """Draw a column of square cuts centred on x in a span; return its bottom and top"""
    size = kit.CUT[layer]
    pitch = size + spacing
    room = y1 - y0 - 2 * enclosure
    count = int(math.floor((room - size) / pitch + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"{drawing.cell.name}: no room for a {layer} cut in {y1 - y0:.3f} um")

    # Round the start down onto the grid, the same way for every column
    start = y0 + enclosure + (room - size - (count - 1) * pitch) / 2
    start = math.floor(start / GRID_UM + 1e-6) * GRID_UM
    for k in range(count):
        drawing.rect(layer, x - size / 2, start + k * pitch, x + size / 2, start + k * pitch + size)
    return round(start, 3), round(start + (count - 1) * pitch + size, 3)


@dataclass
class Row:
    """One row of fingers on shared diffusion, with the net of every gate and contact"""

    device: str
    width: float
    length: float
    gates: list
    contacts: list
    names: list
    dummies: int


def _row(order, device, width, length, dummies, gate_net, drain_net, source_net, ends, rail):
    """Return the row of an order with its dummies and the nets of every gate and contact"""
    if dummies < 1:
        raise ValueError(f"a row needs a dummy at each end, got {dummies}")
    names = [None] * dummies + list(order) + [None] * dummies
    gates = [rail if name is None else gate_net[name] for name in names]
    contacts = []
    for k in range(len(names) + 1):
        active = k - dummies
        if active < 0 or active > len(order):
            contacts.append(rail)
            continue
        drain = (active % 2 == 0) == (ends == "drain")
        owner = order[min(active, len(order) - 1)]
        contacts.append(drain_net[owner] if drain else source_net)
    return Row(device, width, length, gates, contacts, names, dummies)


def _draw_row(drawing, row, rail, gate_rows, bus_rows):
    """Draw the fingers, contacts, gate buses and drain buses of a row

    gate_rows lists the gate nets from the bus under the heads downward;
    bus_rows lists the met2 buses from the diffusion upward. A contact whose net
    is the first gate net runs down to that gate bus on met1. Returns the pitch,
    the gate boxes and heads, the bus heights, the rail's met1 columns that
    still need a run to the ring, and the innermost dummy head at each end.
    """
    width, length = row.width, row.length
    pitch, gap = pitch_of(length)
    fingers = len(row.names)
    layers = kit.MOS[row.device]

    # Draw the diffusion and its implant
    end = CONTACT / 2 + DIFF_ENCLOSURE
    x_low, x_high = -end, fingers * pitch + end
    drawing.rect("diff", x_low, 0, x_high, width)
    drawing.rect(layers["implant"], x_low - IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
                 x_high + IMPLANT_ENCLOSURE, width + IMPLANT_ENCLOSURE)

    # Place the gate buses below the heads and the drain buses above the diffusion
    gate_y = {net: HEAD_Y - k * (GATE_BUS_HEIGHT + GATE_BUS_GAP) for k, net in enumerate(gate_rows)}
    bus_y = {net: width + BUS_START + BUS_HEIGHT / 2 + k * (BUS_HEIGHT + BUS_GAP) for k, net in enumerate(bus_rows)}

    # Draw every gate with its head, licon and li1 pad
    head_low, head_high = HEAD_Y - HEAD_HEIGHT / 2, HEAD_Y + HEAD_HEIGHT / 2
    gates = []
    heads = []
    for k, net in enumerate(row.gates):
        x0 = k * pitch + gap / 2
        x1 = x0 + length
        centre = x0 + math.floor(length / 2 / GRID_UM + 1e-6) * GRID_UM
        drawing.rect("poly", x0, head_low, x1, width + POLY_ENDCAP)
        if length < HEAD_WIDTH:
            drawing.rect("poly", centre - HEAD_WIDTH / 2, head_low, centre + HEAD_WIDTH / 2, head_high)
        cut = CONTACT / 2
        drawing.rect("licon", centre - cut, HEAD_Y - cut, centre + cut, HEAD_Y + cut)
        drawing.rect("li1", centre - cut, head_low, centre + cut, head_high)
        gates.append((x0, 0.0, x1, width))
        heads.append(centre)

        # Join the head to its gate bus
        if net == rail:
            continue
        bus = gate_y[net]
        if bus != HEAD_Y:
            drawing.rect("li1", centre - cut, bus - cut, centre + cut, head_low)
        drawing.rect("mcon", centre - cut, bus - cut, centre + cut, bus + cut)

    # Cover the gate contacts with npc
    drawing.rect("npc", heads[0] - CONTACT / 2 - NPC_ENCLOSURE, HEAD_Y - CONTACT / 2 - NPC_ENCLOSURE,
                 heads[-1] + CONTACT / 2 + NPC_ENCLOSURE, HEAD_Y + CONTACT / 2 + NPC_ENCLOSURE)

    # Draw the gate buses on met1
    for net, y in gate_y.items():
        spots = [heads[k] for k, gate in enumerate(row.gates) if gate == net]
        reach = CONTACT / 2 + MCON_ENCLOSURE
        drawing.rect("met1", spots[0] - reach, y - GATE_BUS_HEIGHT / 2, spots[-1] + reach, y + GATE_BUS_HEIGHT / 2)

    # Draw the contact columns and route each by its net
    column_low, column_high = DIFF_ENCLOSURE - LI_ENCLOSURE, width - DIFF_ENCLOSURE + LI_ENCLOSURE
    ring_runs = []
    for k, net in enumerate(row.contacts):
        x = k * pitch
        _cut_column(drawing, "licon", x, 0, width, DIFF_ENCLOSURE, kit.SPACING["licon"])
        outer = k < row.dummies or k > fingers - row.dummies
        if outer:
            # Tie an outer contact to the rail's li1 at the head row
            drawing.rect("li1", x - CONTACT / 2, head_low, x + CONTACT / 2, column_high)
            continue
        drawing.rect("li1", x - CONTACT / 2, column_low, x + CONTACT / 2, column_high)
        low, high = _cut_column(drawing, "mcon", x, column_low, column_high, 0, MCON_SPACING)
        bottom, top = low - MCON_ENCLOSURE, high + MCON_ENCLOSURE
        half = COLUMN_WIDTH / 2
        if net == rail:
            ring_runs.append((x, bottom))
            continue
        if gate_rows and net == gate_rows[0]:
            drawing.rect("met1", x - half, HEAD_Y - GATE_BUS_HEIGHT / 2, x + half, top)
            continue
        y = bus_y[net]
        drawing.rect("met1", x - half, bottom, x + half, y + VIA / 2 + VIA_END)
        drawing.rect("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # Draw the drain and source buses on met2
    for net, y in bus_y.items():
        spots = [k * pitch for k, contact in enumerate(row.contacts)
                 if contact == net and row.dummies <= k <= fingers - row.dummies]
        drawing.rect("met2", spots[0] - BUS_END, y - BUS_HEIGHT / 2, spots[-1] + BUS_END, y + BUS_HEIGHT / 2)

    return {
        "pitch": pitch,
        "gates": gates,
        "heads": heads,
        "gate_y": gate_y,
        "bus_y": bus_y,
        "ring_runs": ring_runs,
        "dummy_heads": (heads[row.dummies - 1], heads[fingers - row.dummies]),
    }


def _guard(drawing, row, rail, placed, ring_width):
    """Mark the row, draw its guard ring and run the rail out to it; return the ring's inner box"""
    layers = kit.MOS[row.device]
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.mark(layers["ring"], (x0, y0, x1, y1))

    # Ring the row at its clearance
    inner = (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE)
    guard_ring(layers["ring"], inner, width=ring_width, net=rail, drawing=drawing)
    middle = ring_width / 2

    # Run the rail's li1 at the head row from each side of the ring over the outer contacts and dummy heads
    head_low, head_high = HEAD_Y - HEAD_HEIGHT / 2, HEAD_Y + HEAD_HEIGHT / 2
    left, right = placed["dummy_heads"]
    drawing.rect("li1", inner[0] - middle, head_low, left + CONTACT / 2, head_high)
    drawing.rect("li1", right - CONTACT / 2, head_low, inner[2] + middle, head_high)

    # Run the rail's met1 columns up into the ring's top side
    for x, bottom in placed["ring_runs"]:
        drawing.rect("met1", x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, inner[3] + middle)

    # Fill the ring's hole with the devices' well, one well with the ring's
    if layers["well"]:
        drawing.rect(layers["well"], *inner)
    return inner


def _centroids(row, gates):
    """Return the centroid of every device's gates, um"""
    spots = {}
    for name, (x0, y0, x1, y1) in zip(row.names, gates):
        if name is not None:
            spots.setdefault(name, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return {name: (round(sum(x for x, _ in points) / len(points), 4),
                   round(sum(y for _, y in points) / len(points), 4))
            for name, points in spots.items()}


def mos_pair(spec, name="mos_pair"):
    """Draw a matched pair A and B with interleaved fingers in a guard ring

    The row is ABBA repeated, with DA at both ends, one dummy beyond each end and
    the rail on the dummies' gates and outer diffusion. Ports DA, DB, S sit on
    met2 buses, GA and GB on met1 gate buses, the rail on the ring. Returns the
    closed drawing and the centroid of A and B in um.
    """
    pair = spec["pair"]
    device = pair["device"]
    rail = kit.MOS[device]["rail"]
    order = finger_order({"A": pair["fingers"], "B": pair["fingers"]}, "drain")
    row = _row(order, device, pair["finger_w_um"], pair["finger_l_um"], pair["dummies"],
               gate_net={"A": "GA", "B": "GB"}, drain_net={"A": "DA", "B": "DB"},
               source_net="S", ends="drain", rail=rail)
    drawing = Drawing(name)
    placed = _draw_row(drawing, row, rail, gate_rows=["GA", "GB"], bus_rows=["S", "DA", "DB"])
    _label(drawing, placed, row)
    _guard(drawing, row, rail, placed, spec["guard_ring"]["width_um"])
    drawing.close()
    return drawing, _centroids(row, placed["gates"])


def mos_mirror(spec, name="mos_mirror"):
    """Draw a current mirror of a reference and its outputs in a guard ring

    Fingers come in drain-sharing pairs with sources on the rail at both ends,
    placed mirror-symmetric about the centre. The reference's drains run down
    on met1 to the common gate bus, which is port IN; OUT1 ... OUTk sit on met2
    buses and the rail on the ring. Returns the closed drawing and the centroid
    of every device by its drain port, in um.
    """
    mirror = spec["mirror"]
    device = mirror["device"]
    rail = kit.MOS[device]["rail"]
    reference = mirror["reference_fingers"]
    outputs = [f"OUT{k + 1}" for k in range(len(mirror["ratios"]))]
    counts = {"IN": reference}
    counts.update({out: reference * ratio for out, ratio in zip(outputs, mirror["ratios"])})
    order = finger_order(counts, "source")
    row = _row(order, device, mirror["finger_w_um"], mirror["finger_l_um"], mirror["dummies"],
               gate_net={net: "IN" for net in counts}, drain_net={net: net for net in counts},
               source_net=rail, ends="source", rail=rail)
    drawing = Drawing(name)
    placed = _draw_row(drawing, row, rail, gate_rows=["IN"], bus_rows=outputs)
    _label(drawing, placed, row)
    _guard(drawing, row, rail, placed, spec["guard_ring"]["width_um"])
    drawing.close()
    return drawing, _centroids(row, placed["gates"])


@dataclass
class Exit:
    """A place where one net of a drawn block leaves it on met2, towards the left"""

    net: str
    x: float
    y: float
    height: float


# Left end of the buses of a general row, where its nets leave it, um
# At 0.45 um left of the first contact the via of a gate bus clears the outer
# contact's li1, and its met1 and met2 stay 0.16 um from the via's centre.
EXIT_X = -0.45
EXIT_REACH = VIA / 2 + VIA_END

# Enclosure of the rail's vias in the ring's corner, um
CORNER_ENCLOSURE = 0.1


def _rows_of_nets(devices, source, rail):
    """Return the gate nets and the met2 bus nets of a general row

    A gate net that is also a drain or the source comes first, so that its
    diffusion runs down to the gate bus on met1 with no bus of its own.
    """
    gates = list(dict.fromkeys(gate for _, gate, _ in devices.values()))
    diffusion = list(dict.fromkeys([source] + [drain for _, _, drain in devices.values()]))
    diodes = [net for net in gates if net in diffusion]
    if diodes:
        gates.remove(diodes[0])
        gates.insert(0, diodes[0])
    buses = [net for net in diffusion if net != rail and net != gates[0]]
    return gates, buses


def _bus_exits(drawing, placed, row):
    """Run every gate bus and met2 bus of a drawn row out to its left end; return the exits"""
    exits = []
    half = BUS_HEIGHT / 2

    # Lift each gate bus to met2 at the left end
    for net, y in placed["gate_y"].items():
        first = min(placed["heads"][k] for k, gate in enumerate(row.gates) if gate == net)
        drawing.rect("met1", EXIT_X - EXIT_REACH, y - GATE_BUS_HEIGHT / 2, first, y + GATE_BUS_HEIGHT / 2)
        drawing.rect("via1", EXIT_X - VIA / 2, y - VIA / 2, EXIT_X + VIA / 2, y + VIA / 2)
        drawing.rect("met2", EXIT_X - EXIT_REACH, y - half, EXIT_X + EXIT_REACH, y + half)
        exits.append(Exit(net, EXIT_X, y, BUS_HEIGHT))

    # Stretch each met2 bus to the left end
    fingers = len(row.names)
    for net, y in placed["bus_y"].items():
        first = min(k * placed["pitch"] for k, contact in enumerate(row.contacts)
                    if contact == net and row.dummies <= k <= fingers - row.dummies)
        drawing.rect("met2", EXIT_X - EXIT_REACH, y - half, first - BUS_END, y + half)
        exits.append(Exit(net, EXIT_X, y, BUS_HEIGHT))
    return exits


def rail_exit(drawing, rail, inner, ring_width):
    """Lift a guard ring's net to met2 at the ring's lower left corner and return the exit"""
    corner = (inner[0] - ring_width, inner[1] - ring_width, inner[0], inner[1])
    drawing.rect("met2", *corner)
    drawing.cuts("via1", *corner, enclosure=CORNER_ENCLOSURE)
    return Exit(rail, inner[0] - ring_width / 2, inner[1] - ring_width / 2, ring_width)


def _general_row(name, device, width, length, devices, source, ends, dummies, ring_width, order):
    """Draw a row of devices in a guard ring with its nets run out to the left"""
    rail = kit.MOS[device]["rail"]
    gate_rows, bus_rows = _rows_of_nets(devices, source, rail)
    row = _row(order, device, width, length, dummies,
               gate_net={key: gate for key, (_, gate, _) in devices.items()},
               drain_net={key: drain for key, (_, _, drain) in devices.items()},
               source_net=source, ends=ends, rail=rail)
    drawing = Drawing(name)
    placed = _draw_row(drawing, row, rail, gate_rows=gate_rows, bus_rows=bus_rows)

    # Run the buses out before the ring is drawn, so that the ring clears them
    exits = _bus_exits(drawing, placed, row)
    inner = _guard(drawing, row, rail, placed, ring_width)
    exits.append(rail_exit(drawing, rail, inner, ring_width))
    drawing.close()
    return drawing, _centroids(row, placed["gates"]), exits


def mos_row(device, width, length, devices, source, ends="source", dummies=1, ring_width=1.0, name="mos_row"):
    """Draw one or more devices on shared diffusion in a guard ring of their kind

    devices maps each device to its finger count, gate net and drain net; the
    fingers follow the library's finger order for the row's ends. The common
    source net may be the rail or any other net. Each end has dummies with
    their gates and outer diffusion on the rail. Every net but the rail leaves
    the row at its left end on met2, at EXIT_X, and the rail leaves on met2 at
    the ring's lower left corner. Returns the closed drawing, the centroid of
    every device in um and the exits.
    """
    counts = {key: fingers for key, (fingers, _, _) in devices.items()}
    order = finger_order(counts, ends)
    return _general_row(name, device, width, length, devices, source, ends, dummies, ring_width, order)


def mos_capacitor(device, width, length, fingers, gate, diffusion, dummies=1, ring_width=1.0, name="mos_capacitor"):
    """Draw a MOS capacitor of equal fingers in a guard ring of its kind

    Drains and sources are all on the diffusion net, so the fingers need no
    order, and any count will do. Dummies sit at both ends as in a row.
    Returns the closed drawing, the centroid of its fingers and the exits.
    """
    devices = {name: (fingers, gate, diffusion)}
    order = [name] * fingers
    return _general_row(name, device, width, length, devices, diffusion, "source", dummies, ring_width, order)


def _label(drawing, placed, row):
    """Label the gate buses on met1 and the drain buses on met2 at the row's centre"""
    centre = len(row.names) * placed["pitch"] / 2
    for net, y in placed["gate_y"].items():
        spots = [placed["heads"][k] for k, gate in enumerate(row.gates) if gate == net]
        drawing.port(net, "met1", _nearest(spots, centre), y)
    for net, y in placed["bus_y"].items():
        drawing.port(net, "met2", centre, y)


def _nearest(spots, x):
    """Return the spot nearest to x"""
    return min(spots, key=lambda spot: (abs(spot - x), spot))


# Measurement of a built cell


@dataclass
class Finger:
    """One gate over diffusion in a built cell, with the nets on its three sides"""

    x: float
    y: float
    gate: str
    left: str
    right: str


# Conductors and cuts that the finger measurement follows
CONDUCTORS = ("poly", "tap", "li1", "met1", "met2", "met3")
CUTS = (("poly", "licon", "li1"), ("tap", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via1", "met2"),
        ("met2", "via2", "met3"))
UNLABELLED = "?"


def measure_fingers(path):
    """Return every finger of the top cell of a GDS, left to right

    Each gate is poly over diffusion. Its gate net is found through poly, licon,
    li1 and metal up to met3 to a label, and each side's net through the nearest
    diffusion contact beside it within the gate's own span, so that a cell may
    hold several rows. The diffusion itself is left out of the connectivity,
    because it runs under every gate and would join all contacts into one net.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is unreadable ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(-1, True)
    dbu = layout.dbu

    def region(name):
        return db.Region(top.shapes(layout.layer(*kit.LAYERS[name])))

    # Extract the nets of the conductors
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = set(CONDUCTORS) | {cut for _, cut, _ in CUTS}
    layers = {name: l2n.make_layer(layout.layer(*kit.LAYERS[name]), name) for name in sorted(names)}
    for name in names:
        l2n.connect(layers[name])
    for lower, cut, upper in CUTS:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()

    # Name each net by the labels on it
    labels = {}
    for conductor, pair in kit.LABELS.items():
        if conductor not in layers:
            continue
        for shape in top.shapes(layout.layer(*pair)).each():
            if shape.is_text():
                net = l2n.probe_net(layers[conductor], db.Point(shape.text.x, shape.text.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(shape.text.string)

    def net_at(conductor, point):
        net = l2n.probe_net(layers[conductor], point)
        if net is None or net.cluster_id not in labels:
            return UNLABELLED
        return ",".join(sorted(labels[net.cluster_id]))

    # Find the diffusion contacts
    contacts = [polygon.bbox().center() for polygon in (region("licon") & region("diff")).merged().each()]

    # Find the nets of every gate and its sides, from the contacts of its own row
    fingers = []
    for polygon in (region("poly") & region("diff")).merged().each():
        box = polygon.bbox()
        row = [point for point in contacts if box.bottom <= point.y <= box.top]
        left = [point for point in row if point.x < box.left]
        right = [point for point in row if point.x > box.right]
        fingers.append(Finger(
            x=round(box.center().x * dbu, 4),
            y=round(box.center().y * dbu, 4),
            gate=net_at("poly", box.center()),
            left=net_at("li1", max(left, key=lambda point: (point.x, point.y))) if left else UNLABELLED,
            right=net_at("li1", min(right, key=lambda point: (point.x, -point.y))) if right else UNLABELLED,
        ))
    if not fingers:
        raise ValueError(f"{path} has no gate over diffusion")
    return sorted(fingers, key=lambda finger: (finger.x, finger.y))


def device_of(finger, rail):
    """Return the device of a measured finger, or None for a dummy

    A finger whose gate is on the rail is a dummy. Every other finger belongs to
    the device named by its gate and the two nets beside it.
    """
    if finger.gate == rail:
        return None
    return f"{finger.gate} {'/'.join(sorted((finger.left, finger.right)))}"


def device_centroids(fingers, rail):
    """Return the centroid of each device among measured fingers, um"""
    spots = {}
    for finger in fingers:
        name = device_of(finger, rail)
        if name is not None:
            spots.setdefault(name, []).append((finger.x, finger.y))
    return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for name, points in spots.items()}


def centroid_spread(centroids):
    """Return the greatest distance between two devices' centroids, um"""
    if len(centroids) < 2:
        raise ValueError(f"{len(centroids)} device found, a common centroid needs two or more")
    return max(math.dist(first, second) for first, second in combinations(centroids.values(), 2))


def centroids_coincide(centroids, tolerance=GRID_UM):
    """Return whether every device's centroid lies within the drawing grid of every other"""
    return centroid_spread(centroids) <= tolerance + 1e-9
