"""Reference charge probe"""

import argparse
import copy
import hashlib
import json
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIBRARY = HERE / "reference_corners.lib"

# Corners: section of the study library, supply, temperature
CORNERS = {
    "tt": (1.8, 27.0),
    "ss_hot": (1.62, 125.0),
    "ff_cold": (1.98, -40.0),
}

REFERENCES = ("VR_P", "VR_CM", "VR_AD")
SLOTS = 10
DEFAULT_NODES = {"VR_P": "vr_p", "VR_CM": "vr_cm", "VR_AD": "vr_ad"}

# Run a little past the last slot end
TAIL_S = 0.5e-9

# Give each pulse edges of a tenth of its width, so that the solver sees no step
EDGE_FRACTION = 0.1

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MEASURE = re.compile(r"^\s*meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)\s", re.IGNORECASE | re.MULTILINE)
ECHO = re.compile(r"^\s*echo\s+\"?([A-Za-z_]\w*)\s*=\s*\$&", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

# Catch a transient that ngspice gives up on. It prints these lines, keeps the
# points before the abort, and still exits with 0, so a measurement before
# the abort reads as valid.
ABORT = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)

# Read the kit's devices in the compatibility mode that its own ngspice start-up
# file sets, as signoff does. In ngspice's default mode a device of several
# fingers reads other model parameters, and the chosen buffer's supply at tt
# read 170 uA instead of 147 uA.
KIT_MODE = ("-D", "ngbehavior=hsa")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def _number(value, where):
    """Return a finite float or raise ValueError naming the field."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{where} is not finite: {value!r}")
    return number


def _field(mapping, key, where):
    """Return one field of a mapping or raise ValueError naming it."""
    if not isinstance(mapping, dict):
        raise ValueError(f"{where} is not an object")
    if key not in mapping:
        raise ValueError(f"{where} has no field {key!r}")
    return mapping[key]


def _numbers(values, where, count=None):
    """Return a list of finite floats, of a given count if one is given."""
    if not isinstance(values, list):
        raise ValueError(f"{where} is not a list")
    if count is not None and len(values) != count:
        raise ValueError(f"{where} has {len(values)} values, not {count}")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def load_events(source):
    """Return a checked copy of a charge-event file, from a path or a dict."""
    # Read the file
    if isinstance(source, dict):
        events = copy.deepcopy(source)
        origin = "events"
    else:
        origin = str(source)
        try:
            events = json.loads(Path(source).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"{origin}: cannot read the event file: {error}") from None
    if not isinstance(events, dict):
        raise ValueError(f"{origin}: the event file is not a JSON object")

    try:
        # Check the header
        generator = _field(events, "generator", "events")
        if not isinstance(generator, str) or not generator.strip():
            raise ValueError("generator is not a non-empty string")
        paths = _field(events, "paths", "events")
        if not isinstance(paths, list) or len(paths) != 2:
            raise ValueError("paths is not a list of two decision paths")
        for index, path in enumerate(paths):
            if not isinstance(path, str) or not path or set(path) - {"+", "-"}:
                raise ValueError(f"paths[{index}] is not a string of + and -: {path!r}")

        # Check the slot ends
        slot_ends = _numbers(_field(events, "slot_ends_s", "events"), "slot_ends_s", SLOTS)
        if slot_ends[0] <= 0:
            raise ValueError("slot_ends_s[0] is not after t = 0")
        for index in range(1, SLOTS):
            if slot_ends[index] <= slot_ends[index - 1]:
                raise ValueError(f"slot_ends_s[{index}] does not follow slot_ends_s[{index - 1}]")
        events["slot_ends_s"] = slot_ends
        stop = slot_ends[-1]

        # Check the LSB
        lsb = _number(_field(events, "lsb_v", "events"), "lsb_v")
        if lsb <= 0:
            raise ValueError(f"lsb_v is not positive: {lsb!r}")
        events["lsb_v"] = lsb

        # Check each reference
        references = _field(events, "references", "events")
        if not isinstance(references, dict):
            raise ValueError("references is not an object")
        for name in REFERENCES:
            entry = _field(references, name, "references")
            where = f"references.{name}"
            pulses = _field(entry, "pulses", where)
            if not isinstance(pulses, list):
                raise ValueError(f"{where}.pulses is not a list")
            checked = []
            for index, pulse in enumerate(pulses):
                pulse_where = f"{where}.pulses[{index}]"
                if not isinstance(pulse, list) or len(pulse) != 2:
                    raise ValueError(f"{pulse_where} is not a [time, charge] pair")
                time = _number(pulse[0], f"{pulse_where} time")
                charge = _number(pulse[1], f"{pulse_where} charge")
                if not 0 <= time < stop:
                    raise ValueError(f"{pulse_where} time {time:g} s lies outside the run (0 to {stop:g} s)")
                if checked and time <= checked[-1][0]:
                    raise ValueError(f"{pulse_where} time {time:g} s does not follow the pulse before it")
                checked.append([time, charge])
            entry["pulses"] = checked
            entry["coupling"] = _numbers(_field(entry, "coupling", where), f"{where}.coupling", SLOTS)

        # Check the reset
        reset = _field(events, "reset", "events")
        time = _number(_field(reset, "time_s", "reset"), "reset.time_s")
        if not 0 <= time < slot_ends[0]:
            raise ValueError(f"reset.time_s {time:g} s does not lie before the first slot end")
        reset["time_s"] = time
        capacitance = _number(_field(reset, "capacitance_f", "reset"), "reset.capacitance_f")
        if capacitance < 0:
            raise ValueError(f"reset.capacitance_f is negative: {capacitance!r}")
        reset["capacitance_f"] = capacitance
        charges = _field(reset, "charges_c", "reset")
        for name in REFERENCES:
            charges[name] = _number(_field(charges, name, "reset.charges_c"), f"reset.charges_c.{name}")
    except ValueError as error:
        raise ValueError(f"{origin}: {error}") from None
    return events


def _trapezoid(time, start, width, edge, height):
    """Return the value of one pulse with linear edges at a time."""
    if time <= start or time >= start + width:
        return 0.0
    if time < start + edge:
        return height * (time - start) / edge
    if time > start + width - edge:
        return height * (start + width - time) / edge
    return height


def pulse_current(pulses, width_s):
    """Return the breakpoints (time, current) of the summed pulses of one reference."""
    # Scale the height so that each trapezoid inside its width carries the charge
    edge = width_s * EDGE_FRACTION
    shapes = [(time, charge / (width_s - edge)) for time, charge in pulses if charge != 0]

    # Evaluate the sum at every corner of every trapezoid
    times = sorted({0.0} | {time + offset for time, _ in shapes for offset in (0.0, edge, width_s - edge, width_s)})
    return [(time, sum(_trapezoid(time, start, width_s, edge, height) for start, height in shapes)) for time in times]


def pulse_lines(events, nodes, width_s=0.2e-9, references=REFERENCES, reset=True):
    """Return one PWL current source per reference that draws its charge from its node."""
    if not width_s > 0:
        raise ValueError(f"pulse width is not positive: {width_s!r}")
    lines = []
    for name in references:
        if name not in nodes:
            raise ValueError(f"no node given for {name}")
        pulses = list(events["references"][name]["pulses"])

        # Add the reset charge
        if reset:
            pulses.append([events["reset"]["time_s"], events["reset"]["charges_c"][name]])
        points = pulse_current(sorted(pulses), width_s)

        # Write the source, positive current out of the node
        lines.append(f"* Charge of {name}")
        lines.append(f"Icharge_{name.lower()} {nodes[name]} 0 pwl(")
        lines.extend(f"+ {time:.12g} {current:.12g}" for time, current in points)
        lines.append("+ )")
    return lines


def figure_name(reference, slot=None):
    """Return the figure name of a reference at t = 0 or at a slot end."""
    return f"{reference.lower()}_0" if slot is None else f"{reference.lower()}_slot{slot}"


def deck(events, circuit_lines, corner, nodes, temperature, extra_lines=(), step_s=20e-12):
    """Return an ngspice deck that measures each node at t = 0 and at each slot end."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the study library has {', '.join(CORNERS)}")
    if isinstance(circuit_lines, str):
        circuit_lines = circuit_lines.splitlines()
    if isinstance(extra_lines, str):
        extra_lines = extra_lines.splitlines()
    references = [name for name in REFERENCES if name in nodes]
    unknown = sorted(set(nodes) - set(REFERENCES))
    if unknown:
        raise ValueError(f"unknown references in nodes: {', '.join(unknown)}")
    stop = events["slot_ends_s"][-1] + TAIL_S

    # Write the netlist
    lines = [
        f"* Reference charge probe at {corner}, {temperature:g} C",
        f".lib {LIBRARY} {corner}",
        # Tighten the tolerances, because the errors are a few mV on a few hundred mV
        f".options temp={temperature:g} reltol=1e-5 vntol=1e-9 abstol=1e-14",
        "",
        *circuit_lines,
        "",
        *pulse_lines(events, nodes, references=references),
        "",
        *extra_lines,
        "",
        f".tran {step_s:.6g} {stop:.12g} 0 {step_s:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
    ]

    # Measure each node at t = 0 and at each slot end
    for name in references:
        lines.append(f"meas tran {figure_name(name)} find v({nodes[name]}) at=0")
        for slot, time in enumerate(events["slot_ends_s"], start=1):
            lines.append(f"meas tran {figure_name(name, slot)} find v({nodes[name]}) at={time:.12g}")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def expected_names(deck_text):
    """Return the figures that a deck prints, from its meas and echo lines."""
    names = MEASURE.findall(deck_text) + ECHO.findall(deck_text)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError("the deck prints these figures twice: " + ", ".join(repeated))
    return names


