"""Reference buffer cell"""

from dataclasses import dataclass

from vibrix import kit, spec as specs
from vibrix.layout.draw import GRID_UM, Drawing, snap
from vibrix.layout.mos import EXIT_X, Exit, mos_capacitor, mos_row, rail_exit
from vibrix.layout.resistor import draw_units, ring_units

# Trunks on met3 in the channel between the two stacks, um
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.0
CHANNEL_MARGIN = 0.8

# Cuts from met2 to met3, um
# A run's met2 reaches 0.2 um past its via along the run, and the trunk's met3 0.1 um past its
# outermost via, which keeps via2.4a and m3.4.
VIA2 = 0.2
VIA2_ENCLOSURE = 0.085
TRUNK_END = 0.1

# Jumpers on met2 that join a net's trunks on both sides, um
JUMPER_HEIGHT = 0.3
MET2_SPACING = 0.14

# Met2 tracks from a resistor's end heads, um below the bottom heads' top or above the top heads' bottom
RESISTOR_TRACKS = (0.6, 1.5)
TRACK_HEIGHT = 0.3
VIA1 = 0.15
VIA1_REACH = VIA1 / 2 + 0.085

SIDES = ("left", "right")


@dataclass
class Block:
    """One drawn group of the cell with the places where its nets leave it"""

    name: str
    kind: str
    drawing: Drawing
    exits: list
    centroids: dict


@dataclass
class Placed:
    """A block as placed in the cell, in the cell's coordinates"""

    name: str
    kind: str
    side: str
    box: tuple
    exits: list
    centroids: dict


@dataclass
class Plan:
    """Placement and routing of the cell"""

    blocks: list
    trunks: dict
    jumpers: dict
    channel: tuple


# Blocks


