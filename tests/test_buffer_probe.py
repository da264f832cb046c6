"""VR_P buffer probe arithmetic"""

import cmath
import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from vibrix.layout import resistor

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


@pytest.mark.parametrize("set_point", [probe.VR_P, 0.60], ids=["plan", "range top"])
@pytest.mark.parametrize(
    "offset, gate, good",
    [
        (0.99e-3, 1.3, True),
        (-0.99e-3, 1.3, True),
        (1.01e-3, 1.3, False),
        (-1.01e-3, 1.3, False),
        (0.0, 1.79, True),
        (0.0, 1.81, False),
        (0.0, -0.01, False),
    ],
    ids=["high inside", "low inside", "high past", "low past", "gate inside", "gate above", "gate below"],
)
def test_operating_point_limits(set_point, offset, gate, good):
    vr_p = set_point + offset
    print(f"checking VR_P {vr_p:.5f} V against {set_point} V with VG {gate} V at 1.8 V")
    figures = {"vr_p_v": vr_p, "gate_v": gate}
    if good:
        probe.check_operating_point(figures, 1.8, set_point)
    else:
        with pytest.raises(ValueError):
            probe.check_operating_point(figures, 1.8, set_point)


def test_level_is_held_against_the_condition_set_point():
    print("checking that 0.55 V fails against the 0.60 V set point and passes against its own")
    probe.check_level(0.55, "hand case", 0.55)
    with pytest.raises(ValueError, match="off its set point of 0.6 V"):
        probe.check_level(0.55, "hand case", 0.60)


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


# Conditions of the VR_P charge compensation study: section, supply, temperature, VR_P
STUDY_CONDITIONS = {
    "tt": ("tt", 1.8, 27.0, 0.55),
    "ss_hot": ("ss_hot", 1.62, 125.0, 0.55),
    "ff_cold": ("ff_cold", 1.98, -40.0, 0.55),
    "ss_cold": ("ss_hot", 1.62, -40.0, 0.55),
    "ff_hot": ("ff_cold", 1.62, 125.0, 0.55),
    "ss_passives_low": ("ss_low", 1.62, 125.0, 0.55),
    "ff_passives_high": ("ff_high", 1.98, -40.0, 0.55),
    "ff_cold_vr_p_low": ("ff_cold", 1.98, -40.0, 0.50),
    "ss_hot_vr_p_high": ("ss_hot", 1.62, 125.0, 0.60),
}


def test_condition_table_matches_the_study():
    print("checking each condition's section, supply, temperature and VR_P")
    assert list(probe.CONDITIONS) == list(STUDY_CONDITIONS)
    for name, expected in STUDY_CONDITIONS.items():
        found = probe.condition(name)
        assert found.section == expected[0], name
        assert (found.supply_v, found.temp_c, found.vr_p_v) == expected[1:], name
    assert probe.DEFAULT_CONDITIONS == ("tt", "ss_hot", "ff_cold")


@pytest.mark.parametrize("name", ["no_such_condition", "TT", "ss_low", ""])
def test_unknown_condition_is_refused(name):
    print(f"checking that condition {name!r} is refused by the lookup, the decks and the runner")
    with pytest.raises(ValueError, match="unknown condition"):
        probe.condition(name)
    with pytest.raises(ValueError, match="unknown condition"):
        probe.step_deck("fvf_ab", name, probe.LIBRARY, "table.txt")
    for option in ("--conditions", "--corners"):
        with pytest.raises(SystemExit):
            probe.main(["--candidates", "fvf_ab", option, name, "--events", "none"])


def library_sections(text):
    """Return each .lib section of the study library with its lines."""
    sections = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"]:
            current = sections.setdefault(words[1], [])
        elif words[:1] == [".endl"]:
            assert current is not None and words[1:] == [name for name, lines in sections.items() if lines is current]
            current = None
        elif current is not None and line.strip():
            current.append(line.strip())
    return sections


def test_every_condition_has_its_library_section():
    print("checking the study library's sections against the conditions")
    sections = library_sections(probe.CORNER_LIBRARY.read_text())
    assert {case.section for case in probe.CONDITIONS.values()} <= set(sections)

    # Swap only the fet, resistor and capacitor parameters against tt
    skews = {"tt": ("tt", "nom", "nom"), "ss_hot": ("ss", "high", "high"), "ff_cold": ("ff", "low", "low"),
             "ss_low": ("ss", "low", "low"), "ff_high": ("ff", "high", "high")}
    assert set(sections) == set(skews)
    for name, (fet, res, cap) in skews.items():
        expected = []
        for line in sections["tt"]:
            line = line.replace("parameters_fet_tt", f"parameters_fet_{fet}")
            line = line.replace("parameters_res_nom", f"parameters_res_{res}")
            expected.append(line.replace("parameters_cap_nom", f"parameters_cap_{cap}"))
        print(f"{name}: {fet} fets, {res} resistors, {cap} capacitors")
        assert sections[name] == expected, name


