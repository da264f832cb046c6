"""Pelgrom hand figures against a Monte Carlo of the schematics"""

import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vibrix import netlists, pelgrom
from vibrix import spec as specs
from vibrix.pelgrom import Device, PelgromError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pelgrom"
DECK = ROOT / "benches" / "mismatch.sp"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CELLS = ("mos_pair_nfet", "mos_pair_pfet", "mos_mirror_nfet", "mos_mirror_pfet")
FIGURES = ("pair_offset_mv", "pfet_pair_offset_mv", "mirror_error_pct", "pfet_mirror_error_pct")

# Monte Carlo as signoff runs it: one ngspice run per sample, seeds 1 to 40
SAMPLES = 40
WORKERS = 4

# Accept a Monte Carlo sigma from 0.7 to 1.5 times the hand figure
# A sigma of 40 samples spreads by about 11%, so the band holds three of its
# sigma, and a hand figure off by a factor of 2 either way falls outside.
LEAST_RATIO = 0.7
MOST_RATIO = 1.5

# ngspice start-up lines that signoff writes for this kit
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Lines of an ngspice log that void a sample
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"unable to open|could not find|no such|undefined (parameter|subcircuit)|unknown subckt|"
                    r"too (few|many) parameters|\bmeas(ure)?\b.* failed", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def case_kit(folder, fet, constants="models_global.spice"):
    """Return a model folder that holds the case files of the two kit files that the calculation reads"""
    (folder / "continuous").mkdir(parents=True)
    shutil.copy(CASES / constants, folder / pelgrom.GLOBALS)
    shutil.copy(CASES / fet, folder / pelgrom.CARDS)
    return folder


def typical_corner():
    """Return the supply and temperature of the tt corner of the locked limits"""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    tt = next(corner for corner in corners if corner["name"] == "tt")
    return tt["vdd"], tt["temp"]


# Kit constants


