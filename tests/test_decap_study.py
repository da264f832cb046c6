"""Decoupling study arithmetic"""

import importlib.util
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parent.parent / "benches" / "studies" / "decap_study.py"


def load_study():
    spec = importlib.util.spec_from_file_location("decap_study", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


def run_output(**changes):
    """Return deck output with round densities, fF/um2."""
    figures = {name: 1.0 for name in study.FIGURES}
    figures.update(pfet_vrp_ff_um2=7.0, pfet_vrad_ff_um2=6.0, pfet_vrcm_ff_um2=5.0, mim1_ff_um2=2.0, mim2_ff_um2=2.0)
    figures.update(changes)
    lines = ["Circuit: * decoupling density"] + [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\nngspice-45 done\n"


def test_area_matches_hand_calculation():
    print("checking pfet with two MIMs against a hand calculation")
    figures = study.parse_figures(run_output())

    # Add 2 + 2 fF/um2 of MIM to 7, 6 and 5 fF/um2 of pfet
    # 150 pF / 11 + 20 pF / 10 + 20 pF / 9 = 13636.4 + 2000.0 + 2222.2 um2
    result = study.area_of("pfet_mim2", {"only": figures})
    assert result["densities"] == {"vrp": 11.0, "vrad": 10.0, "vrcm": 9.0}
    assert result["gate_area_mm2"] == pytest.approx(0.0178586, rel=1e-5)

    # Add the other rows, 0.028 mm2, and compare with 0.018 mm2 and 0.022 mm2
    assert result["frontend_mm2"] == pytest.approx(0.0458586, rel=1e-5)
    assert result["room_in_decoupling_budget_pct"] == pytest.approx(0.7919, abs=1e-3)
    assert result["room_in_area_row_pct"] == pytest.approx(23.190, abs=1e-3)


def test_worst_corner_is_largest_area():
    print("checking that the worst corner is the one with the largest area")
    low = study.parse_figures(run_output(pfet_vrp_ff_um2=6.0))
    high = study.parse_figures(run_output())
    assert study.area_of("pfet", {"low": low, "high": high})["corner"] == "low"


def test_oxide_density_matches_hand_calculation():
    print("checking the oxide density of a two-bin model")
    model = (
        ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n"
        ".model nshort_model.1 nmos\n+ epsrox = 3.9 toxe = 4.148E-9\n"
        ".model nshort_model.2 nmos\n+ epsrox = 3.9 toxe = 4.148E-9\n"
        ".ends sky130_fd_pr__nfet_01v8\n"
    )

    # 3.9 x 8.854e-12 F/m / 4.148 nm = 8.3247e-3 F/m2
    assert study.oxide_density(model, "sky130_fd_pr__nfet_01v8") == pytest.approx(8.3247, rel=1e-4)


@pytest.mark.parametrize(
    "text",
    [
        run_output().replace("pfet_vrcm_ff_um2 = 5.0\n", ""),
        run_output().replace("pfet_vrcm_ff_um2 = 5.0", "pfet_vrcm_ff_um2 = 5,0"),
        run_output(pfet_vrcm_ff_um2=0.0),
        run_output(pfet_vrcm_ff_um2="nan"),
        run_output() + "mim1_ff_um2 = 2.0\n",
        "error: no capacitance measured for nfet_vrp\n",
    ],
    ids=["missing", "garbled", "zero", "nan", "twice", "error"],
)
def test_garbled_output_fails(text):
    print("checking that bad deck output raises")
    with pytest.raises(ValueError):
        study.parse_figures(text)


def test_mixed_oxides_fail():
    print("checking that a model with two oxides raises")
    model = (
        ".subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1\n"
        "+ epsrox = 3.9 toxe = 4.23E-9\n+ epsrox = 3.9 toxe = 4.5E-9\n"
        ".ends sky130_fd_pr__pfet_01v8\n"
    )
    with pytest.raises(ValueError):
        study.oxide_density(model, "sky130_fd_pr__pfet_01v8")
