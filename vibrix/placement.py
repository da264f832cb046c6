"""Common-centroid placement of the array and the MOS rows"""

from dataclasses import dataclass
from fractions import Fraction

DUMMY = "VSS"

# Side of each segment's top plate
SIDE = {"PL": "TP", "PR": "TP", "NL": "TN", "NR": "TN"}


def group_net(segment, group):
    """Return the bottom-plate net of one group of one segment"""
    return f"{segment}_{group}"


def row_side(row, rows):
    """Return the top plate that a row of the active grid carries"""
    return "TP" if min(row, rows - 1 - row) % 2 == 0 else "TN"


@dataclass
class Placement:
    """Slots of every drawn unit: (row, column) to net"""

    rows: int
    columns: int
    pitch: float
    unit: float
    slots: dict

    @property
    def centre(self):
        return ((self.columns - 1) * self.pitch / 2 + self.unit / 2,
                (self.rows - 1) * self.pitch / 2 + self.unit / 2)

    def position(self, row, column):
        """Return the centre of the unit in a slot"""
        return (column * self.pitch + self.unit / 2, row * self.pitch + self.unit / 2)

    def units(self, net):
        return sorted(slot for slot, owner in self.slots.items() if owner == net)

    def nets(self):
        return sorted(set(self.slots.values()))

    def ring(self):
        """Return the slots of the dummy ring around the active grid"""
        ring = [(-1, c) for c in range(-1, self.columns + 1)]
        ring += [(self.rows, c) for c in range(-1, self.columns + 1)]
        ring += [(r, -1) for r in range(self.rows)] + [(r, self.columns) for r in range(self.rows)]
        return ring

    def centroids(self):
        """Return the centroid of every group's units"""
        result = {}
        for net in self.nets():
            if net == DUMMY:
                continue
            points = [self.position(*slot) for slot in self.units(net)]
            result[net] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
        return result


def centroid_errors(placement, tolerance=0.005):
    """Return the groups whose centroid is off the array centre, worst first"""
    cx, cy = placement.centre
    errors = []
    for net, (x, y) in placement.centroids().items():
        offset = max(abs(x - cx), abs(y - cy))
        if offset > tolerance:
            errors.append((offset, net))
    return [(net, offset) for offset, net in sorted(errors, reverse=True)]


def _column_order(columns):
    """Return columns from the centre outward, alternating sides"""
    order = []
    for k in range(columns // 2):
        order += [columns // 2 - 1 - k, columns // 2 + k]
    return order


def place(spec):
    """Place every group point-symmetric about the grid centre

    Each side fills the upper half of its rows from the centre outward, smallest
    groups first and PL with PR (or NL with NR) taking turns, and every slot takes its
    point-symmetric partner in the lower half. Leftover slots are inner dummies, which
    land at the ends of the outermost rows.
    """
    rows, columns = spec.rows, spec.columns
    slots = {}
    groups = sorted(spec.weights.items(), key=lambda item: (item[1], item[0] != spec.redundant))
    for side in ("TP", "TN"):
        segments = [s for s in spec.segments if SIDE[s] == side]
        upper = [r for r in reversed(range(rows // 2)) if row_side(r, rows) == side]
        free = [(r, c) for r in upper for c in _column_order(columns)]

        # Take turns between the two segments of a side
        queue = []
        for group, weight in groups:
            pairs = weight * spec.per_cu // 2
            for _ in range(pairs):
                queue += [group_net(segment, group) for segment in segments]
        if len(queue) > len(free):
            raise ValueError(f"{side}: {len(queue)} unit pairs do not fit {len(free)} slot pairs")
        queue += [DUMMY] * (len(free) - len(queue))

        for (r, c), net in zip(free, queue):
            slots[(r, c)] = net
            slots[(rows - 1 - r, columns - 1 - c)] = net
    return Placement(rows, columns, spec.pitch_um, spec.unit_um, slots)


# Row ends: the kind of contact at both ends of the devices' fingers
ENDS = ("drain", "source")


class OrderError(ValueError):
    """A finger order that cannot share diffusion or has no common centroid"""


def check_order(order, ends):
    """Return the centroid of each device, in finger pitches, or raise OrderError

    Contacts alternate between drain and source along the row, starting with
    the kind that ends names. Every drain between two fingers must join two
    fingers of one device, and every device's centroid must lie at the centre.
    """
    if ends not in ENDS:
        raise ValueError(f"row ends '{ends}' are not one of {', '.join(ENDS)}")
    if not order:
        raise OrderError("the row has no fingers")
    if len(order) % 2:
        raise OrderError(f"{len(order)} fingers leave a drain at one end of the row and a source at the other")

    # Check that every shared drain joins one device's fingers
    for contact in range(1, len(order)):
        drain = (contact % 2 == 0) == (ends == "drain")
        if drain and order[contact - 1] != order[contact]:
            raise OrderError(f"the drain between fingers {contact - 1} and {contact} "
                             f"joins devices {order[contact - 1]} and {order[contact]}")

    # Compare every device's centroid with the centre of the row
    places = {}
    for index, device in enumerate(order):
        places.setdefault(device, []).append(index)
    centroids = {device: Fraction(sum(spots), len(spots)) for device, spots in places.items()}
    centre = Fraction(len(order) - 1, 2)
    off = [f"{device} at finger {float(value):g}" for device, value in centroids.items() if value != centre]
    if off:
        raise OrderError(f"no common centroid at finger {float(centre):g}: {', '.join(off)}")
    return centroids


def finger_order(counts, ends):
    """Return every finger's device in one row with shared diffusion and a common centroid

    counts maps each device to its finger count. With ends "drain" the first
    device's drains lie at both ends of the row and every other drain is shared
    by two fingers of one device (ABBA); with ends "source" the row is made of
    drain-sharing pairs with sources at its ends. The pairs sit mirror-symmetric
    about the centre of the row, alternating devices from the ends inward.
    """
    if ends not in ENDS:
        raise ValueError(f"row ends '{ends}' are not one of {', '.join(ENDS)}")
    if not counts:
        raise OrderError("no devices")
    for device, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise OrderError(f"device {device} has {count} fingers")

    # Give the end fingers to the first device
    pairs = dict(counts)
    outer = []
    if ends == "drain":
        first = next(iter(counts))
        if counts[first] < 2:
            raise OrderError(f"device {first} has {counts[first]} finger, and the two ends of the row need two")
        pairs[first] -= 2
        outer = [first]

    # Pair every other finger with one of its own device
    single = [f"{device} ({counts[device]})" for device, count in pairs.items() if count % 2]
    if single:
        raise OrderError(f"the fingers of {', '.join(single)} cannot all share a drain with one of their own")
    pairs = {device: count // 2 for device, count in pairs.items()}
    middle = [device for device, count in pairs.items() if count % 2]
    if len(middle) > 1:
        raise OrderError(f"{', '.join(middle)} each have an odd number of drain-sharing pairs, "
                         "and only one of them can sit at the centre")

    # Spread half of each device's pairs over one side, alternating devices
    half = {device: count // 2 for device, count in pairs.items()}
    side = []
    last = outer[0] if outer else None
    while any(half.values()):
        left = [device for device in half if half[device]]
        choices = [device for device in left if device != last] or left
        pick = max(choices, key=lambda device: half[device])
        side.append(pick)
        half[pick] -= 1
        last = pick

    units = side + middle + side[::-1]
    order = outer + [device for device in units for _ in range(2)] + outer
    check_order(order, ends)
    return order
