"""Own layout rules"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from vibrix import rules

# Load the case generator under a name of its own
CASES_PATH = Path(__file__).parent / "cases" / "rules" / "layouts.py"
_spec = importlib.util.spec_from_file_location("rule_layouts", CASES_PATH)
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)

ROOT = Path(__file__).resolve().parent.parent

DUMMY = rules.DUMMY_RULE
GUARD = rules.GUARD_RULE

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
    ("missing_gds", DUMMY, False, ["cannot judge, no GDS file at"]),
    ("missing_gds", GUARD, False, ["cannot judge, no GDS file at"]),
    ("garbled_gds", DUMMY, False, ["cannot judge", "is unreadable"]),
    ("garbled_gds", GUARD, False, ["cannot judge", "is unreadable"]),
    ("truncated_gds", DUMMY, False, ["cannot judge", "is unreadable"]),
    ("truncated_gds", GUARD, False, ["cannot judge", "is unreadable"]),
    ("empty_gds", DUMMY, False, ["cannot judge", "has no top cell"]),
    ("empty_gds", GUARD, False, ["cannot judge", "has no top cell"]),
]


def verdict_of(case, rule, directory):
    path = layouts.build(case, directory)
    verdicts = rules.judge_file(path, report=print)
    found = [v for v in verdicts if v.rule == rule]
    assert len(found) == 1, [v.line() for v in verdicts]
    return found[0]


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


def test_every_top_cell_is_judged(tmp_path):
    path = layouts.build("two_top_cells", tmp_path)
    verdicts = {(v.cell, v.rule): v for v in rules.judge_file(path, report=print)}
    assert verdicts[("group_good", GUARD)].passed
    assert not verdicts[("group_bare", GUARD)].passed
    assert "has no guard ring around it" in verdicts[("group_bare", GUARD)].text


def test_every_case_of_the_generator_is_expected():
    listed = {case for case, _, _, _ in EXPECTED} | {"two_top_cells"}
    assert listed == set(layouts.CASES)


# Command line


def test_clean_cells_pass(tmp_path, capsys):
    paths = [layouts.build(case, tmp_path) for case in ("clean_array", "clean_nwell")]
    code = rules.main([str(p) for p in paths])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 0
    assert len(lines) == 5
    assert lines[0].startswith("clean_array: dummy ring: ")
    assert lines[1].startswith("clean_array: guard ring: ")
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
