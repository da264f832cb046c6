"""Cells of the front end and test cells of the primitives"""

import argparse
import sys
import time
from pathlib import Path

import gdstk

from vibrix import kit, spec as specs
from vibrix.layout.buffer import reference_buffer
from vibrix.layout.draw import Drawing
from vibrix.layout.guard import guard_ring
from vibrix.layout.mim import mim_array, mim_unit
from vibrix.layout.mos import mos_mirror, mos_pair
from vibrix.layout.mosaic import mosaic
from vibrix.layout.resistor import res_string

# Guarded device of the guard-ring test cells: one 3 um MIM unit
RING_TEST_UNIT = 3.0
RING_TEST_CLEARANCE = 2.5


def _copy(source, target):
    """Copy a drawing's shapes and labels into another, less its outline"""
    boundary = kit.LAYERS["boundary"]
    for polygon in source.cell.polygons:
        if (polygon.layer, polygon.datatype) != boundary:
            target.cell.add(polygon.copy())
    for label in source.cell.labels:
        target.cell.add(label.copy())
    for name, places in source.ports.items():
        target.ports.setdefault(name, []).extend(places)


def guarded_array(spec, name):
    """Draw a MIM array inside a substrate guard ring, ground joined to the ring"""
    array, centroids, placement = mim_array(spec, name=f"{name}_core")
    top = Drawing(name)
    _copy(array, top)

    # Draw the ring around the array's outline
    width = spec["guard_ring"]["width_um"]
    clearance = spec["guard_ring"]["clearance_um"]
    x0, y0, x1, y1 = array.box
    inner = (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance)
    guard_ring("sub", inner, width=width, drawing=top)

    # Run every ground track out to the ring
    for layer, x, y in array.ports.get("VSS", []):
        half = 0.15
        if x < (x0 + x1) / 2:
            top.rect(layer, inner[0] - width / 2, y - half, x, y + half)
        else:
            top.rect(layer, x, y - half, inner[2] + width / 2, y + half)
    top.close()
    return top, centroids, placement


def cdac_array(spec=None):
    """Draw the CDAC capacitor array of the front end"""
    return guarded_array(spec or specs.default, "cdac_array")


def mim_array_small(spec=None):
    """Draw the small test array of the MIM primitive"""
    base = spec or specs.default
    return guarded_array(base.with_changes(specs.SMALL_ARRAY), "mim_array_small")


def guard_ring_cell(kind):
    """Draw a test cell of one guard ring kind around one marked MIM unit"""
    drawing = Drawing(f"guard_ring_{kind}")
    mim_unit(drawing, 0, 0, RING_TEST_UNIT, top="A", bottom="B")
    group = drawing.abutment_box()
    drawing.mark(kind, group)
    margin = RING_TEST_CLEARANCE
    guard_ring(kind, (-margin, -margin, RING_TEST_UNIT + margin, RING_TEST_UNIT + margin), drawing=drawing)
    drawing.close()
    return drawing


def mos_test_cell(spec, name):
    """Draw a test cell of the MOS pair or mirror with the spec's changes for it"""
    draw = mos_pair if name.startswith("mos_pair") else mos_mirror
    return draw(spec.with_changes(specs.MOS_TEST_CELLS[name]), name)


CELLS = {
    "cdac_array": lambda spec: cdac_array(spec)[0],
    "mim_array_small": lambda spec: mim_array_small(spec)[0],
    "guard_ring_sub": lambda spec: guard_ring_cell("sub"),
    "guard_ring_nwell": lambda spec: guard_ring_cell("nwell"),
    "mos_pair_nfet": lambda spec: mos_test_cell(spec, "mos_pair_nfet")[0],
    "mos_pair_pfet": lambda spec: mos_test_cell(spec, "mos_pair_pfet")[0],
    "mos_mirror_nfet": lambda spec: mos_test_cell(spec, "mos_mirror_nfet")[0],
    "mos_mirror_pfet": lambda spec: mos_test_cell(spec, "mos_mirror_pfet")[0],
    "res_string_ref": lambda spec: res_string(spec, name="res_string_ref")[0],
    "reference_buffer": lambda spec: reference_buffer(spec)[0],
}

# Abut every primitive with every other, drawn from the cells above
CELLS["abutment_mosaic"] = lambda spec: mosaic(spec, CELLS)[0]


def write(drawing, path):
    """Write one drawing as a flat GDS"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw every cell of a spec as GDS")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS files")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    args = parser.parse_args(argv)

    try:
        spec = specs.from_option(args.spec)
    except specs.SpecError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 2
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"cells: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2

    # Draw and time each cell
    for name in names:
        start = time.perf_counter()
        drawing = CELLS[name](spec)
        drawn = time.perf_counter() - start
        write(drawing, Path(args.out) / f"{name}.gds")
        x0, y0, x1, y1 = drawing.box
        print(f"cells: {name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, drawn in {drawn:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
