"""VR_P charge compensation"""

import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vibrix.sizing import compensation, dac as sizing, reference_study
from vibrix import spec as specs

CASES = Path(__file__).parent / "cases" / "compensation"
FIXTURES = Path(__file__).parent / "fixtures"
PATHS = {"fits": CASES / "fits.toml", "gate_charges": CASES / "gate_charge.toml",
         "parasitics": CASES / "top_parasitic.toml"}

# Unit capacitance of the array's 3.0 um unit by the kit's model, (3.0 + 0.15)^2 um2 at 2 fF/um2
UNIT_F = 2e-15 * 3.15 ** 2
CU_F = 2 * UNIT_F


@pytest.fixture(scope="module")
def plan_tree():
    print("walking the decision tree at Cp = 8%")
    return reference_study.tree(specs.default, 0.08)


def test_unit_is_the_arrays():
    assert compensation.unit_capacitance(3.0) == pytest.approx(UNIT_F)
    assert compensation.unit_capacitance(3.0) == pytest.approx(sizing.unit_capacitance(specs.default))
    with pytest.raises(compensation.CompensationError):
        compensation.unit_capacitance(0.0)


def test_bank_of_the_default_spec():
    bank = compensation.bank_of(specs.default)
    section = specs.default["compensation"]
    print(f"bank: slots {bank.slots}, sinks {bank.sinks}, sources {bank.sources}, {bank.drawn_units} units")
    assert bank.slots == tuple(section["slots"])
    assert bank.drawn_units == sum(section["sink_cells"]) + 2 * sum(section["source_cells"])
    assert bank.counts(bank.slots[0]) == (section["sink_cells"][0], section["source_cells"][0])
    assert bank.counts(10) == (0, 0)


@pytest.mark.parametrize("sinks, sources", [((1, 2), (1,)), ((-1,), (0,)), ((1.5,), (0,))])
def test_bank_refuses_bad_counts(sinks, sources):
    with pytest.raises(compensation.CompensationError):
        compensation.Bank(True, (1,), UNIT_F, sinks, sources, 0.42)


def test_cell_charges_by_hand():
    cells = compensation.CellCharges.at(UNIT_F, 0.55, 0.8e-15)
    print(f"sink {cells.sink * 1e15:.4f} fC, source {cells.source * 1e15:.4f} fC")
    assert cells.sink == pytest.approx(UNIT_F * 0.55 + 0.4e-15)
    assert cells.source == pytest.approx(-UNIT_F * 0.55 / 2 + 0.4e-15)


@pytest.mark.parametrize("vr_p, gate", [(0.0, 0.0), (0.55, -1e-16), (0.55, float("nan"))])
def test_cell_charges_refuse_bad_input(vr_p, gate):
    with pytest.raises(compensation.CompensationError):
        compensation.CellCharges.at(UNIT_F, vr_p, gate)


def test_select_takes_the_nearest_sum():
    cells = compensation.CellCharges(10e-15, -5e-15)

    # Meet a return of 23 fC with three sinks and a source, a draw of 12 fC with two sources, nothing with nothing
    sinks, sources, left = compensation.select([-23e-15, 12e-15, 0.0], cells, 4, 4)
    print(f"sinks {sinks}, sources {sources}, remainders {left * 1e15}")
    assert list(sinks) == [3, 0, 0]
    assert list(sources) == [1, 2, 0]
    assert left * 1e15 == pytest.approx([2.0, 2.0, 0.0])


def test_select_runs_out_of_cells():
    cells = compensation.CellCharges(10e-15, -5e-15)
    sinks, sources, left = compensation.select([-100e-15, 100e-15], cells, 3, 4)
    assert list(sinks) == [3, 0] and list(sources) == [0, 4]
    assert left * 1e15 == pytest.approx([-70.0, 80.0])


@pytest.mark.parametrize("charges, expected", [((10e-15, -10e-15), [(0, 2), (1, 0)]),
                                               ((-10e-15, 10e-15), [(1, 0), (0, 2)])])
def test_select_takes_fewest_cells_on_a_tie(charges, expected):
    # Meet 10 fC with two sources or with one sink and four sources, and -10 fC with one sink or with two
    # sinks and two sources; each pair leaves nothing
    cells = compensation.CellCharges(10e-15, -5e-15)
    sinks, sources, left = compensation.select(list(charges), cells, 2, 4)
    print(f"charges {charges}: sinks {sinks}, sources {sources}")
    assert list(zip(sinks.tolist(), sources.tolist())) == expected
    assert np.abs(left).max() < 1e-24


