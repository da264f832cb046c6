"""Compensation bank probe"""

import copy
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "benches" / "studies"
EVENTS = ROOT / "tests" / "cases" / "bank_probe" / "four_cells.json"


def load_probe():
    sys.path.insert(0, str(STUDIES))
    spec = importlib.util.spec_from_file_location("bank_probe", STUDIES / "bank_probe.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe = load_probe()


def sample():
    """Return the hand-written event file as a dict."""
    return json.loads(EVENTS.read_text())


def garble(change):
    """Return the sample with one change applied to a deep copy."""
    events = sample()
    change(events)
    return events


def test_event_file_loads():
    print("checking that the hand-written event file with a bank loads")
    events = probe.load(EVENTS)
    assert [cell["name"] for cell in events["bank"]["cells"]] == ["slot1_sink1", "slot1_sink2", "slot2_source1", "slot2_source2"]
    assert events["bank"]["closes"][2]["time_s"] == 7.04e-08


def deck_text(name="tt", voltage_check=False):
    text, *_ = probe.event_deck(probe.load(EVENTS), "fvf_mirror", name, 150.0, 1, voltage_check)
    return text


def test_deck_holds_every_cell_with_its_devices():
    print("checking each cell's instance and subcircuit")
    text = deck_text()
    sizes = "unit_size_um=3 switch_w_um=0.42 switch_l_um=0.15"
    for cell, kind, ports in (("slot1_sink1", "bank_sink", ("reset", "select")),
                              ("slot1_sink2", "bank_sink", ("reset", "select")),
                              ("slot2_source1", "bank_source", ("charge", "stack")),
                              ("slot2_source2", "bank_source", ("charge", "stack"))):
        line = f"X{cell} vr_p 0 {cell}_{ports[0]} {cell}_{ports[1]} {kind} {sizes}"
        assert line in text.splitlines(), line

    # Count the kit devices of each cell
    library = probe.BANK_LIBRARY.read_text()
    sink, _ = probe.subcircuit_devices(library, "bank_sink")
    source, _ = probe.subcircuit_devices(library, "bank_source")
    assert sorted(model for _, model, _ in sink) == ["sky130_fd_pr__cap_mim_m3_1"] + ["sky130_fd_pr__nfet_01v8"] * 2
    assert sorted(model for _, model, _ in source) == ["sky130_fd_pr__cap_mim_m3_1"] * 2 + ["sky130_fd_pr__nfet_01v8"] * 3
    assert not re.search(r"\bm\s*=", library)


def test_gate_drivers_switch_at_the_closes():
    print("checking the ideal gate drivers of each cell against the file's closes at 1.8 V")
    lines = deck_text().splitlines()
    expected = {
        # Closed in both conversions: break at 20.3 ns, make at 20.4 ns, open at 50 ns, reset at 50.1 ns
        "slot1_sink1_reset": "pwl(0 1.8 2.03e-08 1.8 2.04e-08 0 5.01e-08 0 5.02e-08 1.8 7.03e-08 1.8 7.04e-08 0)",
        "slot1_sink1_select": "pwl(0 0 2.04e-08 0 2.05e-08 1.8 5e-08 1.8 5.01e-08 0 7.04e-08 0 7.05e-08 1.8)",
        # Closed in the second conversion only, and held to the end
        "slot1_sink2_reset": "pwl(0 1.8 7.03e-08 1.8 7.04e-08 0)",
        "slot1_sink2_select": "pwl(0 0 7.04e-08 0 7.05e-08 1.8)",
        # Closed in the first conversion only
        "slot2_source1_charge": "pwl(0 1.8 2.28e-08 1.8 2.29e-08 0 5.01e-08 0 5.02e-08 1.8)",
        "slot2_source1_stack": "pwl(0 0 2.29e-08 0 2.3e-08 1.8 5e-08 1.8 5.01e-08 0)",
        # Never closed, so it stays in its sampling state
        "slot2_source2_charge": "pwl(0 1.8)",
        "slot2_source2_stack": "pwl(0 0)",
    }
    for gate, pwl in expected.items():
        line = f"Vdriver_{gate} {gate} 0 {pwl}"
        print(line)
        assert line in lines


def test_gate_drivers_take_the_condition_supply():
    print("checking that the drivers swing to 1.98 V at ff_cold")
    assert "Vdriver_slot1_sink2_select slot1_sink2_select 0 pwl(0 0 7.04e-08 0 7.05e-08 1.98)" in deck_text("ff_cold")


def test_charge_scaling_follows_vr_p():
    print("checking that the array's charges and the LSB scale with VR_P, and the couplings do not")
    events = probe.load(EVENTS)
    scaled = probe.scaled(events, 0.5)
    ratio = 0.5 / 0.55
    assert scaled["references"]["VR_P"]["pulses"][0] == [2.04e-08, pytest.approx(-2.2e-14 * ratio)]
    assert scaled["references"]["VR_AD"]["pulses"][0][1] == pytest.approx(1e-14 * ratio)
    assert scaled["reset"]["charges_c"]["VR_P"] == pytest.approx(6.6e-13 * ratio)
    assert scaled["lsb_v"] == pytest.approx(0.0005 * ratio)
    assert scaled["references"]["VR_P"]["coupling"] == events["references"]["VR_P"]["coupling"]
    assert events["references"]["VR_P"]["pulses"][0][1] == -2.2e-14

    # Scale the charges alone by the MIM ratio
    both = probe.scaled(events, 0.5, 1.2)
    assert both["references"]["VR_P"]["pulses"][0][1] == pytest.approx(-2.2e-14 * ratio * 1.2)
    assert both["lsb_v"] == pytest.approx(0.0005 * ratio)


def test_deck_pulses_carry_the_scaled_charge():
    print("checking the VR_P pulse height in the deck at ff_cold_vr_p_low (0.50 V)")
    text = deck_text("ff_cold_vr_p_low")
    block = text.split("Icharge_vr_p vr_p 0 pwl(")[1].split("+ )")[0]
    heights = [float(line.split()[2]) for line in block.strip().splitlines()]

    # 22 fC over the 0.18 ns between the pulse's edge midpoints
    assert min(heights) == pytest.approx(-2.2e-14 * 0.5 / 0.55 / 0.18e-9)
    assert "Vvr_p" not in text
    assert "Eservo_ servo_ 0 vol='1e6 * (0.5 - v(vr_p))'" in text


def test_deck_has_string_taps_and_tap_capacitors():
    print("checking the taps five and four units up with 20 pF each and the 25 pF bridge")
    lines = deck_text().splitlines()
    assert "Xstring7_ string7_ string_end_ 0 sky130_fd_pr__res_high_po w=2.85 l=10.815" in lines
    assert "Ctap_vr_ad string3_ 0 20p" in lines
    assert "Ctap_vr_cm string4_ 0 20p" in lines
    assert "Cbridge string3_ string4_ 25p" in lines
    assert "Cdecoupling_ vr_p 0 150p" in lines
    assert "meas tran vr_ad_slot10 find v(string3_) at=9.5e-08" in lines


def test_missing_taps_fail():
    with pytest.raises(ValueError, match="no string node"):
        probe.tap_nodes(["Xstring0_ vr_p other 0 unit"])


def test_slot_charges_add_the_cells():
    print("checking the array's and the bank's charge per slot of the second conversion")
    events = probe.load(EVENTS)
    found = probe.slot_charges(events, {"sink": 11e-15, "source": -5e-15})
    assert found[0]["array_c"] == pytest.approx(-2.2e-14)
    assert found[0]["bank_c"] == pytest.approx(22e-15)
    assert found[1]["array_c"] == pytest.approx(1.1e-14)
    assert found[1]["bank_c"] == 0
    assert found[7]["array_c"] == 0


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda e: e.pop("bank"), "no field 'bank'"),
        (lambda e: e.__setitem__("bank", []), "bank is not an object"),
        (lambda e: e["bank"].pop("unit_f"), "unit_f"),
        (lambda e: e["bank"].__setitem__("unit_f", "20f"), "unit_f is not a number"),
        (lambda e: e["bank"].__setitem__("switch_w_um", 0), "switch_w_um is not positive"),
        (lambda e: e.__setitem__("vr_p_v", 0.6), "differs from bank.vr_p_v"),
        (lambda e: e["bank"]["cells"][0].__setitem__("kind", "drain"), "kind is not one of"),
        (lambda e: e["bank"]["cells"][1].__setitem__("name", "slot1_sink1"), "given twice"),
        (lambda e: e["bank"]["cells"][0].__setitem__("name", "slot 1"), "not a netlist name"),
        (lambda e: e["bank"]["closes"][0].__setitem__("cells", ["slot9_sink1"]), "names no cell"),
        (lambda e: e["bank"]["closes"][0].__setitem__("time_s", 1e-08), "lies in a sampling window"),
        (lambda e: e["bank"]["closes"][0].__setitem__("time_s", 2e-08), "lies in a sampling window"),
        (lambda e: e["bank"]["closes"][2].__setitem__("time_s", 2.2e-08), "does not follow"),
        (lambda e: e["bank"]["closes"][2].__setitem__("time_s", 1e-06), "outside the run"),
        (lambda e: e["bank"]["closes"][1].__setitem__("cells", ["slot1_sink1"]), "still closed"),
        (lambda e: e["bank"].__setitem__("sampling_s", [[0.0, 2e-08], [1e-08, 7e-08]]), "does not follow"),
        (lambda e: e["bank"].__setitem__("sampling_s", [[0.0]]), "has 1 values"),
        (lambda e: e["bank"].__setitem__("sampling_s", [[0.0, 2e-08], [7.035e-08, 8e-08]]), "in a sampling window"),
        (lambda e: e["bank"].__setitem__("sampling_s", [[0.0, 2e-08], [7.025e-08, 7.03e-08]]), "closer than"),
    ],
    ids=["no-bank", "bank-list", "no-unit", "unit-text", "zero-switch", "vr-p-mismatch", "bad-kind",
         "repeated-name", "bad-name", "unknown-cell", "close-in-sampling", "close-at-sampling-end",
         "close-out-of-order", "close-after-run", "closed-twice",
         "overlapping-windows", "short-window", "close-in-second-window", "edges-overlap"],
)
def test_garbled_bank_fails(change, message):
    print(f"checking that a garbled bank fails with: {message}")
    with pytest.raises(ValueError, match=message):
        probe.load(garble(change))


