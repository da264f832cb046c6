"""Reference buffer cell"""

import copy
import dataclasses
import re
from collections import Counter, namedtuple
from pathlib import Path

import gdstk
import pytest

from vibrix import kit, netlists, rules, spec as specs
from vibrix.layout import buffer, cells, mos
from vibrix.layout.draw import GRID_UM, Drawing

from signoff_extract import extract_cell

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "benches" / "studies" / "vrp_buffer.sp"
TABLE = specs.REFERENCE_BUFFER
SIDES = ("left", "right")
LOOP = TABLE["loop"]
MOS_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) w=(\S+) l=(\S+)$")
RESISTOR_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__res_high_po_\d+p\d+) l=(\S+)$")

# Match the three mirrors and the two ptat rows on a common centroid
MATCHED_ROWS = {"nfet_mirror", "push_mirror", "pfet_mirror", "ptat_nfet", "ptat_pfet"}

# Blocks that carry the loop net, the follower's drain
LOOP_BLOCKS = ["follower", "pfet_mirror", "driver"]


def rail_of(device):
    return kit.MOS[device]["rail"]


def side_key(gate, first, second):
    """Name a device as mos.device_of does: gate, then both side nets sorted"""
    return f"{gate} {'/'.join(sorted((first, second)))}"


def expected_devices(entry):
    """Return the fingers of each measured device of a row or capacitor, by its key"""
    if "devices" in entry:
        counts = Counter()
        for device in entry["devices"].values():
            counts[side_key(device["gate"], device["drain"], entry["source"])] += device["fingers"]
        return counts
    return Counter({side_key(entry["gate"], entry["diffusion"], entry["diffusion"]): entry["fingers"]})


def entry_of(name):
    return TABLE["rows"].get(name) or TABLE["capacitors"].get(name) or TABLE["resistors"][name]


def entry_nets(entry):
    """Return the nets of a row, capacitor or resistor, its rail left out"""
    if "devices" in entry:
        return {entry["source"]} | {device[key] for device in entry["devices"].values() for key in ("gate", "drain")}
    if "nets" in entry:
        return set(entry["nets"])
    return {entry["gate"], entry["diffusion"]}


