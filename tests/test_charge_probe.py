"""Reference charge probe"""

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "benches" / "studies" / "charge_probe.py"
EVENTS = ROOT / "tests" / "cases" / "reference_study" / "ds_taps_by_hand.json"


def load_probe():
    spec = importlib.util.spec_from_file_location("charge_probe", PROBE)
    module = importlib.util.module_from_spec(spec)
    sys.modules["charge_probe"] = module
    spec.loader.exec_module(module)
    return module


probe = load_probe()


def sample_events():
    """Return the hand-written event file as a dict."""
    return json.loads(EVENTS.read_text())


def test_event_file_loads():
    print("checking that the hand-written event file loads")
    events = probe.load_events(EVENTS)
    assert len(events["slot_ends_s"]) == 10
    assert events["references"]["VR_AD"]["pulses"][0] == [3.79e-08, 1.06e-14]


def garble(change):
    """Return the sample events with one change applied."""
    events = sample_events()
    change(events)
    return events


def set_path(keys, value):
    def change(events):
        target = events
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


def drop(keys):
    def change(events):
        target = events
        for key in keys[:-1]:
            target = target[key]
        del target[keys[-1]]
    return change


GARBLED = {
    "no generator": drop(["generator"]),
    "no paths": drop(["paths"]),
    "one path": set_path(["paths"], ["++--------"]),
    "bad path": set_path(["paths"], ["++--------", "++-0------"]),
    "no slot ends": drop(["slot_ends_s"]),
    "nine slot ends": lambda events: events["slot_ends_s"].pop(),
    "slot ends repeat": lambda events: events["slot_ends_s"].__setitem__(4, events["slot_ends_s"][3]),
    "slot end text": lambda events: events["slot_ends_s"].__setitem__(4, "8.25e-08"),
    "lsb zero": set_path(["lsb_v"], 0.0),
    "no lsb": drop(["lsb_v"]),
    "no VR_CM": drop(["references", "VR_CM"]),
    "no pulses": drop(["references", "VR_AD", "pulses"]),
    "no coupling": drop(["references", "VR_AD", "coupling"]),
    "eleven couplings": lambda events: events["references"]["VR_CM"]["coupling"].append(0.0456),
    "coupling nan": lambda events: events["references"]["VR_CM"]["coupling"].__setitem__(2, float("nan")),
    "charge inf": lambda events: events["references"]["VR_AD"]["pulses"][0].__setitem__(1, float("inf")),
    "charge text": lambda events: events["references"]["VR_AD"]["pulses"][0].__setitem__(1, "1e-14"),
    "pulse triple": lambda events: events["references"]["VR_AD"]["pulses"][0].append(0.0),
    "pulse before start": lambda events: events["references"]["VR_AD"]["pulses"][0].__setitem__(0, -1e-12),
    "pulse at last slot end": lambda events: events["references"]["VR_AD"]["pulses"][-1].__setitem__(0, 9.5e-08),
    "pulses out of order": lambda events: events["references"]["VR_AD"]["pulses"].reverse(),
    "no reset": drop(["reset"]),
    "no reset time": drop(["reset", "time_s"]),
    "reset after slot 1": set_path(["reset", "time_s"], 7.25e-08),
    "no reset capacitance": drop(["reset", "capacitance_f"]),
    "no VR_AD reset charge": drop(["reset", "charges_c", "VR_AD"]),
    "reset charge none": set_path(["reset", "charges_c", "VR_CM"], None),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_events_fail(name):
    print(f"checking that an event file with {name} fails")
    with pytest.raises(ValueError):
        probe.load_events(garble(GARBLED[name]))


def test_limits_just_inside_pass():
    print("checking pulses just inside the run and a reset just before slot 1")
    events = sample_events()
    events["references"]["VR_AD"]["pulses"][-1][0] = 9.49e-08
    events["references"]["VR_CM"]["pulses"].insert(0, [0.0, 1e-15])
    events["reset"]["time_s"] = 7.24e-08
    probe.load_events(events)


def test_unreadable_file_fails(tmp_path):
    print("checking that a missing or garbled file fails")
    with pytest.raises(ValueError):
        probe.load_events(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(EVENTS.read_text()[:-40])
    with pytest.raises(ValueError):
        probe.load_events(garbled)


def read_pwl(lines, source):
    """Return the (time, current) points of one PWL source in the pulse lines."""
    start = next(index for index, line in enumerate(lines) if line == source)
    points = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        time, current = line[1:].split()
        points.append((float(time), float(current)))
    return points


def integrate(points, start, stop):
    """Return the charge of a PWL current between two times, by trapezoids."""
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 >= start and t1 <= stop:
            total += (i0 + i1) / 2 * (t1 - t0)
    return total


NODES = {"VR_P": "vr_p", "VR_CM": "vr_cm", "VR_AD": "vr_ad"}


def test_pulse_lines_carry_charge_and_sign():
    print("checking the charge and sign of every pulse")
    events = probe.load_events(EVENTS)
    lines = probe.pulse_lines(events, NODES, width_s=0.2e-9)

    # Draw 10.6 fC out of VR_AD at 37.9 ns and push 4.2 fC into VR_CM
    ad = read_pwl(lines, "Icharge_vr_ad vr_ad 0 pwl(")
    cm = read_pwl(lines, "Icharge_vr_cm vr_cm 0 pwl(")
    assert integrate(ad, 37.9e-9, 38.1e-9) == pytest.approx(10.6e-15, rel=1e-9)
    assert integrate(cm, 37.9e-9, 38.1e-9) == pytest.approx(-4.2e-15, rel=1e-9)
    assert max(current for _, current in ad) > 0
    assert min(current for _, current in cm) < 0

    # Hold each pulse inside its width
    assert integrate(ad, 0.0, 37.9e-9) == 0.0
    assert integrate(ad, 38.1e-9, 40.4e-9) == 0.0

    # Add up every pulse of VR_AD, 2 x 18.4 fC
    assert integrate(ad, 0.0, 1e-6) == pytest.approx(36.8e-15, rel=1e-9)


def test_reset_charge_is_added_only_when_asked():
    print("checking the reset charge of VR_P")
    events = probe.load_events(EVENTS)
    with_reset = read_pwl(probe.pulse_lines(events, NODES), "Icharge_vr_p vr_p 0 pwl(")
    without = read_pwl(probe.pulse_lines(events, NODES, reset=False), "Icharge_vr_p vr_p 0 pwl(")
    assert integrate(with_reset, 50e-9, 50.2e-9) == pytest.approx(0.70e-12, rel=1e-9)
    assert integrate(without, 0.0, 1e-6) == 0.0


def test_overlapping_pulses_add():
    print("checking that overlapping pulses add their charges")
    events = probe.load_events(EVENTS)
    events["references"]["VR_AD"]["pulses"] = [[10e-9, 1e-15], [10.1e-9, -3e-15]]
    points = read_pwl(probe.pulse_lines(events, NODES, references=("VR_AD",)), "Icharge_vr_ad vr_ad 0 pwl(")
    assert integrate(points, 0.0, 1e-6) == pytest.approx(-2e-15, rel=1e-9)


def test_pulse_lines_need_a_node():
    print("checking that a reference without a node fails")
    events = probe.load_events(EVENTS)
    with pytest.raises(ValueError):
        probe.pulse_lines(events, {"VR_AD": "vr_ad"})


def measured_with(totals):
    """Return measurements whose VR_AD errors give the given totals at slots 8, 9 and 10."""
    events = probe.load_events(EVENTS)
    measured = {"vr_ad_0": 0.3}
    for slot in range(1, 11):
        measured[f"vr_ad_slot{slot}"] = 0.3
    for slot, total in zip((8, 9, 10), totals):
        coupling = events["references"]["VR_AD"]["coupling"][slot - 1]
        measured[f"vr_ad_slot{slot}"] = 0.3 + total * events["lsb_v"] / coupling
    return events, measured


@pytest.mark.parametrize(
    "totals, slot",
    [((0.01, -0.03, 0.0), 9), ((-0.03, 0.01, 0.0), 8), ((0.02, 0.0, -0.05), 10), ((0.05, 0.0, -0.02), 8)],
    ids=["negative later", "negative first", "last", "positive first"],
)
def test_worst_is_largest_magnitude(totals, slot):
    print(f"checking that the worst of {totals} is slot {slot}")
    events, measured = measured_with(totals)
    result = probe.errors(events, measured, {"VR_AD": "vr_ad"})
    assert result["worst"]["slot"] == slot
    assert result["worst"]["total_lsb"] == pytest.approx(totals[slot - 8], abs=1e-9)


def test_worst_tie_takes_first_slot():
    print("checking that a tie keeps the first slot")
    events, measured = measured_with((0.0, 0.0, 0.0))
    assert probe.errors(events, measured, {"VR_AD": "vr_ad"})["worst"]["slot"] == 1


def test_missing_measurement_fails():
    print("checking that a missing measurement fails")
    events, measured = measured_with((0.01, 0.02, 0.03))
    del measured["vr_ad_slot9"]
    with pytest.raises(ValueError):
        probe.errors(events, measured, {"VR_AD": "vr_ad"})


@pytest.mark.parametrize(
    "text",
    ["a = 1\n", "a = 1\nb = 2\nb = 2\n", "a = 1\nb = 2,5\n", "a = 1\nb = nan\n"],
    ids=["missing", "twice", "garbled", "nan"],
)
def test_bad_run_output_fails(text):
    print("checking that bad ngspice output fails")
    with pytest.raises(ValueError):
        probe.parse_figures(text, ["a", "b"])


@pytest.mark.parametrize("text", ["VR_AD", "VR_AD=vr_ad,VR_AD=x", "VR_X=vr_x", "VR_AD="])
def test_bad_node_map_fails(text):
    print(f"checking that the node map {text!r} fails")
    with pytest.raises(ValueError):
        probe.parse_nodes(text)


def rc_events():
    """Return events with one 10 fC pulse out of VR_AD at 60 ns."""
    events = probe.load_events(EVENTS)
    for name in probe.REFERENCES:
        events["references"][name]["pulses"] = []
    events["references"]["VR_AD"]["pulses"] = [[60e-9, 10e-15]]
    events["reset"]["charges_c"] = {name: 0.0 for name in probe.REFERENCES}
    return events


def test_rc_network_matches_hand_value(tmp_path):
    print("running one pulse into 1 kohm and 10 pF with ngspice")
    events = rc_events()
    nodes = {"VR_AD": "vr_ad"}
    circuit = ["Vsource source 0 0.3", "Rsource source vr_ad 1k", "Cdecouple vr_ad 0 10p"]
    text = probe.deck(events, circuit, "tt", nodes, 27.0)
    measured = probe.run(text, tmp_path)
    result = probe.errors(events, measured, nodes)

    # Compare q / C exp(-t / RC) from the centre of the pulse
    for entry in result["slots"]:
        hand = -10e-15 / 10e-12 * math.exp(-(entry["time_s"] - 60.1e-9) / 10e-9)
        print(f"slot {entry['slot']}: {entry['error_v']['VR_AD'] * 1e3:.5f} mV, hand {hand * 1e3:.5f} mV")
        assert entry["error_v"]["VR_AD"] == pytest.approx(hand, rel=0.02)


def test_failing_deck_raises(tmp_path):
    print("checking that an ngspice failure raises")
    events = rc_events()
    circuit = ["Vsource source 0 0.3", "Xmissing source vr_ad no_such_subcircuit"]
    text = probe.deck(events, circuit, "tt", {"VR_AD": "vr_ad"}, 27.0)
    with pytest.raises((RuntimeError, ValueError)):
        probe.run(text, tmp_path)


ABORT_DECK = ROOT / "tests" / "cases" / "charge_probe" / "timestep_abort.sp"


def test_timestep_abort_raises(tmp_path):
    print("running a deck that ngspice aborts after its only measurement")
    with pytest.raises(RuntimeError, match="Timestep too small"):
        probe.run(ABORT_DECK.read_text(), tmp_path)


@pytest.mark.parametrize(
    "text, count",
    [
        ("doAnalyses: TRAN:  Timestep too small; time = 5.1e-09, timestep = 1.25e-24\nrun simulation(s) aborted\n", 2),
        ("tran simulation(s) aborted\n", 1),
        ("No. of Data Rows : 5156\nout_early = 9.99999e-01\nngspice-45 done\n", 0),
    ],
    ids=["timestep", "aborted", "clean"],
)
def test_abort_lines_are_found(text, count):
    print(f"checking that {count} abort lines are found")
    assert len(probe.aborted(text)) == count


FINGERED_DECK = ROOT / "tests" / "cases" / "charge_probe" / "fingered_sink.sp"


def test_fingered_device_matches_single_fingers(tmp_path):
    print("running one nfet of 28 fingers against 28 nfets of one finger")
    measured = probe.run(FINGERED_DECK.read_text(), tmp_path, names=["fingered_ua", "single_ua"])
    print(f"fingered {measured['fingered_ua']:.3f} uA, single fingers {measured['single_ua']:.3f} uA")
    assert measured["single_ua"] > 1.0
    assert measured["fingered_ua"] == pytest.approx(measured["single_ua"], rel=0.005)