@pytest.mark.parametrize("charges, sinks, sources", [([float("nan")], 1, 1), ([1e-15], -1, 1), ([1e-15], 1, 0.5)])
def test_select_refuses_bad_input(charges, sinks, sources):
    with pytest.raises(compensation.CompensationError):
        compensation.select(charges, compensation.CellCharges(10e-15, -5e-15), sinks, sources)


def test_cover_counts_what_the_selection_uses():
    cells = compensation.CellCharges(10e-15, -5e-15)
    sinks, sources = compensation.cover([-41e-15, 27e-15, 3e-15], cells)
    print(f"cover: {sinks} sinks, {sources} sources")
    assert (sinks, sources) == (4, 5)
    with pytest.raises(compensation.CompensationError):
        compensation.cover([], cells)
    with pytest.raises(compensation.CompensationError):
        compensation.cover([1e-15], compensation.CellCharges(-10e-15, -5e-15))


def test_slot_one_by_hand(plan_tree):
    # Take the MSB step at Cp = 8%: PL_B6 and NL_B6 average, TP falls by 16 Cu VR_P over 142 Cu (1 + Cp),
    # and VR_P holds 31 Cu on TP and 63 Cu on TN
    vr_p = 0.55
    step = 16 * CU_F * vr_p / (142 * CU_F * 1.08)
    array = (31 - 63) * CU_F * step
    print(f"slot 1 by hand: {array * 1e15:.3f} fC")
    assert array * 1e15 == pytest.approx(-72.88, abs=0.01)

    # Pick the sink cells by hand: each takes C VR_P and half its VSS switch's gate charge
    gate = 1.7858e-15 * 0.42
    sink = UNIT_F * vr_p + gate / 2
    count = round(-array / sink)
    remainder = array + count * sink
    print(f"{count} sinks of {sink * 1e15:.4f} fC leave {remainder * 1e15:.3f} fC")

    # Compare with the table, with sinks only in slot 1
    bank = compensation.Bank(True, (1,), UNIT_F, (10,), (0,), 0.42)
    cells = compensation.CellCharges.at(UNIT_F, vr_p, gate)
    table = compensation.table(bank, plan_tree, cells)
    entry = table.slots[1]
    assert entry["charges"] * 1e15 == pytest.approx([array * 1e15] * 2, abs=0.5)
    assert list(entry["sinks"]) == [count, count]
    assert entry["remainders"] * 1e15 == pytest.approx([remainder * 1e15] * 2, abs=0.5)


def test_slot_two_by_hand_at_a_higher_vr_p(plan_tree):
    # Take the B3r step of path ++ at 0.6 V: 120.0 fC at 0.55 V scaled to 0.6 V
    index = compensation.path_index("++")
    drawn = compensation.vr_p_charges(plan_tree.slots[1])[index]
    print(f"slot 2 on ++ at 0.55 V: {drawn * 1e15:.2f} fC")
    assert drawn * 1e15 == pytest.approx(120.0, abs=0.05)
    scaled = 120.0e-15 * 0.6 / 0.55

    # Give C VR_P / 2 from each source cell, less the half gate charge its opening switch dumps into VR_P
    gate = 1.0e-15 * 0.42
    source = UNIT_F * 0.6 / 2 - gate / 2
    print(f"each source gives {source * 1e15:.4f} fC at 0.6 V")

    # Make the table at 0.55 V, then read the remainder at 0.6 V as the study does
    bank = compensation.Bank(True, (2,), UNIT_F, (0,), (40,), 0.42)
    table_cells = compensation.CellCharges.at(UNIT_F, 0.55, 2.0e-15 * 0.42)
    table = compensation.table(bank, plan_tree, table_cells)
    sinks, sources = table.selection(2, "++")
    place = compensation.condition("ss_hot_vr_p_high", "made_up", **PATHS)
    found = compensation.remainders(bank, plan_tree, place, table)[2][index]
    by_hand = scaled - sources * source
    print(f"{sources} sources: by hand {by_hand * 1e15:.3f} fC, code {found * 1e15:.3f} fC")
    assert sinks == 0
    assert found * 1e15 == pytest.approx(by_hand * 1e15, abs=0.5)