def placement_order(names):
    """Return block names in the order they are placed, those of the loop net first, each group in table order"""
    return sorted(names, key=lambda name: LOOP not in entry_nets(entry_of(name)))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the cell, write it, and measure its fingers with every trunk labelled"""
    drawing, plan = buffer.reference_buffer(specs.default)
    folder = tmp_path_factory.mktemp("buffer")
    path = folder / "reference_buffer.gds"
    cells.write(drawing, path)

    # Label the trunks of the inner nets too, on a copy
    labelled = drawing.cell.copy("reference_buffer_labelled")
    number, texttype = kit.LABELS["met3"]
    for (net, _), (x, low, high) in plan.trunks.items():
        labelled.add(gdstk.Label(net, (x, (low + high) / 2), layer=number, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(labelled)
    measured = folder / "reference_buffer_labelled.gds"
    library.write_gds(str(measured))
    fingers = mos.measure_fingers(measured)
    print(f"reference_buffer: {drawing.box}, {len(fingers)} fingers in {len(plan.blocks)} blocks")
    return drawing, plan, path, fingers


def fingers_in(block, fingers):
    x0, y0, x1, y1 = block.box
    return [finger for finger in fingers if x0 < finger.x < x1 and y0 < finger.y < y1]


# Drawn cell


def test_ports_are_labelled_on_metal_and_match_the_schematic(built):
    drawing, _, _, _ = built
    metal = set(kit.LABELS.values())
    labels = {label.text for label in drawing.cell.labels if (label.layer, label.texttype) in metal}
    ports = netlists.subcircuit_ports(netlists.schematics(specs.default)["reference_buffer"], "reference_buffer")
    print(f"labels {sorted(labels)}, schematic ports {ports}")
    assert labels == set(TABLE["ports"])
    assert ports == TABLE["ports"]


def test_every_block_holds_the_fingers_of_its_table_entry(built):
    _, plan, _, fingers = built
    blocks = [block for block in plan.blocks if block.kind in ("row", "capacitor")]
    assert [block.name for block in blocks] == placement_order(list(TABLE["rows"]) + list(TABLE["capacitors"]))
    assert sum(len(fingers_in(block, fingers)) for block in blocks) == len(fingers)
    for block in blocks:
        entry = entry_of(block.name)
        rail = rail_of(entry["device"])
        found = fingers_in(block, fingers)
        devices = Counter(mos.device_of(finger, rail) for finger in found)
        dummies = devices.pop(None, 0)
        print(f"{block.name}: {dict(devices)}, {dummies} dummies")
        assert devices == expected_devices(entry)
        assert dummies == 2 * entry["dummies"]
        assert mos.UNLABELLED not in {net for finger in found for net in (finger.gate, finger.left, finger.right)}

        # Find the rail on the outer side of each end
        assert found[0].gate == rail and found[0].left == rail
        assert found[-1].gate == rail and found[-1].right == rail


def test_mirror_centroids_coincide(built):
    _, plan, _, fingers = built
    rows = [block for block in plan.blocks if block.kind == "row" and len(TABLE["rows"][block.name]["devices"]) > 1]
    assert {block.name for block in rows} == MATCHED_ROWS
    for block in rows:
        devices = TABLE["rows"][block.name]["devices"]
        rail = rail_of(TABLE["rows"][block.name]["device"])
        measured = mos.device_centroids(fingers_in(block, fingers), rail)
        print(f"{block.name}: measured {measured}, returned {block.centroids}")
        assert len(measured) == len(devices) and set(block.centroids) == set(devices)
        assert mos.centroids_coincide(measured)
        assert mos.centroids_coincide(block.centroids)
        point = next(iter(measured.values()))
        for centroid in block.centroids.values():
            assert abs(centroid[0] - point[0]) <= GRID_UM and abs(centroid[1] - point[1]) <= GRID_UM


def test_a_moved_finger_breaks_a_mirror_centroid(built):
    _, plan, _, fingers = built
    block = next(block for block in plan.blocks if block.name == "push_mirror")
    found = fingers_in(block, fingers)
    pitch = found[1].x - found[0].x
    index = next(k for k, finger in enumerate(found) if mos.device_of(finger, "VSS") is not None)
    for step in (pitch, -pitch):
        moved = list(found)
        moved[index] = dataclasses.replace(found[index], x=found[index].x + step)
        spread = mos.centroid_spread(mos.device_centroids(moved, "VSS"))
        print(f"push_mirror: a finger moved by {step:+.3f} um spreads the centroids {spread:.4f} um")
        assert not mos.centroids_coincide(mos.device_centroids(moved, "VSS"))


def test_own_rules_hold(built):
    _, _, path, _ = built
    verdicts = rules.judge_file(path)
    for verdict in verdicts:
        print(verdict.line())
    assert verdicts and all(verdict.passed for verdict in verdicts)


def test_blocks_stack_against_the_channel_without_overlap(built):
    _, plan, _, _ = built
    left, right = plan.channel
    for block in plan.blocks:
        x0, _, x1, _ = block.box
        assert x1 == pytest.approx(left) if block.side == "left" else x0 == pytest.approx(right)
    for k, first in enumerate(plan.blocks):
        for second in plan.blocks[k + 1:]:
            overlap_x = min(first.box[2], second.box[2]) - max(first.box[0], second.box[0])
            overlap_y = min(first.box[3], second.box[3]) - max(first.box[1], second.box[1])
            assert overlap_x <= 1e-6 or overlap_y <= 1e-6, (first.name, second.name)


# Schematic and loop view


Instance = namedtuple("Instance", "name nets model size")


def instances(text):
    """Return every instance of a schematic

    A MOS instance's nets are its drain, gate, source and body and its size is
    (w, l); a resistor unit's nets are its two terminals and its body and its
    size is (l,).
    """
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        mos_match = MOS_LINE.match(line)
        resistor_match = RESISTOR_LINE.match(line)
        assert mos_match or resistor_match, f"unparsed instance line: {line}"
        if mos_match:
            name, drain, gate, source, body, model, w, l = mos_match.groups()
            found.append(Instance(name, (drain, gate, source, body), model, (float(w), float(l))))
        else:
            name, first, second, body, model, l = resistor_match.groups()
            found.append(Instance(name, (first, second, body), model, (float(l),)))
    return found


def is_mos(instance):
    return instance.model in kit.MOS


def res_high_po(width):
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


def series_strings(found):
    """Join resistor units through the nets that only two unit ends touch; return the units of each string

    A string is keyed by its two end nets, its model and its unit length.
    Units with both ends on one net, the end dummies, are left out.
    """
    units = [instance for instance in found if not is_mos(instance) and instance.nets[0] != instance.nets[1]]
    touches = Counter(net for instance in found for net in instance.nets)
    ends = Counter(net for instance in units for net in instance.nets[:2])
    inner = {net for net, count in ends.items() if count == 2 and touches[net] == 2}

    # Grow each string from a unit until no inner net is left to follow
    strings = Counter()
    left = list(units)
    while left:
        string = [left.pop()]
        grown = True
        while grown:
            nets = {net for instance in string for net in instance.nets[:2]} & inner
            joined = [instance for instance in left if set(instance.nets[:2]) & nets]
            grown = bool(joined)
            for instance in joined:
                left.remove(instance)
                string.append(instance)
        outer = Counter(net for instance in string for net in instance.nets[:2] if net not in inner)
        assert sorted(outer.values()) == [1, 1], f"string of {[instance.name for instance in string]} has ends {outer}"
        assert len({(instance.model, instance.size, instance.nets[2]) for instance in string}) == 1
        strings[(frozenset(outer), string[0].model, string[0].size, string[0].nets[2])] += len(string)
    return strings


@pytest.mark.parametrize("line", [
    "Xr a b sky130_fd_pr__res_high_po_0p35 l=5.25",
    "Xr a b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=5.25",
    "Xm d g s VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2",
    "Xm d g s sky130_fd_pr__nfet_01v8 w=1 l=1",
])
def test_a_garbled_instance_line_is_refused(line):
    with pytest.raises(AssertionError) as error:
        instances(f".subckt cell a b\n{line}\n.ends cell\n")
    print(f"{line}: {str(error.value).splitlines()[0]}")


def test_schematic_has_one_instance_per_finger_and_the_dummies_that_touch_a_net():
    text = netlists.schematics(specs.default)["reference_buffer"]
    assert not re.search(r"\b(m|mult|nf)\s*=", text, re.IGNORECASE)
    found = instances(text)
    names = [instance.name for instance in found]
    assert len(names) == len(set(names))

    # Count the fingers of each row and capacitor, and the dummies beside a contact off the rail
    expected = Counter()
    for row in TABLE["rows"].values():
        rail = rail_of(row["device"])
        size = (row["finger_w_um"], row["finger_l_um"])
        for device in row["devices"].values():
            expected[(device["drain"], device["gate"], row["source"], rail, row["device"], size)] += device["fingers"]
        outer = row["source"] if row["ends"] == "source" else next(iter(row["devices"].values()))["drain"]
        if outer != rail:
            expected[(outer, rail, rail, rail, row["device"], size)] += 2
    for capacitor in TABLE["capacitors"].values():
        rail = rail_of(capacitor["device"])
        size = (capacitor["finger_w_um"], capacitor["finger_l_um"])
        plate = capacitor["diffusion"]
        expected[(plate, capacitor["gate"], plate, rail, capacitor["device"], size)] += capacitor["fingers"]
        if capacitor["dummies"] and plate != rail:
            expected[(plate, rail, rail, rail, capacitor["device"], size)] += 2
    counted = Counter((*instance.nets, instance.model, instance.size) for instance in found if is_mos(instance))
    assert counted == expected

    # Follow each resistor's units in series from its first net to its last, an end dummy on each side
    strings = series_strings(found)
    expected_strings = Counter({(frozenset(resistor["nets"]), res_high_po(resistor["width_um"]),
                                 (resistor["length_um"],), "VSS"): resistor["units"]
                                for resistor in TABLE["resistors"].values()})
    dummies = Counter((instance.model, instance.size) for instance in found
                      if not is_mos(instance) and set(instance.nets) == {"VSS"})
    expected_dummies = Counter()
    for resistor in TABLE["resistors"].values():
        expected_dummies[(res_high_po(resistor["width_um"]), (resistor["length_um"],))] += 2
    assert strings == expected_strings
    assert dummies == expected_dummies

    total = sum(expected.values()) + sum(expected_strings.values()) + sum(expected_dummies.values())
    print(f"reference_buffer: {len(found)} instances, {total} from the table, strings {dict(strings)}")
    assert len(found) == total
    assert all(instance.nets[3] == rail_of(instance.model) for instance in found if is_mos(instance))


def study_devices():
    """Return the fets of fvf_mirror in the study's deck as name: (drain, gate, source, body, device, w, l)"""
    text = STUDY.read_text()
    start = text.index(".subckt fvf_mirror ")
    end = text.index(".ends fvf_mirror", start)
    devices = {}
    for line in text[start:end].splitlines():
        match = re.match(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) nf=\d+$", line)
        if match:
            name, *nets, device, w, l = match.groups()
            devices[name] = (*nets, device, float(w), float(l))
    return devices


