"""VR_P buffer probe arithmetic"""

import cmath
import importlib.util
import math
from pathlib import Path

import numpy
import pytest

PROBE = Path(__file__).resolve().parent.parent / "benches" / "studies" / "buffer_probe.py"


def load_probe():
    spec = importlib.util.spec_from_file_location("buffer_probe", PROBE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe = load_probe()

# Ideal stand-in for a buffer: VG behind 10 ohm, and a hand loop of gain 100
# with poles at 100 kHz and 10 MHz between the loop break's two ends
IDEAL_OHM = 10.0
HAND_GAIN = 100.0
HAND_POLES_HZ = (1e5, 1e7)
IDEAL_LIBRARY = f"""* Ideal buffer for the probe's hand case
.subckt ideal_rc VDD VSS VR_P VG loop_v=0 loop_i=0
Eset set VSS VG VSS 1
Rout set VR_P {IDEAL_OHM:g}
Eamplifier first VSS loop_in VSS -{HAND_GAIN:g}
Rfirst first second 1k
Cfirst second VSS {1 / (2 * math.pi * HAND_POLES_HZ[0] * 1e3):.9g}
Ebuffer third VSS second VSS 1
Rsecond third loop_out 1k
Csecond loop_out VSS {1 / (2 * math.pi * HAND_POLES_HZ[1] * 1e3):.9g}
Vloop loop_out loop_in dc 0 ac {{loop_v}}
Iloop VSS loop_in dc 0 ac {{loop_i}}
.ends ideal_rc
"""


def hand_loop(frequency):
    """Return the hand loop's gain at one frequency."""
    gain = complex(HAND_GAIN)
    for pole in HAND_POLES_HZ:
        gain /= 1 + 1j * frequency / pole
    return gain


def hand_crossing():
    """Return the unity frequency and phase margin of the hand loop by bisection."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(hand_loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(hand_loop(low)))


def figure_text(**changes):
    """Return deck output with one value for each figure."""
    values = {"vr_p_v": "0.55", "supply_ua": "168.5", "string_ua": "50.0"}
    values.update(changes)
    lines = ["Circuit: * VR_P buffer fvf_ab, small signal at tt"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\nngspice-45 done\n"


NAMES = ("vr_p_v", "supply_ua", "string_ua")


def test_figures_are_read():
    print("checking that each figure is read once")
    figures = probe.parse_figures(figure_text(), NAMES)
    assert figures == {"vr_p_v": 0.55, "supply_ua": 168.5, "string_ua": 50.0}


@pytest.mark.parametrize(
    "text",
    [
        figure_text(supply_ua=None),
        figure_text() + "supply_ua = 170.0\n",
        figure_text(supply_ua="168,5"),
        figure_text(supply_ua="nan"),
        figure_text(supply_ua="inf"),
        "error: no figure\n",
    ],
    ids=["missing", "repeated", "garbled", "nan", "infinite", "empty"],
)
def test_bad_figures_fail(text):
    print("checking that bad deck output raises")
    with pytest.raises(ValueError):
        probe.parse_figures(text, NAMES)


TABLE = " frequency z0_ohm loop100_mag\n 1e6 10.0 5.0\n 1e7 11.0 0.5\n"


def test_table_is_read():
    print("checking a wrdata table with a header")
    table = probe.parse_table(TABLE, ["z0_ohm", "loop100_mag"])
    assert list(table["frequency"]) == [1e6, 1e7]
    assert list(table["loop100_mag"]) == [5.0, 0.5]


@pytest.mark.parametrize(
    "text",
    [
        TABLE.replace("loop100_mag", "loop150_mag"),
        TABLE + " 1e8 12.0\n",
        TABLE.replace("11.0", "eleven"),
        TABLE.replace("11.0", "nan"),
        " frequency z0_ohm z0_ohm loop100_mag\n 1e6 1 1 1\n 1e7 1 1 1\n",
        " frequency z0_ohm loop100_mag\n 1e6 10.0 5.0\n",
        "",
    ],
    ids=["missing", "short row", "garbled", "nan", "repeated", "one row", "empty"],
)
def test_bad_tables_fail(text):
    print("checking that a bad table raises")
    with pytest.raises(ValueError):
        probe.parse_table(text, ["z0_ohm", "loop100_mag"])


def test_margin_matches_hand_loop():
    print("checking the unity crossing of a sampled two-pole loop")
    frequencies = numpy.logspace(3, 10, 561)
    gains = [hand_loop(frequency) for frequency in frequencies]
    magnitudes = numpy.abs(gains)
    phases = numpy.degrees(numpy.unwrap(numpy.angle(gains)))
    frequency, margin = probe.least_margin(probe.crossings(frequencies, magnitudes, phases))
    expected_frequency, expected_margin = hand_crossing()
    assert frequency == pytest.approx(expected_frequency, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_loop_without_crossing_fails():
    print("checking that a loop gain below 1 everywhere raises")
    frequencies = numpy.array([1e3, 1e6, 1e9])
    with pytest.raises(ValueError):
        probe.least_margin(probe.crossings(frequencies, numpy.array([0.5, 0.4, 0.1]), numpy.zeros(3)))


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_least_margin_in_both_orders(order):
    print("checking that the smallest phase margin wins in either order")
    found = [(1e7, 30.0), (1e8, 60.0)][::order]
    assert probe.least_margin(found) == (1e7, 30.0)


@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst last"])
def test_worst_slot_in_both_orders(order):
    print("checking that the largest slot error wins in either order")
    slots = [
        {"slot": 2, "total_lsb": -0.31, "error_v": {"VR_P": -4.4e-4}},
        {"slot": 5, "total_lsb": 0.22, "error_v": {"VR_P": 2.0e-4}},
    ][::order]
    assert probe.worst_slot({"slots": slots}) == (2, -0.31, -4.4e-4)


@pytest.mark.parametrize("order", [1, -1], ids=["first order", "reversed order"])
def test_extreme_in_both_orders(order):
    print("checking the largest, least and largest-magnitude pick over corners")
    entries = [
        (("fvf_ab", "tt"), {"buffer_ua": 118.5, "loop_100pf_margin_deg": 50.6, "events_a_150pf_reset_worst_lsb": 0.2}),
        (("fvf_ab", "ss_hot"), {"buffer_ua": 115.6, "loop_100pf_margin_deg": 53.4, "events_a_150pf_reset_worst_lsb": -0.3}),
        (("probe_follower", "tt"), {"buffer_ua": 500.0, "loop_100pf_margin_deg": 1.0, "events_a_150pf_reset_worst_lsb": 9.0}),
    ]
    results = dict(entries[:2][::order] + entries[2:])
    assert probe.extreme(results, "fvf_ab", "buffer_ua", True) == (118.5, "tt", "buffer_ua")
    assert probe.extreme(results, "fvf_ab", r"loop_\d+pf_margin_deg", False) == (50.6, "tt", "loop_100pf_margin_deg")
    worst = probe.extreme(results, "fvf_ab", r"events_\w+_worst_lsb", True, magnitude=True)
    assert worst == (-0.3, "ss_hot", "events_a_150pf_reset_worst_lsb")
    with pytest.raises(ValueError):
        probe.extreme(results, "fvf_ab", "no_such_figure", True)


def test_step_matches_hand_response():
    print("checking the step figures of a sampled overshoot")
    time = numpy.linspace(0, 110e-9, 11001)
    after = numpy.clip(time - probe.STEP_AT_S, 0, None)

    # Droop 300 uV, recover to 100 uV with 2 ns
    deviation = numpy.where(time < probe.STEP_AT_S, 0.0, -100e-6 - 200e-6 * numpy.exp(-after / 2e-9))
    table = {"time": time, "v": 0.55 + deviation}
    figures = probe.step_figures(table, "v")
    assert figures["peak_uv"] == pytest.approx(-300, rel=1e-3)
    assert figures["final_uv"] == pytest.approx(-100, rel=1e-3)

    # Leave the 15 uV band at 2 ns x ln(200 / 15)
    assert figures["settle_ns"] == pytest.approx(2 * math.log(200 / 15), abs=0.02)


def test_interpolation_outside_sweep_fails():
    print("checking that a frequency outside the sweep raises")
    with pytest.raises(ValueError):
        probe.interpolate_log(numpy.array([1e3, 1e6]), numpy.array([1.0, 2.0]), 1e7)


def test_unknown_candidate_fails():
    print("checking that an unknown candidate stops the runner")
    with pytest.raises(SystemExit):
        probe.main(["--candidates", "no_such_buffer", "--events", "none"])


@pytest.fixture
def ideal_library(tmp_path, monkeypatch):
    library = tmp_path / "ideal.sp"
    library.write_text(IDEAL_LIBRARY)
    monkeypatch.setitem(probe.CANDIDATES, "ideal_rc", {})
    return library


def test_ideal_buffer_matches_hand_impedance_and_margin(tmp_path, ideal_library):
    print("running the small-signal deck on an ideal R-C in ngspice")
    figures = probe.small_signal("ideal_rc", "tt", ideal_library, tmp_path, None)

    # Put the string's DC resistance beside the 10 ohm
    string_ohm = figures["vr_p_v"] / (figures["string_ua"] * 1e-6)
    print(f"string {string_ohm:.0f} ohm")
    for picofarads in probe.IMPEDANCE_PF:
        for frequency in probe.FREQUENCIES_HZ:
            admittance = 1 / IDEAL_OHM + 1 / string_ohm + 2j * math.pi * frequency * picofarads * 1e-12
            measured = figures[f"z_{picofarads:g}pf_{frequency / 1e6:g}mhz_ohm"]
            assert measured == pytest.approx(1 / abs(admittance), rel=0.01), (picofarads, frequency)

    # Compare the loop with the hand loop at every load
    expected_frequency, expected_margin = hand_crossing()
    for picofarads in probe.LOOP_PF:
        assert figures[f"loop_{picofarads:g}pf_unity_mhz"] == pytest.approx(expected_frequency / 1e6, rel=0.01)
        assert figures[f"loop_{picofarads:g}pf_margin_deg"] == pytest.approx(expected_margin, abs=0.5)
        gain_db = 20 * math.log10(abs(hand_loop(probe.LOW_FREQUENCY_HZ)))
        assert figures[f"loop_{picofarads:g}pf_gain_db"] == pytest.approx(gain_db, abs=0.05)


def test_ideal_buffer_step_matches_hand_time_constant(tmp_path, ideal_library):
    print("running the load step on an ideal R-C in ngspice")
    figures = probe.step("ideal_rc", "tt", ideal_library, tmp_path, None)

    # Settle to 5% in ln(20) time constants, half the 0.1 ns edge later
    for picofarads in probe.EVENT_PF:
        time_constant = IDEAL_OHM * picofarads * 1e-12
        assert figures[f"step_{picofarads:g}pf_final_uv"] == pytest.approx(-100, rel=0.01)
        expected = (math.log(20) * time_constant + probe.STEP_RISE_S / 2) * 1e9
        assert figures[f"step_{picofarads:g}pf_settle_ns"] == pytest.approx(expected, abs=0.15)


def test_series_fit_matches_hand_values():
    print("checking R_s and L of 10 ohm and 20 nH in series")
    reactance = 2 * math.pi * probe.FIT_HIGH_HZ * 20e-9
    resistance, inductance = probe.series_fit(10.0, math.hypot(10.0, reactance))
    assert resistance == 10.0
    assert inductance == pytest.approx(20e-9, rel=1e-9)


def test_series_fit_at_its_limit():
    print("checking a flat impedance just inside and just past the fit's tolerance")
    inside = 10.0 * (1 - probe.FIT_TOLERANCE / 2)
    assert probe.series_fit(10.0, inside) == (10.0, 0.0)
    with pytest.raises(ValueError):
        probe.series_fit(10.0, 10.0 * (1 - probe.FIT_TOLERANCE * 1.01))


@pytest.mark.parametrize(
    "low, high",
    [(0.0, 10.0), (10.0, 0.0), (float("nan"), 10.0), (10.0, float("inf")), (-10.0, 20.0)],
    ids=["zero low", "zero high", "nan", "infinite", "negative"],
)
def test_series_fit_refuses_bad_impedances(low, high):
    print(f"checking that |Z| of {low} and {high} ohm fails")
    with pytest.raises(ValueError):
        probe.series_fit(low, high)


@pytest.mark.parametrize(
    "vr_p, gate, good",
    [
        (probe.VR_P + 0.99e-3, 1.3, True),
        (probe.VR_P - 0.99e-3, 1.3, True),
        (probe.VR_P + 1.01e-3, 1.3, False),
        (probe.VR_P - 1.01e-3, 1.3, False),
        (probe.VR_P, 1.79, True),
        (probe.VR_P, 1.81, False),
        (probe.VR_P, -0.01, False),
    ],
    ids=["high inside", "low inside", "high past", "low past", "gate inside", "gate above", "gate below"],
)
def test_operating_point_limits(vr_p, gate, good):
    print(f"checking VR_P {vr_p:.5f} V with VG {gate} V at 1.8 V")
    figures = {"vr_p_v": vr_p, "gate_v": gate}
    if good:
        probe.check_operating_point(figures, 1.8)
    else:
        with pytest.raises(ValueError):
            probe.check_operating_point(figures, 1.8)


def test_every_candidate_is_in_the_library():
    print("checking each candidate's ports and fets in the library")
    text = probe.LIBRARY.read_text()
    for candidate, bias in probe.CANDIDATES.items():
        header = next(line for line in text.splitlines() if line.lower().startswith(f".subckt {candidate} "))
        ports = [word for word in header.split()[2:] if "=" not in word]
        assert ports == ["VDD", "VSS", "VR_P", "VG", *bias], candidate
        assert probe.devices(text, candidate), candidate
    assert set(probe.START_AT_SET_POINT) <= set(probe.CANDIDATES)


def test_unknown_reset_choice_fails():
    print("checking that an unknown reset choice stops the runner")
    with pytest.raises(SystemExit):
        probe.main(["--candidates", "fvf_ab", "--events", "none", "--reset", "sometimes"])


def test_ideal_buffer_fits_resistance_without_inductance(tmp_path, ideal_library):
    print("fitting R_s and L to the ideal R-C in ngspice")
    figures = probe.small_signal("ideal_rc", "tt", ideal_library, tmp_path, None)

    # Expect 10 ohm beside the string, and no inductance
    string_ohm = figures["vr_p_v"] / (figures["string_ua"] * 1e-6)
    assert figures["fit_rs_ohm"] == pytest.approx(1 / (1 / IDEAL_OHM + 1 / string_ohm), rel=0.01)
    assert figures["fit_l_nh"] < 0.1
