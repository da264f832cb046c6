"""Tap drive probe"""

import importlib.util
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "benches" / "studies"
EVENTS = ROOT / "tests" / "cases" / "reference_study" / "ds_taps_by_hand.json"


def load(name):
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


charge_probe = load("charge_probe")
taps = load("taps_probe")


@pytest.mark.parametrize("name", sorted(taps.CANDIDATES))
def test_circuit_repeats_units(name):
    print(f"checking the instances of {name}")
    lines = taps.circuit(name, 1.8)
    text = "\n".join(lines)

    # Count one string unit per instance and no multiplier
    units = [line for line in lines if taps.UNIT in line]
    expected = taps.UNITS * (2 if taps.CANDIDATES[name]["second_string_um"] else 1)
    assert len(units) == expected
    assert not re.search(r"\bm\s*=|\bmult\s*=", text)

    # Drive every tap node
    for node in taps.TAPS.values():
        assert re.search(rf"^Cdecouple_{node} {node} 0 ", text, re.MULTILINE)
    assert ("tap_follower" in text) == bool(taps.CANDIDATES[name]["buffered"])


def test_warm_up_repeats_first_conversion():
    print("checking the warm-up of the hand-written events")
    events = charge_probe.load_events(EVENTS)
    events["reset"]["charges_c"]["VR_CM"] = 1e-15
    warm = taps.warmed_up(events, 3)

    # Shift the slot ends and the reset by three periods
    assert warm["slot_ends_s"][0] == pytest.approx(events["slot_ends_s"][0] + 150e-9)
    assert warm["reset"]["time_s"] == pytest.approx(200e-9)

    # Repeat 18.4 fC of VR_AD three times before both conversions
    charge = sum(charge for _, charge in warm["references"]["VR_AD"]["pulses"])
    assert charge == pytest.approx(5 * 18.4e-15, rel=1e-9)

    # Add a reset of VR_CM after each repeat, the last one left to the reset entry
    resets = [time for time, charge in warm["references"]["VR_CM"]["pulses"] if charge == 1e-15]
    assert resets == pytest.approx([50e-9, 100e-9, 150e-9])


def test_warm_up_of_zero_is_unchanged():
    print("checking that no warm-up keeps the events")
    events = charge_probe.load_events(EVENTS)
    warm = taps.warmed_up(events, 0)
    assert warm["references"] == events["references"]
    assert warm["slot_ends_s"] == events["slot_ends_s"]
    with pytest.raises(ValueError):
        taps.warmed_up(events, -1)


def corner_result(total):
    return {"worst": {"total_lsb": total, "slot": 10}}


@pytest.mark.parametrize(
    "totals, corner",
    [((0.02, -0.05), "ss_hot"), ((-0.05, 0.02), "tt"), ((0.01, 0.01), "tt")],
    ids=["larger second", "larger first", "tie"],
)
def test_worst_corner_is_largest_magnitude(totals, corner):
    print(f"checking that the worst corner of {totals} is {corner}")
    results = {"tt": corner_result(totals[0]), "ss_hot": corner_result(totals[1])}
    assert taps.worst_corner(results) == (corner, totals[("tt", "ss_hot").index(corner)])


def test_worst_corner_needs_a_corner():
    print("checking that no corner fails")
    with pytest.raises(ValueError):
        taps.worst_corner({})


def test_unknown_candidate_fails():
    print("checking that an unknown candidate fails")
    with pytest.raises(SystemExit):
        taps.main(["--events", str(EVENTS), "--candidates", "bare_20pf,bare_30pf"])


def test_bare_string_levels_and_impedance(tmp_path):
    print("running the bare string at tt, DC and AC")
    figures = charge_probe.run(taps.ac_deck("bare_20pf", "tt"), tmp_path)

    # Tap five and four of eight units, 50 uA through 11 kohm
    assert figures["vr_ad_dc_v"] == pytest.approx(0.34375, abs=1e-4)
    assert figures["vr_cm_dc_v"] == pytest.approx(0.275, abs=1e-4)
    assert figures["main_string_ua"] == pytest.approx(50.0, rel=0.01)

    # Compare 5 || 3 and 4 || 4 units of 1375 ohm
    assert figures["zdrive_vr_ad_1mhz_ohm"] == pytest.approx(15 / 8 * 1375, rel=0.02)
    assert figures["zdrive_vr_cm_1mhz_ohm"] == pytest.approx(2 * 1375, rel=0.02)


def hand_taps(events, unit_ohm, capacitance, step=5e-12):
    """Return VR_AD and VR_CM at each slot end of an ideal eight-unit string, by implicit Euler."""
    # Reduce the string to the two tap nodes
    # VR_AD sees 3 units up to VR_P and 1 unit down to VR_CM, VR_CM 4 units down to VSS.
    up, middle, down = 3 * unit_ohm, unit_ohm, 4 * unit_ohm
    conductance = numpy.array([[1 / up + 1 / middle, -1 / middle], [-1 / middle, 1 / middle + 1 / down]])
    drive = numpy.array([0.55 / up, 0.0])
    system = numpy.eye(2) * capacitance / step + conductance
    voltage = numpy.linalg.solve(conductance, drive)
    start = voltage.copy()

    # Draw each pulse as a rectangle of 0.2 ns
    pulses = [(time, charge, 0) for time, charge in events["references"]["VR_AD"]["pulses"]]
    pulses += [(time, charge, 1) for time, charge in events["references"]["VR_CM"]["pulses"]]
    ends = events["slot_ends_s"]
    result = []
    steps = int(round(ends[-1] / step))
    for index in range(1, steps + 1):
        time = index * step
        current = numpy.zeros(2)
        for pulse_time, charge, node in pulses:
            if pulse_time < time - step / 2 <= pulse_time + 0.2e-9:
                current[node] += charge / 0.2e-9
        voltage = numpy.linalg.solve(system, capacitance / step * voltage + drive - current)
        if any(abs(time - end) < step / 2 for end in ends):
            result.append(voltage - start)
    return result


def test_bare_string_transient_matches_hand_network(tmp_path):
    print("running the bare string with the hand-written events at tt")
    events = charge_probe.load_events(EVENTS)
    result = taps.transient("bare_20pf", "tt", events, tmp_path, None)
    hand = hand_taps(events, 1375.06, 20e-12)

    # Compare the DS slots, where the errors are largest
    for entry, (ad, cm) in zip(result["slots"], hand):
        print(f"slot {entry['slot']}: VR_AD {entry['error_v']['VR_AD'] * 1e3:.4f} mV, hand {ad * 1e3:.4f} mV")
        assert entry["error_v"]["VR_AD"] == pytest.approx(ad, rel=0.02, abs=2e-6)
        assert entry["error_v"]["VR_CM"] == pytest.approx(cm, rel=0.02, abs=2e-6)
