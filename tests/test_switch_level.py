"""Switch-level reference deck"""

import importlib.util
import re
import sys
import time
from pathlib import Path

import pytest

from vibrix.sizing import dac as sizing
from vibrix import spec as specs
from vibrix.sizing.reference_charge import path_index

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "benches" / "studies" / "switch_level.py"

# Paths of the deck checks: full scale both ways, a B3r flip, and a mixed path
PAIRS = (("++++++++++", "+-++-+---+"), ("----------", "-+--+-+++-"), ("+-++++++++", "++--------"))

SWITCH = re.compile(r"^S(a|b)_(\w+)\s+(\S+)\s+(\S+)\s+control_(\w+)\s+0\s+hold$", re.MULTILINE)
CONTROL = re.compile(r"^Vcontrol_(\w+)\s+control_\w+\s+0\s+pwl\((.*)\)$", re.MULTILINE)


def load_study():
    spec = importlib.util.spec_from_file_location("switch_level", STUDY)
    module = importlib.util.module_from_spec(spec)
    sys.modules["switch_level"] = module
    spec.loader.exec_module(module)
    return module


study = load_study()
dac = sizing.Dac(specs.default)


def waves(text):
    """Return the PWL points of every control of a deck, s and V"""
    result = {}
    for name, body in CONTROL.findall(text):
        values = [float(item[:-1]) * 1e-12 if item.endswith("p") else float(item) for item in body.split()]
        result[name] = list(zip(values[0::2], values[1::2]))
    return result


def level(points, moment):
    """Return a PWL level at one instant"""
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def crossings(points):
    """Return the instants where a PWL crosses the switch threshold"""
    return [t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0)
            for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - 0.5) * (v1 - 0.5) < 0]


def shorts(text, copy="a"):
    """Return the instants and nodes where one group of joined plates meets two references"""
    references = {"0", f"{copy}_vr_p", f"{copy}_vr_cm", f"{copy}_vr_ad"}
    switches = [(first, second, control) for side, _, first, second, control in SWITCH.findall(text) if side == copy]
    controls = waves(text)
    edges = sorted({moment for points in controls.values() for moment in crossings(points)})
    found = []

    # Check the middle of every interval between two crossings
    for moment in [e - 1e-12 for e in edges[:1]] + [(a + b) / 2 for a, b in zip(edges, edges[1:])] + [edges[-1] + 1e-12]:
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                node = parent[node]
            return node

        # Join the plates through closed links, then gather the references of each group
        closed = [(a, b) for a, b, control in switches if level(controls[control], moment) > 0.5]
        for a, b in closed:
            if a not in references and b not in references:
                parent[root(a)] = root(b)
        held = {}
        for a, b in closed:
            for plate, other in ((a, b), (b, a)):
                if other in references and plate not in references:
                    held.setdefault(root(plate), set()).add(other)
        found += [(moment, sorted(names)) for names in held.values() if len(names) > 1]
    return found


def test_one_switch_per_tie_and_link():
    for paths in PAIRS:
        print(f"checking the switches of {paths[0]} then {paths[1]}")
        text = study.deck(paths, 40.0, 150e-12)
        entries = {entry for _, state, _ in study.schedule(dac, paths) for entry in state}
        expected = {study.switch_name(entry) for entry in entries} | {"sample_p", "sample_n"}
        for copy in study.COPIES:
            names = [name for side, name, _, _, _ in SWITCH.findall(text) if side == copy]
            assert len(names) == len(set(names)) == len(expected)
            assert set(names) == expected

        # Check one control per switch, shared by both copies
        assert set(waves(text)) == {study.switch_name(entry) for entry in entries} | {"sample"}


def test_each_tie_and_link_lands_on_its_nodes():
    print("checking the nodes of the MSB averaging link and a VR_AD tie")
    text = study.deck(PAIRS[0], 40.0, 150e-12)
    nodes = {(side, name): (first, second) for side, name, first, second, _ in SWITCH.findall(text)}
    assert nodes["a", "pl_b6_nl_b6"] == ("a_pl_b6", "a_nl_b6")
    assert nodes["b", "nl_b2_vr_ad"] == ("b_nl_b2", "b_vr_ad")
    assert nodes["a", "pr_b0_vss"] == ("a_pr_b0", "0")


