"""Switch-level reference deck"""

import argparse
import math
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from vibrix.sizing import dac as sizing, reference_charge
from vibrix import spec as specs

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge_probe  # noqa: E402

# Conversion timing of the plan, section Timing of one bit slot
PERIOD_S = 50e-9
SAMPLING_S = 20e-9
CONVERSIONS = 2

# Edges of the switch controls
# An opening switch crosses its threshold BREAK_S before a closing one, so that no two references short.
# A closing switch crosses at the event time itself, where the bookkeeping puts the charge.
BREAK_S = 20e-12
EDGE_S = 10e-12

# Every switch of the deck, ideal
# 30 ohm gives the largest group, B6 at 1.27 pF, a time constant of 38 ps, so that the 0.6 ns connecting phase
# spans 16 of them and the 1.5 ns averaging phase 39, while the charge still leaves the reference within a
# few tens of ps of its event, against the 6 ns of 40 ohm with 150 pF.
ON_OHM = 30.0
OFF_OHM = 1e12

# Read the sampling edge of the second conversion this long after it, before the first phase opens anything
SAMPLE_READ_S = 0.2e-9

# Stop this long after the last slot end
TAIL_S = 0.5e-9

# Transient settings
# Tighten reltol to 1e-7, since the figures are microvolts on nodes near 1 V. Going to 1e-9 with a 5 ps step
# moves no slot figure by more than 1e-6 LSB.
STEP_S = 10e-12
MAX_STEP_S = 20e-12
OPTIONS = "reltol=1e-7 abstol=1e-15 vntol=1e-10 chgtol=1e-20 method=gear maxord=2"

# Copies of the array in the deck: under test, and on ideal references
COPIES = ("a", "b")

# Decisions as written on the command line, first decision first
SIGNS = {"+": 1, "-": -1}

# Patterns of figures, paths and ngspice errors
PATH = re.compile(r"[+-]{3,}")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class SwitchLevelError(ValueError):
    """Input, deck or run that gives no switch-level figure"""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def decisions_of(path, count):
    """Return the decisions of a path of + and -, or raise"""
    if not isinstance(path, str) or len(path) != count or any(sign not in SIGNS for sign in path):
        raise SwitchLevelError(f"a path is {count} characters of + and -, got {path!r}")
    return [SIGNS[sign] for sign in path]


def check_number(value, name, zero=False):
    """Return a finite positive number as a float, or zero where allowed, or raise"""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SwitchLevelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        bound = "zero or more" if zero else "positive"
        raise SwitchLevelError(f"{name} must be finite and {bound}, got {value}")
    return float(value)


def schedule(dac, paths):
    """Return the switch events of the conversions as (time, state, sampling), the first at t = 0"""
    if len(paths) != CONVERSIONS:
        raise SwitchLevelError(f"expected {CONVERSIONS} paths, got {len(paths)}")
    events = []
    for conversion, path in enumerate(paths):
        decisions = decisions_of(path, len(dac.steps))
        start = conversion * PERIOD_S

        # Reset and sample, then release the top plates
        events.append((start, dac.reset, True))
        events.append((start + SAMPLING_S, dac.reset, False))

        # Step through the phases of each slot
        state = dac.reset
        for number in range(len(dac.steps)):
            phases = dac.phases(state, number, decisions)
            slot = start + SAMPLING_S + number * reference_charge.SLOT_S
            for offset, state in zip(reference_charge.PHASE_TIMES[len(phases)], phases):
                events.append((slot + offset, state, False))
    return events


def slot_ends(dac):
    """Return the slot ends of the last conversion, s"""
    start = (CONVERSIONS - 1) * PERIOD_S + SAMPLING_S
    return [start + k * reference_charge.SLOT_S for k in range(1, len(dac.steps) + 1)]


def switch_name(entry):
    """Return the name of the switch of a tie or a link"""
    plate, other = entry
    other = other if isinstance(other, str) else "_".join(other)
    return "_".join(plate + (other,)).lower()


def plate_node(copy, plate):
    return f"{copy}_{'_'.join(plate)}".lower()


def reference_node(copy, reference):
    return "0" if reference == "VSS" else f"{copy}_{reference}".lower()