def parse_figures(text, names):
    """Return the named figures of a run; raise ValueError if any is missing, repeated or bad."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value!r}")
        figures[name] = number

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    return figures


def aborted(output):
    """Return the lines of ngspice output that report an aborted analysis."""
    return [line.strip() for line in output.splitlines() if ABORT.search(line)]


def run(deck_text, folder, core=None, names=None):
    """Run one deck with ngspice and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if names is None:
        names = expected_names(deck_text)
    if not names:
        raise ValueError("the deck prints no figure")

    # Name the deck by its text, so that runs in one folder do not collide
    stem = "probe_" + hashlib.sha1(deck_text.encode()).hexdigest()[:12]
    path = folder / f"{stem}.sp"
    path.write_text(deck_text)

    # Run ngspice without any .spiceinit, so that no local setting changes the run
    command = ["ngspice", "-b", "-n", *KIT_MODE, path.name]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} with exit {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    aborts = aborted(result.stdout + result.stderr)
    if aborts:
        raise RuntimeError(f"ngspice aborted the transient of {path}:\n" + "\n".join(aborts[:5]))
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if ERROR.match(line)]
    if errors:
        raise RuntimeError(f"ngspice reported errors on {path}:\n" + "\n".join(errors[:20]))
    try:
        return parse_figures(result.stdout, names)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def errors(events, measured, nodes):
    """Return each reference's error at each slot end, its share in LSB, and the worst total."""
    references = [name for name in REFERENCES if name in nodes]
    lsb = events["lsb_v"]
    slots = []
    for slot, time in enumerate(events["slot_ends_s"], start=1):
        entry = {"slot": slot, "time_s": time, "error_v": {}, "lsb": {}, "total_lsb": 0.0}
        for name in references:
            try:
                error = measured[figure_name(name, slot)] - measured[figure_name(name)]
            except KeyError as missing:
                raise ValueError(f"missing measurement {missing.args[0]}") from None
            share = events["references"][name]["coupling"][slot - 1] * error / lsb
            entry["error_v"][name] = error
            entry["lsb"][name] = share
            entry["total_lsb"] += share
        slots.append(entry)

    # Take the largest magnitude, the first slot on a tie
    worst = slots[0]
    for entry in slots[1:]:
        if abs(entry["total_lsb"]) > abs(worst["total_lsb"]):
            worst = entry
    return {"slots": slots, "worst": {"slot": worst["slot"], "total_lsb": worst["total_lsb"]}}


