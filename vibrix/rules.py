"""Own layout rules"""

import argparse
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vibrix.kit import LABELS, LAYERS, MOS, RING_KINDS
from vibrix.spec import GRID_UM

DUMMY_RULE = "dummy ring"
GUARD_RULE = "guard ring"
FINGER_RULE = "dummy fingers"
RULES = (DUMMY_RULE, GUARD_RULE, FINGER_RULE)

GROUND = "VSS"
GUARD_PREFIX = "guard="

# Conductors that carry a net, and the cuts that join them
CONDUCTORS = ("tap", "li1", "met1", "met2", "met3", "capm", "met4", "met5")
CUTS = (
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
    ("met4", "via4", "met5"),
)

# Failures named in full on one line
LISTED = 5


@dataclass
class Verdict:
    """Outcome of one rule on one cell"""

    cell: str
    rule: str
    passed: bool
    text: str

    def line(self):
        if self.passed:
            return f"{self.cell}: {self.rule}: {self.text}"
        return f"{self.cell}: {self.rule} FAIL: {self.text}"


@dataclass
class Unit:
    """One MIM unit, found by its capm shape"""

    box: db.Box
    point: db.Point
    x2: int
    y2: int


@dataclass
class Array:
    """MIM units on one lattice, indexed by column and row from the lower left"""

    pitch_x2: int
    pitch_y2: int
    origin_x2: int
    origin_y2: int
    columns: int
    rows: int
    units: dict = field(default_factory=dict)

    def ring(self):
        for row in range(self.rows):
            for column in range(self.columns):
                if row in (0, self.rows - 1) or column in (0, self.columns - 1):
                    yield column, row

    def inside(self):
        for row in range(1, self.rows - 1):
            for column in range(1, self.columns - 1):
                yield column, row

    def centre(self, column, row):
        return (
            (self.origin_x2 + column * self.pitch_x2) / 2,
            (self.origin_y2 + row * self.pitch_y2) / 2,
        )


def count(number, noun, plural=None):
    """A number with its noun in the right form"""
    if number == 1:
        return f"1 {noun}"
    return f"{number} {plural or noun + 's'}"


def inner_point(polygon):
    """A point inside a polygon, for probing its net"""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in polygon.decompose_trapezoids():
        centre = piece.bbox().center()
        if polygon.inside(centre):
            return centre
    return next(polygon.each_point_hull())


