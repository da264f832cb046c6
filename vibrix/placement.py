"""Common-centroid placement of the array"""

from dataclasses import dataclass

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