def hand_unit_length(total_ohm):
    """Return the unit length of the default string for a total at tt, by hand from the kit's model terms."""
    string = probe.STRING
    width, sheet = string["unit_width_um"], string["sheet_ohm"]

    # Wide units see no narrow-width term, and the head takes no temperature term
    effective = width + resistor.BODY_WIDTH_UM
    head = resistor.HEAD_OHM / (effective + resistor.HEAD_WIDTH_UM)
    rise = 27.0 - resistor.TNOM_C
    per_um = sheet / effective * (1 + resistor.TC1 * rise + resistor.TC2 * rise * rise)
    length = (total_ohm / string["units"] - head) / per_um - resistor.BODY_LENGTH_UM
    return round(length / 0.005) * 0.005


@pytest.mark.parametrize("scale", [1, 2, 4])
def test_string_length_matches_hand_calculation(scale):
    string = probe.STRING
    length = probe.string_unit_length(scale)
    expected = hand_unit_length(scale * string["total_ohm"])
    print(f"string x{scale}: {length} um by the probe, {expected:.3f} um by hand")
    assert length == pytest.approx(expected, abs=1e-9)
    assert abs(length / 0.005 - round(length / 0.005)) < 1e-6

    # Land within half a grid step of the wanted total
    width, sheet = string["unit_width_um"], string["sheet_ohm"]
    total = string["units"] * resistor.unit_ohm(width, length, sheet)
    step = string["units"] * (resistor.unit_ohm(width, 0.005, sheet) - resistor.unit_ohm(width, 0.0, sheet))
    assert abs(total - scale * string["total_ohm"]) <= step / 2
    assert f"l={length:g}" in probe.string_unit(scale)
    if scale == 1:
        assert length == string["unit_length_um"]


@pytest.mark.parametrize("text", ["3", "two", "2,2", "", "1,0"], ids=["three", "word", "twice", "empty", "zero"])
def test_bad_string_scale_is_refused(text):
    print(f"checking that string scale {text!r} is refused")
    with pytest.raises(ValueError):
        probe.parse_scales(text)
    with pytest.raises(SystemExit):
        probe.main(["--candidates", "fvf_ab", "--string-scale", text, "--events", "none"])
    with pytest.raises(ValueError):
        probe.string_unit_length(3)


def test_string_scales_are_read_in_order():
    print("checking a list of string scales")
    assert probe.parse_scales("4,1,2") == [4, 1, 2]


def test_decks_use_the_section_set_point_and_string():
    print("checking the deck of ss_hot_vr_p_high with the string at four times")
    text = probe.step_deck("fvf_mirror_cascode", "ss_hot_vr_p_high", probe.LIBRARY, "table.txt", 4)[0]
    assert f".lib {probe.CORNER_LIBRARY} ss_hot" in text.splitlines()
    assert ".temp 125" in text.splitlines()
    assert "vol='1e6 * (0.6 - v(vr_p_s150))'" in text
    assert "v(vr_p_s150)=0.6" in text
    assert "dc 1.62" in text
    assert text.count(probe.string_unit(4)) == len(probe.EVENT_PF) * probe.STRING_UNITS
    assert "ss_hot_vr_p_high" not in text.split("\n", 1)[1]


class Stop(Exception):
    pass


@pytest.mark.parametrize("name, section", [("ss_cold", "ss_hot"), ("ff_hot", "ff_cold"), ("ss_hot_vr_p_high", "ss_hot")])
def test_event_run_hands_over_the_section(monkeypatch, name, section):
    print(f"checking that the events of {name} run on section {section}")
    seen = {}

    def deck(events, circuit, corner, nodes, temperature):
        seen.update(corner=corner, temperature=temperature, circuit="\n".join(circuit))
        raise Stop

    monkeypatch.setattr(probe.charge_probe, "deck", deck)
    with pytest.raises(Stop):
        probe.event_run("fvf_ab", name, probe.LIBRARY, "unused", None, 2, {}, "events", 150.0, True)
    case = probe.condition(name)
    assert seen["corner"] == section
    assert seen["temperature"] == case.temp_c
    assert f"({case.vr_p_v:g} - v(vr_p))" in seen["circuit"]
    assert probe.string_unit(2) in seen["circuit"]


def test_events_at_a_section_without_charge_probe_corner_are_refused(tmp_path):
    print("checking that event runs at ss_passives_low stop before any run")
    (tmp_path / "events.json").write_text("{}")
    with pytest.raises(SystemExit, match="no corner 'ss_low'"):
        probe.main(["--candidates", "fvf_ab", "--conditions", "ss_passives_low", "--events", str(tmp_path)])