def test_table_refuses_an_idle_bank_and_a_late_slot(plan_tree):
    cells = compensation.CellCharges(10e-15, -5e-15)
    with pytest.raises(compensation.CompensationError):
        compensation.table(compensation.Bank(False, (1,), UNIT_F, (1,), (0,), 0.42), plan_tree, cells)
    with pytest.raises(compensation.CompensationError):
        compensation.table(compensation.Bank(True, (11,), UNIT_F, (1,), (0,), 0.42), plan_tree, cells)
    table = compensation.table(compensation.Bank(True, (1,), UNIT_F, (1,), (0,), 0.42), plan_tree, cells)
    with pytest.raises(compensation.CompensationError):
        table.selection(1, "+-")


def test_condition_reads_the_generated_files():
    place = compensation.condition("tt", "made_up", **PATHS)
    print(place)
    assert place.resistance == 10.0 and place.inductance == pytest.approx(5e-9)
    assert place.string_ohm == pytest.approx(0.55 / 50e-6)
    assert place.parasitic == 0.08
    assert place.gate_charge_fc_per_um["bank"] == 2.0


@pytest.mark.parametrize("name, candidate, paths, message", [
    ("tt", "nokit", {}, "no entry"),
    ("slow_nokit", "made_up", {}, "unknown condition"),
    ("ss_hot_vr_p_high", "made_up", {"fits": CASES / "fits_wrong_supply.toml"}, "vdd_v"),
    ("tt", "made_up", {"fits": CASES / "fits_twice.toml"}, "2 entries"),
    ("tt", "made_up", {"fits": CASES / "fits_no_resistance.toml"}, "fit_rs_ohm"),
    ("tt", "made_up", {"fits": CASES / "fits_garbled.toml"}, "not TOML"),
    ("tt", "made_up", {"fits": CASES / "no_such_file.toml"}, "no buffer fits"),
    ("ff_cold", "made_up", {}, "no entry"),
])
def test_condition_refuses_bad_files(name, candidate, paths, message):
    with pytest.raises(compensation.CompensationError, match=message) as error:
        compensation.condition(name, candidate, **{**PATHS, **paths})
    print(f"{name}: {error.value}")


def test_parasitic_of_a_real_sample(tmp_path):
    # Measure the fixture's sample as the generator does
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    shutil.copy(FIXTURES / "linearity" / "tt_sample_1.csv", folder / "capacitance.csv")
    found = compensation.measure_parasitics(tmp_path, specs.default, corners=("tt",))
    print(f"tt sample 1: {found['tt']}")
    assert found["tt"]["samples"] == 1
    assert 0.015 < found["tt"]["top_plate_fraction"] < 0.035

    # Write and read back the generated file
    out = tmp_path / "top_parasitic.toml"
    compensation.write_parasitics(out, found, "test")
    again = compensation.read_toml(out, "parasitics")["corner"][0]
    assert again["top_plate_fraction"] == pytest.approx(found["tt"]["top_plate_fraction"], rel=1e-5)


def test_parasitic_refuses_missing_and_garbled_samples(tmp_path):
    with pytest.raises(compensation.CompensationError, match="no linearity sample"):
        compensation.measure_parasitics(tmp_path, specs.default, corners=("tt",))
    with pytest.raises(compensation.CompensationError, match="not a port and two numbers"):
        compensation.measure_parasitics(CASES / "samples", specs.default, corners=("tt",))


def test_scaled_tree_scales_charges_and_lsb(plan_tree):
    scaled = compensation.scaled_tree(plan_tree, 0.6 / 0.55)
    assert scaled.lsb == pytest.approx(plan_tree.lsb * 0.6 / 0.55)
    assert scaled.slots[1].charges == pytest.approx(plan_tree.slots[1].charges * 0.6 / 0.55)
    assert scaled.reset == pytest.approx(plan_tree.reset * 0.6 / 0.55)


