"""Reference charge of the capacitor DAC"""

import math
from pathlib import Path

import numpy as np
import pytest

from vibrix.sizing import reference_charge as charge
from vibrix.sizing import dac as sizing
from vibrix import spec as specs

SPEC = specs.default
VR_P = 0.55
CU = 2 * 2e-15 * 3.15 * 3.15
UNIT = CU * VR_P
REPORT = Path(__file__).resolve().parent.parent / "doc" / "sizing_report.rst"
REFERENCE = {name: k for k, name in enumerate(sizing.REFERENCES)}


@pytest.fixture(scope="module")
def results():
    print("walking every path of BCA-SS, conventional and doubled steps")
    return {name: charge.ripple(SPEC, name) for name in charge.SCHEMES}


@pytest.fixture(scope="module")
def figures(results):
    return charge.compare(SPEC, results)


def msb_slot(sequence, fraction):
    """Return the events of the first slot of one scheme at a top-plate parasitic"""
    dac = sizing.Dac(SPEC, sequence)
    return charge.walk(dac, *dac.capacitances(fraction), depth=1)[0]


def one_slot(charges, times):
    """Return a first slot with given VR_P charges on both decisions"""
    table = np.zeros((2, len(times), len(sizing.REFERENCES)))
    table[:, :, REFERENCE["VR_P"]] = charges
    return charge.Slot(1, ((-1,), (1,)), tuple(times), table, np.zeros((2, len(times), 2)))


# MSB step by hand

@pytest.mark.parametrize("decision", [1, -1])
def test_msb_charge_at_no_parasitic_by_hand(decision):
    print(f"checking the MSB charge into VR_P for decision {decision:+d} at Cp = 0")
    bca = msb_slot("corrected", 0.0)
    conventional = msb_slot("conventional", 0.0)
    index = bca.prefixes.index((decision,))
    returned = bca.charges[index, :, REFERENCE["VR_P"]].sum() / UNIT
    drawn = conventional.charges[index, :, REFERENCE["VR_P"]].sum() / UNIT

    # Compare with the independent estimate, then with the exact count
    assert returned == pytest.approx(-3.6, rel=0.01)
    assert drawn == pytest.approx(7.0, rel=0.01)
    # 31 Cu on TP and 63 Cu on TN see the top plates move by 32 / 142 / 2 VR_P
    assert returned == pytest.approx(-(63 - 31) * 16 / 142, rel=1e-9)
    # PL_B6 to VSS moves TP by 32 / 142 VR_P under the 31 Cu left on VR_P
    assert drawn == pytest.approx(31 * 32 / 142, rel=1e-9)


def test_msb_charge_at_spec_parasitic_by_hand():
    print("checking the MSB charge of every reference at Cp = 8%")
    bca = msb_slot("corrected", 0.08).charges[1].sum(axis=0) / UNIT
    conventional = msb_slot("conventional", 0.08).charges[1].sum(axis=0) / UNIT
    move = 32 / (142 * 1.08)

    # Return the averaged half step on VR_P, draw it on VSS, and cancel it on VR_CM
    assert bca == pytest.approx([-(63 - 31) * move / 2, 0, 0, (63 - 31) * move / 2], abs=1e-9)

    # Charge 16 Cu of B3r through VR_CM, and PL_B6 through VSS
    assert conventional == pytest.approx([31 * move, 16 * move, 0, -32 + (32 + 63) * move], abs=1e-9)


# First-order buffer

def test_first_order_error_of_one_event_by_hand():
    print("checking one event: Q / C times exp(-t / tau) at the slot end")
    resistance, capacitance, amount = 40.0, 150e-12, 72.9e-15
    errors = charge.slot_errors([one_slot([[amount], [-amount]], [0.4e-9])], resistance, capacitance)
    expected = amount / capacitance * math.exp(-2.1e-9 / 6e-9)
    assert errors[1] == pytest.approx([-expected, expected], rel=1e-12)
    assert expected == pytest.approx(0.3425e-3, rel=1e-3)


def test_first_order_error_carries_over_a_slot_by_hand():
    print("checking that an error decays by exp(-2.5 ns / tau) into both children")
    first = one_slot([[1e-12, 0], [0, 1e-12]], [0.4e-9, 1.9e-9])
    second = charge.Slot(2, ((-1, -1), (-1, 1), (1, -1), (1, 1)), (0.4e-9,),
                         np.zeros((4, 1, len(sizing.REFERENCES))), np.zeros((4, 1, 2)))
    errors = charge.slot_errors([first, second], 100.0, 100e-12)
    early = -1e-12 / 100e-12 * math.exp(-2.1 / 10)
    late = -1e-12 / 100e-12 * math.exp(-0.6 / 10)
    assert errors[1] == pytest.approx([early, late], rel=1e-12)
    assert errors[2] == pytest.approx(np.repeat([early, late], 2) * math.exp(-0.25), rel=1e-12)


