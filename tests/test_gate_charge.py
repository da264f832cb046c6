"""Gate charge at the study's conditions"""

import sys
import tomllib
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parent.parent / "benches" / "studies"
sys.path.insert(0, str(STUDIES))
import gate_charge  # noqa: E402


def deck():
    return gate_charge.DECK.read_text()


def test_deck_at_a_crossing_takes_its_section_and_levels():
    text = gate_charge.deck_at(deck(), "ss_hot_vr_p_high")
    print(text.splitlines()[12:24])
    assert f".lib {gate_charge.charge_probe.LIBRARY} ss_hot" in text
    assert ".temp 125" in text
    assert ".param vdd = 1.62" in text and ".param vr_p = 0.6" in text and ".param vr_cm = 0.3" in text
    assert "sky130.lib.spice tt" not in text


def test_deck_refuses_an_unknown_condition():
    with pytest.raises(ValueError, match="unknown condition"):
        gate_charge.deck_at(deck(), "nokit")


@pytest.mark.parametrize("cut", [".param vr_p = 0.55\n", ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"])
def test_deck_refuses_a_missing_line(cut):
    with pytest.raises(ValueError, match="no single"):
        gate_charge.deck_at(deck().replace(cut, ""), "tt")


def test_deck_refuses_a_repeated_parameter():
    text = deck().replace(".param vr_p = 0.55\n", ".param vr_p = 0.55\n.param vr_p = 0.6\n")
    with pytest.raises(ValueError, match="vr_p"):
        gate_charge.deck_at(text, "tt")


def test_toml_reads_back():
    figures = {"driver_gate_fc_per_um": 2.05538, "sampling_gate_fc_per_um": 2.8795, "bank_gate_fc_per_um": 1.7858,
               "mim_unit_ff": 19.845}
    found = tomllib.loads(gate_charge.toml_text({"tt": figures}, "test"))["condition"][0]
    assert found["name"] == "tt" and found["vdd_v"] == 1.8 and found["bank_fc_per_um"] == 1.7858
    assert found["mim_unit_ff"] == 19.845


def test_committed_file_holds_every_condition():
    found = tomllib.loads((STUDIES / "gate_charge.toml").read_text())["condition"]
    names = [entry["name"] for entry in found]
    print(f"gate charges: {names}")
    assert names == list(gate_charge.CONDITIONS)

    # Check the tt driver figure against the one the supply booking takes
    from vibrix.sizing import supply
    assert found[0]["driver_fc_per_um"] == pytest.approx(supply.GATE_CHARGE_FC_PER_UM["driver"], abs=1e-3)
