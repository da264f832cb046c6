"""Reference architecture study"""

import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from vibrix.sizing import reference_study as study
from vibrix.sizing import dac as sizing
from vibrix import spec as specs
from vibrix.sizing import supply
from vibrix.sizing.reference_charge import ReferenceChargeError

SPEC = specs.default
DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "switch_level.py"
CU = 2 * 2e-15 * 3.15 * 3.15
SIDE = 142 * 1.08
LSB = 0.06875 / SIDE
VR_P = 0.55


@pytest.fixture(scope="module")
def charge_tree():
    print("walking every path and every reset of the default spec")
    return study.tree(SPEC)


def quiet_tree(charge_tree):
    """Return the tree with every conversion charge zero, keeping the reset"""
    slots = [type(slot)(slot.number, slot.prefixes, slot.times, np.zeros_like(slot.charges), slot.top_moves)
             for slot in charge_tree.slots]
    return study.Tree(charge_tree.dac, slots, charge_tree.reset, charge_tree.plates_on_vr_p,
                      charge_tree.couplings, charge_tree.lsb, charge_tree.capacitances)


# Hand calculations

def test_tap_time_constants_by_hand():
    print("checking the string's tap network against the roots of its 2 by 2 matrix")
    network = study.Network(SPEC, study.Drive(1e-6, 150e-12))
    unit, tap = 11000 / 8, 20e-12
    ad = 1 / (3 * unit) + 1 / unit
    cm = 1 / unit + 1 / (4 * unit)
    mutual = 1 / unit
    half_sum, half_gap = (ad + cm) / 2, math.sqrt(((ad - cm) / 2) ** 2 + mutual ** 2)
    expected = sorted([tap / (half_sum - half_gap), tap / (half_sum + half_gap)], reverse=True)
    assert network.time_constants()[:2] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx([94.6e-9, 12.0e-9], rel=0.01)


def test_msb_slot_of_second_conversion_by_hand(charge_tree):
    print("checking slot 1 of the second conversion on path + against the MSB charge by hand")
    drive = study.Drive(10.0, 100e-12, taps="ideal")
    result = study.study(SPEC, drive, charge_tree=charge_tree)

    # Return half the averaged step on VR_P at 0.4 ns, then read it 2.1 ns later through the coupling
    # The string's upper three units load VR_P against the ideal VR_AD.
    move = 32 / SIDE
    returned = -(63 - 31) * move / 2 * CU * VR_P
    tau = 100e-12 / (1 / 10.0 + 1 / (3 * 11000 / 8))
    error = -returned / 100e-12 * math.exp(-2.1e-9 / tau)
    coupling = (31 - 63) / SIDE
    table = result["tables"][0]
    assert table[1] == pytest.approx(np.full(1024, coupling * error / LSB), rel=1e-6)
    assert coupling * error / LSB == pytest.approx(-0.0413, rel=0.01)


def test_reset_droop_by_hand(charge_tree):
    print("checking the reset charge of path ++++++++++ and its droop at the next sampling edge")
    plates = 63 * CU

    # PL leaves VR_CM for VR_P while TP falls back, NR stays while TN rises back
    top_p = -0.275 * (63 + 16) / SIDE
    top_n = (0.275 * (56 + 16) + 0.34375 * 7) / SIDE
    charge = plates * (0.275 + top_p) + plates * top_n
    assert charge_tree.reset[-1, 0] == pytest.approx(charge, rel=1e-9)
    assert charge == pytest.approx(695.5e-15, rel=1e-3)

    # Let the droop decay through the sampling phase
    drive = study.Drive(40.0, 150e-12, taps="ideal")
    network = study.Network(SPEC, drive)
    quiet = quiet_tree(charge_tree)
    first, _ = study.conversion(network, quiet.slots, study.Timing(), np.zeros(network.size))
    edge, peaks = study.sampling_states(network, quiet, study.Timing(), first)
    tau = 40.0 * 150e-12 / (1 + 40.0 / (3 * 11000 / 8))
    assert edge[-1, 0] == pytest.approx(-charge / 150e-12 * math.exp(-20e-9 / tau), rel=1e-6)
    assert peaks["source"] == pytest.approx(charge_tree.reset[:, 0].max() / 150e-12 / 40.0, rel=1e-9)


