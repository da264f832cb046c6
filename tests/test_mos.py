"""MOS pair and mirror"""

import dataclasses
import re
from pathlib import Path

import pytest

from vibrix import kit, netlists, placement, rules, spec as specs
from vibrix.layout import cells, mos
from vibrix.layout.draw import GRID_UM

MOS_CELLS = list(specs.MOS_TEST_CELLS)
PORTS = {
    "mos_pair_nfet": ["DA", "DB", "GA", "GB", "S", "VSS"],
    "mos_pair_pfet": ["DA", "DB", "GA", "GB", "S", "VDD"],
    "mos_mirror_nfet": ["IN", "OUT1", "VSS"],
    "mos_mirror_pfet": ["IN", "OUT1", "VDD"],
}
CASES = Path(__file__).parent / "cases" / "spec"


def cell_spec(name):
    return specs.default.with_changes(specs.MOS_TEST_CELLS[name])


def rail_of(name):
    section = "pair" if name.startswith("mos_pair") else "mirror"
    return kit.MOS[cell_spec(name)[section]["device"]]["rail"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw each test cell once, write its GDS and measure its fingers"""
    folder = tmp_path_factory.mktemp("gds")
    found = {}
    for name in MOS_CELLS:
        drawing, centroids = cells.mos_test_cell(specs.default, name)
        path = folder / f"{name}.gds"
        cells.write(drawing, path)
        fingers = mos.measure_fingers(path)
        print(f"{name}: {len(fingers)} fingers measured, returned centroids {centroids}")
        found[name] = (drawing, centroids, path, fingers)
    return found


def moved(fingers, index, step):
    """Return the fingers with one of them moved along the row"""
    fingers = list(fingers)
    fingers[index] = dataclasses.replace(fingers[index], x=fingers[index].x + step)
    return fingers


# Finger orders


@pytest.mark.parametrize("fingers, expected", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_pair_order_is_abba(fingers, expected):
    order = placement.finger_order({"A": fingers, "B": fingers}, "drain")
    print(f"{fingers} fingers each: {''.join(order)}")
    assert "".join(order) == expected


@pytest.mark.parametrize("ratio, expected", [(4, "OOOORROOOO"), (2, "OORROO")])
def test_mirror_order_puts_the_reference_pair_in_the_middle(ratio, expected):
    order = placement.finger_order({"R": 2, "O": 2 * ratio}, "source")
    print(f"1:{ratio}: {''.join(order)}")
    assert "".join(order) == expected


def test_two_outputs_sit_symmetric():
    order = placement.finger_order({"R": 2, "P": 4, "Q": 4}, "source")
    print(f"1:2:2: {''.join(order)}")
    assert order == order[::-1]
    assert placement.check_order(order, "source") == {device: 4.5 for device in "RPQ"}


@pytest.mark.parametrize("counts, ends", [
    ({"A": 3, "B": 3}, "drain"),
    ({"A": 1, "B": 1}, "drain"),
    ({"A": 0, "B": 4}, "drain"),
    ({"R": 3}, "source"),
    ({"R": 2, "O": 2}, "source"),
    ({"R": 2, "O": 6}, "source"),
    ({}, "source"),
])
def test_order_without_shared_diffusion_or_centroid_is_refused(counts, ends):
    with pytest.raises(placement.OrderError) as error:
        placement.finger_order(counts, ends)
    print(f"{counts} {ends}: {error.value}")


def test_unknown_row_ends_are_refused():
    with pytest.raises(ValueError, match="nokit"):
        placement.finger_order({"A": 2, "B": 2}, "nokit")


@pytest.mark.parametrize("order, ends, says", [
    ("ABAB", "drain", "joins devices"),
    ("AABB", "source", "no common centroid"),
    ("ABBAA", "drain", "5 fingers"),
    ("", "drain", "no fingers"),
])
def test_check_order_refuses_a_bad_row(order, ends, says):
    with pytest.raises(placement.OrderError, match=says):
        placement.check_order(list(order), ends)


# Drawn cells


@pytest.mark.parametrize("name", MOS_CELLS)
def test_measured_centroids_coincide(built, name):
    drawing, returned, path, fingers = built[name]
    measured = mos.device_centroids(fingers, rail_of(name))
    spread = mos.centroid_spread(measured)
    print(f"{name}: measured {measured}, spread {spread:.4f} um")
    assert mos.centroids_coincide(measured)
    assert mos.centroids_coincide(returned)

    # Compare the returned centroids with the measured ones
    point = next(iter(measured.values()))
    for centroid in returned.values():
        assert abs(centroid[0] - point[0]) <= GRID_UM and abs(centroid[1] - point[1]) <= GRID_UM


@pytest.mark.parametrize("name", MOS_CELLS)
def test_one_moved_finger_breaks_the_centroid(built, name):
    _, _, _, fingers = built[name]
    rail = rail_of(name)
    pitch = fingers[1].x - fingers[0].x

    # Move the first finger of each device, either way
    devices = {}
    for index, finger in enumerate(fingers):
        device = mos.device_of(finger, rail)
        if device is not None:
            devices.setdefault(device, index)
    assert len(devices) >= 2
    for device, index in devices.items():
        for step in (pitch, -pitch):
            centroids = mos.device_centroids(moved(fingers, index, step), rail)
            spread = mos.centroid_spread(centroids)
            print(f"{name}: a finger of {device} moved by {step:+.3f} um spreads the centroids {spread:.4f} um")
            assert not mos.centroids_coincide(centroids)


def test_spread_is_the_greatest_distance_in_either_order():
    near, far = (1.0, 0.0), (1.3, 0.0)
    for centroids in ({"A": (1.0, 0.0), "B": near, "C": far}, {"A": (1.0, 0.0), "B": far, "C": near}):
        assert mos.centroid_spread(centroids) == pytest.approx(0.3)
        assert not mos.centroids_coincide(centroids)


def test_centroids_just_within_the_grid():
    assert mos.centroids_coincide({"A": (0.0, 0.0), "B": (GRID_UM, 0.0)})
    assert not mos.centroids_coincide({"A": (0.0, 0.0), "B": (GRID_UM + 0.001, 0.0)})


def test_one_device_cannot_be_judged():
    with pytest.raises(ValueError, match="1 device"):
        mos.centroid_spread({"A": (0.0, 0.0)})


def test_missing_and_garbled_gds_are_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        mos.measure_fingers(tmp_path / "nokit.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="unreadable"):
        mos.measure_fingers(garbled)


def test_cell_without_gates_is_refused(tmp_path):
    path = tmp_path / "guard_ring_sub.gds"
    cells.write(cells.CELLS["guard_ring_sub"](specs.default), path)
    with pytest.raises(ValueError, match="no gate"):
        mos.measure_fingers(path)


@pytest.mark.parametrize("name", MOS_CELLS)
def test_a_dummy_at_each_end(built, name):
    _, _, _, fingers = built[name]
    rail = rail_of(name)
    section = "pair" if name.startswith("mos_pair") else "mirror"
    dummies = cell_spec(name)[section]["dummies"]
    print(f"{name}: ends {fingers[0]} and {fingers[-1]}")
    for finger in fingers[:dummies] + fingers[-dummies:]:
        assert finger.gate == rail
    assert fingers[0].left == rail and fingers[-1].right == rail
    assert all(finger.gate != rail for finger in fingers[dummies:-dummies])


@pytest.mark.parametrize("name", MOS_CELLS)
def test_every_port_is_labelled_in_the_top_cell(built, name):
    drawing, _, _, fingers = built[name]
    metal = {pair for layer, pair in kit.LABELS.items()}
    labels = {label.text for label in drawing.cell.labels if (label.layer, label.texttype) in metal}
    print(f"{name}: labels {sorted(labels)}")
    for port in PORTS[name]:
        assert port in labels, port

    # Find every port on a finger's gate or side
    nets = {net for finger in fingers for net in (finger.gate, finger.left, finger.right)}
    assert set(PORTS[name]) <= nets
    assert mos.UNLABELLED not in nets


@pytest.mark.parametrize("name", MOS_CELLS)
def test_guard_ring_rule_holds(built, name):
    _, _, path, _ = built[name]
    verdicts = [v for v in rules.judge_file(path) if v.rule == rules.GUARD_RULE]
    for verdict in verdicts:
        print(verdict.line())
    assert verdicts and all(verdict.passed for verdict in verdicts)


# Schematics


@pytest.mark.parametrize("name", MOS_CELLS)
def test_schematic_has_one_instance_per_finger(name):
    text = netlists.schematics(specs.default)[name]
    assert not re.search(r"\b(m|mult|nf)\s*=", text, re.IGNORECASE)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    spec = cell_spec(name)
    if name.startswith("mos_pair"):
        expected = 2 * spec["pair"]["fingers"] + 2
        device = spec["pair"]["device"]
    else:
        mirror = spec["mirror"]
        expected = mirror["reference_fingers"] * (1 + sum(mirror["ratios"]))
        device = mirror["device"]
    print(f"{name}: {len(instances)} instances of {device}")
    assert len(instances) == expected
    assert all(words[5] == device for words in instances)


# Spec limits


@pytest.mark.parametrize("section, key, accepted, refused", [
    ("pair", "finger_w_um", 0.42, 0.415),
    ("pair", "finger_l_um", 0.15, 0.145),
    ("pair", "fingers", 2, 1),
    ("pair", "dummies", 1, 0),
    ("mirror", "finger_w_um", 0.42, 0.415),
    ("mirror", "finger_l_um", 0.15, 0.145),
    ("mirror", "reference_fingers", 2, 1),
    ("mirror", "dummies", 1, 0),
])
def test_spec_just_past_each_limit(section, key, accepted, refused):
    assert specs.make({section: {key: accepted}})[section][key] == accepted
    with pytest.raises(specs.SpecError) as error:
        specs.make({section: {key: refused}})
    print(f"{section}.{key} = {refused}: {error.value}")
    assert error.value.field == f"{section}.{key}"


def test_mirror_ratio_just_past_a_common_centroid():
    assert specs.make({"mirror": {"reference_fingers": 4, "ratios": [1]}})["mirror"]["ratios"] == [1]
    with pytest.raises(specs.SpecError) as error:
        specs.make({"mirror": {"reference_fingers": 2, "ratios": [1]}})
    assert error.value.field == "mirror.ratios"


def test_bad_mos_spec_stops_before_anything_is_written(tmp_path):
    bad = CASES / "pair_device_unknown.toml"
    for tool, folder in ((cells, tmp_path / "gds"), (netlists, tmp_path / "netlists")):
        print(f"{tool.__name__}: refusing {bad.name}")
        assert tool.main(["--spec", str(bad), "--out", str(folder)]) == 2
        assert not folder.exists()
