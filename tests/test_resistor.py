"""Resistor string"""

import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from vibrix import kit, netlists, rules, spec as specs

from vibrix.layout import cells, resistor

from signoff_extract import extract_cell

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "spec"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def shapes(drawing, layer):
    pair = kit.LAYERS[layer]
    return [p for p in drawing.cell.polygons if (p.layer, p.datatype) == pair]


def units(drawing):
    """Return the POLYRES boxes from left to right, dummies included"""
    boxes = [p.bounding_box() for p in shapes(drawing, "polyres")]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes))


def labels(drawing):
    pair = kit.LABELS["met1"]
    return {label.text: label.origin for label in drawing.cell.labels if (label.layer, label.texttype) == pair}


def heads_on(drawing, point):
    """Return the unit heads joined on met1 to a point, as (unit, side) from the left"""
    metal = gdstk.boolean(shapes(drawing, "met1"), [], "or")
    pieces = [piece for piece in metal if piece.contain(point)]
    assert len(pieces) == 1, f"no single met1 piece under {point}"
    joined = set()
    for k, (x0, y0, x1, y1) in enumerate(units(drawing)):
        middle = (x0 + x1) / 2
        for side, y in (("bottom", y0 - resistor.HEAD_UM / 2), ("top", y1 + resistor.HEAD_UM / 2)):
            if pieces[0].contain((middle, y)):
                joined.add((k, side))
    return joined


def node_heads(node):
    """Return the heads that node k joins, counted from the left dummy"""
    side = "top" if node % 2 else "bottom"
    return {(node, side), (node + 1, side)}


@pytest.fixture(scope="module")
def drawn():
    return resistor.res_string(specs.default, name="res_string_ref")


# Spec


@pytest.mark.parametrize("changes, field", [
    ({"unit_width_um": 0.35, "unit_length_um": 0.51}, None),
    ({"unit_width_um": 0.345}, "string.unit_width_um"),
    ({"unit_width_um": 5.73}, None),
    ({"unit_width_um": 5.735}, "string.unit_width_um"),
    ({"unit_width_um": 2.845}, "string.unit_width_um"),
    ({"unit_length_um": 0.51}, None),
    ({"unit_length_um": 0.505}, "string.unit_length_um"),
    ({"unit_length_um": 10.81}, None),
    ({"unit_length_um": 10.813}, "string.unit_length_um"),
    ({"units": 16, "vr_ad_tap": 10, "vr_cm_tap": 8}, None),
    ({"units": 16, "vr_ad_tap": 16, "vr_cm_tap": 8}, "string.vr_ad_tap"),
    ({"units": 16, "vr_ad_tap": 10, "vr_cm_tap": 16}, "string.vr_cm_tap"),
    ({"vr_ad_tap": 6}, "string.vr_ad_tap"),
    ({"vr_cm_tap": 3}, "string.vr_cm_tap"),
])
def test_spec_just_past_each_limit(changes, field):
    print(f"string {changes}: expect {field or 'accepted'}")
    if field is None:
        assert specs.make({"string": changes})["string"]["unit_width_um"] > 0
    else:
        with pytest.raises(specs.SpecError) as error:
            specs.make({"string": changes})
        print(f"  {error.value}")
        assert error.value.field == field


def test_tap_outside_is_named_as_such():
    with pytest.raises(specs.SpecError, match="not inside a string of 8 units"):
        specs.make({"string": {"vr_ad_tap": 8}})
    with pytest.raises(specs.SpecError, match="0.5 of VR_P"):
        specs.make({"string": {"vr_ad_tap": 4, "vr_cm_tap": 5}})


def test_bad_string_spec_stops_before_anything_is_written(tmp_path):
    for case in sorted(CASES.glob("string_*.toml")):
        for tool, folder in ((cells, tmp_path / "gds"), (netlists, tmp_path / "netlists")):
            print(f"{tool.__name__}: refusing {case.name}")
            extra = ["res_string_ref"] if tool is cells else []
            assert tool.main(["--spec", str(case), "--out", str(folder), *extra]) == 2
            assert not folder.exists()


def test_default_length_gives_the_plan_resistance():
    string = specs.default["string"]
    length = resistor.unit_length_for(string["total_ohm"], string["units"], string["unit_width_um"],
                                      string["sheet_ohm"])
    total, ratios = resistor.spec_figures(specs.default)
    width, sheet = string["unit_width_um"], string["sheet_ohm"]
    step = resistor.unit_ohm(width, specs.GRID_UM, sheet) - resistor.unit_ohm(width, 0.0, sheet)
    print(f"default: {string['unit_length_um']} um units, {total:.2f} ohm, {ratios}")
    assert length == string["unit_length_um"]
    assert abs(total - string["total_ohm"]) <= string["units"] * step / 2


