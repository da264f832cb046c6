"""Own layout rules"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from vibrix import kit, placement, rules
from vibrix import spec as specs

from vibrix.layout import cells

# Load the case generator under a name of its own
CASES_PATH = Path(__file__).parent / "cases" / "rules" / "layouts.py"
_spec = importlib.util.spec_from_file_location("rule_layouts", CASES_PATH)
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)

ROOT = Path(__file__).resolve().parent.parent

DUMMY = rules.DUMMY_RULE
GUARD = rules.GUARD_RULE
FINGERS = rules.FINGER_RULE

# Case, rule, whether it holds, and phrases its line must hold
EXPECTED = [
    ("clean_array", DUMMY, True, ["6 by 10 array", "28 dummies on its ring, all on VSS"]),
    ("clean_array", GUARD, True, ["1 marked group, in a closed ring of its kind: sub ring", "on VSS"]),
    ("clean_nwell", DUMMY, True, ["no MIM array"]),
    ("clean_nwell", GUARD, True, ["nwell ring", "on VDD"]),
    ("hierarchical_array", DUMMY, True, ["6 by 10 array at (95.000, 45.000) um", "all on VSS"]),
    ("hierarchical_array", GUARD, True, ["sub ring"]),
    ("inner_dummies", DUMMY, True, ["28 dummies on its ring, 2 inner dummies, all on VSS"]),
    (
        "inner_dummy_half_tied",
        DUMMY,
        True,
        ["1 inner dummy", "1 inner unit with one plate on VSS, at row 2 column 4 (20.000, 10.000) um"],
    ),
    ("wide_pitch_array", DUMMY, True, ["5 by 7 array", "6.000 um pitch", "20 dummies"]),
    ("dummy_missing", DUMMY, False, ["1 of 28", "missing dummy at row -1 column 3 (15.000, -5.000) um"]),
    ("dummy_missing", GUARD, True, ["sub ring"]),
    ("dummy_top_off", DUMMY, False, ["dummy at row 4 column 5 (25.000, 20.000) um has its top plate"]),
    ("dummy_bottom_off", DUMMY, False, ["dummy at row 2 column -1 (-5.000, 10.000) um has its bottom plate"]),
    (
        "two_faults_missing_first",
        DUMMY,
        False,
        [
            "2 of 28",
            "missing dummy at row -1 column 0 (0.000, -5.000) um",
            "dummy at row 4 column 8 (40.000, 20.000) um has its bottom plate",
        ],
    ),
    (
        "two_faults_missing_last",
        DUMMY,
        False,
        [
            "2 of 28",
            "dummy at row -1 column 0 (0.000, -5.000) um has its bottom plate",
            "missing dummy at row 4 column 8 (40.000, 20.000) um",
        ],
    ),
    (
        "inner_dummy_deleted",
        DUMMY,
        False,
        ["1 inner dummy", "1 of 32 inner slots fail: empty slot at row 0 column 0 (0.000, 0.000) um"],
    ),
    (
        "signal_missing_by_ring",
        DUMMY,
        False,
        ["6 by 10 array", "1 of 32 inner slots fail: empty slot at row 2 column 7 (35.000, 10.000) um"],
    ),
    (
        "ring_and_inner_missing",
        DUMMY,
        False,
        [
            "1 of 28 ring positions fail: missing dummy at row -1 column 3 (15.000, -5.000) um; ",
            "1 of 32 inner slots fail: empty slot at row 1 column 2 (10.000, 5.000) um",
        ],
    ),
    (
        "inner_row_empty",
        DUMMY,
        False,
        ["6 by 10 array", "8 of 32 inner slots fail", "row 1 column 0 (0.000, 5.000) um", "and 3 more"],
    ),
    (
        "only_row_empty",
        DUMMY,
        False,
        ["3 by 10 array", "5.000 um pitch", "8 of 8 inner slots fail", "row 0 column 0 (0.000, 0.000) um"],
    ),
    (
        "lone_inner_unit",
        DUMMY,
        False,
        ["6 by 10 array", "8 of 32 inner slots fail", "row 0 column 2 (10.000, 0.000) um"],
    ),
    ("ring_deleted", DUMMY, False, ["4 by 8 array", "20 of 20 ring positions fail", "top plate on TP"]),
    ("no_ground_label", DUMMY, False, ["cannot judge 1 MIM array, the cell has no VSS label"]),
    (
        "two_arrays_bad_first",
        DUMMY,
        False,
        ["1 of 2 MIM arrays fail", "missing dummy at row 2 column 2 (10.000, 10.000) um"],
    ),
    (
        "two_arrays_bad_last",
        DUMMY,
        False,
        ["1 of 2 MIM arrays fail", "missing dummy at row 2 column 2 (70.000, 10.300) um"],
    ),
    ("guard_gap", DUMMY, True, ["28 dummies"]),
    ("guard_gap", GUARD, False, ["its sub ring is open, gap at (16.070, 23.640)-(17.070, 24.640) um"]),
    ("nwell_gap", GUARD, False, ["its nwell ring is open, gap at (-3.000, 2.500)-(-2.000, 3.500) um"]),
    ("nwell_ring_for_sub", GUARD, False, ["guard=sub", "closed nwell ring, not by a ring of kind sub"]),
    ("sub_ring_for_nwell", GUARD, False, ["guard=nwell", "closed sub ring, not by a ring of kind nwell"]),
    ("no_guard_ring", GUARD, False, ["(0.000, 0.000)-(10.000, 6.000) um has no guard ring around it"]),
    ("unlabelled_mark", GUARD, False, ["has no guard= label"]),
    ("ring_without_met1", GUARD, False, ["its sub ring has tap without met1"]),
    (
        "two_groups_bad_first",
        GUARD,
        False,
        ["1 problem in 2 marked groups", "(0.000, 0.000)-(10.000, 6.000) um has no guard ring"],
    ),
    (
        "two_groups_bad_last",
        GUARD,
        False,
        ["1 problem in 2 marked groups", "(30.000, 0.000)-(40.000, 6.000) um has no guard ring"],
    ),
    ("clean_array", FINGERS, True, ["no MOS row"]),
    ("clean_nwell", FINGERS, True, ["no MOS row"]),
    (
        "pair_clean",
        FINGERS,
        True,
        ["1 matched row, with dummies at both ends: nfet row at (3.000, 1.000) um", "6 fingers of 2 devices",
         "1 dummy at each end on VSS"],
    ),
    ("pair_clean", GUARD, True, ["sub ring", "on VSS"]),
    (
        "mirror_clean",
        FINGERS,
        True,
        ["1 matched row", "pfet row at (4.000, 1.000) um, 8 fingers of 2 devices, 1 dummy at each end on VDD"],
    ),
    ("mirror_clean", GUARD, True, ["nwell ring", "on VDD"]),
    (
        "pair_left_dummy_deleted",
        FINGERS,
        False,
        ["row at (2.500, 1.000) um has no dummy at its left end",
         "outermost finger at (0.500, 1.000) um has its gate on GA, not on VSS"],
    ),
    (
        "pair_right_dummy_deleted",
        FINGERS,
        False,
        ["row at (2.500, 1.000) um has no dummy at its right end", "(4.500, 1.000) um has its gate on GA"],
    ),
    (
        "mirror_left_dummy_deleted",
        FINGERS,
        False,
        ["row at (3.500, 1.000) um has no dummy at its left end", "gate on IN, not on VDD"],
    ),
    (
        "mirror_right_dummy_deleted",
        FINGERS,
        False,
        ["row at (3.500, 1.000) um has no dummy at its right end", "(6.500, 1.000) um has its gate on IN"],
    ),
    (
        "pair_right_dummy_gate_removed",
        FINGERS,
        False,
        ["row at (3.000, 1.000) um has no dummy at its right end", "(4.500, 1.000) um has its gate on GA"],
    ),
    (
        "dummy_gate_on_signal",
        FINGERS,
        False,
        ["has no dummy at its left end", "(0.500, 1.000) um has its gate on GA, not on VSS"],
    ),
    (
        "dummy_outer_off_rail",
        FINGERS,
        False,
        ["row at (3.000, 1.000) um: the dummy at its right end has its outer diffusion on DA, not on VSS"],
    ),
    (
        "dummy_outer_without_contact",
        FINGERS,
        False,
        ["the dummy at its left end has no contact on its outer diffusion"],
    ),
    (
        "dummy_gate_floating",
        FINGERS,
        False,
        ["cannot be read, its finger at (5.500, 1.000) um has a floating gate"],
    ),
    ("two_dummies_left", FINGERS, True, ["2 dummies at its left end and 1 at its right end on VSS"]),
    ("two_dummies_right", FINGERS, True, ["1 dummy at its left end and 2 at its right end on VSS"]),
    ("single_device_row", FINGERS, True, ["1 unmatched row, with dummies at both ends", "6 fingers of 1 device,"]),
    (
        "single_device_row_bare",
        FINGERS,
        False,
        ["2 problems in 1 MOS row", "no dummy at its left end", "no dummy at its right end", "gate on G,"],
    ),
    ("row_unmarked", FINGERS, False, ["row at (3.000, 1.000) um lies in no marked group"]),
    ("row_without_ring", FINGERS, False, ["cannot be read, no closed sub ring encloses it"]),
    ("row_without_implant", FINGERS, False, ["cannot be read, its implant and well match no nfet or pfet"]),
    (
        "pair_rotated_right_dummy_deleted",
        FINGERS,
        False,
        ["row at (-1.000, 2.500) um has no dummy at its top end", "(-1.000, 4.500) um has its gate on GA"],
    ),
    (
        "two_rows_bad_first",
        FINGERS,
        False,
        ["1 problem in 2 MOS rows: row at (2.500, 1.000) um has no dummy at its left end"],
    ),
    (
        "two_rows_bad_last",
        FINGERS,
        False,
        ["1 problem in 2 MOS rows: row at (22.500, 1.000) um has no dummy at its left end"],
    ),
    ("missing_gds", DUMMY, False, ["cannot judge, no GDS file at"]),
    ("missing_gds", GUARD, False, ["cannot judge, no GDS file at"]),
    ("missing_gds", FINGERS, False, ["cannot judge, no GDS file at"]),
    ("garbled_gds", DUMMY, False, ["cannot judge", "is unreadable"]),
    ("garbled_gds", GUARD, False, ["cannot judge", "is unreadable"]),
    ("garbled_gds", FINGERS, False, ["cannot judge", "is unreadable"]),
    ("truncated_gds", DUMMY, False, ["cannot judge", "is unreadable"]),
    ("truncated_gds", GUARD, False, ["cannot judge", "is unreadable"]),
    ("truncated_gds", FINGERS, False, ["cannot judge", "is unreadable"]),
    ("empty_gds", DUMMY, False, ["cannot judge", "has no top cell"]),
    ("empty_gds", GUARD, False, ["cannot judge", "has no top cell"]),
    ("empty_gds", FINGERS, False, ["cannot judge", "has no top cell"]),
]


def verdict_of_file(path, rule):
    verdicts = rules.judge_file(path, report=print)
    found = [v for v in verdicts if v.rule == rule]
    assert len(found) == 1, [v.line() for v in verdicts]
    return found[0]


def verdict_of(case, rule, directory):
    return verdict_of_file(layouts.build(case, directory), rule)


@pytest.mark.parametrize(
    "case, rule, passed, phrases",
    EXPECTED,
    ids=[f"{case}-{rule.replace(' ', '_')}" for case, rule, _, _ in EXPECTED],
)
def test_case(case, rule, passed, phrases, tmp_path):
    verdict = verdict_of(case, rule, tmp_path)
    line = verdict.line()
    assert verdict.passed == passed, line
    for phrase in phrases:
        assert phrase in line, line
    if not passed:
        assert f"{rule} FAIL" in line, line


def test_top_plate_fault_leaves_the_bottom_plate_alone(tmp_path):
    line = verdict_of("dummy_top_off", DUMMY, tmp_path).line()
    assert "bottom plate" not in line, line


def test_bottom_plate_fault_leaves_the_top_plate_alone(tmp_path):
    line = verdict_of("dummy_bottom_off", DUMMY, tmp_path).line()
    assert "top plate" not in line, line


def test_lone_inner_unit_fills_its_slot(tmp_path):
    line = verdict_of("lone_inner_unit", DUMMY, tmp_path).line()
    assert "row 1 column 3" not in line, line
    assert "on no lattice" not in line, line


@pytest.mark.parametrize(
    "case, end, other",
    [
        ("pair_left_dummy_deleted", "left", "right"),
        ("pair_right_dummy_deleted", "right", "left"),
        ("mirror_left_dummy_deleted", "left", "right"),
        ("mirror_right_dummy_deleted", "right", "left"),
        ("dummy_outer_off_rail", "right", "left"),
    ],
)
def test_a_row_fault_names_only_its_own_end(case, end, other, tmp_path):
    line = verdict_of(case, FINGERS, tmp_path).line()
    assert f"its {end} end" in line, line
    assert f"its {other} end" not in line, line


def test_every_top_cell_is_judged(tmp_path):
    path = layouts.build("two_top_cells", tmp_path)
    verdicts = {(v.cell, v.rule): v for v in rules.judge_file(path, report=print)}
    assert verdicts[("group_good", GUARD)].passed
    assert not verdicts[("group_bare", GUARD)].passed
    assert "has no guard ring around it" in verdicts[("group_bare", GUARD)].text


def test_every_case_of_the_generator_is_expected():
    listed = {case for case, _, _, _ in EXPECTED} | {"two_top_cells"}
    assert listed == set(layouts.CASES)


# Lattice finder

TOLERANCE = 5
PITCH = 1000


def steps_of(lines):
    """Pitches that the finder tries along lines of given coordinates"""
    along = [value for _, values in lines for value in values]
    across = [height for height, values in lines for _ in values]
    return rules.lattice_steps(along, across, 2 * TOLERANCE)


def lattice_units(columns, rows, slots=None, moved=None):
    """Units on the given slots of a lattice, all by default, one of them moved by an offset"""
    if slots is None:
        slots = [(column, row) for row in range(rows) for column in range(columns)]
    units = []
    for column, row in slots:
        x2, y2 = column * PITCH, row * PITCH
        if moved is not None and moved[0] == (column, row):
            x2 += moved[1]
        units.append(rules.Unit(box=None, point=None, x2=x2, y2=y2))
    return units


def ring_slots(columns, rows):
    return [
        (column, row)
        for row in range(rows)
        for column in range(columns)
        if row in (0, rows - 1) or column in (0, columns - 1)
    ]


@pytest.mark.parametrize(
    "lines, expected",
    [
        ([(0, [0, 1000, 2000, 3000]), (5000, [0, 2000]), (9000, [0, 2000])], [1000]),
        ([(0, [0, 1000]), (5000, [0, 2000, 4000]), (9000, [0, 2000, 4000])], [1000, 2000]),
        ([(0, [0, 2000, 4000, 6000]), (5000, [0, 500]), (9000, [0, 1000])], [500, 2000]),
        ([(0, [0, 2000, 4000, 6000]), (5000, [0, 1000]), (9000, [0, 500])], [500, 2000]),
        ([(0, [0, 2000, 4000, 6000]), (5000, [0, 995])], [995, 2000]),
        ([(0, [0, 2000, 4000, 6000]), (5000, [0, 994.5])], [2000]),
        ([(0, [0, 2000, 4000, 6000]), (5000, [0, 800])], [2000]),
        ([(0, [0]), (5000, [0])], []),
    ],
    ids=[
        "single_steps_outnumber",
        "double_steps_outnumber",
        "finest_divisor_last",
        "finest_divisor_first",
        "divisor_at_tolerance",
        "divisor_past_tolerance",
        "step_not_a_divisor",
        "no_step",
    ],
)
def test_lattice_steps(lines, expected):
    found = steps_of(lines)
    print(f"steps of {lines}: {found}")
    assert found == expected


@pytest.mark.parametrize("island_first", [True, False], ids=["island_first", "island_last"])
def test_island_inside_the_ring_joins_the_array(island_first):
    island = [(2, 2), (3, 2), (2, 3), (3, 3)]
    ring = ring_slots(6, 6)
    slots = island + ring if island_first else ring + island
    arrays, lone = rules.find_arrays(lattice_units(6, 6, slots), TOLERANCE)
    order = "first" if island_first else "last"
    print(f"island of 4 listed {order} in a 6 by 6 ring: {len(arrays)} array, {len(lone)} lone")
    assert len(arrays) == 1 and not lone
    assert (arrays[0].columns, arrays[0].rows) == (6, 6)
    assert set(arrays[0].units) == set(slots)


@pytest.mark.parametrize("offset, joins", [(2 * TOLERANCE, True), (2 * TOLERANCE + 1, False)])
def test_lone_unit_joins_only_on_its_slot(offset, joins):
    slots = ring_slots(5, 5) + [(2, 2)]
    units = lattice_units(5, 5, slots, moved=((2, 2), offset))
    arrays, lone = rules.find_arrays(units, TOLERANCE)
    joined = (2, 2) in arrays[0].units
    print(f"unit {offset} off its slot in a 5 by 5 ring: joins {joined}, {len(lone)} lone")
    assert len(arrays) == 1
    assert ((2, 2) in arrays[0].units) == joins
    assert len(lone) == (0 if joins else 1)


def test_stray_fine_step_falls_back_to_the_common_pitch():
    units = lattice_units(4, 4)
    units += [rules.Unit(box=None, point=None, x2=x2, y2=20 * PITCH) for x2 in (0, PITCH // 2)]
    arrays, lone = rules.find_arrays(units, TOLERANCE)
    print(f"4 by 4 lattice, stray pair at half its pitch: {len(arrays)} array, {len(lone)} lone")
    assert len(arrays) == 1 and len(lone) == 2
    assert (arrays[0].columns, arrays[0].rows, arrays[0].pitch_x2) == (4, 4, PITCH)


# Built array


def test_built_array_fails_without_its_corner_dummy(tmp_path):
    drawing, _, plan = cells.cdac_array()
    cells.write(drawing, tmp_path / "cdac_array.gds")

    # Delete the plates, cuts and tab of the first inner dummy
    # The box reaches 0.5 um below the unit for its tab, short of the track stubs of the row below.
    row, column = plan.units(placement.DUMMY)[0]
    x0, y0 = column * plan.pitch, row * plan.pitch
    x1, y1 = x0 + plan.unit, y0 + plan.unit
    doomed = []
    for polygon in drawing.cell.polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        if left >= x0 - 0.2 and bottom >= y0 - 0.5 and right <= x1 + 0.2 and top <= y1 + 0.2:
            doomed.append(polygon)
    drawing.cell.remove(*doomed)
    mutant = tmp_path / "mutant" / "cdac_array.gds"
    cells.write(drawing, mutant)
    print(f"deleted {len(doomed)} shapes of the inner dummy in row {row} column {column}")

    # Judge the built array and its mutant
    size = f"{plan.rows + 2} by {plan.columns + 2} array"
    dummies = len(plan.units(placement.DUMMY))
    clean = verdict_of_file(tmp_path / "cdac_array.gds", DUMMY)
    assert clean.passed, clean.line()
    assert size in clean.text and f"{dummies} inner dummies" in clean.text, clean.line()
    found = verdict_of_file(mutant, DUMMY)
    x, y = plan.position(row, column)
    hole = f"1 of {plan.rows * plan.columns} inner slots fail: empty slot at row {row} column {column}"
    assert not found.passed, found.line()
    assert f"{dummies - 1} inner dummies" in found.text, found.line()
    assert f"{hole} ({x:.3f}, {y:.3f}) um" in found.text, found.line()


# Built rows

MOS_CELLS = list(specs.MOS_TEST_CELLS)


def build_mos_cell(name, path):
    drawing, _ = cells.mos_test_cell(specs.default, name)
    cells.write(drawing, path)
    return drawing


@pytest.mark.parametrize("name", MOS_CELLS)
def test_built_row_has_its_dummies(name, tmp_path):
    build_mos_cell(name, tmp_path / f"{name}.gds")
    verdict = verdict_of_file(tmp_path / f"{name}.gds", FINGERS)
    assert verdict.passed, verdict.line()
    assert "1 matched row, with dummies at both ends" in verdict.text, verdict.line()
    assert "of 2 devices" in verdict.text, verdict.line()


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("name", MOS_CELLS)
def test_built_row_fails_without_an_end_dummy(name, end, tmp_path):
    drawing = build_mos_cell(name, tmp_path / f"{name}.gds")

    # Delete every poly shape in the span of the outermost gate at that end
    # The gate runs from its head below the diffusion to its end cap above, so a finger is the
    # poly shape that reaches above y = 0; a short gate's wider head is a second shape in its span.
    poly = kit.LAYERS["poly"]
    shapes = [p for p in drawing.cell.polygons if (p.layer, p.datatype) == poly]
    fingers = [p.bounding_box() for p in shapes if p.bounding_box()[1][1] > 0]
    (x0, _), (x1, _) = min(fingers, key=lambda b: b[0][0]) if end == "left" else max(fingers, key=lambda b: b[0][0])
    doomed = [p for p in shapes if p.bounding_box()[0][0] < x1 and p.bounding_box()[1][0] > x0]
    drawing.cell.remove(*doomed)
    mutant = tmp_path / "mutant" / f"{name}.gds"
    cells.write(drawing, mutant)
    print(f"{name}: deleted {len(doomed)} poly shapes of the {end} dummy between x = {x0:.3f} and {x1:.3f} um")

    verdict = verdict_of_file(mutant, FINGERS)
    other = "right" if end == "left" else "left"
    assert not verdict.passed, verdict.line()
    assert f"has no dummy at its {end} end" in verdict.text, verdict.line()
    assert f"its {other} end" not in verdict.text, verdict.line()


# Command line


def test_clean_cells_pass(tmp_path, capsys):
    paths = [layouts.build(case, tmp_path) for case in ("clean_array", "clean_nwell")]
    code = rules.main([str(p) for p in paths])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 0
    assert len(lines) == 7
    assert lines[0].startswith("clean_array: dummy ring: ")
    assert lines[1].startswith("clean_array: guard ring: ")
    assert lines[2] == "clean_array: dummy fingers: no MOS row"
    assert lines[-1] == "rules: 2 cells, all rules hold"


def test_one_missing_file_fails_the_run(tmp_path, capsys):
    paths = [layouts.build(case, tmp_path) for case in ("clean_array", "missing_gds")]
    code = rules.main([str(p) for p in paths])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 1
    assert lines[-1] == "rules: FAIL (1 of 2 cells: missing_gds.gds)"


def test_cells_of_one_name_in_two_files_are_told_apart(tmp_path, capsys):
    first = layouts.build("no_guard_ring", tmp_path / "first")
    second = layouts.build("no_guard_ring", tmp_path / "second")
    code = rules.main([str(first), str(second)])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 1
    assert lines[-1] == f"rules: FAIL (2 of 2 cells: no_guard_ring in {first}, no_guard_ring in {second})"


def test_module_runs_from_the_shell(tmp_path):
    good = layouts.build("clean_array", tmp_path)
    bad = layouts.build("garbled_gds", tmp_path)
    for paths, code, last in (
        ([good], 0, "rules: 1 cell, all rules hold"),
        ([good, bad], 1, "rules: FAIL (1 of 2 cells: garbled_gds.gds)"),
    ):
        run = subprocess.run(
            [sys.executable, "-m", "vibrix.rules", *map(str, paths)],
            cwd=ROOT,
            capture_output=True,
            text=True,
        )
        print(run.stdout)
        assert run.returncode == code, run.stdout + run.stderr
        assert run.stdout.splitlines()[-1] == last


def test_no_file_is_a_usage_error():
    with pytest.raises(SystemExit) as stop:
        rules.main([])
    assert stop.value.code == 2