def resistor_block(name, width, length, units, nets, spec):
    """Draw a res_high_po resistor of units in series with an end dummy on each side, in a substrate ring

    Units stand side by side as in the reference string, a dummy first. Node k
    joins unit k - 1 and unit k on met1, at the top heads for odd k and at the
    bottom heads for even k. The first net leaves from unit 0's bottom head and
    the last from unit n - 1's free head, each on its own met2 track to the left.
    """
    drawing = Drawing(name)

    # Draw the dummies and the units side by side
    heads = draw_units(drawing, width, [length] * (units + 2))

    # Join the units head to head
    for node in range(1, units):
        side = node % 2
        lower, upper = heads[node][side], heads[node + 1][side]
        drawing.rect("met1", lower[0], min(lower[1], upper[1]), upper[2], max(lower[3], upper[3]))

    # Run both ends out to the left on met2
    ends = [(nets[0], heads[1][0]), (nets[1], heads[units][units % 2])]
    exits = []
    for k, (net, head) in enumerate(ends):
        below = head[1] < 0
        y = head[3] - RESISTOR_TRACKS[k] if below else head[1] + RESISTOR_TRACKS[k]
        x = (head[0] + head[2]) / 2
        drawing.rect("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        drawing.rect("met2", EXIT_X - VIA1_REACH, y - TRACK_HEIGHT / 2, x + VIA1_REACH, y + TRACK_HEIGHT / 2)
        exits.append(Exit(net, EXIT_X, snap(y), TRACK_HEIGHT))

    # Ring the group and tie both heads of each dummy to the ring
    inner, ring_width = ring_units(drawing, spec, [*heads[0], *heads[-1]])
    exits.append(rail_exit(drawing, "VSS", inner, ring_width))
    drawing.close()
    return drawing, exits


def blocks(spec, table):
    """Draw every row, capacitor and resistor of a device table as a block"""
    ring = spec["guard_ring"]["width_um"]
    drawn = []
    for name, row in table["rows"].items():
        devices = {key: (entry["fingers"], entry["gate"], entry["drain"]) for key, entry in row["devices"].items()}
        drawing, centroids, exits = mos_row(row["device"], row["finger_w_um"], row["finger_l_um"], devices,
                                            row["source"], ends=row["ends"], dummies=row["dummies"],
                                            ring_width=ring, name=name)
        drawn.append(Block(name, "row", drawing, exits, centroids))
    for name, capacitor in table["capacitors"].items():
        drawing, centroids, exits = mos_capacitor(capacitor["device"], capacitor["finger_w_um"],
                                                  capacitor["finger_l_um"], capacitor["fingers"], capacitor["gate"],
                                                  capacitor["diffusion"], dummies=capacitor["dummies"],
                                                  ring_width=ring, name=name)
        drawn.append(Block(name, "capacitor", drawing, exits, centroids))
    for name, resistor in table["resistors"].items():
        drawing, exits = resistor_block(name, resistor["width_um"], resistor["length_um"], resistor["units"],
                                        resistor["nets"], spec)
        drawn.append(Block(name, "resistor", drawing, exits, {}))
    return drawn


# Placement


def _sides(drawn, loop=None):
    """Give each block, in order, to the stack that is lower so far, and every block of the loop net to the right"""
    heights = {side: 0.0 for side in SIDES}
    sides = []
    for block in drawn:
        side = min(SIDES, key=lambda name: (heights[name], SIDES.index(name)))
        if loop is not None and loop in {exit.net for exit in block.exits}:
            side = "right"
        box = block.drawing.box
        heights[side] += box[3] - box[1]
        sides.append(side)
    return sides


def _net_order(table, exits):
    """Return the nets of some exits, the loop net first and then the ports in the table's order"""
    nets = list(dict.fromkeys(exit.net for exit in exits))
    first = [net for net in [table.get("loop"), *table["ports"]] if net in nets]
    return first + [net for net in nets if net not in first]


def _copy(block, top, mirror, dx, dy):
    """Copy a block's shapes into the cell, mirrored about x = 0 first if asked"""
    boundary = kit.LAYERS["boundary"]
    for polygon in block.drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) == boundary:
            continue
        moved = polygon.copy()
        if mirror:
            moved.mirror((0, 0), (0, 1))
        top.cell.add(moved.translate(dx, dy))
    for label in block.drawing.cell.labels:
        moved = label.copy()
        x, y = label.origin
        moved.origin = ((-x if mirror else x) + dx, y + dy)
        top.cell.add(moved)


def _via2(top, x, y, height):
    """Join a run to a trunk with via2 cuts at their crossing"""
    if height < VIA2 + 2 * VIA2_ENCLOSURE:
        top.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        return
    top.cuts("via2", x - TRUNK_WIDTH / 2, y - height / 2, x + TRUNK_WIDTH / 2, y + height / 2,
             enclosure=VIA2_ENCLOSURE)


def _free_level(taken, low):
    """Return the lowest centre at or above low for a jumper clear of every taken span"""
    reach = JUMPER_HEIGHT / 2 + MET2_SPACING
    y = low
    for bottom, top in sorted(taken):
        if y + reach <= bottom:
            break
        y = max(y, top + reach)
    return snap(y + GRID_UM / 2)


