"""Tests of the reference buffer variants"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "studies" / "buffer_variants.py"


def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("buffer_variants", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


variants = load_script()

NETLIST = """* reference_buffer, extracted by Magic
.subckt reference_buffer VDD VSS VR_P
X0 drain VG VR_P VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.25
Cw0 VDD drain 5e-15
Cw1 VR_P VSS 2e-14
Cw2 drain_side VSS 1e-15
.ends reference_buffer
.subckt res_string_ref VR_P VR_AD VR_CM VSS
Cw0 drain VSS 1e-15
.ends res_string_ref
"""


def test_fingers_are_added_inside_the_buffer():
    print("adding 3 sink fingers and 1 driver finger")
    text = variants.variant_netlist(NETLIST, {"sink": 3, "driver": 1})
    buffer = text[:text.index(".ends reference_buffer")]
    assert buffer.count("Xvariant_sink_") == 3 and buffer.count("Xvariant_driver_") == 1
    assert text.count("Xvariant_") == 4


def test_drain_wiring_is_dropped_only_in_the_buffer():
    print("dropping the drain's wiring")
    text = variants.variant_netlist(NETLIST, {"unwired": ["drain"]})
    assert "Cw0 VDD drain" not in text
    assert "Cw1 VR_P VSS" in text and "Cw2 drain_side VSS" in text
    assert "Cw0 drain VSS 1e-15" in text


@pytest.mark.parametrize("added, message", [
    ({"gate": 2}, "no finger kind"),
    ({"sink": 0}, "positive count"),
    ({"sink": "2"}, "positive count"),
    ({"unwired": ["no_net"]}, "touches no_net"),
])
def test_bad_variant_fails(added, message):
    with pytest.raises(ValueError, match=message):
        variants.variant_netlist(NETLIST, added)


def test_netlist_without_the_buffer_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        variants.variant_netlist(NETLIST.replace("reference_buffer", "other_cell"), {"sink": 1})


def test_every_variant_names_known_fingers():
    for name, added in variants.VARIANTS.items():
        print(f"variant {name}: {added}")
        for kind in added:
            assert kind in variants.FINGERS or kind == "unwired"