def fake_figures(margins=(61.0, 55.5, 52.25, 49.0, 47.125), step=True):
    """Return small-signal and step figures of one run."""
    figures = {"buffer_ua": 118.51534, "string_ua": 50.0123456, "fit_rs_ohm": 17.0618371, "fit_l_nh": 45.10363001,
               "follower_vds_v": 0.42, "supply_ua": 168.5}
    for picofarads, margin in zip(probe.LOOP_PF, margins):
        figures[f"loop_{picofarads:g}pf_margin_deg"] = margin
    if step:
        figures.update(step_150pf_peak_uv=-216.262, step_150pf_final_uv=-165.024, step_150pf_settle_ns=11.75)
    return figures


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_fit_row_takes_the_least_margin_in_both_orders(order):
    print("checking the least margin over the loads in either order")
    margins = (44.1234567, 58.0, 60.0, 62.0, 70.0)[::order]
    row = probe.fit_row("fvf_ab", "tt", 1, fake_figures(margins))
    assert row["least_margin_deg"] == 44.1235
    assert [row[f"margin_{picofarads:g}pf_deg"] for picofarads in probe.LOOP_PF] == [probe.significant(m) for m in margins]


def write_case(tmp_path):
    """Write a fits file of two fits and a failure, and return its path, rows and failures."""
    rows = [
        probe.fit_row("fvf_ab", "tt", 1, fake_figures()),
        probe.fit_row("fvf_mirror", "ss_hot", 4, fake_figures(step=False)),
    ]
    failures = [{"candidate": "fvf_ab", "condition": "ss_hot_vr_p_high", "string_scale": 1, "run": "small_signal",
                 "message": 'fvf_ab at ss_hot_vr_p_high: VG is "1.7" V\nsecond line \\ end'}]
    path = tmp_path / "fits.toml"
    probe.write_fits(path, rows, failures, "python benches/studies/buffer_probe.py --fits fits.toml")
    return path, rows, failures


def test_fits_file_is_written_and_read_back(tmp_path):
    print("writing a fits file and reading it back")
    path, rows, failures = write_case(tmp_path)
    text = path.read_text()
    print(text)
    head = text.splitlines()[:3]
    assert head[1].startswith("# Generated by benches/studies/buffer_probe.py")
    assert head[2] == "# Command: python benches/studies/buffer_probe.py --fits fits.toml"
    assert "fit_rs_ohm = 17.0618\n" in text
    assert "temp_c = 27.0\n" in text and "string_scale = 4\n" in text
    assert "step_150pf_settle_ns = 11.75\n" in text
    read = probe.read_fits(path)
    assert read["fit"] == rows
    assert read["failure"] == failures
    assert "step_150pf_peak_uv" not in read["fit"][1]
    assert read["fit"][0]["string_ua"] == 50.0123
    assert read["fit"][1]["string_unit_length_um"] == probe.string_unit_length(4)


