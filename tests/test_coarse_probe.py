"""Coarse reset probe"""

import argparse
import importlib.util
from pathlib import Path

import pytest

PROBE = Path(__file__).resolve().parent.parent / "benches" / "studies" / "coarse_probe.py"


def load_probe():
    spec = importlib.util.spec_from_file_location("coarse_probe", PROBE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe = load_probe()

NAMES = ("fine_charge_fc", "gap_mv", "slot1_error_mv")


def output(**changes):
    """Return deck output with round figures."""
    figures = {"fine_charge_fc": "50.0", "gap_mv": "-10.0", "slot1_error_mv": "0.01"}
    figures.update(changes)
    lines = ["Circuit: * coarse reset probe"] + [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\nngspice-45 done\n"


def test_parse_reads_every_figure():
    print("checking that clean deck output parses")
    assert probe.parse_figures(output(), NAMES) == {"fine_charge_fc": 50.0, "gap_mv": -10.0, "slot1_error_mv": 0.01}


@pytest.mark.parametrize(
    "text",
    [
        output().replace("gap_mv = -10.0\n", ""),
        output() + "gap_mv = -10.0\n",
        output(gap_mv="-10,0"),
        output(gap_mv="nan"),
        output(gap_mv=""),
    ],
    ids=["missing", "repeated", "garbled", "nan", "empty"],
)
def test_bad_output_fails(text):
    print("checking that bad deck output raises")
    with pytest.raises(ValueError):
        probe.parse_figures(text, NAMES)


@pytest.mark.parametrize(
    "values, index",
    [([0.10, -0.30], 1), ([-0.30, 0.10], 0), ([0.20, -0.20], 0), ([-0.20, 0.20], 0)],
    ids=["second", "first", "tie_positive_first", "tie_negative_first"],
)
def test_worst_is_largest_magnitude(values, index):
    print(f"checking the worst of {values}")
    assert probe.worst(values) == (index, values[index])


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]], ids=["empty", "nan"])
def test_worst_of_bad_values_fails(values):
    print(f"checking that the worst of {values} raises")
    with pytest.raises(ValueError):
        probe.worst(values)


@pytest.mark.parametrize("text", ["8", "8:", "eight:150", "0:150", "8:-150"])
def test_bad_fine_fails(text):
    print(f"checking that fine VR_P {text!r} is refused")
    with pytest.raises(argparse.ArgumentTypeError):
        probe.parse_fine(text)


def test_timing_of_events():
    print("checking the timing and plate level read from an event file")
    ends = [70e-9 + 2.5e-9 * slot for slot in range(1, 11)]
    events = {"slot_ends_s": ends, "reset": {"time_s": 50e-9, "capacitance_f": 5e-12, "charges_c": {"VR_P": 0.5e-12}}}
    timing = probe.timing_of(events)

    # Take the edge one slot before the first slot end, and 0.55 - 0.5 pC / 5 pF
    assert timing.edge_s == pytest.approx(70e-9, abs=1e-15)
    assert timing.old_v == pytest.approx(0.45, abs=1e-12)


@pytest.mark.parametrize("handover_ns", [0.0, 20.0], ids=["at_reset", "at_edge"])
def test_handover_outside_sampling_fails(handover_ns):
    print(f"checking that a handover {handover_ns:g} ns after reset is refused")
    case = probe.Case("source", handover_s=handover_ns * 1e-9, source_v=0.54)
    with pytest.raises(ValueError):
        probe.circuit_lines(case, probe.Fine(8.0, 150e-12), probe.Timing(), 1.8)


def test_handover_inside_sampling_passes():
    print("checking that a handover 19.9 ns after reset is taken")
    case = probe.Case("source", handover_s=19.9e-9, source_v=0.54)
    assert any(line.startswith("Vcoarse") for line in probe.circuit_lines(case, probe.Fine(8.0, 150e-12), probe.Timing(), 1.8))


def test_handover_charge_matches_gap(tmp_path):
    print("running an ideal VR_PC 10 mV below VR_P at tt")
    case = probe.Case("source", handover_s=14e-9, source_v=probe.VR_P_V - 10e-3)
    fine = probe.Fine(8.0, 150e-12)
    timing = probe.Timing()
    text, names = probe.case_deck(case, fine, timing, "tt")
    figures = probe.charge_probe.run(text, tmp_path, None, names)

    # Hand over C_plates times the gap, 5.0009 pF x 10 mV = 50.0 fC
    expected_fc = -timing.plates_f * figures["gap_mv"] * 1e-3 * 1e15
    print(f"handover charge {figures['fine_charge_fc']:.3f} fC against {expected_fc:.3f} fC")
    assert expected_fc == pytest.approx(50.0, rel=1e-3)
    assert figures["fine_charge_fc"] == pytest.approx(expected_fc, rel=0.02)

    # Draw the rest of the reset charge from VR_PC, 700 fC less 50 fC
    assert figures["coarse_charge_fc"] == pytest.approx(650.0, rel=0.02)


def test_failed_measurement_fails(tmp_path):
    print("checking that a measurement past the end of the run raises")
    text, names = probe.case_deck(probe.Case("direct"), probe.Fine(8.0, 150e-12), probe.Timing(), "tt")
    text = text.replace("at=9.5e-08", "at=9.9e-07")
    with pytest.raises((RuntimeError, ValueError), match="slot10_error_mv|ngspice"):
        probe.charge_probe.run(text, tmp_path, None, names)
