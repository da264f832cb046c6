"""Common-centroid placement"""

import copy

import pytest

from vibrix import spec as specs
from vibrix.layout.cells import cdac_array, mim_array_small
from vibrix.placement import DUMMY, centroid_errors, place, row_side

FULL = specs.default
SMALL = specs.default.with_changes(specs.SMALL_ARRAY)


@pytest.mark.parametrize("spec", [FULL, SMALL], ids=["full", "small"])
def test_every_centroid_is_the_array_centre(spec):
    placement = place(spec)
    print(f"{spec.rows} by {spec.columns}: {len(placement.centroids())} groups, centre {placement.centre}")
    assert len(placement.centroids()) == len(spec.weights) * len(spec.segments)
    assert centroid_errors(placement) == []


@pytest.mark.parametrize("spec", [FULL, SMALL], ids=["full", "small"])
def test_one_moved_unit_fails_the_check(spec):
    placement = copy.deepcopy(place(spec))

    # Swap one unit of the largest group with a unit of another group
    largest = max(spec.weights, key=spec.weights.get)
    net = f"PL_{largest}"
    moved = placement.units(net)[0]
    other = next(slot for slot, owner in sorted(placement.slots.items())
                 if owner not in (net, DUMMY) and owner.startswith("PL") and slot[0] != moved[0])
    placement.slots[moved], placement.slots[other] = placement.slots[other], placement.slots[moved]
    errors = centroid_errors(placement)
    print(f"moved {net} from {moved} to {other}: {errors}")
    assert net in [name for name, _ in errors]


def test_worst_centroid_comes_first_in_both_orders():
    for first, second in ((1, 3), (3, 1)):
        placement = copy.deepcopy(place(SMALL))
        nets = ["PL_B1", "NL_B1"]

        # Move a unit of each by unequal distances
        for net, shift in zip(nets, (first, second)):
            row, column = placement.units(net)[0]
            placement.slots.pop((row, column))
            placement.slots[(row + 10 * shift, column)] = net
        errors = centroid_errors(placement)
        worst = nets[0] if first > second else nets[1]
        print(f"shifts {first} and {second}: {errors}")
        assert [name for name, _ in errors] == [worst] + [n for n in nets if n != worst]


def test_pairs_stay_on_one_side():
    placement = place(FULL)
    for (row, column), net in placement.slots.items():
        partner = placement.slots[(FULL.rows - 1 - row, FULL.columns - 1 - column)]
        assert partner == net
        if net != DUMMY:
            side = "TP" if net[0] == "P" else "TN"
            assert row_side(row, FULL.rows) == side


@pytest.mark.parametrize("build, spec", [(cdac_array, FULL), (mim_array_small, SMALL)], ids=["full", "small"])
def test_drawn_units_sit_on_their_slots(build, spec):
    drawing, centroids, placement = build()
    capm = sorted((round(p.bounding_box()[0][0], 3), round(p.bounding_box()[0][1], 3))
                  for p in drawing.cell.polygons if (p.layer, p.datatype) == (89, 44))
    expected = sorted((round(c * spec.pitch_um, 3), round(r * spec.pitch_um, 3))
                      for r, c in list(placement.slots) + placement.ring())
    print(f"{drawing.cell.name}: {len(capm)} capm units drawn")
    assert capm == expected
    assert len(capm) == (spec.rows + 2) * (spec.columns + 2)
    assert centroids == placement.centroids()