def study_ports():
    """Return the ports of fvf_mirror in the study's deck, its parameters left out"""
    text = STUDY.read_text()
    words = text[text.index(".subckt fvf_mirror "):].splitlines()[0].split()[2:]
    return [word for word in words if "=" not in word]


# Nets of the deck that the table names otherwise
# The loop's break closes into the follower's drain, and the reference takes its current from the table's
# own bias generator on bias_n where the deck has the port IREF.
STUDY_NETS = {"loop_out": LOOP, "loop_in": LOOP, "IREF": "bias_n"}

# Narrow the pfet mirror's source from the deck's 14 um to 16 fingers of 0.5 um
# The deck's ratio of 14 moves sink current from the push device to the follower.
STUDY_WIDTHS = {"source": (14.0, 8.0)}

# Blocks of the bias generator, which the deck lacks
BIAS_ROWS = {"ptat_nfet", "degenerated", "ptat_pfet", "replica", "startup"}
BIAS_CAPACITORS = {"gate_decoupling"}
BIAS_RESISTORS = {"degeneration", "level_shift", "gate_filter"}


def test_table_keeps_every_device_of_the_study_with_its_loop_closed():
    study = study_devices()
    assert len(study) == 10
    drawn = {}
    rows_of = {}
    for row_name, row in TABLE["rows"].items():
        for key, device in row["devices"].items():
            drawn[key] = (device["drain"], device["gate"], row["source"], rail_of(row["device"]), row["device"],
                          device["fingers"] * row["finger_w_um"], row["finger_l_um"])
            rows_of[key] = row_name
    for key, capacitor in TABLE["capacitors"].items():
        drawn[key] = (capacitor["diffusion"], capacitor["gate"], capacitor["diffusion"], rail_of(capacitor["device"]),
                      capacitor["device"], capacitor["fingers"] * capacitor["finger_w_um"], capacitor["finger_l_um"])
        rows_of[key] = key
    assert set(study) <= set(drawn)

    # Compare each device of the deck, the pfet mirror's source narrowed
    for name, (drain, gate, source, body, device, w, l) in study.items():
        nets = tuple(STUDY_NETS.get(net, net) for net in (drain, gate, source, body))
        print(f"{name}: study {nets} w={w:g} l={l:g}, table {drawn[name]}")
        assert drawn[name][:5] == (*nets, device)
        if name in STUDY_WIDTHS:
            study_w, table_w = STUDY_WIDTHS[name]
            assert w == pytest.approx(study_w) and drawn[name][5] == pytest.approx(table_w)
        else:
            assert drawn[name][5] == pytest.approx(w)
        assert drawn[name][6] == pytest.approx(l)
    assert set(STUDY_WIDTHS) <= set(study)

    # Find the bias generator among the table's own additions, clear of the loop
    added = {rows_of[key] for key in set(drawn) - set(study)}
    print(f"added to the study: {sorted(added)} and resistors {sorted(TABLE['resistors'])}")
    assert not added & {rows_of[key] for key in study}
    assert added == BIAS_ROWS | BIAS_CAPACITORS
    assert set(TABLE["resistors"]) == BIAS_RESISTORS
    for name in added | BIAS_RESISTORS:
        assert LOOP not in entry_nets(entry_of(name)), name

    # Keep the deck's ports but those the bias generator now drives
    assert TABLE["ports"] == [port for port in study_ports() if port not in ("VG", "IREF")]
    driven = {device["drain"] for name in BIAS_ROWS for device in TABLE["rows"][name]["devices"].values()}
    assert {"replica_gate", "bias_n"} <= driven

    # Reach VG from the replica's gate through the gate filter only
    assert TABLE["resistors"]["gate_filter"]["nets"] == ["replica_gate", "VG"]
    assert "VG" not in driven