class FlatCell:
    """A top cell flattened, with its shapes, labels and nets"""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.name = top.name
        self.dbu = layout.dbu
        self.tolerance = max(1, round(GRID_UM / layout.dbu))
        self._regions = {}
        self._nets = None

        # Flatten so that every shape and label sits in the top cell
        top.flatten(-1, True)

    def index(self, pair):
        return self.layout.layer(*pair)

    def region(self, name):
        if name not in self._regions:
            self._regions[name] = db.Region(self.top.shapes(self.index(LAYERS[name])))
        return self._regions[name]

    def polygons(self, pair):
        return [s.polygon for s in self.top.shapes(self.index(pair)).each() if not s.is_text()]

    def texts(self, pair):
        found = []
        for shape in self.top.shapes(self.index(pair)).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string, db.Point(text.x, text.y)))
        return found

    def nets(self):
        if self._nets is None:
            self._nets = Nets(self)
        return self._nets

    # Format coordinates in um
    def at(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def span(self, box):
        return (
            f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"
            f"-({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um"
        )

    def length(self, value):
        return f"{value * self.dbu:.3f}"


class Nets:
    """Connectivity of a flat cell and the labels on each net"""

    def __init__(self, cell):
        layout = cell.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.top, []))
        self.l2n = l2n

        # Make one extraction layer per drawn layer
        names = set(CONDUCTORS) | {cut for _, cut, _ in CUTS} | {"via3"}
        self.layers = {
            name: l2n.make_layer(cell.index(LAYERS[name]), name) for name in sorted(names)
        }

        # Take poly without the resistor bodies
        # A res_high_po body is poly under the polyres marker; as a wire it would join the two
        # heads of every resistor. Diffusion stays out for the same reason, as it runs under
        # every gate of a row.
        drawn_poly = l2n.make_layer(cell.index(LAYERS["poly"]), "poly_drawn")
        bodies = l2n.make_layer(cell.index(LAYERS["polyres"]), "polyres")
        poly = drawn_poly - bodies
        l2n.register(poly, "poly")
        self.layers["poly"] = poly

        # Split via3 by what lies under it
        # A via3 over capm contacts the top plate only, because the capm sits between it and the
        # met3 bottom plate; a via3 beside capm joins met3 to met4.
        capm = self.layers["capm"]
        via3 = self.layers.pop("via3")
        plate_cuts = via3.overlapping(capm)
        plain_cuts = via3.not_overlapping(capm)
        l2n.register(plate_cuts, "via3_plate")
        l2n.register(plain_cuts, "via3_plain")

        # Declare the stack
        for name in CONDUCTORS:
            l2n.connect(self.layers[name])
        for lower, cut, upper in CUTS:
            l2n.connect(self.layers[cut])
            l2n.connect(self.layers[lower], self.layers[cut])
            l2n.connect(self.layers[cut], self.layers[upper])
        for cuts, lower in ((plate_cuts, "capm"), (plain_cuts, "met3")):
            l2n.connect(cuts)
            l2n.connect(self.layers[lower], cuts)
            l2n.connect(cuts, self.layers["met4"])
        l2n.connect(poly)
        l2n.connect(poly, self.layers["licon"])

        l2n.extract_netlist()

        # Attach each label to the net under it
        self.labels = {}
        self.loose = []
        for conductor, pair in LABELS.items():
            for text, point in cell.texts(pair):
                net = self.probe(conductor, point)
                if net is None:
                    self.loose.append((text, point))
                else:
                    self.labels.setdefault(net, set()).add(text)

    def probe(self, conductor, point):
        net = self.l2n.probe_net(self.layers[conductor], point)
        return None if net is None else net.cluster_id

    def floating(self, conductor, point):
        """Whether the net under a point is absent or reaches no licon"""
        net = self.l2n.probe_net(self.layers[conductor], point)
        if net is None:
            return True
        return self.l2n.shapes_of_net(net, self.layers["licon"], True).is_empty()

    def identity(self, net):
        """Labels of a net, or its number where it has none

        Two pieces of one name are one net to LVS, so the labels stand for the net.
        """
        texts = self.labels.get(net)
        return tuple(sorted(texts)) if texts else net

    def named(self, name):
        return {net for net, texts in self.labels.items() if name in texts}

    def describe(self, net):
        if net is None:
            return "absent"
        texts = self.labels.get(net)
        if not texts:
            return "on an unlabelled net"
        return "on " + ",".join(sorted(texts))


# Lattices of MIM units