# Layout


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    drawing, _ = drawn
    found = labels(drawing)
    print(f"labels: {sorted(found)}")
    assert set(found) == {"VR_P", "VR_AD", "VR_CM", "VSS"}
    assert set(drawing.ports) == set(found)
    units_count = specs.default["string"]["units"]
    side = "top" if units_count % 2 else "bottom"
    assert heads_on(drawing, found["VR_P"]) == {(units_count, side)}


def test_units_are_equal(drawn):
    drawing, _ = drawn
    string = specs.default["string"]
    boxes = units(drawing)
    print(f"{len(boxes)} POLYRES units")
    assert len(boxes) == string["units"] + 2
    for x0, y0, x1, y1 in boxes:
        assert x1 - x0 == pytest.approx(string["unit_width_um"], abs=1e-6)
        assert y1 - y0 == pytest.approx(string["unit_length_um"], abs=1e-6)
    pitches = {round(b[0] - a[0], 3) for a, b in zip(boxes, boxes[1:])}
    assert len(pitches) == 1


def test_taps_sit_where_the_spec_says(drawn):
    drawing, taps = drawn
    string = specs.default["string"]
    found = labels(drawing)
    assert [tap.node for tap in taps] == list(range(1, string["units"]))
    for tap in taps:
        assert (tap.lower, tap.upper) == (tap.node - 1, tap.node)
        assert heads_on(drawing, (tap.x, tap.y)) == node_heads(tap.node), tap
    ported = {tap.port: tap.node for tap in taps if tap.port}
    print(f"ported taps: {ported}")
    assert ported == {"VR_AD": string["vr_ad_tap"], "VR_CM": string["vr_cm_tap"]}
    assert heads_on(drawing, found["VR_AD"]) == node_heads(string["vr_ad_tap"])
    assert heads_on(drawing, found["VR_CM"]) == node_heads(string["vr_cm_tap"])


def test_dummies_at_both_ends_are_on_vss(drawn):
    drawing, _ = drawn
    last = specs.default["string"]["units"] + 1
    ground = heads_on(drawing, labels(drawing)["VSS"])
    print(f"heads on VSS: {sorted(ground)}")
    assert ground == {(0, "bottom"), (0, "top"), (1, "bottom"), (last, "bottom"), (last, "top")}


@pytest.mark.parametrize("longer", [1, 2])
def test_taps_hold_with_one_unit_longer_than_its_neighbour(longer):
    # Make the upper unit of the node 1 strap long, then the lower unit of the node 3 strap
    string = specs.default["string"]
    lengths = [string["unit_length_um"]] * string["units"]
    lengths[longer] += 1.0
    drawing, taps = resistor.res_string(specs.default, name="res_string_long", lengths=lengths)
    drawn = [round(y1 - y0, 3) for _, y0, _, y1 in units(drawing)]
    print(f"unit {longer} longer: POLYRES lengths {drawn}")
    assert drawn[1:-1] == [round(length, 3) for length in lengths]
    for tap in taps:
        assert heads_on(drawing, (tap.x, tap.y)) == node_heads(tap.node), tap


def test_lengths_must_match_the_units():
    with pytest.raises(ValueError, match="7 lengths for a string of 8 units"):
        resistor.res_string(specs.default, lengths=[10.815] * 7)


def test_guard_ring_rule_holds_and_fails_without_the_ring(tmp_path, drawn):
    drawing, _ = drawn
    path = tmp_path / "res_string_ref.gds"
    cells.write(drawing, path)
    verdicts = {v.rule: v for v in rules.judge_file(path)}
    print(verdicts[rules.GUARD_RULE].line())
    assert verdicts[rules.GUARD_RULE].passed
    assert "sub ring" in verdicts[rules.GUARD_RULE].text and "on VSS" in verdicts[rules.GUARD_RULE].text

    # Remove the ring's tap and judge again
    bare = resistor.res_string(specs.default, name="res_string_ref")[0]
    tap = kit.LAYERS["tap"]
    bare.cell.filter([tap], remove=True)
    path = tmp_path / "res_string_bare.gds"
    cells.write(bare, path)
    verdict = {v.rule: v for v in rules.judge_file(path)}[rules.GUARD_RULE]
    print(verdict.line())
    assert not verdict.passed
    assert "no guard ring" in verdict.text


# Hand calculation


def test_hand_calculation_refuses_bad_input():
    with pytest.raises(ValueError, match="no units"):
        resistor.string_figures(2.85, [], 325.0, {})
    with pytest.raises(ValueError, match="not inside"):
        resistor.string_figures(2.85, [10.815] * 8, 325.0, {"VR_AD": 8})
    with pytest.raises(ValueError, match="no units"):
        resistor.spec_figures(specs.default, lengths=[])