def test_loop_view_splits_the_follower_drain():
    schematic = netlists.schematics(specs.default)["reference_buffer"]
    loop = netlists.views(specs.default)["reference_buffer_loop"]
    header = next(line for line in loop.splitlines() if line.startswith(".subckt"))
    assert header == f".subckt reference_buffer_loop {' '.join(TABLE['ports'])} loop_v=0 loop_i=0"
    assert "Vloop loop_out loop_in dc 0 ac {loop_v}" in loop.splitlines()
    assert "Iloop VSS loop_in dc 0 ac {loop_i}" in loop.splitlines()

    # Compare each instance with the signed-off schematic
    plain = {instance.name: instance for instance in instances(schematic)}
    broken = {instance.name: instance for instance in instances(loop)}
    assert plain.keys() == broken.keys()
    changed = Counter()
    for name, instance in broken.items():
        assert LOOP not in instance.nets
        original = tuple(LOOP if net in ("loop_out", "loop_in") else net for net in instance.nets)
        assert (original, instance.model, instance.size) == (plain[name].nets, plain[name].model, plain[name].size)
        if is_mos(instance):
            diffusions, gates = (instance.nets[0], instance.nets[2]), (instance.nets[1],)
        else:
            diffusions, gates = instance.nets[:2], ()
        assert "loop_in" not in diffusions and "loop_out" not in gates
        assert instance.nets[-1] not in ("loop_out", "loop_in")
        if "loop_out" in diffusions:
            changed["loop_out", name.rsplit("_", 1)[0]] += 1
        if "loop_in" in gates:
            changed["loop_in", name.rsplit("_", 1)[0]] += 1

    # Count the drains and gates of the loop net, which no source, capacitor or resistor carries
    expected = Counter()
    for row in TABLE["rows"].values():
        assert row["source"] != LOOP
        for key, device in row["devices"].items():
            if device["drain"] == LOOP:
                expected["loop_out", key] += device["fingers"]
            if device["gate"] == LOOP:
                expected["loop_in", key] += device["fingers"]
    for name in list(TABLE["capacitors"]) + list(TABLE["resistors"]):
        assert LOOP not in entry_nets(entry_of(name))
    print(f"loop view: {dict(changed)}")
    assert changed == expected
    assert set(changed) == {("loop_out", "follower"), ("loop_out", "source"), ("loop_in", "driver")}