def test_no_plate_meets_two_references():
    for paths in PAIRS:
        print(f"checking for shorts on {paths[0]} then {paths[1]}")
        text = study.deck(paths, 40.0, 150e-12)
        for copy in study.COPIES:
            assert shorts(text, copy) == []


def test_make_before_break_is_caught(monkeypatch):
    print("checking that the short check finds a make-before-break deck")
    monkeypatch.setattr(study, "BREAK_S", -20e-12)
    text = study.deck(PAIRS[0], 40.0, 150e-12)
    assert shorts(text)


def test_controls_follow_the_schedule():
    print("checking the MSB controls against the slot timing")
    text = study.deck(("++++++++++", "----------"), 40.0, 150e-12)
    controls = waves(text)

    # Average PL and NL B6 at 20.4 ns, PR and NR B6 at 70.4 ns, after the VR_P tie opens
    assert crossings(controls["pl_b6_nl_b6"]) == pytest.approx([20.4e-9, 50e-9 - 20e-12], abs=1e-15)
    assert crossings(controls["pr_b6_nr_b6"]) == pytest.approx([70.4e-9], abs=1e-15)
    assert crossings(controls["pl_b6_vr_p"]) == pytest.approx([20.4e-9 - 20e-12, 50e-9], abs=1e-15)
    assert crossings(controls["pr_b6_vss"]) == pytest.approx([70.4e-9 - 20e-12], abs=1e-15)

    # Tie both B6 plates to VR_CM at 1.9 ns into the slot
    assert crossings(controls["pr_b6_vr_cm"]) == pytest.approx([71.9e-9], abs=1e-15)

    # Sample from 0 to 20 ns and from 50 to 70 ns
    assert crossings(controls["sample"]) == pytest.approx([20e-9 - 20e-12, 50e-9, 70e-9 - 20e-12], abs=1e-15)


@pytest.mark.parametrize("path", ["+++++++++", "+++++++++++", "+++++x++++", "++++ +++++", "", None, 1111111111])
def test_bad_path_fails(path):
    print(f"checking that the path {path!r} is refused")
    with pytest.raises(study.SwitchLevelError):
        study.deck(("++++++++++", path), 40.0, 150e-12)
    with pytest.raises(study.SwitchLevelError):
        study.deck((path, "++++++++++"), 40.0, 150e-12)


def test_wrong_number_of_paths_fails():
    print("checking that one or three paths are refused")
    with pytest.raises(study.SwitchLevelError):
        study.deck(("++++++++++",), 40.0, 150e-12)
    with pytest.raises(study.SwitchLevelError):
        study.deck(("++++++++++",) * 3, 40.0, 150e-12)


@pytest.mark.parametrize("changes", [{"R": -1.0}, {"R": float("nan")}, {"C": 0.0}, {"C": float("inf")},
                                     {"taps": "buffered"}, {"string_ohm": 0.0}, {"tap_capacitance": -1e-12}])
def test_bad_reference_fails(changes):
    print(f"checking that {changes} is refused")
    values = {"R": 40.0, "C": 150e-12, "taps": "string", "string_ohm": 11000.0, "tap_capacitance": 20e-12}
    values.update(changes)
    with pytest.raises(study.SwitchLevelError):
        study.deck(PAIRS[0], values["R"], values["C"], values["taps"], values["string_ohm"], values["tap_capacitance"])


def output(names, **changes):
    """Return ngspice output that prints every named figure"""
    values = {name: f"{0.001 * k:.10e}" for k, name in enumerate(names)}
    values.update(changes)
    return "No. of Data Rows : 9000\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("taps", ["ideal", "string"])
def test_figures_parse(taps):
    print(f"checking that a full output parses, taps {taps}")
    names = study.figure_names(dac, taps)
    assert len(names) == (1 + 10) * (2 if taps == "ideal" else 4)
    figures = study.parse_figures(output(names), names)
    assert figures["slot10_lsb"] == pytest.approx(0.001 * names.index("slot10_lsb"))


@pytest.mark.parametrize("garble", ["missing", "repeated", "word", "nan", "empty"])
def test_garbled_output_fails(garble):
    print(f"checking that a {garble} figure raises")
    names = study.figure_names(dac, "ideal")
    text = {
        "missing": output(names).replace("slot7_lsb = ", "slot7_lsbx = "),
        "repeated": output(names) + "vr_p_slot3 = 1e-4\n",
        "word": output(names, slot4_lsb="1.2.3"),
        "nan": output(names, vr_p_slot9="nan"),
        "empty": "",
    }[garble]
    with pytest.raises(study.SwitchLevelError):
        study.parse_figures(text, names)