def test_compensated_tree_moves_charge_and_counts_cells(plan_tree):
    cells = compensation.CellCharges(10e-15, -5e-15)
    sinks, sources = np.array([1, 2]), np.array([0, 3])
    tree, used = compensation.compensated_tree(plan_tree, {1: (sinks, sources)}, cells, 20e-15,
                                               {"sink": 1e-16, "source": -1e-16})
    column = sizing.REFERENCES.index("VR_P")
    moved = tree.slots[0].charges[:, 0, column] - plan_tree.slots[0].charges[:, 0, column]
    assert moved * 1e15 == pytest.approx([10.0, 20.0 - 15.0])

    # Count the cells of each path: the first half of the paths took the - branch in slot 1
    half = len(plan_tree.reset) // 2
    assert used["sink"][0] == 1 and used["sink"][-1] == 2 and used["source"][half] == 3
    reset = tree.reset[:, column] - plan_tree.reset[:, column]
    assert reset[0] * 1e15 == pytest.approx(0.1)
    assert reset[-1] * 1e15 == pytest.approx(3 * 20 + 2 * 0.1 - 3 * 0.1)
    with pytest.raises(compensation.CompensationError):
        compensation.compensated_tree(plan_tree, {1: (np.array([1]), np.array([0]))}, cells, 0.0,
                                      {"sink": 0.0, "source": 0.0})


@pytest.mark.parametrize("values, name", [((0.05, 0.08), "b"), ((0.08, 0.05), "a")])
def test_worst_picks_the_largest_in_both_orders(values, name):
    results = {key: {"total": {"magnitude": value}} for key, value in zip("ab", values)}
    assert compensation.worst(results) == (name, 0.08)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(compensation.CompensationError):
        compensation.worst({})
    with pytest.raises(compensation.CompensationError):
        compensation.worst({"a": {"total": {"magnitude": float("nan")}}})


@pytest.mark.parametrize("value, held", [(0.10, True), (0.1001, False), (0.0999, True)])
def test_target_just_past_its_limit(value, held):
    assert compensation.holds(value) is held


@pytest.mark.parametrize("value", [float("nan"), -0.01, "0.05", True])
def test_target_refuses_garbled_values(value):
    with pytest.raises(compensation.CompensationError):
        compensation.holds(value)


def test_events_close_the_selected_cells(plan_tree):
    bank = compensation.Bank(True, (1, 2), UNIT_F, (8, 0), (0, 40), 0.42)
    cells = compensation.CellCharges.at(UNIT_F, 0.55, 0.0)
    table = compensation.table(bank, plan_tree, cells)
    found = compensation.events(specs.default, ("+" * 10, "-" * 10), plan_tree, table)
    closes = found["bank"]["closes"]
    print(f"closes: {[(round(entry['time_s'] * 1e9, 2), len(entry['cells'])) for entry in closes]}")
    assert [round(entry["time_s"] * 1e9, 3) for entry in closes] == [20.4, 22.9, 70.4, 72.9]
    assert closes[0]["cells"] == [f"slot1_sink{k}" for k in range(1, table.selection(1, "+")[0] + 1)]
    assert len(found["bank"]["cells"]) == 48
    assert found["top_plate_fraction"] == 0.08


def test_evaluate_with_an_ideal_bank_leaves_little(plan_tree):
    # Give the made-up condition a bank fine enough that slot 1 to 5 remainders stay below 0.7 fC
    place = compensation.condition("tt", "made_up", **PATHS)
    place = replace(place, gate_charge_fc_per_um={**place.gate_charge_fc_per_um, "bank": 0.0})
    spec = specs.default
    off = compensation.Bank(False, (1,), UNIT_F, (0,), (0,), 0.42)
    without, _ = compensation.evaluate(spec, off, [place], charge_trees={0.08: plan_tree})
    fine = compensation.Bank(True, (1, 2, 3, 4, 5), UNIT_F / 4, (80,) * 5, (160,) * 5, 0.42)
    with_bank, table = compensation.evaluate(spec, fine, [place], charge_trees={0.08: plan_tree})
    before, after = without["tt"]["total"]["magnitude"], with_bank["tt"]["total"]["magnitude"]
    print(f"made-up drive: {before:.4f} LSB without the bank, {after:.4f} LSB with a fine one")
    assert max(abs(values).max() for values in with_bank["tt"]["remainders"].values()) < 0.7e-15
    assert after < before / 2