def test_buffer_inductance_by_hand():
    print("checking a VR_P buffer of R and L into C against the damped cosine of the R-L-C loop")
    resistance, inductance, capacitance = 17.1, 45e-9, 150e-12
    network = study.Network(SPEC, study.Drive(resistance, capacitance, taps="ideal", inductance=inductance))
    string = 1 / (3 * 11000 / 8)

    # Solve L C s^2 + (R C + L G) s + 1 + R G = 0 for the damped pair
    a, b, c = inductance * capacitance, resistance * capacitance + inductance * string, 1 + resistance * string
    sigma, omega = -b / (2 * a), math.sqrt(4 * a * c - b * b) / (2 * a)
    start, slope = -1e-3, string * 1e-3 / capacitance
    for time in (0.5e-9, 2.1e-9, 10e-9):
        expected = math.exp(sigma * time) * (start * math.cos(omega * time)
                                             + (slope - sigma * start) / omega * math.sin(omega * time))
        assert network.decay(np.array([[start, 0.0]]), time)[0, 0] == pytest.approx(expected, rel=1e-6, abs=1e-12)
    damping = resistance / (2 * inductance)
    assert omega == pytest.approx(math.sqrt(1 / (inductance * capacitance) - damping ** 2), rel=0.01)


def test_bridge_between_the_taps_by_hand():
    print("checking the tap network with a bridge capacitor against det(G - C / tau) = 0")
    bridge, tap = 30e-12, 20e-12
    network = study.Network(SPEC, study.Drive(1e-6, 150e-12, tap_bridge=bridge))
    unit = 11000 / 8
    ad, cm, mutual = 1 / (3 * unit) + 1 / unit, 1 / unit + 1 / (4 * unit), 1 / unit

    # Expand the 2 by 2 determinant in the rate r = 1 / tau
    first, second, cross = tap + bridge, tap + bridge, -bridge
    a = first * second - cross * cross
    b = -(ad * second + cm * first + 2 * mutual * cross)
    c = ad * cm - mutual * mutual
    rates = sorted(((-b - math.sqrt(b * b - 4 * a * c)) / (2 * a), (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)))
    assert network.time_constants()[:2] == pytest.approx([1 / rates[0], 1 / rates[1]], rel=1e-6)


def test_long_run_sums_the_periods():
    print("checking the long run against a sum of 400 periods")
    network = study.Network(SPEC, study.Drive(40.0, 150e-12))
    states = np.array([[1e-3, -2e-4, 5e-4]])
    period = network.decay(np.eye(3), 50e-9)

    # Sum the row of errors through the transposed period, as decay() takes rows
    summed, power = np.zeros(3), np.eye(3)
    for _ in range(400):
        summed += states[0] @ power
        power = period @ power
    assert study.long_run(network, study.Timing(), states)[0] == pytest.approx(summed, rel=1e-6)


def test_bridge_area_by_hand():
    print("checking the area of 20 pF pfets on the taps with a 20 pF MIM bridge over them, and a larger bridge")
    drive = study.Drive(40.0, 150e-12, tap_bridge=20e-12)
    gates = 20e3 / 5.954 + 20e3 / 4.982
    assert study.decoupling_area_mm2(drive) == pytest.approx((150e3 / 11.203 + gates) * 1e-6, rel=1e-9)
    wide = study.Drive(40.0, 150e-12, tap_bridge=60e-12)
    assert study.decoupling_area_mm2(wide) == pytest.approx((150e3 / 11.203 + 60e3 / 3.58) * 1e-6, rel=1e-9)


def test_decoupling_area_by_hand():
    print("checking the decoupling area of 150, 20 and 20 pF at the study's densities")
    area = study.decoupling_area_mm2(study.Drive(40.0, 150e-12))
    assert area == pytest.approx((150e3 / 11.203 + 20e3 / 10.807 + 20e3 / 10.651) * 1e-6, rel=1e-9)
    assert area == pytest.approx(0.0171, abs=1e-4)


# The share of the settling row

def test_share_of_the_settling_row():
    print("checking the references' share: the settling row less the switches' 0.10 LSB")
    assert study.share() == pytest.approx(0.15, abs=1e-12)