def test_close_just_after_its_break_passes():
    print("checking a close whose break edge starts just after the previous reset edge ends")
    events = sample()

    # The reset edge of the first conversion's sink ends at 50.2 ns, so a break at 50.2 ns is the earliest
    events["bank"]["sampling_s"] = [[0.0, 2e-08], [5e-08, 5.01e-08]]
    events["bank"]["closes"][2]["time_s"] = 5.03e-08
    probe.load(events)
    events["bank"]["closes"][2]["time_s"] = 5.0299e-08
    with pytest.raises(ValueError, match="closer than"):
        probe.load(events)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError, match="cannot read"):
        probe.load(path)


def test_unknown_condition_fails():
    print("checking that an unknown condition fails")
    with pytest.raises(ValueError, match="unknown condition 'nokit'"):
        probe.condition("nokit")
    with pytest.raises(ValueError, match="unknown condition"):
        probe.event_deck(probe.load(EVENTS), "fvf_mirror", "nokit", 150.0, 1)
    with pytest.raises(ValueError, match="unknown condition"):
        probe.cell_charge_deck("nokit", probe.load(EVENTS)["bank"])
    with pytest.raises(SystemExit, match="condition 'nokit'"):
        probe.main(["--events", str(EVENTS.parent), "--conditions", "tt,nokit", "--cores", "5"])