def mutate(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize(
    "change",
    [
        lambda text: mutate(text, "fit_rs_ohm = 17.0618\n", ""),
        lambda text: mutate(text, "fit_rs_ohm = 17.0618", "fit_rs_ohm = 17,0618"),
        lambda text: mutate(text, "fit_rs_ohm = 17.0618", 'fit_rs_ohm = "17.0618"'),
        lambda text: mutate(text, "fit_rs_ohm = 17.0618", "fit_rs_ohm = nan"),
        lambda text: mutate(text, "fit_rs_ohm = 17.0618", "fit_rs_ohm = true"),
        lambda text: mutate(text, "fit_rs_ohm = 17.0618", "fit_rs_ohm = 17.0618\nfit_c_pf = 1.0"),
        lambda text: mutate(text, "string_scale = 4", "string_scale = 3"),
        lambda text: mutate(text, "string_scale = 4", "string_scale = 4.0"),
        lambda text: mutate(text, 'condition = "tt"', 'condition = "no_such_condition"'),
        lambda text: mutate(text, 'section = "tt"', 'section = "ss_hot"'),
        lambda text: mutate(text, "vr_p_v = 0.55", "vr_p_v = 0.6"),
        lambda text: mutate(text, 'candidate = "fvf_ab"', 'candidate = ""'),
        lambda text: mutate(text, "least_margin_deg = 47.125", "least_margin_deg = 49.0"),
        lambda text: mutate(text, "step_150pf_settle_ns = 11.75\n", ""),
        lambda text: mutate(text, 'candidate = "fvf_mirror"', 'candidate = "fvf_ab"').replace('condition = "ss_hot"', 'condition = "tt"').replace('section = "ss_hot"', 'section = "tt"').replace("vdd_v = 1.62", "vdd_v = 1.8").replace("temp_c = 125.0", "temp_c = 27.0").replace("string_scale = 4", "string_scale = 1"),
        lambda text: mutate(text, 'run = "small_signal"\n', ""),
        lambda text: text + "\n[summary]\nnote = 1\n",
        lambda text: text.split("[[failure]]")[0].replace("[[fit]]", "[[fitting]]"),
        lambda text: mutate(text, "[[fit]]", "[[fit"),
    ],
    ids=["missing field", "garbled number", "quoted number", "nan", "boolean", "unknown field", "scale three",
         "scale float", "unknown condition", "wrong section", "wrong set point", "empty candidate",
         "wrong least margin", "partial step", "repeated fit", "failure without run", "unknown table", "no fit",
         "not toml"],
)
def test_bad_fits_file_is_refused(tmp_path, change):
    path, _, _ = write_case(tmp_path)
    path.write_text(change(path.read_text()))
    print("checking that a changed fits file is refused")
    with pytest.raises(ValueError) as refused:
        probe.read_fits(path)
    print(refused.value)


def test_missing_fits_file_is_refused(tmp_path):
    print("checking that a missing fits file is refused")
    with pytest.raises(ValueError, match="does not exist"):
        probe.read_fits(tmp_path / "none.toml")


def test_runner_writes_fits_and_keeps_failures(tmp_path, monkeypatch):
    print("running the runner on stand-in runs, one of which fails its operating point")

    def small_signal(candidate, name, library, folder, core, scale):
        if name == "ss_hot_vr_p_high":
            raise ValueError(f"{candidate} at {name}: VG is 1.7 V, outside the supplies 0 to 1.62 V")
        return fake_figures(step=False)

    def step(candidate, name, library, folder, core, scale):
        return {key: value for key, value in fake_figures().items() if key.startswith("step_")}

    monkeypatch.setattr(probe, "small_signal", small_signal)
    monkeypatch.setattr(probe, "step", step)
    fits = tmp_path / "fits.toml"
    arguments = ["--candidates", "fvf_ab", "--conditions", "tt,ss_hot_vr_p_high", "--string-scale", "1,2",
                 "--events", "none", "--cores", "2", "--folder", str(tmp_path / "runs"), "--fits", str(fits)]
    with pytest.raises(SystemExit, match="2 of 8 runs failed"):
        probe.main(arguments)
    read = probe.read_fits(fits)
    assert [(row["condition"], row["string_scale"]) for row in read["fit"]] == [("tt", 1), ("tt", 2)]
    assert all(row["step_150pf_settle_ns"] == 11.75 for row in read["fit"])
    assert [(entry["condition"], entry["string_scale"], entry["run"]) for entry in read["failure"]] == [
        ("ss_hot_vr_p_high", 1, "small_signal"), ("ss_hot_vr_p_high", 2, "small_signal")]
    assert "VG is 1.7 V" in read["failure"][0]["message"]
    assert fits.read_text().splitlines()[2].endswith(" ".join(probe.recorded(arguments)))
    assert "--folder" not in fits.read_text() and "--cores" not in fits.read_text()

    # Pass with every run through, and print the summaries
    fits.unlink()
    probe.main([*arguments[:3], "tt", *arguments[4:]])
    assert len(probe.read_fits(fits)["fit"]) == 2


@pytest.mark.parametrize("name, scale", [("tt", 2), ("ss_hot_vr_p_high", 4), ("ss_passives_low", 1)])
def test_ideal_buffer_holds_the_set_point_on_the_scaled_string(tmp_path, ideal_library, name, scale):
    print(f"running the ideal R-C at {name} with the string at x{scale} in ngspice")
    figures = probe.small_signal("ideal_rc", name, ideal_library, tmp_path, None, scale)
    case = probe.condition(name)
    string_ohm = figures["vr_p_v"] / (figures["string_ua"] * 1e-6)
    print(f"VR_P {figures['vr_p_v']:.5f} V, string {string_ohm:.0f} ohm")
    assert figures["vr_p_v"] == pytest.approx(case.vr_p_v, abs=probe.VR_P_TOLERANCE_V)

    # Compare the string with the hand figure of the section's resistors, which ss_low shares with ff_cold
    corner = resistor.CORNERS[{"tt": "tt", "ss_hot": "ss_hot", "ss_low": "ff_cold"}[case.section]]
    corner = resistor.Corner(corner.name, corner.sheet_shift_ohm, corner.head_scale, corner.width_shift_um, case.temp_c)
    string = probe.STRING
    hand = string["units"] * resistor.unit_ohm(string["unit_width_um"], probe.string_unit_length(scale), string["sheet_ohm"], corner)
    assert string_ohm == pytest.approx(hand, rel=0.01)


def test_recorded_command_leaves_out_the_folder_and_cores():
    argv = ["--candidates", "fvf_ab", "--folder", "/scratch/run", "--cores=2,3", "--fits", "out.toml", "--cores", "4"]
    assert probe.recorded(argv) == ["--candidates", "fvf_ab", "--fits", "out.toml"]