def test_netlists_write_the_loop_view(tmp_path):
    assert netlists.main(["--out", str(tmp_path)]) == 0
    text = (tmp_path / "reference_buffer_loop.spice").read_text()
    assert text.startswith("* reference_buffer_loop: written by vibrix.netlists (make netlists)")
    assert (tmp_path / "reference_buffer.spice").exists()


# Device table checks


def changed(path, value):
    """Return a copy of the table with one field set, or removed where value is None"""
    table = copy.deepcopy(TABLE)
    *parents, last = path.split(".")
    place = table
    for key in parents:
        place = place[key]
    if value is None:
        del place[last]
    else:
        place[last] = value
    return table


@pytest.mark.parametrize("path, accepted, refused, field", [
    ("rows.push_mirror.finger_w_um", 0.42, 0.415, "rows.push_mirror.finger_w_um"),
    ("rows.follower.finger_l_um", 0.15, 0.145, "rows.follower.finger_l_um"),
    ("rows.driver.dummies", 1, 0, "rows.driver.dummies"),
    ("capacitors.bias_decoupling.dummies", 1, 0, "capacitors.bias_decoupling.dummies"),
    ("capacitors.bias_decoupling.fingers", 1, 0, "capacitors.bias_decoupling.fingers"),
    ("rows.follower.devices.follower.fingers", 2, 1, "rows.follower.devices"),
    ("rows.nfet_mirror.devices.copy.fingers", 2, 1, "rows.nfet_mirror.devices"),
])
def test_table_just_past_each_limit(path, accepted, refused, field):
    specs.check_table(changed(path, accepted))
    with pytest.raises(specs.SpecError) as error:
        specs.check_table(changed(path, refused))
    print(f"{path} = {refused}: {error.value}")
    assert error.value.field == field