def test_conditions_come_from_the_study():
    from vibrix.sizing.compensation import CONDITIONS

    print("checking the conditions against vibrix.sizing.compensation.CONDITIONS")
    for name, (section, supply, temperature, vr_p, _) in CONDITIONS.items():
        assert probe.condition(name) == (section, supply, temperature, vr_p)


@pytest.mark.parametrize("text", ["fvf_mirror,fvf_mirror", "fvf_mirror,nokit_buffer"])
def test_bad_candidate_lists_fail(text):
    with pytest.raises(ValueError):
        probe.parse_list(text, "candidate", probe.CANDIDATES)


def test_option_lists_parse():
    assert probe.parse_list("100,150", "decoupling", probe.DECOUPLING_PF, float) == [100.0, 150.0]
    assert probe.parse_list("1,4", "string scale", probe.STRING_SCALES, int) == [1, 4]
    with pytest.raises(ValueError):
        probe.parse_list("3", "string scale", probe.STRING_SCALES, int)
    with pytest.raises(ValueError):
        probe.parse_list("120", "decoupling", probe.DECOUPLING_PF, float)


def span_case():
    """Return the devices, pairs and figure names of the sample bank."""
    events = probe.load(EVENTS)
    devices = probe.bank_devices(events["bank"], "vr_p", probe.BANK_LIBRARY.read_text())
    return devices, probe.node_pairs(devices)