@pytest.mark.parametrize("value, expected", [(0.15, True), (0.1500001, False), (0.1499999, True), (0.0, True)])
def test_holds_just_past_the_share(value, expected):
    print(f"judging a worst of {value} LSB")
    assert study.holds(value) is expected


@pytest.mark.parametrize("value", [-0.01, float("nan"), float("inf"), "0.1", None, True])
def test_holds_garbled_raises(value):
    print(f"judging a garbled worst {value!r}")
    with pytest.raises(ReferenceChargeError):
        study.holds(value)


def test_drive_just_past_the_share(charge_tree):
    print("finding the VR_P resistance at 150 pF that uses the whole share, then stepping past it")

    def worst(ohm):
        return study.study(SPEC, study.Drive(ohm, 150e-12, taps="ideal"), charge_tree=charge_tree)["total"]["magnitude"]

    # Bisect between a passing and a failing resistance
    low, high = 8.0, 20.0
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(middle) <= study.share() else (low, middle)
    print(f"crossing at {low:.4f} ohm")
    assert study.holds(worst(low * 0.995))
    assert not study.holds(worst(high * 1.005))


# Worst picking

@pytest.mark.parametrize("tables, value, slot", [
    ([[[0.1, -0.05]], [[0.02, -0.2]]], -0.2, 2),
    ([[[0.02, -0.2]], [[0.1, -0.05]]], -0.2, 1),
    ([[[0.3]], [[-0.2]]], 0.3, 1),
    ([[[-0.2]], [[0.3]]], 0.3, 2),
])
def test_worst_picks_largest_in_both_orders(tables, value, slot):
    print(f"picking the worst of {tables}")
    found = study.worst_place([np.array(table) for table in tables])
    assert found["value"] == value and found["slot"] == slot


def test_worst_of_nothing_raises():
    print("judging no slot end and a NaN slot end")
    with pytest.raises(ReferenceChargeError):
        study.worst_place([])
    with pytest.raises(ReferenceChargeError):
        study.worst_place([np.array([[np.nan]])])


# Missing and garbled inputs

def test_missing_charge_table_raises(charge_tree):
    print("running a conversion whose second slot has lost its charge table")
    network = study.Network(SPEC, study.Drive(40.0, 150e-12))
    slots = list(charge_tree.slots)
    slots[1] = type(slots[1])(2, slots[1].prefixes, slots[1].times, np.zeros((0, 2, 4)), slots[1].top_moves)
    with pytest.raises(ReferenceChargeError, match="slot 2"):
        study.conversion(network, slots, study.Timing(), np.zeros(3))


def test_missing_reset_table_raises(charge_tree):
    print("budgeting the supply with the reset charges cut short")
    short = study.Tree(charge_tree.dac, charge_tree.slots, charge_tree.reset[:10], charge_tree.plates_on_vr_p,
                       charge_tree.couplings, charge_tree.lsb, charge_tree.capacitances)
    with pytest.raises(ReferenceChargeError, match="reset"):
        supply.reference_charges(short)


def test_no_slots_raises(charge_tree):
    print("studying a tree with no slots")
    empty = study.Tree(charge_tree.dac, [], charge_tree.reset[:1], charge_tree.plates_on_vr_p,
                       charge_tree.couplings, charge_tree.lsb, charge_tree.capacitances)
    with pytest.raises(ReferenceChargeError):
        study.study(SPEC, study.Drive(40.0, 150e-12), charge_tree=empty)


@pytest.mark.parametrize("options", [
    {"resistance": -1.0}, {"capacitance": 0.0}, {"taps": "nokit"}, {"string_ohm": float("nan")},
    {"tap_buffers": (("VR_X", 100.0),)}, {"tap_capacitance": (("VR_AD", -1e-12),)}, {"handover_s": 0.0},
    {"inductance": -1e-9}, {"inductance": float("inf")}, {"tap_bridge": -1e-12}, {"coarse_gap_v": float("nan")},
])
def test_garbled_drive_raises(options):
    print(f"building a drive with {options}")
    arguments = {"resistance": 40.0, "capacitance": 150e-12, **options}
    with pytest.raises(ReferenceChargeError):
        study.Drive(**arguments)


