"""Spec checks"""

import subprocess
import sys
from pathlib import Path

import pytest

from vibrix import spec as specs

CASES = sorted((Path(__file__).parent / "cases" / "spec").glob("*.toml"))


def expected_field(path):
    for line in path.read_text().splitlines():
        if line.startswith("# field:"):
            return line.split(":", 1)[1].strip()
    raise AssertionError(f"{path.name} names no field")


def test_default_is_the_plan():
    spec = specs.default
    print(f"default: {spec.drawn_units} drawn units, {spec.inner_dummies} inner dummies")
    assert spec.drawn_units == 568
    assert spec.inner_dummies == 8
    assert spec.units_per_segment == 142
    assert spec["references"]["vr_cm"] == pytest.approx(0.275)
    assert spec["references"]["vr_ad"] == pytest.approx(0.275 + 0.55 / 8)


def test_spec_imports_no_layout_module():
    print("importing vibrix.spec alone and listing what it loaded")
    probe = "import sys, vibrix.spec; print(' '.join(sorted(sys.modules)))"
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True)
    loaded = done.stdout.split()
    assert "vibrix.spec" in loaded
    drawn = [name for name in loaded if name.startswith(("vibrix.layout", "klayout", "gdstk"))]
    assert not drawn, f"vibrix.spec loads {', '.join(drawn)}"


def test_every_case_is_present():
    assert len(CASES) >= 10


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_bad_spec_is_rejected_with_its_field(path):
    field = expected_field(path)
    with pytest.raises(specs.SpecError) as error:
        specs.load(path)
    print(f"{path.stem}: {error.value}")
    assert error.value.field == field
    assert f"'{field}'" in str(error.value)


def test_missing_file_is_rejected():
    with pytest.raises(specs.SpecError) as error:
        specs.load(Path(__file__).parent / "cases" / "spec" / "no_such_case.toml")
    assert error.value.field == "file"


@pytest.mark.parametrize("pitch, accepted", [(4.80, True), (4.795, False)])
def test_pitch_just_past_its_least(pitch, accepted):
    if accepted:
        assert specs.make({"array": {"pitch_um": pitch}}).pitch_um == pitch
    else:
        with pytest.raises(specs.SpecError, match="array.pitch_um"):
            specs.make({"array": {"pitch_um": pitch}})


@pytest.mark.parametrize("size, accepted", [(1.0, True), (0.995, False)])
def test_unit_just_past_the_capm_width(size, accepted):
    if accepted:
        assert specs.make({"unit": {"size_um": size}}).unit_um == size
    else:
        with pytest.raises(specs.SpecError, match="capm"):
            specs.make({"unit": {"size_um": size}})


def test_grid_just_big_enough():
    # Fit 568 units in 24 by 24 but not in 24 by 22
    assert specs.make({"array": {"rows": 24, "columns": 24}}).inner_dummies == 8
    with pytest.raises(specs.SpecError, match="array.rows"):
        specs.make({"array": {"rows": 24, "columns": 22}})


def test_small_array_spec():
    small = specs.default.with_changes(specs.SMALL_ARRAY)
    assert small.drawn_units == 32
    assert small.inner_dummies == 0


@pytest.mark.parametrize("slots, accepted", [([10], True), ([11], False), ([1], True), ([0], False)])
def test_compensated_slot_just_past_its_range(slots, accepted):
    changes = {"compensation": {"slots": slots, "sink_cells": [1], "source_cells": [0]}}
    print(f"slots {slots}: {'accepted' if accepted else 'refused'}")
    if accepted:
        assert specs.make(changes)["compensation"]["slots"] == slots
    else:
        with pytest.raises(specs.SpecError, match="compensation.slots"):
            specs.make(changes)


def test_bank_that_is_off_may_hold_no_cell():
    changes = {"compensation": {"enabled": False, "sink_cells": [0] * 5, "source_cells": [0] * 5}}
    assert specs.make(changes)["compensation"]["enabled"] is False