def test_bank_devices_map_terminals():
    print("checking the terminals of the sink's select switch and the source's upper unit")
    devices, pairs = span_case()
    found = {name: terminals for name, _, terminals in devices}
    assert found["xslot1_sink1.xselect"] == {"d": "vr_p", "g": "slot1_sink1_select", "s": "xslot1_sink1.top", "b": "0"}
    assert found["xslot2_source2.xupper"] == {"top": "vr_p", "bottom": "xslot2_source2.upper_bottom"}
    assert len(devices) == 2 * 3 + 2 * 5
    assert ("0", "vr_p") in pairs
    assert len(pairs) == len(set(pairs))


def test_span_lines_name_every_pair():
    devices, pairs = span_case()
    lines = probe.span_lines(pairs)
    assert len(lines) == 2 * len(pairs)
    index = pairs.index(("0", "vr_p"))
    assert lines[2 * index] == f"let span{index}_v = vecmax(abs(0 - v(vr_p)))"


def spans(devices, pairs, values):
    """Return span figures: every pair at 1 V but the given ones."""
    figures = {probe.span_name(index): 1.0 for index in range(len(pairs))}
    for pair, volts in values.items():
        figures[probe.span_name(pairs.index(pair))] = volts
    return figures


@pytest.mark.parametrize("first, second, device", [(1.9, 1.7, "xslot1_sink1.xreset"), (1.7, 1.9, "xslot2_source1.xcharge_bottom")])
def test_largest_span_in_both_orders(first, second, device):
    print(f"checking the largest device voltage with {first} V and {second} V")
    devices, pairs = span_case()
    reset_pair = tuple(sorted(("slot1_sink1_reset", "xslot1_sink1.top")))
    bottom_pair = tuple(sorted(("slot2_source1_charge", "xslot2_source1.upper_bottom")))
    volts, found, _, _ = probe.largest_span(devices, pairs, spans(devices, pairs, {reset_pair: first, bottom_pair: second}))
    assert volts == max(first, second)
    assert found == device


def test_largest_span_tie_takes_first_device():
    devices, pairs = span_case()
    volts, found, first, second = probe.largest_span(devices, pairs, spans(devices, pairs, {}))
    assert (volts, found, first, second) == (1.0, devices[0][0], *list(devices[0][2])[:2])


def test_missing_span_fails():
    devices, pairs = span_case()
    figures = spans(devices, pairs, {})
    figures.pop(probe.span_name(3))
    with pytest.raises(ValueError, match="no voltage figure"):
        probe.largest_span(devices, pairs, figures)


def test_voltage_check_at_the_limit_passes():
    print("checking 1.98 V exactly")
    probe.check_span((1.98, "xcell.xswitch", "d", "g"))


@pytest.mark.parametrize("volts", [1.98 + 1e-6, 2.5, math.nan])
def test_voltage_check_past_the_limit_fails(volts):
    print(f"checking {volts} V")
    with pytest.raises(ValueError, match="xcell.xswitch"):
        probe.check_span((volts, "xcell.xswitch", "d", "g"))


def test_deck_tracks_voltages_only_when_asked():
    assert "vecmax" not in deck_text()
    assert "let span0_v = vecmax" in deck_text(voltage_check=True)


def result_with(total):
    return {"errors": {"worst": {"slot": 2, "total_lsb": total}}}


@pytest.mark.parametrize("first, second, label", [(0.05, -0.08, "b"), (-0.08, 0.05, "a")])
def test_worst_run_in_both_orders(first, second, label):
    found, _ = probe.worst_run({"a": result_with(first), "b": result_with(second)})
    assert found == label


def test_worst_run_tie_takes_first():
    found, _ = probe.worst_run({"a": result_with(0.05), "b": result_with(-0.05)})
    assert found == "a"


def test_worst_run_needs_a_run():
    with pytest.raises(ValueError):
        probe.worst_run({})