def top_node(copy, dac, plate):
    return f"{copy}_tp" if dac.side[dac.index[plate]] == 0 else f"{copy}_tn"


def controls(events):
    """Return the switches of the events, each with its PWL points of time and level"""
    entries = sorted({entry for _, state, _ in events for entry in state}, key=switch_name)
    levels = {switch_name(entry): [(time, entry in state) for time, state, _ in events] for entry in entries}
    levels["sample"] = [(time, sampling) for time, _, sampling in events]

    # Ramp each change about its crossing, the opening ones BREAK_S early
    waves = {}
    for name, changes in levels.items():
        points = [(0.0, float(changes[0][1]))]
        for (_, before), (moment, after) in zip(changes, changes[1:]):
            if before == after:
                continue
            crossing = moment - BREAK_S if before else moment
            points += [(crossing - EDGE_S / 2, float(before)), (crossing + EDGE_S / 2, float(after))]
        waves[name] = points
    return entries, waves


def levels_dc(dac, resistance, taps, string_ohm):
    """Return the level of each reference of the array under test at t = 0, the string loading R, V"""
    vr_p = dac.references["VR_P"]
    if taps == "ideal":
        return {"VR_P": vr_p, "VR_CM": dac.references["VR_CM"], "VR_AD": dac.references["VR_AD"]}

    # Take the string's own load on R and its taps
    string = dac.spec["string"]
    top = vr_p * string_ohm / (string_ohm + resistance)
    return {"VR_P": top, "VR_CM": top * string["vr_cm_tap"] / string["units"],
            "VR_AD": top * string["vr_ad_tap"] / string["units"]}


def figure_names(dac, taps):
    """Return the names of the figures that a deck prints"""
    references = ("vr_p",) if taps == "ideal" else ("vr_p", "vr_cm", "vr_ad")
    names = ["sample_lsb"] + [f"{reference}_sample" for reference in references]
    for k in range(1, len(dac.steps) + 1):
        names.append(f"slot{k}_lsb")
        names += [f"{reference}_slot{k}" for reference in references]
    return tuple(names)