@pytest.mark.parametrize("path, value, field", [
    ("rows.nfet_mirror.device", "nokit", "rows.nfet_mirror.device"),
    ("rows.nfet_mirror.ends", "middle", "rows.nfet_mirror.ends"),
    ("rows.nfet_mirror.finger_w_um", 0.503, "rows.nfet_mirror.finger_w_um"),
    ("rows.nfet_mirror.finger_w_um", "wide", "rows.nfet_mirror.finger_w_um"),
    ("rows.nfet_mirror.spare", 1, "rows.nfet_mirror.spare"),
    ("rows.nfet_mirror.source", None, "rows.nfet_mirror.source"),
    ("rows.nfet_mirror.devices", [], "rows.nfet_mirror.devices"),
    ("rows.push_mirror.devices.push.gate", "VSS", "rows.push_mirror.devices.push.gate"),
    ("rows.push_mirror.devices.push.drain", "V DD", "rows.push_mirror.devices.push.drain"),
    ("capacitors.bias_decoupling.gate", "VDD", "capacitors.bias_decoupling.gate"),
    ("capacitors.sink", copy.deepcopy(TABLE["capacitors"]["bias_decoupling"]), "capacitors.sink"),
    ("resistors.trim", {"width_um": 1.4, "length_um": 5.0, "units": 2, "nets": ["VR_P", "VSS"]},
     "resistors.trim.width_um"),
    ("resistors.trim", {"width_um": 1.41, "length_um": 0.505, "units": 2, "nets": ["VR_P", "VSS"]},
     "resistors.trim.length_um"),
    ("resistors.trim", {"width_um": 1.41, "length_um": 5.0, "units": 0, "nets": ["VR_P", "VSS"]},
     "resistors.trim.units"),
    ("resistors.trim", {"width_um": 1.41, "length_um": 5.0, "units": 2, "nets": ["VR_P", "VR_P"]},
     "resistors.trim.nets"),
    ("ports", ["VDD", "VSS", "VR_P", "IREF", "VG", "SPARE"], "ports"),
    ("ports", ["VDD", "VSS", "VDD"], "ports"),
    ("loop", "IREF", "loop"),
    ("loop", "VR_P", "loop"),
    ("loop", "nonet", "loop"),
    ("extra", {}, "extra"),
])
def test_bad_table_is_refused_with_its_field(path, value, field):
    with pytest.raises(specs.SpecError) as error:
        specs.check_table(changed(path, value))
    print(f"{path} = {value!r}: {error.value}")
    assert error.value.field == field


def test_garbled_table_is_refused():
    for table in (None, [], {"ports": "VDD"}, {"ports": ["VDD"], "rows": []}):
        with pytest.raises(specs.SpecError) as error:
            specs.check_table(table)
        print(f"{table!r}: {error.value}")