@pytest.mark.parametrize("options", [
    {"sampling_s": 40e-9}, {"phases_s": (1.9e-9, 0.4e-9)}, {"phases_s": (0.4e-9, 2.6e-9)}, {"slot_s": -1.0},
])
def test_garbled_timing_raises(options):
    print(f"building a timing with {options}")
    with pytest.raises(ReferenceChargeError):
        study.Timing(**options)


def test_shorter_sampling_keeps_the_period():
    print("shortening sampling to 12 ns and stretching the slots")
    timing = study.Timing().shorter_sampling(12e-9)
    assert timing.slot_s == pytest.approx((50e-9 - 2.5e-9 - 12e-9) / 11, rel=1e-12)
    assert timing.spare_s == pytest.approx(2.5e-9, rel=1e-9)


def test_handover_outside_sampling_raises(charge_tree):
    print("handing over before the reset")
    drive = study.Drive(40.0, 150e-12, coarse_reset=True, handover_s=25e-9)
    with pytest.raises(ReferenceChargeError, match="handover"):
        study.study(SPEC, drive, charge_tree=charge_tree)


# Coarse reset

def test_coarse_reset_leaves_the_handover(charge_tree):
    print("checking that an ideal coarse reference takes the reset charge off the fine VR_P")
    drive = study.Drive(40.0, 150e-12, taps="ideal", coarse_reset=True, coarse_gap_v=0.0)
    network = study.Network(SPEC, drive)
    quiet = quiet_tree(charge_tree)
    first, _ = study.conversion(network, quiet.slots, study.Timing(), np.zeros(network.size))
    edge, _ = study.sampling_states(network, quiet, study.Timing(), first)
    assert np.abs(edge).max() == 0.0

    # Hand 5 mV of gap to the fine VR_P 3 ns before the edge
    gapped = study.Drive(40.0, 150e-12, taps="ideal", coarse_reset=True, coarse_gap_v=5e-3)
    network = study.Network(SPEC, gapped)
    edge, _ = study.sampling_states(network, quiet, study.Timing(), first)
    tau = network.time_constants()[0]
    expected = -charge_tree.plates_on_vr_p * 5e-3 / 150e-12 * math.exp(-3e-9 / tau)
    assert edge[:, 0] == pytest.approx(np.full(1024, expected), rel=1e-9)
    assert charge_tree.plates_on_vr_p == pytest.approx(126 * CU, rel=1e-9)


# Event files

def test_events_carry_the_tree(charge_tree):
    print("checking an event file against the tree's charges and couplings")
    found = study.events(SPEC, ("++++++++++", "+---------"), charge_tree=charge_tree)
    json.dumps(found)
    pulses = found["references"]["VR_P"]["pulses"]
    total = sum(charge for _, charge in pulses)
    expected = sum(slot.charges[study.path_index(path[:slot.number]), :, 0].sum()
                   for path in ("++++++++++", "+---------") for slot in charge_tree.slots)
    assert total == pytest.approx(expected, rel=1e-9)
    assert found["slot_ends_s"][0] == pytest.approx(72.5e-9)
    assert found["references"]["VR_P"]["coupling"][0] == pytest.approx((31 - 63) / SIDE, rel=1e-9)
    assert found["reset"]["charges_c"]["VR_P"] == pytest.approx(charge_tree.reset[-1, 0], rel=1e-12)


@pytest.mark.parametrize("paths", [("+++", "----------"), ("++++++++++", "+-+-+-+-+x"), ("++++++++++",)])
def test_events_of_a_garbled_path_raise(charge_tree, paths):
    print(f"writing events of {paths}")
    with pytest.raises((ReferenceChargeError, ValueError)):
        study.events(SPEC, paths, charge_tree=charge_tree)


# Grid

def test_grid_of_the_plan_point(charge_tree):
    print("checking the grid at the plan's 40 ohm and 150 pF against the design review's 0.29 LSB")
    base = study.Drive(1.0, 1e-12, taps="ideal")
    rows = study.grid(SPEC, ohms=(40.0,), picofarads=(150.0,), base=base, charge_tree=charge_tree)
    assert rows[0]["vr_p"] == pytest.approx(0.29, abs=0.005)
    assert rows[0]["area_mm2"] == pytest.approx(0.0171, abs=1e-4)