def deck(paths, resistance, capacitance, taps="ideal", string_ohm=None, tap_capacitance=20e-12, spec=None):
    """Return the deck text of two conversions of the array under test and of its ideal copy"""
    spec = specs.default if spec is None else spec
    dac = sizing.Dac(spec)
    resistance = check_number(resistance, "VR_P output resistance", zero=True)
    capacitance = check_number(capacitance, "VR_P decoupling")
    if taps not in ("ideal", "string"):
        raise SwitchLevelError(f"taps are 'ideal' or 'string', got {taps!r}")
    string_ohm = spec["string"]["total_ohm"] if string_ohm is None else string_ohm
    string_ohm = check_number(string_ohm, "string resistance")
    tap_capacitance = check_number(tap_capacitance, "tap decoupling")

    fraction = spec["parasitic"]["top_plate_max"]
    plates, parasitic = dac.capacitances(fraction)
    lsb = dac.lsb(fraction)
    events = schedule(dac, paths)
    entries, waves = controls(events)
    dc = levels_dc(dac, resistance, taps, string_ohm)
    common = spec["input"]["common_mode"]
    ends = slot_ends(dac)
    stop = ends[-1] + TAIL_S

    lines = [
        "* Switch-level reference deck",
        f"* paths {paths[0]} then {paths[1]}, VR_P behind {resistance:g} ohm with {capacitance * 1e12:g} pF, "
        f"taps {taps}",
        "* Written by benches/studies/switch_level.py",
        "",
        "* Switch of every tie and link",
        f".model hold sw vt=0.5 vh=0 ron={ON_OHM:g} roff={OFF_OHM:g}",
        "",
        "* Inputs at the common mode",
        f"Vinput_p vip 0 dc {common!r}",
        f"Vinput_n vin 0 dc {common!r}",
        "",
        "* VR_P of the array under test",
    ]

    # Put VR_P behind R, or on the source itself when R is zero
    if resistance > 0:
        lines += [f"Vbuffer a_vr_p_source 0 dc {dac.references['VR_P']!r}",
                  f"Rbuffer a_vr_p_source a_vr_p {resistance!r}"]
    else:
        lines.append(f"Vbuffer a_vr_p 0 dc {dac.references['VR_P']!r}")
    lines += [f"Cdecoupling a_vr_p 0 {capacitance!r}", ""]

    # Tap VR_CM and VR_AD
    if taps == "ideal":
        lines += ["* Taps of the array under test, ideal",
                  f"Vtap_cm a_vr_cm 0 dc {dc['VR_CM']!r}",
                  f"Vtap_ad a_vr_ad 0 dc {dc['VR_AD']!r}", ""]
    else:
        string = spec["string"]
        names = {string["vr_ad_tap"]: "a_vr_ad", string["vr_cm_tap"]: "a_vr_cm"}
        nodes = ["0"] + [names.get(k, f"a_string_{k}") for k in range(1, string["units"])] + ["a_vr_p"]
        lines.append(f"* String of {string['units']} units from VR_P to VSS, taps decoupled")
        for k in range(string["units"]):
            lines.append(f"Rstring_{k + 1} {nodes[k + 1]} {nodes[k]} {string_ohm / string['units']!r}")
        lines += [f"Ctap_cm a_vr_cm 0 {tap_capacitance!r}", f"Ctap_ad a_vr_ad 0 {tap_capacitance!r}", ""]

    # Hold the ideal copy at the same DC levels
    lines += ["* References of the ideal copy"]
    lines += [f"Videal_{name[3:].lower()} {reference_node('b', name)} 0 dc {dc[name]!r}" for name in ("VR_P", "VR_CM", "VR_AD")]
    lines.append("")

    # Draw both copies of the array
    for copy, title in zip(COPIES, ("Array under test", "Ideal copy")):
        lines.append(f"* {title}")
        for plate, value in zip(dac.plates, plates):
            lines.append(f"C{plate_node(copy, plate)} {plate_node(copy, plate)} {top_node(copy, dac, plate)} {float(value)!r}")
        lines += [f"C{copy}_tp_parasitic {copy}_tp 0 {float(parasitic[0])!r}",
                  f"C{copy}_tn_parasitic {copy}_tn 0 {float(parasitic[1])!r}",
                  f"S{copy}_sample_p {copy}_tp vip control_sample 0 hold",
                  f"S{copy}_sample_n {copy}_tn vin control_sample 0 hold"]
        for entry in entries:
            plate, other = entry
            far = reference_node(copy, other) if isinstance(other, str) else plate_node(copy, other)
            name = switch_name(entry)
            lines.append(f"S{copy}_{name} {plate_node(copy, plate)} {far} control_{name} 0 hold")
        lines.append("")

    # Drive every switch of both copies from one control
    lines.append("* Controls, 1 V closes")
    for name, points in waves.items():
        text = " ".join(f"{moment * 1e12:.3f}p {level:g}" for moment, level in points)
        lines.append(f"Vcontrol_{name} control_{name} 0 pwl({text})")
    lines.append("")

    # Measure at the sampling edge and the slot ends of the second conversion
    references = ("vr_p",) if taps == "ideal" else ("vr_p", "vr_cm", "vr_ad")
    reads = [("sample", (CONVERSIONS - 1) * PERIOD_S + SAMPLING_S + SAMPLE_READ_S)]
    reads += [(f"slot{k}", moment) for k, moment in enumerate(ends, start=1)]
    control = [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"option {OPTIONS}",
        f"tran {STEP_S * 1e12:g}p {stop * 1e12:.3f}p 0 {MAX_STEP_S * 1e12:g}p",
        "",
        "* Take the differential error and each reference's error",
        "let error = v(a_tp) - v(a_tn) - v(b_tp) + v(b_tn)",
    ]
    control += [f"let {reference}_error = v(a_{reference}) - v(b_{reference})" for reference in references]
    for label, moment in reads:
        control += ["", f"* Read at {moment * 1e9:.3f} ns",
                    f"meas tran {label}_read find error at={moment * 1e12:.3f}p",
                    f"let {label}_lsb = {label}_read / {float(lsb)!r}",
                    f"print {label}_lsb"]
        for reference in references:
            figure = f"{reference}_{label}"
            control += [f"meas tran {figure}_read find {reference}_error at={moment * 1e12:.3f}p",
                        f"let {figure} = {figure}_read", f"print {figure}"]
    control += ["", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines + control)