def test_resistor_just_past_its_least_length():
    table = changed("resistors.trim", {"width_um": 0.35, "length_um": 0.51, "units": 1, "nets": ["VR_P", "VSS"]})
    specs.check_table(table)


# Placement helpers


class Box:
    def __init__(self, height):
        self.box = (0.0, 0.0, 1.0, height)


@pytest.mark.parametrize("heights, expected", [
    ((3.0, 1.0, 1.0, 1.0), ["left", "right", "right", "right"]),
    ((1.0, 3.0, 1.0, 1.0), ["left", "right", "left", "left"]),
])
def test_each_block_goes_to_the_lower_stack(heights, expected):
    drawn = [buffer.Block(f"b{k}", "row", Box(height), [], {}) for k, height in enumerate(heights)]
    assert buffer._sides(drawn) == expected


@pytest.mark.parametrize("taken", [[(0.0, 0.3), (1.2, 1.5)], [(1.2, 1.5), (0.0, 0.3)]])
def test_jumper_takes_the_lowest_free_level_in_either_order(taken):
    reach = buffer.JUMPER_HEIGHT / 2 + buffer.MET2_SPACING
    level = buffer._free_level(taken, 0.0)
    print(f"taken {taken}: jumper at {level}")
    assert level >= 0.3 + reach - 1e-9 and level + reach <= 1.2 + 1e-9


def test_jumper_goes_above_a_gap_just_too_small():
    reach = buffer.JUMPER_HEIGHT / 2 + buffer.MET2_SPACING
    level = buffer._free_level([(0.0, 0.3), (0.3 + 2 * reach - 0.01, 2.0)], 0.0)
    assert level >= 2.0 + reach - 1e-9


def blocks_of(heights, loop_at=()):
    """Return stand-in blocks of some heights, those at loop_at with an exit on the loop net"""
    return [buffer.Block(f"b{k}", "row", Box(height), [mos.Exit(LOOP if k in loop_at else "VSS", 0.0, 0.0, 0.3)], {})
            for k, height in enumerate(heights)]


@pytest.mark.parametrize("heights, loop_at, expected", [
    ((1.0, 3.0, 2.0, 1.0), (2,), ["left", "right", "right", "left"]),
    ((3.0, 1.0, 3.0, 1.0, 1.0), (3,), ["left", "right", "right", "right", "left"]),
    ((2.0, 1.0, 1.0), (0,), ["right", "left", "left"]),
])
def test_a_loop_block_goes_right_when_the_left_stack_is_lower(heights, loop_at, expected):
    drawn = blocks_of(heights, loop_at)
    plain = buffer._sides(drawn)
    sides = buffer._sides(drawn, LOOP)
    print(f"heights {heights}, loop at {loop_at}: lower stack {plain}, with the loop {sides}")
    assert all(plain[k] == "left" for k in loop_at)
    assert sides == expected


def test_a_loop_net_no_block_carries_leaves_the_sides_alone():
    drawn = blocks_of((1.0, 3.0, 2.0, 1.0))
    assert buffer._sides(drawn, LOOP) == buffer._sides(drawn) == ["left", "right", "left", "left"]


def test_loop_net_stays_on_the_right_without_a_jumper(built):
    _, plan, _, _ = built
    sides = {side for net, side in plan.trunks if net == LOOP}
    carriers = {block.name: block.side for block in plan.blocks if LOOP in {exit.net for exit in block.exits}}
    print(f"{LOOP}: trunks on {sorted(sides)}, jumpers on {sorted(plan.jumpers)}, blocks {carriers}")
    assert sides == {"right"}
    assert LOOP not in plan.jumpers
    assert set(carriers.values()) == {"right"}


