"""Sizing of the capacitor DAC"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vibrix.sizing import dac as sizing, report as sizing_report
from vibrix import spec as specs

SPEC = specs.default
VR_P = 0.55
CU = 2 * 2e-15 * 3.15 * 3.15
SIDE = 142 * CU * 1.08
LSB = (VR_P / 8) * CU / SIDE
DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "ds_step.sp"


@pytest.fixture(scope="module")
def dac():
    return sizing.Dac(SPEC)


@pytest.fixture(scope="module")
def nominal(dac):
    return dac.capacitances(0.08)


def scaled(dac, factors):
    """Return the nominal array at Cp = 8% with some plates scaled"""
    plates, parasitic = dac.capacitances(0.08)
    plates = plates.copy()
    for plate, factor in factors.items():
        plates[dac.index[plate]] *= factor
    return plates, parasitic


# Unit capacitor and kit law

def test_unit_matches_kit_law():
    print("checking the drawn unit against 2 fF/um2 on 3.15 um by 3.15 um")
    assert sizing.unit_capacitance(SPEC) == pytest.approx(19.845e-15, rel=1e-12)
    assert sizing.unit_mismatch(SPEC) == pytest.approx(0.0047 / 3.15, rel=1e-12)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is not installed")
def test_unit_constants_match_kit_model():
    print("checking the MIM constants against the kit's model files")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    nominal = (models / "parameters_cap_nom.spice").read_text()
    area = float(re.search(r"sw_cap_mim_ca = \{([0-9.]+e-?[0-9]+)", nominal).group(1))
    edge = float(re.search(r"sw_cap_mim_dw = \{([0-9.]+e-?[0-9]+)", nominal).group(1))
    mismatch = float(re.search(r"sw_mm_cmim = ([0-9.e+-]+)", (models / "models_global.spice").read_text()).group(1))
    assert area == pytest.approx(sizing.MIM_FARAD_PER_UM2, rel=1e-9)
    assert edge * 1e6 == pytest.approx(sizing.MIM_EDGE_UM)
    assert mismatch == pytest.approx(sizing.MIM_MISMATCH_UM)


def test_unit_gain_matches_hand_count():
    print("checking 71 units per segment against 575 without the reused groups")
    # 32+16+8+8+4+2+1 = 71 Cu, and 4, 2, 1 LSB as BCA groups of 1/2, 1/4, 1/8 Cu give 575 eighths
    gain = sizing.unit_gain(SPEC)
    assert gain["units_with_reuse"] == 71
    assert gain["units_without_reuse"] == 575
    assert gain["gain"] == pytest.approx(575 / 71)
    assert gain["least_group_ratio"] == 8


def test_unit_gain_ignores_table_order():
    print("checking the unit count with the weights in both orders")
    forward = sizing.unit_gain(SPEC, dict(SPEC.weights))
    backward = sizing.unit_gain(SPEC, dict(reversed(list(SPEC.weights.items()))))
    assert forward == backward


@pytest.mark.parametrize("count", [-32, 0, 32.0, True, float("nan")])
def test_unit_gain_rejects_garbled_weights(count):
    print(f"checking that a weight of {count!r} is refused")
    weights = dict(SPEC.weights, B6=count)
    with pytest.raises(sizing.SizingError):
        sizing.unit_gain(SPEC, weights)


# Switching sequence and output code

def test_steps_and_code_weights(dac):
    print("checking the order and size of the ten steps")
    assert [(step.kind, step.group) for step in dac.steps] == [
        ("average", "B6"), ("redundant", "B3r"), ("average", "B5"), ("average", "B4"), ("average", "B2"),
        ("average", "B1"), ("average", "B0"), ("double", "B2"), ("double", "B1"), ("double", "B0")]
    assert dac.code_weights() == [256, 128, 128, 64, 32, 16, 8, 4, 2, 1]


def test_averaging_lands_on_vr_cm(dac, nominal):
    print("checking that the averaged MSB pair lands on VR_P / 2 for any input")
    snapshot = dac.sample(0.9 + 0.1, 0.9 - 0.1)
    averaging = dac.phases(snapshot.state, 0, [1])[0]
    after = dac.settle(averaging, snapshot, *nominal)
    assert after.plates[dac.index[("PL", "B6")]] == pytest.approx(VR_P / 2, abs=1e-12)
    assert after.plates[dac.index[("NL", "B6")]] == pytest.approx(VR_P / 2, abs=1e-12)


def test_msb_step_matches_hand_calculation(dac, nominal):
    print("checking the MSB step: TP falls and TN rises by 16 Cu VR_P / Ct")
    snapshot = dac.sample(1.0, 0.8)
    for state in dac.phases(snapshot.state, 0, [1]):
        snapshot = dac.settle(state, snapshot, *nominal)
    assert snapshot.top[0] == pytest.approx(1.0 - 16 * CU * VR_P / SIDE, abs=1e-12)
    assert snapshot.top[1] == pytest.approx(0.8 + 16 * CU * VR_P / SIDE, abs=1e-12)
    assert (0.2 - snapshot.differential) / LSB == pytest.approx(256, abs=1e-9)


def test_ideal_ramp_gives_every_code_once(dac, nominal):
    print("checking that a fine ramp through an ideal array gives -640 to 639 in order")
    inputs = (np.arange(-645 * 16, 645 * 16) + 0.5) / 16 * LSB
    codes = dac.convert(*nominal, inputs)
    distinct = codes[np.r_[True, codes[1:] != codes[:-1]]]
    assert np.array_equal(distinct, np.arange(-640, 640))
    assert np.array_equal(dac.convert(*nominal, np.array([0.5, -0.5, 613.25]) * LSB), [0, -1, 613])


def test_ideal_array_has_no_dnl(dac, nominal):
    print("checking DNL and INL of an ideal array")
    widths = dac.code_widths(*nominal)
    assert widths.shape == (1, 1278)
    assert widths[0] == pytest.approx(np.full(1278, LSB), rel=1e-9)
    dnl, inl = sizing.linearity(widths)
    assert dnl[0] < 1e-9 and inl[0] < 1e-9


def test_fast_path_matches_full_bookkeeping(dac):
    print("checking table conversion against every phase of the full bookkeeping")
    plates, parasitic, _ = sizing.draw_arrays(SPEC, runs=2, seed=7)
    for volts in (0.0123, -0.1234, 0.2, 0.27, -0.3):
        code, _ = dac.convert_settled(plates[0], parasitic[0], 0.9 + volts / 2, 0.9 - volts / 2)
        assert code == dac.convert(plates[0], parasitic[0], [volts])[0]


def test_code_widths_match_ramp_histogram(dac):
    print("checking the exact code widths against a ramp of 64 points per LSB")
    plates, parasitic, _ = sizing.draw_arrays(SPEC, runs=2, seed=11)
    inputs = (np.arange(-640 * 64, 640 * 64) + 0.5) / 64 * LSB
    counts = np.bincount(dac.convert(plates[1], parasitic[1], inputs) + 640, minlength=1280)[1:-1]
    widths = dac.code_widths(plates[1], parasitic[1])[0]
    assert np.max(np.abs(counts / 64 * LSB - widths)) / LSB < 2 / 64


# Linearity figures

def msb_error(dac, error_lsb):
    """Return an array whose MSB groups are error_lsb too large"""
    factor = 1 + error_lsb / 256
    return scaled(dac, {(segment, "B6"): factor for segment in SPEC.segments})


def dnl_of_msb_error(error_lsb):
    # Codes -1 and 0 widen by the error, and the mean width grows by 2 error / 1278
    return (1 + error_lsb) / (1 + 2 * error_lsb / 1278) - 1


def test_msb_error_gives_dnl_by_hand(dac):
    print("checking an MSB error of 0.3 LSB against the hand DNL and INL")
    dnl, inl = sizing.linearity(dac.code_widths(*msb_error(dac, 0.3)))
    assert dnl[0] == pytest.approx(dnl_of_msb_error(0.3), abs=1e-6)
    assert inl[0] == pytest.approx((638 + 2 * 1.3) / (1 + 0.6 / 1278) - 640, abs=1e-6)


@pytest.mark.parametrize("error_lsb, passing", [(0.499, True), (0.503, False)])
def test_dnl_just_past_limit_fails(dac, error_lsb, passing):
    print(f"checking that an MSB error of {error_lsb} LSB is judged {'passing' if passing else 'failing'}")
    plates, parasitic = msb_error(dac, error_lsb)
    figures = sizing.linearity_figures(dac, np.tile(plates, (3, 1)), np.tile(parasitic, (3, 1)))
    assert figures["dnl_bound"] == pytest.approx(dnl_of_msb_error(error_lsb), abs=1e-6)
    assert sizing.passes(figures["dnl_bound"], sizing.limits()["dnl"]) is passing


@pytest.mark.parametrize("widths", [[0.4, 1.2, 1.2, 1.2], [1.2, 1.2, 1.2, 0.4]])
def test_linearity_picks_largest_in_both_orders(widths):
    print(f"checking the largest |DNL| and |INL| of widths {widths}")
    dnl, inl = sizing.linearity([widths])
    assert dnl[0] == pytest.approx(0.6) and inl[0] == pytest.approx(0.6)


@pytest.mark.parametrize("values, largest", [([0.3, -0.6], -0.6), ([-0.6, 0.3], -0.6), ([0.6, -0.3], 0.6)])
def test_largest_magnitude_keeps_sign(values, largest):
    assert sizing.largest_magnitude(values) == pytest.approx(largest)


def test_missing_code_counts_minus_one():
    print("checking that a missing code has DNL -1")
    dnl, _ = sizing.linearity([[1.0, 0.0, 1.5, 1.5]])
    assert dnl[0] == pytest.approx(1.0)


def test_bound_and_limit_by_hand():
    print("checking mean plus three sigma of 0.1, 0.2, 0.3 and the strict limit")
    assert sizing.bound([0.1, 0.2, 0.3]) == pytest.approx(0.5)
    assert sizing.passes(0.4999, 0.5) and not sizing.passes(0.5, 0.5)
    assert sizing.limits() == {"dnl": 0.5, "inl": 1.0, "settling": 0.25}
    with pytest.raises(sizing.SizingError):
        sizing.bound([0.1, float("nan")])
    with pytest.raises(sizing.SizingError):
        sizing.passes(float("nan"), 0.5)


def test_monte_carlo_draws_every_unit():
    print("checking the spread of 400 drawn arrays against one draw per drawn unit")
    plates, _, nominal = sizing.draw_arrays(SPEC, runs=400, seed=3)
    spread = plates.std(axis=0, ddof=1) / nominal
    dac = sizing.Dac(SPEC)
    msb, lsb = dac.index[("PL", "B6")], dac.index[("PL", "B0")]
    # 64 drawn units spread 1/8 as much as one, 2 drawn units 1/sqrt(2)
    assert spread[msb] == pytest.approx(0.0047 / 3.15 / 8, rel=0.15)
    assert spread[lsb] == pytest.approx(0.0047 / 3.15 / math.sqrt(2), rel=0.15)


def test_monte_carlo_repeats_with_its_seed():
    print("checking that a seed repeats its Monte Carlo")
    first = sizing.monte_carlo(SPEC, runs=20, seed=5)
    second = sizing.monte_carlo(SPEC, runs=20, seed=5)
    assert np.array_equal(first["dnl"], second["dnl"]) and first["inl_bound"] == second["inl_bound"]


# Reference coupling

def test_vr_p_coupling_after_msb_by_hand(dac, nominal):
    print("checking VR_P coupling after the MSB: 31 Cu on TP and 63 Cu on TN")
    tables = sizing.coupling_tables(dac, *nominal, "VR_P", depth=1)
    assert tables[1][1] == pytest.approx((31 - 63) * CU / SIDE)
    assert tables[1][0] == pytest.approx((63 - 31) * CU / SIDE)

    # Repeat by settling the snapshot again with VR_P raised
    snapshot = dac.sample(0.95, 0.85)
    for state in dac.phases(snapshot.state, 0, [1]):
        snapshot = dac.settle(state, snapshot, *nominal)
    assert sizing.coupling(dac, snapshot, *nominal, "VR_P") == pytest.approx((31 - 63) * CU / SIDE, abs=1e-9)


def test_worst_vr_p_coupling_when_decisions_agree():
    print("checking the largest VR_P coupling, 79 Cu over Ct, and its budget")
    budget = sizing.vr_p_budget(SPEC)
    assert budget["coupling"] == pytest.approx(79 * CU / SIDE)
    assert budget["first_slot"] == 7
    assert budget["paths"] == ["+++++++", "-------"]
    assert budget["error_v"] == pytest.approx(0.25 * VR_P / (8 * 79))


@pytest.mark.parametrize("segment, path", [("NR", "+++++++"), ("PL", "-------")])
def test_worst_coupling_picks_larger_side(dac, segment, path):
    print(f"checking that larger {segment} plates move the worst VR_P coupling to {path}")
    factor = 1.01
    plates, parasitic = scaled(dac, {(segment, group): factor for group in SPEC.weights})
    worst = sizing.worst_coupling(dac, plates, parasitic)
    assert {place for depth, place in worst["places"] if depth == 7} == {path}

    # Hold 63 Cu of the scaled segment and 8 Cu of each B3r group on VR_P
    side = (71 + 71 * factor + 0.08 * 142) * CU
    assert worst["coupling"] == pytest.approx((63 * factor + 8 + 8 * factor) * CU / side)


def test_ripple_ratio_by_hand():
    print("checking BCA-SS against conventional and doubled steps after the MSB")
    ripple = sizing.ripple_ratio(SPEC)
    assert ripple["msb_bca"] == pytest.approx(32 * CU / SIDE)
    assert ripple["msb_conventional"] == pytest.approx(32 * CU / SIDE)
    assert ripple["msb_doubled"] == pytest.approx(64 * CU / SIDE)
    assert ripple["msb_ratio"] == pytest.approx(1.0)
    assert ripple["msb_ratio_doubled"] == pytest.approx(0.5)
    assert ripple["ratio_least"] == pytest.approx(1.0) and ripple["ratio_most"] == pytest.approx(1.0)

    # Leave 63 Cu on VR_CM on TP and 56 Cu on TN after three DS steps
    assert ripple["vr_cm_bca"] == 0 and ripple["vr_cm_conventional"] == 0
    assert ripple["vr_cm_ds"] == pytest.approx(7 * CU / SIDE)


# DAC range

def test_range_by_hand():
    print("checking 639 LSB against 568 x 1.08 LSB and the largest Cp of 71 / 568")
    figures = sizing.range_figures(SPEC)
    assert figures["steps_lsb"] == pytest.approx(639)
    assert figures["half_range_lsb"] == pytest.approx(568 * 1.08)
    assert figures["margin_of_half_range"] == pytest.approx(639 / 613.44 - 1)
    assert figures["margin_of_full_scale"] == pytest.approx((639 - 613.44) / 1226.88)
    assert figures["largest_parasitic"] == pytest.approx(639 / 568 - 1, abs=1e-9)


def test_parasitic_just_past_largest_is_not_covered(dac):
    print("checking coverage on both sides of the largest covered Cp")
    largest = sizing.largest_covered_parasitic(SPEC, dac)
    assert sizing.covers(SPEC, largest - 1e-6, dac)
    assert not sizing.covers(SPEC, largest + 1e-6, dac)


@pytest.mark.parametrize("pair, larger", [(("PL", "NL"), "positive"), (("PR", "NR"), "negative")])
def test_range_takes_smaller_side(dac, pair, larger):
    print(f"checking that larger {pair} MSB plates leave the other sign as the range")
    plates, parasitic = scaled(dac, {(segment, "B6"): 1.01 for segment in pair})
    span = sizing.dac_range(dac, plates, parasitic)
    smaller = "negative" if larger == "positive" else "positive"
    assert span[larger] > span[smaller]
    assert span["covered"] == span[smaller]


@pytest.mark.parametrize("fraction", [float("nan"), float("inf"), -0.01, 1.0, "0.08"])
def test_garbled_parasitic_raises(dac, fraction):
    print(f"checking that Cp = {fraction!r} is refused")
    with pytest.raises(sizing.SizingError):
        sizing.covers(SPEC, fraction, dac)
    with pytest.raises(sizing.SizingError):
        sizing.kt_c_noise(SPEC, parasitic_fraction=fraction)


def test_missing_parasitic_raises_where_no_default(dac):
    print("checking that a missing Cp is refused where the spec gives no default")
    with pytest.raises(sizing.SizingError):
        sizing.covers(SPEC, None, dac)


def test_garbled_array_raises(dac, nominal):
    print("checking that NaN, negative and misshapen arrays are refused")
    plates, parasitic = nominal
    for bad in (np.where(np.arange(len(plates)) == 3, np.nan, plates), -plates, plates[:-1]):
        with pytest.raises(sizing.SizingError):
            sizing.dac_range(dac, bad, parasitic)
    with pytest.raises(sizing.SizingError):
        dac.convert(plates, parasitic, [float("nan")])
    with pytest.raises(sizing.SizingError):
        sizing.monte_carlo(SPEC, runs=1)
    with pytest.raises(sizing.SizingError):
        sizing.Dac(SPEC, "plain")


# DS steps

def test_ds_step_with_averaging_closed_by_hand():
    print("checking the plan's DS step against a divider of three equal switches")
    plan = sizing.ds_steps(SPEC, "plan")
    assert plan["rises"] == pytest.approx({("NL", "B2"): 2 / 3, ("PL", "B2"): 1 / 3})
    # 4 Cu (2/3 - 1/3) of VR_P / 8 is 4/3 LSB
    assert [group for group, _ in plan["steps"]] == ["B2", "B1", "B0"]
    assert [size for _, size in plan["steps"]] == pytest.approx([4 / 3, 2 / 3, 1 / 3], abs=1e-9)


def test_corrected_ds_steps_by_hand():
    print("checking the corrected DS steps of 4, 2 and 1 LSB")
    corrected = sizing.ds_steps(SPEC, "corrected")
    assert corrected["rises"] == pytest.approx({("NL", "B2"): 1.0})
    assert [size for _, size in corrected["steps"]] == pytest.approx([4, 2, 1], abs=1e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_ds_step_deck_agrees():
    print("running the DS step deck in ngspice")
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=DECK.parent, capture_output=True, text=True,
                         timeout=60, check=True)
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e+]+)$", run.stdout, re.MULTILINE))
    plan = sizing.ds_steps(SPEC, "plan")
    assert float(figures["ds_step_plan_lsb"]) == pytest.approx(plan["steps"][0][1], rel=1e-3)
    assert float(figures["ds_step_corrected_lsb"]) == pytest.approx(4, rel=1e-3)
    assert float(figures["nl2_rise_plan"]) == pytest.approx(plan["rises"][("NL", "B2")], rel=1e-3)
    assert float(figures["pl2_rise_plan"]) == pytest.approx(plan["rises"][("PL", "B2")], rel=1e-3)


# Noise

def test_kt_c_noise_by_hand():
    print("checking sqrt(2 kT / C) of one side at 125 C")
    # 2 x 1.380649e-23 J/K x 398.15 K over 142 x 39.69 fF x 1.08 = 6.0869 pF
    assert sizing.kt_c_noise(SPEC) == pytest.approx(42.50e-6, rel=1e-3)
    assert sizing.kt_c_noise(SPEC, parasitic_fraction=0.0) == pytest.approx(44.17e-6, rel=1e-3)
    with pytest.raises(sizing.SizingError):
        sizing.kt_c_noise(SPEC, temperature_celsius=float("nan"))


# Report

def test_report_names_its_command_and_figures(tmp_path, capsys):
    print("checking the generated report and its figure lines")
    report = tmp_path / "sizing_report.rst"
    assert sizing_report.main(["--out", str(report)], runs=20) == 0
    text = report.read_text()
    assert "generated by ``python -m vibrix.sizing.report``" in text.split("\n\n")[1]
    lines = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(lines["ripple_ratio"]) == pytest.approx(1.0)
    assert float(lines["dac_steps_lsb"]) == pytest.approx(639)
    assert float(lines["ds_step_b2_lsb"]) == pytest.approx(4)


def test_report_fails_past_limit(tmp_path, monkeypatch):
    print("checking that the report command exits non-zero past the DNL limit")
    monkeypatch.setattr(sizing, "limits", lambda path=sizing.LIMITS: {"dnl": 0.01, "inl": 1.0, "settling": 0.25})
    assert sizing_report.main(["--out", str(tmp_path / "sizing_report.rst")], runs=20) == 1


def test_committed_report_is_the_generated_one(tmp_path):
    print("regenerating the sizing report and comparing it with doc/sizing_report.rst")
    report = tmp_path / "sizing_report.rst"
    assert sizing_report.main(["--out", str(report)]) == 0
    assert report.read_text() == sizing_report.REPORT.read_text()


def test_report_refuses_a_bad_spec(tmp_path):
    print("checking that a garbled spec stops the report")
    garbled = Path(__file__).parent / "cases" / "spec" / "garbled.toml"
    assert sizing_report.main(["--spec", str(garbled), "--out", str(tmp_path / "r.rst")]) == 2