def lattice_steps(along, across, tolerance):
    """Pitches to try along one axis, the finest first

    The first is the finest step of which the most common step between neighbours is a whole
    multiple, and the second, if it differs, is the most common step itself.
    """
    order = sorted(range(len(along)), key=lambda i: (across[i], along[i]))

    # Split into lines of equal cross coordinate
    lines = []
    for i in order:
        if lines and across[i] - across[lines[-1][-1]] <= tolerance:
            lines[-1].append(i)
        else:
            lines.append([i])

    # Collect steps between neighbours
    steps = []
    for line in lines:
        values = sorted(along[i] for i in line)
        steps += [b - a for a, b in zip(values, values[1:]) if b - a > tolerance]
    if not steps:
        return []

    # Cluster equal steps and find the most common
    steps.sort()
    clusters = [[steps[0]]]
    for step in steps[1:]:
        if step - clusters[-1][0] <= tolerance:
            clusters[-1].append(step)
        else:
            clusters.append([step])
    best = max(clusters, key=len)
    common = best[len(best) // 2]

    # Prefer a finer step that divides it
    # Empty rows leave steps of two pitches, which outnumber the single steps of the ring in an
    # array of few rows, so the most common step alone would read the lattice at twice its pitch.
    fine = common
    for cluster in clusters:
        step = cluster[len(cluster) // 2]
        multiple = round(common / step)
        if step < fine and multiple >= 2 and abs(common - multiple * step) <= tolerance:
            fine = step
    return [fine] if fine == common else [fine, common]


def link(units, members, pitch_x2, pitch_y2, tolerance):
    """Group units that are lattice neighbours of each other"""
    bucket = max(1, tolerance)
    table = {}
    for i in members:
        key = (round(units[i].x2 / bucket), round(units[i].y2 / bucket))
        table.setdefault(key, []).append(i)

    # Find the unit at an expected centre
    def find(x2, y2):
        kx, ky = round(x2 / bucket), round(y2 / bucket)
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for j in table.get((kx + dx, ky + dy), ()):
                    if abs(units[j].x2 - x2) <= tolerance and abs(units[j].y2 - y2) <= tolerance:
                        return j
        return None

    # Walk the eight neighbours of each unit
    offsets = [(a, b) for a in (-1, 0, 1) for b in (-1, 0, 1) if (a, b) != (0, 0)]
    seen = set()
    groups = []
    for start in members:
        if start in seen:
            continue
        seen.add(start)
        group = [start]
        queue = deque([start])
        while queue:
            i = queue.popleft()
            for a, b in offsets:
                j = find(units[i].x2 + a * pitch_x2, units[i].y2 + b * pitch_y2)
                if j is not None and j not in seen:
                    seen.add(j)
                    group.append(j)
                    queue.append(j)
        groups.append(group)
    return groups


def frame(units, members, pitch_x2, pitch_y2):
    """Array spanned by linked units, or None if they fill only one row or column"""
    origin = min(members, key=lambda i: (units[i].y2, units[i].x2))
    places = {}
    for i in members:
        column = round((units[i].x2 - units[origin].x2) / pitch_x2)
        row = round((units[i].y2 - units[origin].y2) / pitch_y2)
        places.setdefault((column, row), i)
    first_column = min(c for c, _ in places)
    columns = max(c for c, _ in places) - first_column + 1
    rows = max(r for _, r in places) + 1
    if columns < 2 or rows < 2:
        return None
    array = Array(
        pitch_x2=pitch_x2,
        pitch_y2=pitch_y2,
        origin_x2=units[origin].x2 + first_column * pitch_x2,
        origin_y2=units[origin].y2,
        columns=columns,
        rows=rows,
    )
    array.units = {(c - first_column, r): units[i] for (c, r), i in places.items()}
    return array


def slot_of(array, unit, tolerance):
    """Column and row of the array slot that a unit sits on, or None"""
    column = round((unit.x2 - array.origin_x2) / array.pitch_x2)
    row = round((unit.y2 - array.origin_y2) / array.pitch_y2)
    if not (0 <= column < array.columns and 0 <= row < array.rows):
        return None
    x2 = array.origin_x2 + column * array.pitch_x2
    y2 = array.origin_y2 + row * array.pitch_y2
    if abs(unit.x2 - x2) > tolerance or abs(unit.y2 - y2) > tolerance:
        return None
    return column, row


def lattices(units, remaining, pitch_x2, pitch_y2, tolerance):
    """Arrays of one pitch among the remaining units, each with the units it takes"""
    groups = link(units, remaining, pitch_x2, pitch_y2, tolerance)
    groups.sort(key=len, reverse=True)
    taken = set()
    found = []
    for group in groups:
        members = [i for i in group if i not in taken]
        if not members:
            continue
        array = frame(units, members, pitch_x2, pitch_y2)
        if array is None:
            continue

        # Take in units on its slots that link to no neighbour
        # A unit whose eight neighbours are all empty forms a group of its own, so the largest
        # array claims it here rather than calling its slot empty.
        own = set(members)
        for i in remaining:
            if i in taken or i in own:
                continue
            place = slot_of(array, units[i], tolerance)
            if place is not None and place not in array.units:
                array.units[place] = units[i]
                members.append(i)
        taken.update(members)
        found.append((array, members))
    return found


def find_arrays(units, tolerance):
    """Split MIM units into arrays on regular lattices and lone units"""
    tolerance2 = 2 * tolerance
    remaining = list(range(len(units)))
    arrays = []

    # Infer a pitch from the units left over until no array is found
    while len(remaining) >= 4:
        xs = [units[i].x2 for i in remaining]
        ys = [units[i].y2 for i in remaining]
        steps_x = lattice_steps(xs, ys, tolerance2)
        steps_y = lattice_steps(ys, xs, tolerance2)
        if not steps_x or not steps_y:
            break

        # Try the finest pitches, then the most common
        found = []
        pairs = [(steps_x[0], steps_y[0]), (steps_x[-1], steps_y[-1])]
        for pitch_x2, pitch_y2 in dict.fromkeys(pairs):
            found = lattices(units, remaining, pitch_x2, pitch_y2, tolerance2)
            if found:
                break
        if not found:
            break

        arrays += [array for array, _ in found]
        taken = {i for _, members in found for i in members}
        remaining = [i for i in remaining if i not in taken]

    lone = [units[i] for i in remaining]
    return arrays, lone


def mim_units(cell):
    """Every capm shape of the cell as a unit"""
    units = []
    for polygon in cell.region("capm").merged().each():
        box = polygon.bbox()
        units.append(
            Unit(
                box=box,
                point=inner_point(polygon),
                x2=box.left + box.right,
                y2=box.bottom + box.top,
            )
        )
    units.sort(key=lambda u: (u.y2, u.x2))
    return units


# Dummy ring rule


def listing(items, separator):
    """The first few items in full and a count of the rest"""
    listed = separator.join(items[:LISTED])
    if len(items) > LISTED:
        listed += f"{separator}and {len(items) - LISTED} more"
    return listed


def judge_ring(cell, array, nets, ground):
    """Ring failures, empty inner slots, ring size, inner dummies and half-tied units"""

    # Name a slot by its row and column in the active grid
    def place(column, row):
        x, y = array.centre(column, row)
        return f"row {row - 1} column {column - 1} {cell.at(x, y)}"

    # Check every ring position for a dummy on VSS
    failures = []
    ring = list(array.ring())
    for column, row in ring:
        unit = array.units.get((column, row))
        if unit is None:
            failures.append(f"missing dummy at {place(column, row)}")
            continue
        top = nets.probe("capm", unit.point)
        bottom = nets.probe("met3", unit.point)
        problems = []
        if top not in ground:
            problems.append(f"top plate {nets.describe(top)}")
        if bottom not in ground:
            problems.append(f"bottom plate {nets.describe(bottom)}")
        if problems:
            failures.append(f"dummy at {place(column, row)} has its " + " and ".join(problems))

    # Name empty inner slots, count inner dummies and note half-tied units
    holes = []
    inner = 0
    halves = []
    for column, row in array.inside():
        unit = array.units.get((column, row))
        if unit is None:
            holes.append(f"empty slot at {place(column, row)}")
            continue
        tied = [nets.probe(layer, unit.point) in ground for layer in ("capm", "met3")]
        if all(tied):
            inner += 1
        elif any(tied):
            halves.append(place(column, row))
    return failures, holes, len(ring), inner, halves


def summary(cell, array, ring, inner, halves):
    """What was found of one array, for the report line"""
    if array.pitch_x2 == array.pitch_y2:
        pitch = f"{cell.length(array.pitch_x2 / 2)} um pitch"
    else:
        pitch = f"{cell.length(array.pitch_x2 / 2)} by {cell.length(array.pitch_y2 / 2)} um pitch"
    x, y = array.centre(0, 0)
    dummies = count(ring, "dummy", "dummies")
    text = f"{array.rows} by {array.columns} array at {cell.at(x, y)}, {pitch}"
    text += f", {dummies} on its ring"
    if inner:
        text += f", {count(inner, 'inner dummy', 'inner dummies')}"
    if halves:
        units = count(len(halves), "inner unit")
        text += f" (note: {units} with one plate on {GROUND}, at {listing(halves, ', ')})"
    return text


def check_dummy_ring(cell):
    """Every MIM array has a complete ring of dummies on VSS and a unit in every slot inside it"""
    units = mim_units(cell)
    arrays, lone = find_arrays(units, cell.tolerance)
    loose = ""
    if lone:
        places = [cell.at(u.x2 / 2, u.y2 / 2) for u in lone]
        loose = f"; {count(len(lone), 'capm shape')} on no lattice at {listing(places, ', ')}"
    if not arrays:
        return Verdict(cell.name, DUMMY_RULE, True, "no MIM array" + loose)

    # Find the ground net
    nets = cell.nets()
    ground = nets.named(GROUND)
    if not ground:
        if any(text == GROUND for text, _ in nets.loose):
            why = f"no {GROUND} label sits on a conductor"
        else:
            why = f"the cell has no {GROUND} label"
        return Verdict(
            cell.name, DUMMY_RULE, False, f"cannot judge {count(len(arrays), 'MIM array')}, {why}"
        )

    # Judge every array
    failures = []
    parts = []
    for array in arrays:
        found, holes, ring, inner, halves = judge_ring(cell, array, nets, ground)
        text = summary(cell, array, ring, inner, halves)
        problems = []
        if found:
            problems.append(f"{len(found)} of {ring} ring positions fail: {listing(found, '; ')}")
        if holes:
            slots = (array.rows - 2) * (array.columns - 2)
            problems.append(f"{len(holes)} of {slots} inner slots fail: {listing(holes, '; ')}")
        if problems:
            failures.append(f"{text}: " + "; ".join(problems))
        parts.append(text)
    if failures:
        text = " | ".join(failures)
        if len(arrays) > 1:
            text = f"{len(failures)} of {len(arrays)} MIM arrays fail: {text}"
        return Verdict(cell.name, DUMMY_RULE, False, text + loose)
    return Verdict(cell.name, DUMMY_RULE, True, "; ".join(parts) + f", all on {GROUND}" + loose)


# Guard ring rule


def kind_region(cell, kind):
    """Merged tap of one guard ring kind"""
    rule = RING_KINDS[kind]
    region = cell.region("tap") & cell.region(rule["implant"])
    if rule["well"] is None:
        for other in RING_KINDS.values():
            if other["well"] is not None:
                region = region - cell.region(other["well"])
    else:
        region = region & cell.region(rule["well"])
    return region.merged()


def enclosing(region, mark):
    """The loop of a region whose hole holds the whole mark, innermost first"""
    target = db.Region(mark)
    loops = []
    for polygon in region.each():
        if polygon.holes() == 0 or not mark.bbox().inside(polygon.bbox()):
            continue
        if (target - db.Region(polygon).holes()).is_empty():
            loops.append(polygon)
    loops.sort(key=lambda p: p.bbox().area())
    return loops[0] if loops else None


def find_gap(cell, region, mark):
    """Bridge the smallest gap that would close a loop around the mark"""
    box = mark.bbox()
    limit = max(box.width(), box.height()) // 2

    # Grow the bridge from two grid steps and double it up to half the group size
    bridge = 2 * cell.tolerance
    while bridge <= limit:
        closed = region.sized(bridge).sized(-bridge).merged()
        loop = enclosing(closed, mark)
        if loop is not None:
            fill = (db.Region(loop) - region).merged()
            pieces = sorted(fill.each(), key=lambda p: -p.area())
            return [p.bbox() for p in pieces]
        bridge *= 2
    return None


def judge_group(cell, mark, kind, regions):
    """Failure text of one marked group, or None and the ring found"""
    group = f"group {GUARD_PREFIX}{kind} at {cell.span(mark.bbox())}"
    others = [k for k in RING_KINDS if k != kind]

    # Accept a closed loop of the marked kind
    loop = enclosing(regions[kind], mark)
    if loop is not None:
        for metal in ("li1", "met1"):
            bare = (db.Region(loop) - cell.region(metal)).merged()
            if not bare.is_empty():
                spots = ", ".join(cell.span(p.bbox()) for p in list(bare.each())[:LISTED])
                return f"{group}: its {kind} ring has tap without {metal} at {spots}", None
        return None, loop

    # Name a closed ring of another kind
    for other in others:
        if enclosing(regions[other], mark) is not None:
            return f"{group} is enclosed by a closed {other} ring, not by a ring of kind {kind}", None

    # Locate a gap in an open ring of the marked kind
    gap = find_gap(cell, regions[kind], mark)
    if gap is not None:
        spots = ", ".join(cell.span(b) for b in gap[:LISTED])
        return f"{group}: its {kind} ring is open, gap at {spots}", None

    for other in others:
        if find_gap(cell, regions[other], mark) is not None:
            return f"{group} has only an open {other} ring, no ring of kind {kind}", None

    return f"{group} has no guard ring around it", None


def check_guard_ring(cell):
    """Every marked device group lies in a closed guard ring of its kind"""
    pair = LAYERS["mark"]
    marks = cell.polygons(pair)
    texts = [(text, point) for text, point in cell.texts(pair) if text.startswith(GUARD_PREFIX)]
    if not marks and not texts:
        return Verdict(cell.name, GUARD_RULE, True, "no marked group")

    failures = []
    rings = []
    regions = {kind: kind_region(cell, kind) for kind in RING_KINDS}

    # Flag labels that lie in no mark
    for text, point in texts:
        if not any(mark.inside(point) for mark in marks):
            where = cell.at(point.x, point.y)
            failures.append(f"label {text} at {where} lies in no marked rectangle")

    # Judge each marked group
    for mark in sorted(marks, key=lambda m: (m.bbox().bottom, m.bbox().left)):
        where = cell.span(mark.bbox())
        kinds = sorted({text[len(GUARD_PREFIX):] for text, point in texts if mark.inside(point)})
        if not kinds:
            why = f"has no {GUARD_PREFIX} label, so its guard ring cannot be judged"
            failures.append(f"marked group at {where} {why}")
            continue
        if len(kinds) > 1:
            failures.append(f"marked group at {where} has conflicting labels {', '.join(kinds)}")
            continue
        kind = kinds[0]
        if kind not in RING_KINDS:
            known = ", ".join(RING_KINDS)
            failures.append(f"marked group at {where} asks for kind {kind}, not one of {known}")
            continue
        failure, loop = judge_group(cell, mark, kind, regions)
        if failure:
            failures.append(failure)
        else:
            net = cell.nets().describe(cell.nets().probe("tap", inner_point(loop)))
            rings.append(f"{kind} ring {cell.span(loop.bbox())} {net}")

    if failures:
        listed = "; ".join(failures[:LISTED])
        more = f"; and {len(failures) - LISTED} more" if len(failures) > LISTED else ""
        found = f"{count(len(failures), 'problem')} in {count(len(marks), 'marked group')}"
        return Verdict(cell.name, GUARD_RULE, False, f"{found}: {listed}{more}")
    if len(marks) == 1:
        text = "1 marked group, in a closed ring of its kind: "
    else:
        text = f"{len(marks)} marked groups, each in a closed ring of its kind: "
    return Verdict(cell.name, GUARD_RULE, True, text + "; ".join(rings))


# Dummy finger rule


@dataclass
class Gate:
    """One finger of a row, by its span along the row"""

    low: int
    high: int
    point: db.Point
    net: int


@dataclass
class Row:
    """A diffusion strip crossed by gates, read along its length"""

    strip: db.Polygon
    device: str
    ends: tuple
    gates: list
    contacts: list

    def outer(self, side):
        """Contacts beyond the outermost gate at one end, as (position, point)"""
        if side == 0:
            return [c for c in self.contacts if c[0] < self.gates[0].low]
        return [c for c in self.contacts if c[0] > self.gates[-1].high]

    def beside(self, index):
        """Contacts on both sides of one gate, up to its neighbours"""
        gate = self.gates[index]
        low = self.gates[index - 1].high if index > 0 else None
        high = self.gates[index + 1].low if index + 1 < len(self.gates) else None
        before = [c for c in self.contacts if c[0] < gate.low and (low is None or c[0] > low)]
        after = [c for c in self.contacts if c[0] > gate.high and (high is None or c[0] < high)]
        return before + after

    def centre(self):
        centre = self.strip.bbox().center()
        return centre.x, centre.y


def net_name(nets, net):
    """Labels of a net, for a sentence that names the rail"""
    texts = nets.labels.get(net)
    return ",".join(sorted(texts)) if texts else "the ring's unlabelled net"


def short_name(device):
    """nfet or pfet from a kit device name"""
    return device.split("__")[-1].split("_")[0]


def device_of_strip(cell, strip):
    """The kit MOS device whose implant and well hold a strip, or None"""
    region = db.Region(strip)
    wells = [rule["well"] for rule in MOS.values() if rule["well"]]
    found = []
    for device, rule in MOS.items():
        if not (region - cell.region(rule["implant"])).is_empty():
            continue
        if rule["well"] is None:
            if any(not (region & cell.region(well)).is_empty() for well in wells):
                continue
        elif not (region - cell.region(rule["well"])).is_empty():
            continue
        found.append(device)
    return found[0] if len(found) == 1 else None


def read_row(strip, gates, contacts, nets, device):
    """Gates and diffusion contacts of one strip, in order along the row

    The row runs along the axis over which its gates spread; a lone gate that
    spans the strip's height lies in a row along x.
    """
    box = strip.bbox()
    boxes = [polygon.bbox() for polygon in gates]
    if len(boxes) > 1:
        spread_x = max(b.center().x for b in boxes) - min(b.center().x for b in boxes)
        spread_y = max(b.center().y for b in boxes) - min(b.center().y for b in boxes)
        along_x = spread_x >= spread_y
    else:
        along_x = boxes[0].bottom <= box.bottom and boxes[0].top >= box.top
    ends = ("left", "right") if along_x else ("bottom", "top")

    # Order the gates and contacts along the row
    found = []
    for polygon, gate in zip(gates, boxes):
        point = inner_point(polygon)
        low, high = (gate.left, gate.right) if along_x else (gate.bottom, gate.top)
        found.append(Gate(low, high, point, nets.probe("poly", point)))
    found.sort(key=lambda g: g.low)
    places = []
    for polygon in contacts:
        centre = polygon.bbox().center()
        places.append((centre.x if along_x else centre.y, centre))
    places.sort(key=lambda c: (c[0], c[1].x, c[1].y))
    return Row(strip, device, ends, found, places)


def judge_row(cell, row, nets, rail):
    """Failures of one row, its device count and the dummies at each end"""
    where = f"row at {cell.at(*row.centre())}"
    rail_name = net_name(nets, rail)

    # Refuse a row with a floating gate
    # A gate that reaches no contact has no net to judge, so the row cannot be read.
    for gate in row.gates:
        if gate.net is None or nets.floating("poly", gate.point):
            spot = cell.at(gate.point.x, gate.point.y)
            return [f"{where} cannot be read, its finger at {spot} has a floating gate"], 0, None

    # Tell devices apart by gate net and the nets on both sides
    # Fingers of one device share their gate and their pair of side nets; a dummy has its gate
    # on the rail and belongs to no device.
    devices = set()
    for index, gate in enumerate(row.gates):
        if gate.net == rail:
            continue
        sides = [nets.probe("licon", point) for _, point in row.beside(index)]
        sides = frozenset(nets.identity(net) for net in sides)
        devices.add((nets.identity(gate.net), sides))

    # Check each end for a dummy with its outer diffusion on the rail
    failures = []
    dummies = []
    for side, end in enumerate(row.ends):
        ordered = row.gates if side == 0 else row.gates[::-1]
        run = 0
        while run < len(ordered) and ordered[run].net == rail:
            run += 1
        dummies.append(run)
        outermost = ordered[0]
        if run == 0:
            spot = cell.at(outermost.point.x, outermost.point.y)
            failures.append(
                f"{where} has no dummy at its {end} end, its outermost finger at {spot} has its "
                f"gate {nets.describe(outermost.net)}, not on {rail_name}"
            )
            continue
        outer = row.outer(side)
        if not outer:
            failures.append(
                f"{where}: the dummy at its {end} end has no contact on its outer diffusion"
            )
            continue
        probed = [nets.probe("licon", point) for _, point in outer]
        off = sorted({nets.describe(net) for net in probed if net != rail})
        if off:
            failures.append(
                f"{where}: the dummy at its {end} end has its outer diffusion {' and '.join(off)}, "
                f"not on {rail_name}"
            )
    return failures, len(devices), dummies


def row_summary(cell, row, devices, dummies, rail_name):
    """What was found of one good row, for the report line"""
    left, right = dummies
    low, high = row.ends
    if left == right:
        ends = f"{count(left, 'dummy', 'dummies')} at each end"
    else:
        ends = f"{count(left, 'dummy', 'dummies')} at its {low} end and {right} at its {high} end"
    return (
        f"{short_name(row.device)} row at {cell.at(*row.centre())}, "
        f"{count(len(row.gates), 'finger')} of {count(devices, 'device')}, {ends} on {rail_name}"
    )


def check_dummy_fingers(cell):
    """Every MOS row in a marked group has a dummy at each end on its guard ring's net

    A row is a diffusion strip crossed by gates, and a matched row holds fingers of
    two or more devices. Rows of a single device are judged as well, because every
    row the library draws ends in dummies. A strip with gates in no marked group
    fails, because it has no ring to take the rail from.
    """
    strips = list(cell.region("diff").merged().each())
    poly = cell.region("poly") - cell.region("polyres")
    gates = (poly & cell.region("diff")).merged()
    contacts = cell.region("licon") & cell.region("diff")
    rows = []
    for strip in strips:
        region = db.Region(strip)
        crossing = list(gates.interacting(region).each())
        if crossing:
            rows.append((strip, region, crossing, list(contacts.interacting(region).each())))
    if not rows:
        return Verdict(cell.name, FINGER_RULE, True, "no MOS row")

    # Judge the rows from the lower left
    rows.sort(key=lambda r: (r[0].bbox().bottom, r[0].bbox().left))
    marks = cell.polygons(LAYERS["mark"])
    nets = cell.nets()
    regions = {}
    failures = []
    parts = []
    matched = 0
    for strip, region, crossing, cuts in rows:
        centre = strip.bbox().center()
        where = f"row at {cell.at(centre.x, centre.y)}"

        # Find the row's group, device and rail
        if not any((region - db.Region(mark)).is_empty() for mark in marks):
            failures.append(f"{where} lies in no marked group, so its rail is unknown")
            continue
        device = device_of_strip(cell, strip)
        if device is None:
            failures.append(f"{where} cannot be read, its implant and well match no nfet or pfet")
            continue
        kind = MOS[device]["ring"]
        if kind not in regions:
            regions[kind] = kind_region(cell, kind)
        loop = enclosing(regions[kind], strip)
        if loop is None:
            why = f"no closed {kind} ring encloses it to give its rail"
            failures.append(f"{where} cannot be read, {why}")
            continue
        rail = nets.probe("tap", inner_point(loop))
        if rail is None:
            failures.append(f"{where} cannot be read, its {kind} ring carries no net")
            continue

        # Judge its ends
        row = read_row(strip, crossing, cuts, nets, device)
        found, devices, dummies = judge_row(cell, row, nets, rail)
        if found:
            failures += found
            continue
        if devices >= 2:
            matched += 1
        parts.append(row_summary(cell, row, devices, dummies, net_name(nets, rail)))

    # Report every failure, or what was found
    if failures:
        found = f"{count(len(failures), 'problem')} in {count(len(rows), 'MOS row')}"
        return Verdict(cell.name, FINGER_RULE, False, f"{found}: {listing(failures, '; ')}")
    if matched == len(rows):
        found = count(matched, "matched row")
    elif matched == 0:
        found = count(len(rows), "unmatched row")
    else:
        unmatched = len(rows) - matched
        found = f"{count(len(rows), 'MOS row')} ({matched} matched, {unmatched} unmatched)"
    each = "with dummies" if len(rows) == 1 else "each with dummies"
    text = f"{found}, {each} at both ends: {listing(parts, '; ')}"
    return Verdict(cell.name, FINGER_RULE, True, text)


# Files and cells

CHECKS = (
    (DUMMY_RULE, check_dummy_ring),
    (GUARD_RULE, check_guard_ring),
    (FINGER_RULE, check_dummy_fingers),
)


def unjudged(name, why):
    return [Verdict(name, rule, False, f"cannot judge, {why}") for rule in RULES]


def judge_file(path, report=None):
    """Verdicts of every rule on every top cell of one GDS"""
    path = Path(path)
    verdicts = []

    def add(verdict):
        verdicts.append(verdict)
        if report is not None:
            report(verdict.line())

    # Read the layout
    if not path.is_file():
        for verdict in unjudged(path.name, f"no GDS file at {path}"):
            add(verdict)
        return verdicts
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        for verdict in unjudged(path.name, f"{path} is unreadable ({error})"):
            add(verdict)
        return verdicts
    tops = list(layout.top_cells())
    if not tops:
        for verdict in unjudged(path.name, f"{path} has no top cell"):
            add(verdict)
        return verdicts

    # Judge each top cell
    # A check that raises is a failure of its rule, so that nothing it could not judge passes.
    for top in tops:
        try:
            cell = FlatCell(layout, top)
        except Exception as error:
            for verdict in unjudged(top.name, f"the cell cannot be flattened ({error})"):
                add(verdict)
            continue
        for rule, check in CHECKS:
            try:
                verdict = check(cell)
            except Exception as error:
                why = f"the check stopped ({type(error).__name__}: {error})"
                verdict = Verdict(cell.name, rule, False, f"cannot judge, {why}")
            add(verdict)
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m vibrix.rules",
        description="Check the library's own layout rules (dummy ring, guard ring, dummy fingers) "
        "on built cells.",
    )
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files to check")
    arguments = parser.parse_args(argv)

    # Judge every file, keeping cells of equal name in different files apart
    cells = {}
    for path in arguments.gds:
        for verdict in judge_file(path, report=lambda line: print(line, flush=True)):
            key = (str(path), verdict.cell)
            cells[key] = cells.get(key, True) and verdict.passed

    # Sum up per cell, naming the file where two files hold cells of one name
    names = [cell for _, cell in cells]
    failed = [
        cell if names.count(cell) == 1 else f"{cell} in {path}"
        for (path, cell), passed in cells.items()
        if not passed
    ]
    if failed:
        print(f"rules: FAIL ({len(failed)} of {len(cells)} cells: {', '.join(failed)})", flush=True)
        return 1
    print(f"rules: {count(len(cells), 'cell')}, all rules hold", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