def parse_figures(text, names):
    """Return the named figures of a run; raise if any is missing, repeated or not a number"""
    try:
        return charge_probe.parse_figures(text, names)
    except ValueError as error:
        raise SwitchLevelError(str(error)) from None


def simulate(text, names, workdir, core=None):
    """Run one deck with ngspice on one thread and return its figures"""
    path = Path(workdir) / "switch_level.sp"
    path.write_text(text)
    command = ["ngspice", "-b", "-n", str(path)]
    if core is not None:
        if isinstance(core, bool) or not isinstance(core, int) or core < 0:
            raise SwitchLevelError(f"core must be a whole number of at least 0, got {core!r}")
        command = ["taskset", "-c", str(core)] + command

    # Run without any .spiceinit, and refuse any error line even when ngspice exits with 0
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    tail = f"{result.stdout[-2000:]}{result.stderr[-2000:]}"
    if result.returncode != 0:
        raise SwitchLevelError(f"ngspice failed with exit {result.returncode}:\n{tail}")
    errors = [line for line in (result.stdout + "\n" + result.stderr).splitlines() if ERROR.match(line)]
    if errors:
        raise SwitchLevelError("ngspice reported errors:\n" + "\n".join(errors[:10]))
    return parse_figures(result.stdout, names)


def run(paths, R, C, taps="ideal", core=None, string_ohm=None, tap_capacitance=20e-12, spec=None):
    """Return the figures of one pair of paths with VR_P behind R ohm and C farad"""
    spec = specs.default if spec is None else spec
    text = deck(paths, R, C, taps, string_ohm, tap_capacitance, spec)
    names = figure_names(sizing.Dac(spec), taps)
    with tempfile.TemporaryDirectory(prefix="switch_level_") as workdir:
        return simulate(text, names, workdir, core)


def largest(figures, count):
    """Return the slot of the largest slot-end error in magnitude and its signed value, the earliest on a tie"""
    values = [figures[f"slot{k}_lsb"] for k in range(1, count + 1)]
    slot = max(range(count), key=lambda k: (abs(values[k]), -k))
    return slot + 1, values[slot]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Switch-level deck of the array on a first-order VR_P")
    parser.add_argument("--paths", nargs=2, required=True, metavar="PATH",
                        help="decisions of the first and second conversion, + and -, first decision first")
    parser.add_argument("--ohm", type=float, required=True, help="VR_P output resistance, 0 for an ideal VR_P")
    parser.add_argument("--pf", type=float, required=True, help="VR_P decoupling, pF")
    parser.add_argument("--taps", choices=("ideal", "string"), default="ideal")
    parser.add_argument("--string-ohm", type=float, default=None, help="string resistance, default the spec's")
    parser.add_argument("--tap-pf", type=float, default=20.0, help="decoupling of each tap, pF")
    parser.add_argument("--core", type=int, default=None, help="CPU core for ngspice")

    # Shield the paths from argparse, which reads a leading - as an option
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parser.parse_args([f" {item}" if PATH.fullmatch(item) else item for item in arguments])
    options.paths = [path.strip() for path in options.paths]

    # Run the deck
    progress(f"running {options.paths[0]} then {options.paths[1]}, {options.ohm:g} ohm, {options.pf:g} pF, "
             f"taps {options.taps}")
    began = time.monotonic()
    try:
        figures = run(tuple(options.paths), options.ohm, options.pf * 1e-12, options.taps, options.core,
                      options.string_ohm, options.tap_pf * 1e-12)
    except (SwitchLevelError, sizing.SizingError) as error:
        raise SystemExit(f"error: {error}") from None
    progress(f"ngspice took {time.monotonic() - began:.1f} s")

    # Print the figures and the largest slot-end error
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    slot, value = largest(figures, len(sizing.Dac(specs.default).steps))
    print(f"worst_slot = {slot}")
    print(f"worst_lsb = {value:.6g}")


if __name__ == "__main__":
    main()