def test_msb_slot_error_matches_its_charge(results):
    print("checking the slot 1 error of BCA-SS against its own MSB charge")
    bca = results["corrected"]
    msb = bca["slots"][0].charges[:, :, REFERENCE["VR_P"]]
    assert np.abs(msb[:, 1]).max() < 1e-21
    capacitance = SPEC["buffer"]["decoupling_pf"] * 1e-12
    tau = SPEC["buffer"]["output_ohm"] * capacitance
    expected = -msb[:, 0] / capacitance * math.exp(-2.1e-9 / tau)
    assert bca["errors"][1] == pytest.approx(expected, rel=1e-12)


# Conservation and order

@pytest.mark.parametrize("sequence", list(charge.SCHEMES))
def test_reference_charge_fills_the_parasitic(results, sequence):
    print(f"checking on every event of {sequence} that the references' sum is Cp (dTP + dTN)")
    result = results[sequence]
    for slot in result["slots"]:
        total = slot.charges.sum(axis=2)
        parasitic = result["parasitic"][0] * slot.top_moves.sum(axis=2)
        assert total == pytest.approx(parasitic, abs=1e-9 * UNIT)


def test_charge_does_not_depend_on_the_input():
    print("checking that the charges of three slots are the same at two common modes")
    dac = sizing.Dac(SPEC)
    array = dac.capacitances(0.08)
    low = charge.walk(dac, *array, common_mode=0.0, depth=3)
    high = charge.walk(dac, *array, common_mode=0.95, depth=3)
    for one, other in zip(low, high):
        assert one.charges == pytest.approx(other.charges, abs=1e-9 * UNIT)


def test_prefixes_follow_the_coupling_tables():
    print("checking that the walk orders its prefixes as sizing.Dac.slot_states")
    dac = sizing.Dac(SPEC)
    slots = charge.walk(dac, *dac.capacitances(0.08), depth=3)
    layers = dac.slot_states(3)
    for slot in slots:
        assert list(slot.prefixes) == [prefix for prefix, _ in layers[slot.number]]
        assert slot.times == ((0.4e-9,) if slot.number == 2 else (0.4e-9, 1.9e-9))


def test_mirrored_paths_give_the_same_magnitude(results):
    print("checking that every path and its mirror give equal and opposite error times coupling")
    for table in results["corrected"]["output"][1:]:
        assert table == pytest.approx(-table[::-1], abs=1e-9)


# Worst value and verdict

@pytest.mark.parametrize("tables, value, slot, paths", [
    ([[0.0], [0.1, -0.3], [0.2, 0.25, 0.0, 0.0]], -0.3, 1, ["+"]),
    ([[0.0], [-0.3, 0.1], [0.0, 0.0, 0.25, 0.2]], -0.3, 1, ["-"]),
    ([[0.0], [0.1, 0.2], [0.0, 0.0, -0.5, 0.4]], -0.5, 2, ["+-"]),
    ([[0.0], [0.2, 0.1], [0.4, -0.5, 0.0, 0.0]], -0.5, 2, ["-+"]),
    ([[0.0], [0.1, -0.1], [0.3, 0.0, 0.0, -0.3]], 0.3, 2, ["--", "++"]),
])
def test_worst_picks_largest_in_both_orders(tables, value, slot, paths):
    print(f"checking that the worst of {tables[1:]} is {value} at slot {slot}")
    found = charge.worst([np.array(table) for table in tables])
    assert (found["value"], found["slot"], found["paths"]) == (value, slot, paths)


def test_worst_ignores_the_start():
    print("checking that the end of sampling is not a slot end")
    assert charge.worst([np.array([9.0]), np.array([0.1, -0.2])])["value"] == -0.2


@pytest.mark.parametrize("ratio, holds", [(0.5, True), (0.5 + 1e-9, False), (0.0, True)])
def test_claim_just_past_one_half(ratio, holds):
    print(f"checking the verdict of ripple_halved at a ratio of {ratio!r}")
    assert charge.halves(ratio) is holds


def test_ratio_of_the_default(results, figures):
    worst = figures["worst"]
    print(f"BCA-SS {worst['corrected']['value']:+.4f} LSB, conventional {worst['conventional']['value']:+.4f} LSB, "
          f"ratio {figures['ratio']:.4f}")
    assert figures["ratio"] == pytest.approx(worst["corrected"]["magnitude"] / worst["conventional"]["magnitude"])
    assert figures["ratio_doubled"] == pytest.approx(worst["corrected"]["magnitude"] / worst["doubled"]["magnitude"])
    assert figures["halved"] is (figures["ratio"] <= 0.5)
    assert figures["tau"] == pytest.approx(SPEC["buffer"]["output_ohm"] * SPEC["buffer"]["decoupling_pf"] * 1e-12)

    # Find every worst on a pair of mirrored paths
    for name, found in worst.items():
        mirror = found["paths"][0].translate(str.maketrans("+-", "-+"))
        assert sorted(found["paths"]) == sorted([found["paths"][0], mirror])
        lsb = results[name]["lsb"]
        assert found["value"] == pytest.approx(found["error_v"] * found["coupling"] / lsb, rel=1e-12)