def test_ngspice_failure_fails(tmp_path):
    print("checking that a deck ngspice cannot read raises")
    text = study.deck(PAIRS[0], 40.0, 150e-12).replace(".model hold sw", ".model hold nosuchmodel")
    with pytest.raises(study.SwitchLevelError):
        study.simulate(text, study.figure_names(dac, "ideal"), tmp_path)


def test_unprinted_figure_fails(tmp_path):
    print("checking that a deck that leaves out one figure raises")
    text = study.deck(PAIRS[0], 40.0, 150e-12).replace("print slot7_lsb\n", "")
    with pytest.raises(study.SwitchLevelError, match="slot7_lsb"):
        study.simulate(text, study.figure_names(dac, "ideal"), tmp_path)


@pytest.mark.parametrize("values, slot, value", [([0.1, -0.3, 0.2], 2, -0.3), ([0.1, 0.3, -0.2], 2, 0.3),
                                                 ([-0.4, 0.3, 0.2], 1, -0.4), ([0.2, 0.3, 0.4], 3, 0.4),
                                                 ([0.3, -0.3, 0.1], 1, 0.3)])
def test_largest_takes_magnitude(values, slot, value):
    print(f"checking the largest of {values}")
    figures = {f"slot{k}_lsb": v for k, v in enumerate(values, start=1)}
    assert study.largest(figures, len(values)) == (slot, value)


def test_ideal_references_agree():
    print("running one deck with VR_P behind 1 mohm and ideal taps")
    began = time.monotonic()
    figures = study.run(PAIRS[2], 1e-3, 150e-12)
    print(f"ngspice run took {time.monotonic() - began:.2f} s")
    for k in range(1, 11):
        assert abs(figures[f"slot{k}_lsb"]) < 1e-3
    assert abs(figures["sample_lsb"]) < 1e-3


def test_error_is_coupling_times_vr_p():
    print("running one deck at 40 ohm and 150 pF against the coupling of every slot end")
    paths = PAIRS[0]
    fraction = specs.default["parasitic"]["top_plate_max"]
    tables = sizing.coupling_tables(dac, *dac.capacitances(fraction), "VR_P", len(dac.steps))
    figures = study.run(paths, 40.0, 150e-12)

    # Divide the output error by the VR_P error where VR_P is off by 10 uV or more
    # The plates follow VR_P a few tens of ps late through their switches, which reads as a coupling 0.4 % high.
    checked = 0
    for k in range(1, 11):
        error = figures[f"vr_p_slot{k}"]
        if abs(error) < 1e-5:
            continue
        coupling = tables[k][path_index(paths[1][:k])]
        assert figures[f"slot{k}_lsb"] * dac.lsb(fraction) / error == pytest.approx(coupling, rel=0.02)
        checked += 1
    assert checked >= 8

    # Check that the sampling edge cancels
    assert abs(figures["vr_p_sample"]) > 1e-4
    assert abs(figures["sample_lsb"]) < 1e-3


def test_command_line_reads_paths_that_begin_with_minus(monkeypatch, capsys):
    print("checking that the command line passes a path of minus signs and prints every figure")
    names = study.figure_names(dac, "ideal")
    calls = []

    def fake(paths, R, C, taps, core, string_ohm, tap_capacitance):
        calls.append((paths, R, C, taps, core))
        return study.parse_figures(output(names, slot3_lsb="-0.5"), names)

    monkeypatch.setattr(study, "run", fake)
    capsys.readouterr()
    study.main(["--paths", "----------", "-+++++++++", "--ohm", "40", "--pf", "150", "--core", "6"])
    assert calls == [(("----------", "-+++++++++"), 40.0, pytest.approx(150e-12), "ideal", 6)]
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(names) + 2
    assert "worst_slot = 3" in lines and "worst_lsb = -0.5" in lines


def test_command_line_fails_on_a_bad_path():
    print("checking that the command line exits on a path of nine decisions")
    with pytest.raises(SystemExit) as stop:
        study.main(["--paths", "+++++++++", "++++++++++", "--ohm", "40", "--pf", "150"])
    assert stop.value.code not in (0, None)
