"""Abutment mosaic and keep-out margins"""

import pytest

from vibrix import kit, netlists, spec as specs

from vibrix.layout import mosaic
from vibrix.layout.cells import CELLS


def neighbours(walk):
    return [(walk[k], walk[k + 1]) for k in range(len(walk) - 1)]


@pytest.mark.parametrize("count", [1, 2, 3, 8])
def test_walk_puts_every_ordered_pair_side_by_side_once(count):
    names = [f"p{k}" for k in range(count)]
    walk = mosaic.sequence(names)
    pairs = neighbours(walk)
    print(f"{count} names: walk of {len(walk)}")
    assert len(walk) == count * count + 1
    assert sorted(pairs) == sorted((a, b) for a in names for b in names)


def test_walk_of_no_names_fails():
    with pytest.raises(ValueError, match="no primitives"):
        mosaic.sequence([])


def test_walk_of_repeated_names_fails():
    with pytest.raises(ValueError, match="repeat"):
        mosaic.sequence(["a", "b", "a"])


def test_substrate_net_is_shared_and_others_take_the_prefix():
    assert mosaic.net_name("R3", "VSS") == "VSS"
    assert mosaic.net_name("R3", "VDD") == "R3_VDD"
    assert mosaic.net_name("C0", "TP") == "C0_TP"


def test_margin_is_half_the_spacing_without_cross_rules(monkeypatch):
    monkeypatch.setattr(kit, "SPACING", {"met1": 0.14, "met2": 0.3})
    monkeypatch.setattr(kit, "CROSS_SPACING", {})
    assert kit.margin("met1") == pytest.approx(0.07)
    assert kit.margin("met2") == pytest.approx(0.15)
    assert kit.margin("capm") == 0.0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_cross_rule_raises_the_margin_of_either_layer(monkeypatch, order):
    monkeypatch.setattr(kit, "SPACING", {"a": 0.2, "b": 0.1})
    monkeypatch.setattr(kit, "CROSS_SPACING", {order: 0.5})
    print(f"rule {order}: margins {kit.margin('a'):.3f} and {kit.margin('b'):.3f}")
    assert kit.margin("a") == pytest.approx(0.45)
    assert kit.margin("b") == pytest.approx(0.4)


def test_cross_rule_just_inside_the_halves_changes_nothing(monkeypatch):
    monkeypatch.setattr(kit, "SPACING", {"a": 0.2, "b": 0.1})
    monkeypatch.setattr(kit, "CROSS_SPACING", {("a", "b"): 0.15})
    assert kit.margin("a") == pytest.approx(0.1)
    assert kit.margin("b") == pytest.approx(0.05)


def test_every_cross_rule_is_kept_by_the_two_margins():
    for (first, second), spacing in kit.CROSS_SPACING.items():
        kept = kit.margin(first) + kit.margin(second)
        print(f"{first} to {second}: {kept:.3f} um kept for {spacing} um")
        assert kept >= spacing - 1e-9


@pytest.fixture(scope="module")
def drawn():
    return mosaic.mosaic(specs.default, CELLS)


def test_neighbours_touch_along_their_boxes(drawn):
    _, placed = drawn
    row = [place for place in placed if place[2] == "row"]
    column = [place for place in placed if place[2] == "column"]
    names = [place[1] for place in row]
    assert names == [place[1] for place in column]
    assert len(set(neighbours(names))) == len(mosaic.PRIMITIVES) ** 2
    print(f"{len(row)} places in the row and in the column")

    # Join right to left sides in the row, bottom to top sides in the column
    for left, right in neighbours(row):
        assert left[3][2] == pytest.approx(right[3][0], abs=1e-6), (left, right)
        assert max(left[3][1], right[3][1]) < min(left[3][3], right[3][3])
    for upper, lower in neighbours(column):
        assert upper[3][1] == pytest.approx(lower[3][3], abs=1e-6), (upper, lower)
        assert max(upper[3][0], lower[3][0]) < min(upper[3][2], lower[3][2])


def test_no_two_places_overlap(drawn):
    _, placed = drawn
    boxes = [place[3] for place in placed]
    for k, (ax0, ay0, ax1, ay1) in enumerate(boxes):
        for bx0, by0, bx1, by1 in boxes[k + 1:]:
            overlap_x = min(ax1, bx1) - max(ax0, bx0)
            overlap_y = min(ay1, by1) - max(ay0, by0)
            assert overlap_x <= 1e-6 or overlap_y <= 1e-6


def test_every_mosaic_label_is_a_schematic_port(drawn):
    top, _ = drawn
    texts = netlists.schematics(specs.default)
    ports = set(netlists.subcircuit_ports(texts["abutment_mosaic"], "abutment_mosaic"))
    labels = {label.text for label in top.cell.labels if label.layer != kit.LAYERS["mark"][0]}
    print(f"{len(labels)} labels, {len(ports)} schematic ports")
    assert labels == ports


def test_schematic_without_the_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt guard_ring_sub"):
        netlists.subcircuit_ports("* empty\n.subckt other A\n.ends other\n", "guard_ring_sub")