def load_deck():
    spec = importlib.util.spec_from_file_location("switch_level", DECK)
    module = importlib.util.module_from_spec(spec)
    sys.modules["switch_level"] = module
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("taps, ohm, paths", [
    ("ideal", 40.0, ("+++++++---", "----------")),
    ("string", 1e-3, ("++--------", "++--------")),
])
def test_grid_point_against_the_switch_level_deck(charge_tree, taps, ohm, paths):
    print(f"running the switch-level deck of the array on {paths}, taps {taps}, VR_P behind {ohm} ohm")
    figures = load_deck().run(paths, ohm, 150e-12, taps=taps, string_ohm=11000.0, tap_capacitance=20e-12)
    deck = [figures[f"slot{k}_lsb"] for k in range(1, 11)]

    # Compare every slot that matters, with its sign, and the worst of the pair
    result = study.study(SPEC, study.Drive(ohm, 150e-12, taps=taps), charge_tree=charge_tree)
    book = study.pair_errors(result, *paths)
    print("bookkeeping", [round(value, 4) for value in book])
    print("deck       ", [round(value, 4) for value in deck])
    for ours, theirs in zip(book, deck):
        if abs(theirs) > 0.05:
            assert ours == pytest.approx(theirs, rel=0.10)
    assert max(map(abs, book)) == pytest.approx(max(map(abs, deck)), rel=0.05)


def test_pair_errors_of_a_garbled_path_raise(charge_tree):
    print("reading one pair of a garbled path")
    result = study.study(SPEC, study.Drive(40.0, 150e-12), charge_tree=charge_tree)
    with pytest.raises(ReferenceChargeError):
        study.pair_errors(result, "+++", "----------")


def test_cli_writes_an_event_file(tmp_path):
    print("writing an event file from the command line")
    out = tmp_path / "events.json"
    assert study.main(["--events", str(out), "--first=++--------", "--second=----------"]) == 0
    assert json.loads(out.read_text())["paths"] == ["++--------", "----------"]


# Supply current

def test_turn_ons_by_hand(charge_tree):
    print("counting the switches that close in one cycle of path ++++++++++")
    # Six links and 12 ties of the BCA steps, 4 of B3r, 3 of the DS steps and 16 at reset
    assert supply.turn_ons(charge_tree.dac, "++++++++++") == {"tie": 12 + 4 + 3 + 16, "link": 6}


def test_driver_and_bootstrap_current_by_hand(charge_tree):
    print("checking the driver and bootstrap currents as C V f")
    found = supply.budget(SPEC, charge_tree, {"string": 50.0})
    per_cycle = (35 + 6) * 8.0 * 2.055e-15 * 2
    assert found["currents"]["drivers"] == pytest.approx(per_cycle * 20e6 * 1e6, rel=1e-9)
    assert found["currents"]["bootstrap"] == pytest.approx(2 * 60 * 2.879e-15 * 1.1 * 2 * 20e6 * 1e6, rel=1e-9)
    assert found["total_ua"] == pytest.approx(sum(found["currents"].values()), rel=1e-12)


def test_reference_charge_current_of_the_reset(charge_tree):
    print("checking that the reset alone draws about 0.70 pC a cycle from VR_P")
    total, drawn = supply.reference_charges(quiet_tree(charge_tree))
    assert total[:, 0].mean() * 20e6 * 1e6 == pytest.approx(charge_tree.reset[:, 0].mean() * 20e6 * 1e6, rel=1e-12)
    assert 13.5 < drawn[:, 0].mean() * 20e6 * 1e6 < 14.0


@pytest.mark.parametrize("bias", [{"string": -1.0}, {"string": float("nan")}])
def test_garbled_bias_raises(charge_tree, bias):
    print(f"budgeting with bias {bias}")
    with pytest.raises(ReferenceChargeError):
        supply.budget(SPEC, charge_tree, bias)


@pytest.mark.parametrize("path", ["+++", "++++++++++x", "+++++0++++"])
def test_turn_ons_of_a_garbled_path_raise(charge_tree, path):
    print(f"counting the switches of {path!r}")
    with pytest.raises(ReferenceChargeError):
        supply.turn_ons(charge_tree.dac, path)