def test_bank_current_by_hand(plan_tree):
    # Book 2 sinks and 3 sources a cycle at 0.6 V and 20 MS/s, with 1.0 fC per um of gate at 1.62 V
    place = compensation.condition("ss_hot_vr_p_high", "made_up", **PATHS)
    bank = compensation.Bank(True, (1,), UNIT_F, (2,), (3,), 0.42)
    loads = compensation.current_ua(specs.default, place, plan_tree, bank, {"sink": 2.0, "source": 3.0})
    charge = UNIT_F * 0.6
    print({name: round(value, 3) for name, value in loads.items()})
    assert loads["bank sink charge"] == pytest.approx(2 * charge * 20e6 * 1e6)
    assert loads["bank source recharge"] == pytest.approx(3 * charge * 20e6 * 1e6)
    assert loads["bank switches"] == pytest.approx((2 * 2 + 3 * 3) * 0.42e-15 * 2 * 20e6 * 1e6)
    assert loads["buffer with its bias"] == 90.0 and loads["string"] == 40.0

    # Scale the drivers by the condition's gate charge against the tt figure the supply booking takes
    at_tt = compensation.supply.budget(specs.default, plan_tree, {})["currents"]["drivers"]
    assert loads["drivers"] == pytest.approx(at_tt * 1.5 / compensation.supply.GATE_CHARGE_FC_PER_UM["driver"])


def test_bank_area_by_hand():
    # Lay 20 units on a 5 by 5 lattice, 7 by 7 with the dummy ring, at 4.85 um, with 12 cells of switches
    # and a 3 um guard ring band around it
    bank = compensation.Bank(True, (1, 2), UNIT_F, (2, 4), (4, 3), 0.42)
    side = 7 * 4.85
    by_hand = side ** 2 + 13 * compensation.CELL_SWITCH_AREA_UM2 + 4 * 3.0 * (side + 3.0)
    print(f"{bank.drawn_units} units: {by_hand:.1f} um2 by hand")
    assert bank.drawn_units == 20
    assert compensation.bank_area_um2(bank, specs.default) == pytest.approx(by_hand)


def test_mim_corner_scales_the_charges_but_not_the_lsb(plan_tree):
    # Take a MIM unit 20% above the model's at ss_hot: every charge of the array and the bank grows by
    # 1.2, while the LSB, a ratio of capacitances, stays
    place = compensation.condition("ss_hot", "made_up", **PATHS)
    assert place.mim_ratio == pytest.approx(1.2)
    bank = compensation.Bank(True, (1,), UNIT_F, (8,), (0,), 0.42)
    table = compensation.table(bank, plan_tree, compensation.CellCharges.at(UNIT_F, 0.55, 0.0))
    tree, _ = compensation.with_bank(bank, plan_tree, place, table)
    assert tree.lsb == pytest.approx(plan_tree.lsb)
    assert tree.slots[1].charges == pytest.approx(plan_tree.slots[1].charges * 1.2)
    left = compensation.remainders(bank, plan_tree, place, table)[1]
    by_hand = 1.2 * (compensation.vr_p_charges(plan_tree.slots[0]) + 7 * UNIT_F * 0.55)
    print(f"slot 1 at a 20% larger unit: {left * 1e15} fC, by hand {by_hand * 1e15}")
    assert list(table.slots[1]["sinks"]) == [7, 7]
    assert left * 1e15 == pytest.approx(by_hand * 1e15)


THREE = {"fits": CASES / "three_corners" / "fits.toml", "gate_charges": CASES / "three_corners" / "gate_charge.toml",
         "parasitics": CASES / "three_corners" / "top_parasitic.toml"}


@pytest.fixture()
def three_corners(monkeypatch):
    for name, key in (("FITS", "fits"), ("GATE_CHARGES", "gate_charges"), ("PARASITICS", "parasitics")):
        monkeypatch.setattr(compensation, name, THREE[key])


def test_design_takes_the_fewest_slots_that_hold(three_corners):
    print("design of a made-up buffer at three corners")
    found = compensation.design(specs.default, "made_up", 150.0, 1)
    magnitudes = [row["magnitude"] for row in found["rows"]]
    print(f"{found['slots']} slots, worst by slots {[round(value, 4) for value in magnitudes]}")
    assert found["slots"] is not None and found["slots"] >= 2
    assert not compensation.holds(magnitudes[found["slots"] - 2])
    assert compensation.holds(found["magnitude"])
    assert found["bank"].slots == tuple(range(1, found["slots"] + 1))
    assert found["current_at"] in compensation.CORNERS