def test_committed_report_names_the_measure(figures):
    print("checking that the ripple_halved row of the report gives the error-times-coupling ratio")
    row = next(line for line in REPORT.read_text().splitlines() if "(ripple_halved)" in line)
    assert "error times coupling" in row
    assert f"{figures['ratio']:.3f}" in row
    assert row.split()[-1] == ("yes" if figures["halved"] else "no")


# Garbled input

@pytest.mark.parametrize("sequence", ["plain", "plan", "", None])
def test_unknown_scheme_raises(sequence):
    print(f"checking that the scheme {sequence!r} is refused")
    with pytest.raises(sizing.SizingError):
        charge.ripple(SPEC, sequence)


@pytest.mark.parametrize("resistance, capacitance", [
    (0.0, 150e-12), (-40.0, 150e-12), (float("nan"), 150e-12), ("40", 150e-12), (True, 150e-12),
    (40.0, 0.0), (40.0, -150e-12), (40.0, float("nan")), (40.0, float("inf"))])
def test_garbled_buffer_raises(resistance, capacitance):
    print(f"checking that R = {resistance!r} with C = {capacitance!r} is refused")
    with pytest.raises(charge.ReferenceChargeError):
        charge.slot_errors([one_slot([[1e-15], [1e-15]], [0.4e-9])], resistance, capacitance)


@pytest.mark.parametrize("field, value", [("output_ohm", 0.0), ("decoupling_pf", -150.0),
                                          ("decoupling_pf", float("nan")), ("output_ohm", "40")])
def test_garbled_buffer_spec_raises(field, value):
    print(f"checking that buffer.{field} = {value!r} is refused by the spec")
    with pytest.raises(specs.SpecError, match=f"buffer.{field}"):
        specs.make({"buffer": {field: value}})


def test_nan_charge_raises():
    print("checking that a NaN charge stops the error bookkeeping")
    with pytest.raises(charge.ReferenceChargeError):
        charge.slot_errors([one_slot([[float("nan")], [1e-15]], [0.4e-9])], 40.0, 150e-12)


def test_missing_or_short_slot_raises():
    print("checking that a slot with too few prefixes is refused")
    short = charge.Slot(1, ((1,),), (0.4e-9,), np.zeros((1, 1, 4)), np.zeros((1, 1, 2)))
    with pytest.raises(charge.ReferenceChargeError):
        charge.slot_errors([short], 40.0, 150e-12)


@pytest.mark.parametrize("tables", [[], [np.zeros(1)], [np.zeros(1), np.array([])],
                                    [np.zeros(1), np.array([0.1, float("nan")])]])
def test_worst_of_nothing_raises(tables):
    print(f"checking that the worst of {tables} is refused")
    with pytest.raises(charge.ReferenceChargeError):
        charge.worst(tables)


@pytest.mark.parametrize("numerator, denominator", [(0.3, 0.0), (float("nan"), 0.7), (0.3, float("inf"))])
def test_ratio_without_meaning_raises(numerator, denominator):
    print(f"checking that {numerator} over {denominator} is refused")
    with pytest.raises(charge.ReferenceChargeError):
        charge.ratio(numerator, denominator)


def test_group_on_two_references_raises():
    print("checking that the plan's DS step, a pair on VR_AD and VR_CM at once, is refused")
    dac = sizing.Dac(SPEC, "plan")
    capacitances, parasitic = dac.capacitances(0.08)
    decisions = [1] * len(dac.steps)
    snapshot = dac.sample(0.9, 0.9)
    with pytest.raises(charge.ReferenceChargeError, match="VR_AD, VR_CM"):
        for number in range(len(dac.steps)):
            for state in dac.phases(snapshot.state, number, decisions):
                after = dac.settle(state, snapshot, capacitances, parasitic)
                charge.switch_charges(dac, snapshot, after, capacitances)
                snapshot = after


@pytest.mark.parametrize("depth", [0, 11, 2.0, True])
def test_garbled_depth_raises(depth):
    print(f"checking that a walk to depth {depth!r} is refused")
    dac = sizing.Dac(SPEC)
    with pytest.raises(charge.ReferenceChargeError):
        charge.walk(dac, *dac.capacitances(0.08), depth=depth)


def test_default_design_halves_the_ripple(figures):
    # Hold the claim once met, so that a change that loses it fails here
    print(f"ripple_halved: error times coupling ratio {figures['ratio']:.4f}, at most {charge.CLAIM_RATIO}")
    assert figures["ratio"] <= charge.CLAIM_RATIO