def test_loop_blocks_stack_together_from_the_bottom_of_the_right_stack(built):
    _, plan, _, _ = built
    loop_blocks = [name for name in placement_order([block.name for block in plan.blocks])
                   if LOOP in entry_nets(entry_of(name))]
    assert loop_blocks == LOOP_BLOCKS
    assert [block.name for block in plan.blocks[:len(loop_blocks)]] == loop_blocks

    # Stack them upward from the bottom with no other block between
    right = sorted((block for block in plan.blocks if block.side == "right"), key=lambda block: block.box[1])
    bottom = min(block.box[1] for block in plan.blocks)
    print(f"right stack: {[(block.name, block.box[1], block.box[3]) for block in right]}")
    assert [block.name for block in right[:len(loop_blocks)]] == loop_blocks
    assert right[0].box[1] == pytest.approx(bottom)
    for lower, upper in zip(right, right[1:]):
        assert upper.box[1] == pytest.approx(lower.box[3])


def test_each_side_orders_its_trunks_from_the_blocks_loop_net_first(built):
    _, plan, _, _ = built
    left, right = plan.channel
    for side in SIDES:
        # Sort the trunks from the side's blocks into the channel
        edge = left if side == "left" else right
        nets = sorted((net for net, placed in plan.trunks if placed == side),
                      key=lambda net: abs(plan.trunks[(net, side)][0] - edge))
        first = [net for net in [LOOP, *TABLE["ports"]] if net in nets]
        gaps = [abs(plan.trunks[(net, side)][0] - edge) for net in nets]
        print(f"{side} trunks from the blocks: {nets}")
        assert nets[:len(first)] == first
        assert gaps[0] == pytest.approx(buffer.CHANNEL_MARGIN)
        assert all(later - earlier == pytest.approx(buffer.TRUNK_PITCH) for earlier, later in zip(gaps, gaps[1:]))

    # Find the loop net's trunk nearest the right blocks
    right_x = {net: x for (net, side), (x, _, _) in plan.trunks.items() if side == "right"}
    assert max(right_x, key=right_x.get) == LOOP


# Resistors and other rows through LVS


def test_a_table_with_resistors_and_drain_ends_matches_its_schematic(tmp_path):
    cell = "buffer_resistor_test"
    table = copy.deepcopy(TABLE)
    table["resistors"]["trim"] = {"width_um": 1.41, "length_um": 5.0, "units": 3, "nets": ["VR_P", "VSS"]}
    table["resistors"]["pair"] = {"width_um": 0.35, "length_um": 2.0, "units": 2, "nets": ["bias_p", "tap"]}
    table["rows"]["extra"] = {
        "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 1.0, "finger_l_um": 1.0, "dummies": 2,
        "ends": "drain", "source": "tap",
        "devices": {"a": {"fingers": 4, "gate": "VG", "drain": "push_gate"},
                    "b": {"fingers": 4, "gate": "VDD", "drain": "IREF"}},
    }
    drawing, plan = buffer.reference_buffer(specs.default, table, name=cell)
    cells.write(drawing, tmp_path / f"{cell}.gds")
    text = netlists.table_schematic(table, cell)
    (tmp_path / f"{cell}.spice").write_text(text)
    assert len(re.findall(r"^Xtrim_\d+ ", text, re.MULTILINE)) == 3
    assert len(re.findall(r"^Xextra_dummy_\d+ push_gate VSS VSS VSS ", text, re.MULTILINE)) == 2
    verdicts = rules.judge_file(tmp_path / f"{cell}.gds")
    assert all(verdict.passed for verdict in verdicts)

    # Match it with signoff
    print(f"extracting {cell}, {len(plan.blocks)} blocks")
    netlist = extract_cell(cell, tmp_path)
    lengths = sorted(float(value) for value in re.findall(r"res_high_po_1p41 l=(\S+)", netlist))
    print(f"extracted trim lengths {lengths}")
    assert lengths == [5.0] * 5


def test_resistor_block_runs_both_ends_out_on_their_own_tracks():
    drawing, exits = buffer.resistor_block("r", 0.69, 3.0, 2, ["A", "B"], specs.default)
    assert isinstance(drawing, Drawing)
    assert [exit.net for exit in exits] == ["A", "B", "VSS"]
    assert exits[0].y != exits[1].y