def test_pair_errors_reach_the_worst(three_corners, tmp_path):
    # Write the design's event files, then read the worst pair back through the probes' path
    found, written = compensation.write_probe_events(tmp_path, specs.default, "made_up", 150.0, 1)
    print(f"wrote {written}")
    import json
    events = json.loads((tmp_path / "worst_with_bank_ss_hot.json").read_text())
    assert events["bank"]["design"]["sources"] == list(found["bank"].sources)
    errors = compensation.events_bookkeeping(events, "made_up", "ss_hot", 150.0, 1, fits=THREE["fits"])
    total = found["rows"][found["slots"] - 1]["results"]["ss_hot"]["total"]
    print(f"worst {total['value']:.5f} at slot {total['slot']}, pair gives {errors[total['slot'] - 1]:.5f}")
    assert errors[total["slot"] - 1] == pytest.approx(total["value"], rel=1e-9)


def test_fit_margin_takes_the_worst_change(three_corners):
    places = compensation.places_of("made_up", compensation.CORNERS)
    charge_trees = compensation.trees(specs.default, places)
    bank = compensation.bank_of(specs.default)

    # Make each change by hand and take the largest
    by_hand = []
    for field, factor in compensation.FIT_CHANGES:
        changed = [replace(place, **{field: getattr(place, field) * factor}) for place in places]
        results, _ = compensation.evaluate(specs.default, bank, changed, 150.0, charge_trees)
        by_hand.append((compensation.worst(results)[1], f"{field} times {factor:g}"))
    magnitude, change = compensation.fit_margin(specs.default, bank, places, 150.0, charge_trees)
    print(f"by hand {[round(value, 4) for value, _ in by_hand]}, fit_margin {magnitude:.4f} with {change}")
    assert magnitude == pytest.approx(max(value for value, _ in by_hand))
    assert change.startswith(max(by_hand)[1])


def made_design(current, area, magnitude=0.08, margin=0.09, slots=5):
    return {"current_ua": current, "area_mm2": area, "magnitude": magnitude, "fit_margin": (margin, ""),
            "slots": slots}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_least_current_then_least_area(order):
    designs = [made_design(265.0, 0.055), made_design(265.0, 0.051)]
    designs = [designs[k] for k in order]
    assert compensation.pick(designs)["area_mm2"] == 0.051
    designs.append(made_design(229.0, 0.056))
    assert compensation.pick(designs)["current_ua"] == 229.0


@pytest.mark.parametrize("magnitude, margin, slots", [(0.1001, 0.09, 5), (0.08, 0.1001, 5), (0.08, 0.09, None)])
def test_pick_passes_over_designs_that_miss(magnitude, margin, slots):
    designs = [made_design(229.0, 0.05, magnitude, margin, slots), made_design(265.0, 0.055)]
    assert compensation.pick(designs)["current_ua"] == 265.0
    assert compensation.pick(designs[:1]) is None


@pytest.mark.parametrize("current, picked", [(300.0, True), (300.1, False)])
def test_pick_keeps_the_current_row(current, picked):
    assert compensation.current_row_ua() == 300.0
    found = compensation.pick([made_design(current, 0.05)])
    assert (found is not None) is picked


def test_conditions_without_a_fit_are_printed_as_not_fitted(three_corners, capsys):
    print("running the study with a condition that the fits lack")
    assert compensation.main(["--candidate", "made_up", "--string-scale", "1", "--conditions", "tt,ss_cold,ss_hot"]) == 0
    out = capsys.readouterr().out
    print(out[-600:])
    assert "ss_cold              not fitted:" in out
    assert "has no entry for candidate made_up, condition ss_cold" in out
    assert any(line.startswith("ss_hot ") and "not fitted" not in line for line in out.splitlines())


def test_missing_fit_at_the_table_condition_fails(three_corners, tmp_path):
    fits = tmp_path / "fits.toml"
    text = THREE["fits"].read_text()
    fits.write_text(text.replace('condition = "tt"', 'condition = "ff_hot"'))
    with pytest.raises(compensation.CompensationError, match="has no entry"):
        compensation.fitted_places("made_up", ["tt", "ss_hot"], 1, fits=fits)


def test_garbled_fit_fails_even_where_others_are_missing(three_corners, tmp_path):
    fits = tmp_path / "fits.toml"
    fits.write_text(THREE["fits"].read_text().replace('condition = "ss_hot"', 'condition = "ss_hot"\ncondition = "x"'))
    with pytest.raises(compensation.CompensationError):
        compensation.fitted_places("made_up", ["tt", "ss_cold"], 1, fits=fits)
