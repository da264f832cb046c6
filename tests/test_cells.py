"""Cells and primitives"""

from pathlib import Path

import pytest

from vibrix import kit, netlists, spec as specs

from vibrix.layout import cells
from vibrix.layout.cells import CELLS
from vibrix.layout.draw import GRID_UM, Drawing
from vibrix.layout.guard import guard_ring
from vibrix.netlists import array_nets


def layer_name(polygon):
    for name, pair in kit.LAYERS.items():
        if pair == (polygon.layer, polygon.datatype):
            return name
    raise AssertionError(f"shape on unknown layer {polygon.layer}/{polygon.datatype}")


@pytest.mark.parametrize("name", list(CELLS))
def test_every_shape_keeps_its_keep_out_inside_the_box(name):
    drawing = CELLS[name](specs.default)
    x0, y0, x1, y1 = drawing.box
    print(f"{name}: box {drawing.box}")
    for polygon in drawing.cell.polygons:
        layer = layer_name(polygon)
        if layer in ("boundary", "mark"):
            continue
        margin = kit.margin(layer)
        (px0, py0), (px1, py1) = polygon.bounding_box()
        assert px0 >= x0 + margin - 1e-6 and py0 >= y0 + margin - 1e-6, (layer, polygon.bounding_box())
        assert px1 <= x1 - margin + 1e-6 and py1 <= y1 - margin + 1e-6, (layer, polygon.bounding_box())


def test_array_labels_every_port_in_the_top_cell():
    drawing = CELLS["cdac_array"](specs.default)
    labels = {label.text for label in drawing.cell.labels}
    for net in ["TP", "TN", "VSS"] + array_nets(specs.default):
        assert net in labels, net


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        guard_ring("nokit", (0, 0, 10, 10))


def test_empty_ring_box_is_refused():
    with pytest.raises(ValueError, match="empty"):
        guard_ring("sub", (0, 0, 0, 10))


def test_bad_spec_stops_before_anything_is_written(tmp_path):
    bad = Path(__file__).parent / "cases" / "spec" / "weights_not_binary.toml"
    for tool, folder in ((cells, tmp_path / "gds"), (netlists, tmp_path / "netlists")):
        print(f"{tool.__name__}: refusing {bad.name}")
        assert tool.main(["--spec", str(bad), "--out", str(folder)]) == 2
        assert not folder.exists()


@pytest.mark.parametrize("width", [1.0, 1.005, 1.01, 1.015])
def test_cuts_stay_on_the_grid_and_keep_their_size(width):
    drawing = Drawing("cuts")
    count = drawing.cuts("licon", 0.0, 0.0, width, 0.6, enclosure=0.2)
    size = kit.CUT["licon"]
    print(f"{width} um side: {count} cuts")
    for polygon in drawing.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for value in (x0, y0, x1, y1):
            assert abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6, value
        assert x1 - x0 == pytest.approx(size) and y1 - y0 == pytest.approx(size)
        assert x0 >= 0.2 - 1e-9 and x1 <= width - 0.2 + 1e-9