def test_nfet_threshold_sigma_by_hand_from_the_kit_card():
    # 3.356 mV um over sqrt(W L), times the card's own width and length factors
    hand = 3.356e-3 * (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / (2 * 0.5) + 0.999)
    sigma = pelgrom.threshold_sigma(NFET, 2.0, 0.5)
    print(f"nfet 2.0/0.5: {sigma * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
    assert sigma == pytest.approx(hand, rel=1e-9)


def test_pfet_threshold_sigma_by_hand_from_the_kit_card():
    hand = 5.856e-3 / math.sqrt(2.0 * 1.0)
    sigma = pelgrom.threshold_sigma(PFET, 2.0, 1.0)
    print(f"pfet 2.0/1.0: {sigma * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
    assert sigma == pytest.approx(hand, rel=1e-9)


def test_fingers_average_their_thresholds():
    one = pelgrom.device_sigma(Device(NFET, 2.0, 0.5, 1))
    four = pelgrom.device_sigma(Device(NFET, 2.0, 0.5, 4))
    assert four == pytest.approx(one / 2, rel=1e-12)
    assert pelgrom.pair_offset_sigma(Device(NFET, 2.0, 0.5, 4)) == pytest.approx(math.sqrt(2) * four, rel=1e-12)


def test_mirror_error_is_the_same_in_both_orders():
    small, large = Device(NFET, 2.0, 1.0, 2), Device(NFET, 2.0, 1.0, 8)
    forward = pelgrom.mirror_error_sigma(small, large, 8.0)
    backward = pelgrom.mirror_error_sigma(large, small, 8.0)
    hand = 8.0 * math.hypot(pelgrom.device_sigma(small), pelgrom.device_sigma(large))
    assert forward == pytest.approx(hand, rel=1e-12)
    assert backward == pytest.approx(hand, rel=1e-12)


def test_case_kit_of_threshold_alone(tmp_path):
    folder = case_kit(tmp_path, "threshold_fet.spice")
    sigma = pelgrom.threshold_sigma(NFET, 2.0, 0.5, folder)
    print(f"case kit 2.0/0.5: {sigma * 1e3:.4f} mV, hand 4.0000 mV")
    assert sigma == pytest.approx(4.0e-3, rel=1e-12)


# Limits of the inputs


@pytest.mark.parametrize("width, length", [(0.0, 0.5), (-2.0, 0.5), (2.0, 0.0), (2.0, -0.5), (math.nan, 0.5),
                                           (True, 0.5), ("2", 0.5)])
def test_a_finger_without_area_fails(width, length):
    with pytest.raises(PelgromError, match="positive number"):
        pelgrom.threshold_sigma(NFET, width, length)


def test_the_smallest_area_passes():
    assert pelgrom.threshold_sigma(NFET, 0.005, 0.005) > 0


@pytest.mark.parametrize("fingers", [0, -1, 1.0, True])
def test_a_device_without_fingers_fails(fingers):
    with pytest.raises(PelgromError, match="fingers"):
        pelgrom.device_sigma(Device(NFET, 2.0, 0.5, fingers))


def test_one_finger_passes():
    assert pelgrom.device_sigma(Device(NFET, 2.0, 0.5, 1)) > 0


@pytest.mark.parametrize("ratio", [0.0, -8.0, pelgrom.GM_OVER_ID_LIMIT * 1.001, math.inf, math.nan, None])
def test_gm_over_id_past_its_limits_fails(ratio):
    with pytest.raises(PelgromError, match="gm / Id"):
        pelgrom.mirror_error_sigma(Device(NFET, 2.0, 1.0, 2), Device(NFET, 2.0, 1.0, 8), ratio)


def test_gm_over_id_at_its_limit_passes():
    assert pelgrom.mirror_error_sigma(Device(NFET, 2.0, 1.0, 2), Device(NFET, 2.0, 1.0, 8), pelgrom.GM_OVER_ID_LIMIT) > 0


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(PelgromError, match="unknown device nokit"):
        pelgrom.threshold_sigma("nokit", 2.0, 0.5)
    with pytest.raises(PelgromError, match="unknown device nokit"):
        pelgrom.mirror_gm_over_id(CASES / "no_cell.spice", "some_other_cell", "nokit", 25e-6)


def test_a_mirror_of_two_kinds_fails():
    with pytest.raises(PelgromError, match="one kind"):
        pelgrom.mirror_error_sigma(Device(NFET, 2.0, 1.0, 2), Device(PFET, 2.0, 1.0, 8), 8.0)


# Missing and garbled kit files


def test_a_missing_constants_file_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    shutil.copy(CASES / "threshold_fet.spice", tmp_path / pelgrom.CARDS)
    with pytest.raises(PelgromError, match="cannot read .*models_global.spice"):
        pelgrom.threshold_sigma(NFET, 2.0, 0.5, tmp_path)


def test_a_missing_model_file_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    shutil.copy(CASES / "models_global.spice", tmp_path / pelgrom.GLOBALS)
    with pytest.raises(PelgromError, match="cannot read .*models_fet.spice"):
        pelgrom.threshold_sigma(NFET, 2.0, 0.5, tmp_path)


def test_a_kit_folder_that_does_not_exist_fails(tmp_path):
    with pytest.raises(PelgromError, match="cannot read"):
        pelgrom.threshold_sigma(NFET, 2.0, 0.5, tmp_path / "nokit")


def test_a_missing_matching_constant_fails(tmp_path):
    folder = case_kit(tmp_path, "threshold_fet.spice", "no_constant_global.spice")
    with pytest.raises(PelgromError, match="no matching constant"):
        pelgrom.threshold_sigma(NFET, 2.0, 0.5, folder)


def test_a_device_missing_from_the_model_file_fails(tmp_path):
    folder = case_kit(tmp_path, "threshold_fet.spice")
    with pytest.raises(PelgromError, match="0 subcircuits"):
        pelgrom.threshold_sigma(PFET, 2.0, 0.5, folder)


def test_a_kit_that_varies_mobility_fails(tmp_path):
    folder = case_kit(tmp_path, "mobility_fet.spice")
    with pytest.raises(PelgromError, match="varies delvto, mulu0"):
        pelgrom.threshold_sigma(NFET, 2.0, 0.5, folder)


def test_a_garbled_threshold_term_fails(tmp_path):
    folder = case_kit(tmp_path, "garbled_fet.spice")
    with pytest.raises(PelgromError, match="does not know"):
        pelgrom.threshold_sigma(NFET, 2.0, 0.5, folder)


# Operating point and deck


def test_deck_parameter_reads_a_suffix(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param mirror_in = 25u\n.param tail = twenty\n")
    assert pelgrom.deck_parameter(deck, "mirror_in") == pytest.approx(25e-6)
    with pytest.raises(PelgromError, match="not a number"):
        pelgrom.deck_parameter(deck, "tail")
    with pytest.raises(PelgromError, match="no .param gates"):
        pelgrom.deck_parameter(deck, "gates")
    with pytest.raises(PelgromError, match="cannot read"):
        pelgrom.deck_parameter(tmp_path / "missing.sp", "mirror_in")


def test_a_missing_library_section_fails(tmp_path):
    with pytest.raises(PelgromError, match="no section nokit"):
        pelgrom.library_section(pelgrom.models_folder(), "nokit")
    with pytest.raises(PelgromError, match="cannot read"):
        pelgrom.library_section(tmp_path, "tt_mm")


def test_the_mismatch_section_switches_mismatch_on():
    cards = pelgrom.library_section(pelgrom.models_folder(), "tt_mm")
    assert ".param MC_MM_SWITCH=1" in cards
    assert any(card.endswith('continuous/models_fet.spice"') for card in cards)


def test_an_operating_point_without_its_cell_fails():
    with pytest.raises(PelgromError, match="ngspice failed"):
        pelgrom.mirror_gm_over_id(CASES / "no_cell.spice", "mos_mirror_nfet", NFET, 25e-6)


def test_an_operating_point_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(PelgromError, match="does not exist"):
        pelgrom.mirror_gm_over_id(tmp_path / "mos_mirror_nfet.spice", "mos_mirror_nfet", NFET, 25e-6)


def test_an_operating_point_without_the_kit_library_fails(tmp_path):
    with pytest.raises(PelgromError, match="kit library"):
        pelgrom.mirror_gm_over_id(CASES / "no_cell.spice", "some_other_cell", NFET, 25e-6, tmp_path)


@pytest.mark.parametrize("current", [0.0, -25e-6, math.nan])
def test_an_operating_point_without_current_fails(current):
    with pytest.raises(PelgromError, match="input current"):
        pelgrom.mirror_gm_over_id(CASES / "no_cell.spice", "some_other_cell", NFET, current)


# Monte Carlo of the schematics


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    """Write the four cells' schematics as vibrix.netlists gives them"""
    folder = tmp_path_factory.mktemp("netlists")
    texts = netlists.schematics(specs.default)
    missing = [cell for cell in CELLS if cell not in texts]
    if missing:
        pytest.fail(f"vibrix.netlists writes no schematic of {', '.join(missing)}")
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text(texts[cell])
    return folder


@pytest.fixture(scope="module")
def hand(schematics):
    figures = pelgrom.hand_figures(specs.default, schematics, DECK)
    print("hand: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    return figures


def run_sample(folder, seed):
    """Run the mismatch deck once with the kit's mismatch switches on and return its figures"""
    vdd, temp = typical_corner()
    lines = [f"* mismatch sample {seed}",
             *pelgrom.library_section(pelgrom.models_folder(), "tt_mm"),
             f".option seed={seed}",
             f".temp {temp}",
             f".param vdd={vdd}",
             f'.include "{folder / "cells.spice"}"']
    deck = "\n".join(lines) + "\n" + DECK.read_text()
    path = folder / f"sample_{seed}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / f"sample_{seed}.log").write_text(text)
    failed = FAILED.search(text)
    if done.returncode != 0 or failed:
        raise AssertionError(f"sample {seed}: ngspice failed: {failed.group(0) if failed else done.returncode}")
    found = {name: float(value) for name, value in FIGURE.findall(text) if name in FIGURES}
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise AssertionError(f"sample {seed}: no value of {', '.join(missing)}")
    return found


@pytest.fixture(scope="module")
def monte_carlo(schematics, tmp_path_factory):
    """Return every figure of the mismatch deck over the samples"""
    folder = tmp_path_factory.mktemp("monte_carlo")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "cells.spice").write_text("".join((schematics / f"{cell}.spice").read_text() for cell in CELLS))
    print(f"monte carlo: {SAMPLES} samples of {DECK.name} on {WORKERS} workers")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        samples = list(pool.map(lambda seed: run_sample(folder, seed), range(1, SAMPLES + 1)))
    return {name: [sample[name] for sample in samples] for name in FIGURES}


@pytest.mark.parametrize("figure", FIGURES)
def test_monte_carlo_sigma_against_the_hand_figure(figure, hand, monte_carlo):
    values = monte_carlo[figure]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    ratio = sigma / hand[figure]
    print(f"{figure}: mean {mean:.4g}, sigma {sigma:.4g}, hand {hand[figure]:.4g}, ratio {ratio:.3f}")
    assert LEAST_RATIO <= ratio <= MOST_RATIO


@pytest.mark.parametrize("figure", FIGURES)
def test_monte_carlo_mean_is_within_one_hand_sigma_of_zero(figure, hand, monte_carlo):
    # Catch a bench that reads a wrong ratio or a drain difference, which shifts every sample alike
    mean = statistics.fmean(monte_carlo[figure])
    print(f"{figure}: mean {mean:.4g}, hand sigma {hand[figure]:.4g}")
    assert abs(mean) < hand[figure]


def test_mirror_gm_over_id_lies_between_strong_and_weak_inversion(hand):
    for cell in ("mos_mirror_nfet", "mos_mirror_pfet"):
        ratio = hand[f"{cell}_gm_over_id"]
        print(f"{cell}: gm / Id {ratio:.3f} /V")
        assert 2.0 < ratio < pelgrom.GM_OVER_ID_LIMIT