def report_lines(result, prefix=""):
    """Return the error figures as name = number lines."""
    lines = []
    for entry in result["slots"]:
        slot = entry["slot"]
        for name, error in entry["error_v"].items():
            lines.append(f"{prefix}{name.lower()}_slot{slot}_error_mv = {error * 1e3:.5f}")
            lines.append(f"{prefix}{name.lower()}_slot{slot}_lsb = {entry['lsb'][name]:.5f}")
        lines.append(f"{prefix}total_slot{slot}_lsb = {entry['total_lsb']:.5f}")
    lines.append(f"{prefix}worst_lsb = {result['worst']['total_lsb']:.5f}")
    lines.append(f"{prefix}worst_slot = {result['worst']['slot']}")
    return lines


def parse_nodes(text):
    """Return a reference-to-node map from VR_P=vr_p,... text."""
    nodes = {}
    for item in text.split(","):
        name, equals, node = item.partition("=")
        name, node = name.strip(), node.strip()
        if not equals or name not in REFERENCES or not node:
            raise ValueError(f"bad node map entry {item!r}; write REFERENCE=node with REFERENCE one of {', '.join(REFERENCES)}")
        if name in nodes:
            raise ValueError(f"{name} is mapped twice")
        nodes[name] = node
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a reference circuit with the charges of an event file.")
    parser.add_argument("--events", required=True, help="charge-event file (JSON)")
    parser.add_argument("--circuit", required=True, help="SPICE text of the circuit, without .lib, .tran or .control")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--nodes", default="VR_P=vr_p,VR_CM=vr_cm,VR_AD=vr_ad", help="REFERENCE=node,...")
    parser.add_argument("--temperature", type=float, help="C, the corner's own by default")
    parser.add_argument("--folder", default=None, help="folder for the deck and log, a temporary one by default")
    parser.add_argument("--core", default=None, help="core for taskset")
    arguments = parser.parse_args(argv)

    # Read the inputs
    try:
        events = load_events(arguments.events)
        nodes = parse_nodes(arguments.nodes)
    except ValueError as error:
        raise SystemExit(f"charge_probe: {error}")
    circuit = Path(arguments.circuit).read_text()
    temperature = arguments.temperature if arguments.temperature is not None else CORNERS[arguments.corner][1]

    # Run the deck
    text = deck(events, circuit, arguments.corner, nodes, temperature)
    progress(f"running {arguments.circuit} at {arguments.corner}, {temperature:g} C")
    if arguments.folder:
        measured = run(text, arguments.folder, arguments.core)
    else:
        with tempfile.TemporaryDirectory(prefix="charge_probe_") as folder:
            measured = run(text, folder, arguments.core)

    # Print the figures
    for name, value in measured.items():
        print(f"{name} = {value:.9g}")
    for line in report_lines(errors(events, measured, nodes)):
        print(line)


if __name__ == "__main__":
    main()