def test_gate_outside_the_supplies_fails():
    probe.check_gate(1.3, 1.98, "here")
    with pytest.raises(ValueError, match="VG starts at"):
        probe.check_gate(5.5e5, 1.98, "here")


def test_unsettled_window_fails():
    figures = {}
    for figure, _, _, _ in probe.check_windows():
        figures[f"{figure}_c"] = 1e-14
        figures[f"{figure}_tail_c"] = 1e-18
    probe.check_settled(figures)
    figures["source_close_tail_c"] = 2e-17
    with pytest.raises(ValueError, match="source_close has not settled"):
        probe.check_settled(figures)


def test_common_bank_refuses_different_sizes():
    first = probe.load(EVENTS)
    second = copy.deepcopy(first)
    assert probe.common_bank({"a": first, "b": second})["unit_f"] == 1.9845e-14
    second["bank"]["switch_w_um"] = 0.84
    with pytest.raises(ValueError, match="bank sizes"):
        probe.common_bank({"a": first, "b": second})


def test_cell_charges_with_the_kit(tmp_path):
    print("running one sink and one source cell on an ideal VR_P at tt with ngspice")
    found = probe.cell_charges("tt", probe.load(EVENTS)["bank"], tmp_path, None)
    for line in probe.charge_lines(found, 1.9845e-14, "tt_"):
        print(line)

    # The kit's unit at tt is 2 fF/um2 on 3.15 um square
    assert found["kit_unit_f"] == pytest.approx(2e-15 * 3.15 ** 2, rel=1e-6)
    assert found["stepped_unit_f"] == pytest.approx(found["kit_unit_f"], rel=1e-3)

    # Expect C VR_P and -C VR_P / 2 within the switches' charge, a few percent
    assert found["sink_close"] == pytest.approx(1.9845e-14 * 0.55, rel=0.05)
    assert found["source_close"] == pytest.approx(-1.9845e-14 * 0.55 / 2, rel=0.10)
    assert found["source_sampling"] == pytest.approx(1.9845e-14 * 0.55, rel=0.05)
    assert abs(found["sink_sampling"]) < 0.05 * 1.9845e-14 * 0.55


def test_vr_p_start_sets_the_node():
    events = probe.load(EVENTS)
    plain, *_ = probe.event_deck(events, "fvf_mirror", "ss_hot_vr_p_high", 150.0, 1)
    start, *_ = probe.event_deck(events, "fvf_mirror", "ss_hot_vr_p_high", 150.0, 1, start="vr_p")
    assert ".nodeset v(vr_p)=0.6" in start.splitlines()
    assert ".nodeset v(vr_p)" not in plain


def fake_cells(*arguments):
    return {"sink_close": 11e-15, "source_close": -5e-15, "kit_unit_f": 1.9845e-14}


def fake_run(gates):
    """Return a stand-in for charge_probe.run that gives each start's VG in turn and quiet references."""
    calls = []

    def run(text, folder, core=None, names=None):
        calls.append(Path(folder).name)
        figures = {}
        for name in probe.charge_probe.expected_names(text):
            level = {"vr_p": 0.55, "vr_a": 0.34375, "vr_c": 0.275}.get(name[:4], 1.0)
            figures[name] = level
        figures["vg_0"] = gates[len(calls) - 1]
        return figures

    return run, calls


def test_starved_start_falls_back(monkeypatch, tmp_path):
    print("checking that a starved plain start is refused and the VR_P start taken")
    run, calls = fake_run([5.5e5, 1.3])
    monkeypatch.setattr(probe, "cell_charges", fake_cells)
    monkeypatch.setattr(probe.charge_probe, "run", run)
    result = probe.event_run(probe.load(EVENTS), "fvf_mirror", "tt", 150.0, 1, tmp_path, None)
    assert calls == ["plain", "vr_p"]
    assert result["start"] == "vr_p"
    assert result["errors"]["worst"]["total_lsb"] == 0


def test_no_sound_start_fails(monkeypatch, tmp_path):
    run, calls = fake_run([5.5e5, -3.0])
    monkeypatch.setattr(probe, "cell_charges", fake_cells)
    monkeypatch.setattr(probe.charge_probe, "run", run)
    with pytest.raises(RuntimeError, match="no start ran"):
        probe.event_run(probe.load(EVENTS), "fvf_mirror", "tt", 150.0, 1, tmp_path, None)
    assert calls == ["plain", "vr_p"]