def reference_buffer(spec=None, table=None, name="reference_buffer"):
    """Draw the reference buffer from its device table

    Every row, capacitor and resistor is a block in its own guard ring. The
    blocks stand in two stacks beside a channel, the left stack mirrored so
    that every block's nets leave it towards the channel on met2. Each net has
    a met3 trunk in the channel on each side that uses it, and a met2 jumper
    below or between the runs joins the two trunks of a net. Ports are labelled
    on their trunks. Returns the closed drawing and the plan.
    """
    spec = spec or specs.default
    table = table or specs.REFERENCE_BUFFER
    specs.check_table(table)
    drawn = blocks(spec, table)

    # Stack the blocks of the loop net first and on one side
    # The loop net is the follower's drain, whose capacitance sets the buffer's
    # impedance at 100 MHz, so its trunk stays short, next to its blocks and
    # without a jumper.
    loop = table.get("loop")
    drawn.sort(key=lambda block: loop not in {exit.net for exit in block.exits})
    sides = _sides(drawn, loop)

    # Give each side's nets a trunk, left trunks from the left edge of the channel
    used = {side: _net_order(table, [exit for block, s in zip(drawn, sides) if s == side for exit in block.exits])
            for side in SIDES}
    left_count, right_count = len(used["left"]), len(used["right"])
    width = 2 * CHANNEL_MARGIN + max(left_count + right_count - 1, 0) * TRUNK_PITCH
    trunk_x = {}
    for k, net in enumerate(used["left"]):
        trunk_x[(net, "left")] = snap(CHANNEL_MARGIN + k * TRUNK_PITCH)
    for k, net in enumerate(used["right"]):
        trunk_x[(net, "right")] = snap(width - CHANNEL_MARGIN - k * TRUNK_PITCH)

    # Stack each side's blocks upward against the channel
    top = Drawing(name)
    heights = {side: 0.0 for side in SIDES}
    placed = []
    for block, side in zip(drawn, sides):
        x0, y0, x1, y1 = block.drawing.box
        dy = snap(heights[side] - y0)
        mirror = side == "left"
        dx = snap(x0) if mirror else snap(width - x0)
        _copy(block, top, mirror, dx, dy)

        def moved(x, y, mirror=mirror, dx=dx, dy=dy):
            return snap((-x if mirror else x) + dx), snap(y + dy)

        box = (*moved(x1 if mirror else x0, y0), *moved(x0 if mirror else x1, y1))
        exits = [Exit(exit.net, *moved(exit.x, exit.y), exit.height) for exit in block.exits]
        centroids = {key: moved(*point) for key, point in block.centroids.items()}
        placed.append(Placed(block.name, block.kind, side, box, exits, centroids))
        heights[side] += y1 - y0

    # Run every exit to its trunk on met2
    spans = {}
    taken = []
    for block in placed:
        for exit in block.exits:
            x = trunk_x[(exit.net, block.side)]
            reach = TRUNK_WIDTH / 2
            low, high = exit.y - exit.height / 2, exit.y + exit.height / 2
            if block.side == "left":
                top.rect("met2", exit.x, low, x + reach, high)
            else:
                top.rect("met2", x - reach, low, exit.x, high)
            _via2(top, x, exit.y, exit.height)
            spans.setdefault((exit.net, block.side), []).append((low, high))
            taken.append((low, high))

    # Join the two trunks of a net with a jumper clear of every run
    jumpers = {}
    bottom = min(low for low, _ in taken) if taken else 0.0
    for net in used["left"]:
        if net not in used["right"]:
            continue
        y = _free_level(taken, bottom + JUMPER_HEIGHT / 2)
        x0, x1 = trunk_x[(net, "left")], trunk_x[(net, "right")]
        top.rect("met2", x0 - TRUNK_WIDTH / 2, y - JUMPER_HEIGHT / 2, x1 + TRUNK_WIDTH / 2, y + JUMPER_HEIGHT / 2)
        for x in (x0, x1):
            _via2(top, x, y, JUMPER_HEIGHT)
        span = (y - JUMPER_HEIGHT / 2, y + JUMPER_HEIGHT / 2)
        for side in SIDES:
            spans[(net, side)].append(span)
        taken.append(span)
        jumpers[net] = y

    # Draw the trunks and label the ports on them
    trunks = {}
    for (net, side), x in trunk_x.items():
        low = min(low for low, _ in spans[(net, side)]) - TRUNK_END
        high = max(high for _, high in spans[(net, side)]) + TRUNK_END
        top.rect("met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        trunks[(net, side)] = (snap(x), snap(low), snap(high))
    for port in table["ports"]:
        side = next(side for side in SIDES if (port, side) in trunks)
        x, low, high = trunks[(port, side)]
        top.port(port, "met3", x, (low + high) / 2)
    top.close()
    return top, Plan(placed, trunks, jumpers, (0.0, width))