def test_longer_unit_below_a_tap_raises_its_ratio():
    lengths = [10.815] * 8
    _, even = resistor.string_figures(2.85, lengths, 325.0, {"VR_CM": 4})
    lengths[0] += 1.0
    _, low = resistor.string_figures(2.85, lengths, 325.0, {"VR_CM": 4})
    lengths[0] -= 1.0
    lengths[7] += 1.0
    _, high = resistor.string_figures(2.85, lengths, 325.0, {"VR_CM": 4})
    print(f"VR_CM ratio: equal {even['VR_CM']:.5f}, unit 0 long {low['VR_CM']:.5f}, unit 7 long {high['VR_CM']:.5f}")
    assert low["VR_CM"] > even["VR_CM"] > high["VR_CM"]


def models_header():
    """Return the kit's tt corner for res_high_po alone"""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "rescap/res_typical__cap_typical.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = combined / name
        assert path.is_file(), f"kit file {path} is missing"
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n.temp 27\n"


def simulate(folder, netlist, cell):
    """Run one string at tt with VR_P at 0.55 V and return its printed figures"""
    deck = folder / f"{cell}.sp"
    deck.write_text(f"""* {cell} at tt
{models_header()}.include {netlist}
Vtop vr_p 0 dc 0.55
Xstring vr_p vr_ad vr_cm 0 {cell}
.control
set num_threads=1
op
let resistance_ohm = -v(vr_p) / i(vtop)
let vr_ad_ratio = v(vr_ad) / v(vr_p)
let vr_cm_ratio = v(vr_cm) / v(vr_p)
echo "resistance_ohm = $&resistance_ohm"
echo "vr_ad_ratio = $&vr_ad_ratio"
echo "vr_cm_ratio = $&vr_cm_ratio"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in run.stdout.lower(), run.stdout
    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    assert set(figures) == {"resistance_ohm", "vr_ad_ratio", "vr_cm_ratio"}, run.stdout
    return figures


def test_hand_calculation_matches_ngspice_on_the_schematic(tmp_path):
    netlist = tmp_path / "res_string_ref.spice"
    netlist.write_text(netlists.schematics(specs.default)["res_string_ref"])
    figures = simulate(tmp_path, netlist, "res_string_ref")
    total, ratios = resistor.spec_figures(specs.default)
    print(f"ngspice {figures}; hand {total:.3f} ohm, {ratios}")
    assert figures["resistance_ohm"] == pytest.approx(total, rel=1e-5)
    assert figures["vr_ad_ratio"] == pytest.approx(ratios["VR_AD"], abs=1e-6)
    assert figures["vr_cm_ratio"] == pytest.approx(ratios["VR_CM"], abs=1e-6)


def test_extracted_string_with_one_unit_longer_moves_the_ratio_as_calculated(tmp_path):
    cell = "res_string_long_test"
    string = specs.default["string"]
    lengths = [string["unit_length_um"]] * string["units"]
    lengths[2] += 1.0

    # Draw the string and write its schematic with the long unit
    drawing, _ = resistor.res_string(specs.default, name=cell, lengths=lengths)
    cells.write(drawing, tmp_path / f"{cell}.gds")
    text = netlists.string_schematic(specs.default, cell)
    long_line = re.compile(r"^(XR2 .* l=)\S+$", re.MULTILINE)
    assert long_line.search(text)
    text = long_line.sub(lambda match: f"{match.group(1)}{lengths[2]:g}", text)
    (tmp_path / f"{cell}.spice").write_text(text)

    # Extract it with signoff
    print(f"extracting {cell}")
    netlist = tmp_path / f"{cell}.extracted.spice"
    netlist.write_text(extract_cell(cell, tmp_path))

    # Read the extracted lengths
    found = sorted(float(value) for value in re.findall(r"res_high_po_\w+ l=(\S+)", netlist.read_text()))
    print(f"extracted l: {found}")
    assert found == sorted(lengths + [string["unit_length_um"]] * 2)

    # Compare the simulated shift with the calculated one
    figures = simulate(tmp_path, netlist, cell)
    total, ratios = resistor.spec_figures(specs.default, lengths=lengths)
    _, equal = resistor.spec_figures(specs.default)
    print(f"ngspice {figures}; hand {total:.3f} ohm, {ratios}")
    assert figures["resistance_ohm"] == pytest.approx(total, rel=1e-5)
    for name, figure in (("VR_AD", "vr_ad_ratio"), ("VR_CM", "vr_cm_ratio")):
        calculated = ratios[name] - equal[name]
        simulated = figures[figure] - equal[name]
        print(f"{name}: shift {simulated:.6f} simulated, {calculated:.6f} calculated")
        assert calculated > 0.001
        assert simulated == pytest.approx(calculated, rel=0.01)
