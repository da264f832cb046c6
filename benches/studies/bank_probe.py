"""Compensation bank probe"""

import argparse
import copy
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from vibrix import spec as specs
from vibrix.sizing import compensation
from vibrix.sizing.compensation import CONDITIONS

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import buffer_probe  # noqa: E402
import charge_probe  # noqa: E402

BANK_LIBRARY = HERE / "compensation_bank.sp"
BUFFER_LIBRARY = buffer_probe.LIBRARY
CORNER_LIBRARY = charge_probe.LIBRARY

# Choices of the probe
CANDIDATES = ("fvf_ab", "fvf_mirror")
DECOUPLING_PF = (100.0, 150.0)
STRING_SCALES = buffer_probe.STRING_SCALES
DEFAULT_CONDITIONS = ("tt", "ss_hot", "ff_cold")

# Taps of the spec's string and their decoupling
STRING = specs.default["string"]
BUFFER = specs.default["buffer"]
TAP_HEIGHTS = {"VR_AD": STRING["vr_ad_tap"], "VR_CM": STRING["vr_cm_tap"]}

# Cell kinds: subcircuit, and its two gate ports
# The first port holds the cell in its sampling state and the second closes it.
KINDS = {"sink": ("bank_sink", ("RESET", "SELECT")), "source": ("bank_source", ("CHARGE", "STACK"))}

# Starts of the operating point, tried in this order: plain, then with VR_P at its set point
# With the bank on VR_P the operating point can settle with the follower
# starved (VG hundreds of volts) or the transient can stall on the buffer's
# bias node, and which start avoids it depends on the candidate and the
# condition. Where both starts run, they agree within 0.1 uV.
STARTS = ("plain", "vr_p")

# Break before make, and the edge of every ideal gate driver
BREAK_S = 0.1e-9
EDGE_S = 0.1e-9

# Largest voltage across any two terminals of a bank device, the kit's 1.8 V devices
LIMIT_V = 1.98

# Solver settings, with Gear's method as in the buffer probe
# Keep reltol ten times below the charge probe's. At 1e-5 the operating point
# leaves VG up to 14 uV off, the servo's 1 F holds it there, and VR_P drifts
# by about 10 uV during the run, which is 0.01 LSB.
TOLERANCES = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"
STEP_S = 20e-12

# Cell-charge check: one close and one sampling start, each followed by a settled window
CHECK_CLOSE_S = 2e-9
CHECK_SAMPLING_S = 5e-9
CHECK_STOP_S = 8e-9
CHECK_STEP_S = 5e-12
CHECK_MARGIN_S = 0.05e-9

# Refuse a window whose last 0.5 ns still moves this share of its charge
SETTLE_WINDOW_S = 0.5e-9
SETTLE_SHARE = 1e-3

# Terminals of the kit devices in a cell, in netlist order
TERMINALS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("top", "bottom"),
}

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def condition(name):
    """Return (section, supply, temperature, VR_P) of a condition; raise ValueError if unknown."""
    if name not in CONDITIONS:
        raise ValueError(f"unknown condition {name!r}; the study has {', '.join(CONDITIONS)}")
    section, supply, temperature, vr_p, _ = CONDITIONS[name]
    return section, supply, temperature, vr_p


def _positive(mapping, key, where):
    """Return a positive finite number of a mapping or raise ValueError naming it."""
    value = charge_probe._number(charge_probe._field(mapping, key, where), f"{where}.{key}")
    if value <= 0:
        raise ValueError(f"{where}.{key} is not positive: {value!r}")
    return value


def check_bank(events):
    """Check the bank entry of loaded events in place; raise ValueError if it is missing or bad."""
    stop = events["slot_ends_s"][-1]
    bank = charge_probe._field(events, "bank", "events")
    if not isinstance(bank, dict):
        raise ValueError("bank is not an object")

    # Check the sizes and the VR_P of the charges
    for key in ("unit_f", "unit_size_um", "switch_w_um", "switch_l_um", "vr_p_v"):
        bank[key] = _positive(bank, key, "bank")
    events["vr_p_v"] = _positive(events, "vr_p_v", "events")
    if abs(events["vr_p_v"] - bank["vr_p_v"]) > 1e-9 * events["vr_p_v"]:
        raise ValueError(f"vr_p_v {events['vr_p_v']!r} differs from bank.vr_p_v {bank['vr_p_v']!r}")

    # Check the cells
    cells = charge_probe._field(bank, "cells", "bank")
    if not isinstance(cells, list) or not cells:
        raise ValueError("bank.cells is not a list of cells")
    names = set()
    for index, cell in enumerate(cells):
        where = f"bank.cells[{index}]"
        name = charge_probe._field(cell, "name", where)
        kind = charge_probe._field(cell, "kind", where)
        slot = charge_probe._field(cell, "slot", where)
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"{where}.name is not a netlist name: {name!r}")
        if name.lower() in names:
            raise ValueError(f"{where}.name {name!r} is given twice")
        names.add(name.lower())
        if kind not in KINDS:
            raise ValueError(f"{where}.kind is not one of {', '.join(KINDS)}: {kind!r}")
        if isinstance(slot, bool) or not isinstance(slot, int) or slot < 1:
            raise ValueError(f"{where}.slot is not a slot number: {slot!r}")

    # Check the sampling windows
    windows = charge_probe._field(bank, "sampling_s", "bank")
    if not isinstance(windows, list) or not windows:
        raise ValueError("bank.sampling_s is not a list of windows")
    checked = []
    for index, window in enumerate(windows):
        where = f"bank.sampling_s[{index}]"
        start, end = charge_probe._numbers(window, where, 2)
        if not 0 <= start < end:
            raise ValueError(f"{where} is not a window from 0 or later: {window!r}")
        if checked and start <= checked[-1][1]:
            raise ValueError(f"{where} does not follow the window before it")
        checked.append([start, end])
    bank["sampling_s"] = checked

    # Check the closes
    closes = charge_probe._field(bank, "closes", "bank")
    if not isinstance(closes, list):
        raise ValueError("bank.closes is not a list")
    previous = None
    for index, entry in enumerate(closes):
        where = f"bank.closes[{index}]"
        moment = charge_probe._number(charge_probe._field(entry, "time_s", where), f"{where}.time_s")
        if not 0 < moment < stop:
            raise ValueError(f"{where}.time_s {moment:g} s lies outside the run (0 to {stop:g} s)")
        if previous is not None and moment <= previous:
            raise ValueError(f"{where}.time_s {moment:g} s does not follow the close before it")
        if any(start <= moment <= end for start, end in checked):
            raise ValueError(f"{where}.time_s {moment:g} s lies in a sampling window")
        listed = charge_probe._field(entry, "cells", where)
        if not isinstance(listed, list) or not listed:
            raise ValueError(f"{where}.cells is not a list of cell names")
        for name in listed:
            if not isinstance(name, str) or name.lower() not in names:
                raise ValueError(f"{where} names no cell of the bank: {name!r}")
        if len({name.lower() for name in listed}) != len(listed):
            raise ValueError(f"{where} names a cell twice")
        entry["time_s"] = moment
        previous = moment

    # Check each cell's schedule
    for cell in cells:
        transitions(bank, cell["name"])
    return events


def load(source):
    """Return checked events with a bank, from a path or a dict; raise ValueError if bad."""
    events = charge_probe.load_events(source)
    try:
        return check_bank(events)
    except ValueError as error:
        origin = "events" if isinstance(source, dict) else str(source)
        raise ValueError(f"{origin}: {error}") from None


def transitions(bank, cell):
    """Return the edges of one cell's gates: (start of edge, port index, level), in time order.

    The first port starts high and the second low. At a close the first port falls BREAK_S
    before the close and the second rises at it. At the next sampling start the second port
    falls and, BREAK_S later, the first rises.
    """
    starts = [start for start, _ in bank["sampling_s"]]
    found = []
    closed = None
    for entry in bank["closes"]:
        if cell.lower() not in (name.lower() for name in entry["cells"]):
            continue
        moment = entry["time_s"]

        # Open the cell at the first sampling start after its last close
        if closed is not None:
            opening = [start for start in starts if closed < start < moment]
            if not opening:
                raise ValueError(f"cell {cell} closes at {moment:g} s while still closed since {closed:g} s")
            found += [(opening[0], 1, 0), (opening[0] + BREAK_S, 0, 1)]
        found += [(moment - BREAK_S, 0, 0), (moment, 1, 1)]
        closed = moment
    if closed is not None:
        opening = [start for start in starts if start > closed]
        if opening:
            found += [(opening[0], 1, 0), (opening[0] + BREAK_S, 0, 1)]

    # Refuse edges that would overlap or start before t = 0
    for index, (moment, _, _) in enumerate(found):
        if moment <= 0:
            raise ValueError(f"cell {cell} has a gate edge at {moment:g} s, not after t = 0")
        if index and moment < found[index - 1][0] + EDGE_S:
            raise ValueError(f"cell {cell} has gate edges closer than {EDGE_S:g} s at {moment:g} s")
    return found


def gate_pwl(initial, edges, supply):
    """Return a PWL text from 0 to the supply: an initial level (0 or 1) and (start, level) edges."""
    level = initial
    points = [(0.0, level)]
    for moment, new in edges:
        points += [(moment, level), (moment + EDGE_S, new)]
        level = new
    return "pwl(" + " ".join(f"{moment:.12g} {value * supply:g}" for moment, value in points) + ")"


def cell_lines(bank, cell, kind, node, supply):
    """Return one cell and its two ideal gate drivers."""
    subcircuit, ports = KINDS[kind]
    edges = transitions(bank, cell)
    gates = [f"{cell}_{port.lower()}" for port in ports]
    sizes = (f"unit_size_um={bank['unit_size_um']:g} switch_w_um={bank['switch_w_um']:g} "
             f"switch_l_um={bank['switch_l_um']:g}")
    lines = [f"X{cell} {node} 0 {gates[0]} {gates[1]} {subcircuit} {sizes}"]
    for index, gate in enumerate(gates):
        own = [(moment, level) for moment, port, level in edges if port == index]
        lines.append(f"Vdriver_{gate} {gate} 0 {gate_pwl(1 - index, own, supply)}")
    return lines


def bank_lines(bank, node, supply):
    """Return every cell of a bank with its ideal gate drivers, on one VR_P node."""
    lines = ["* Compensation bank, every cell with ideal gate drivers (Vdriver_*)"]
    for cell in bank["cells"]:
        lines += cell_lines(bank, cell["name"], cell["kind"], node, supply)
    return lines


def scaled(events, vr_p, mim_ratio=1.0):
    """Return events whose charges and LSB are scaled from the file's VR_P to another.

    mim_ratio scales the array's charges as well, for an array whose MIM units follow the kit's corner.
    """
    ratio = vr_p / events["vr_p_v"]
    events = copy.deepcopy(events)
    for entry in events["references"].values():
        entry["pulses"] = [[moment, charge * ratio * mim_ratio] for moment, charge in entry["pulses"]]
    for name in events["reset"]["charges_c"]:
        events["reset"]["charges_c"][name] *= ratio * mim_ratio
    events["lsb_v"] *= ratio
    return events


def subcircuit_devices(library_text, subcircuit):
    """Return the kit devices of one subcircuit: (name, model, nodes), and its ports."""
    start = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\s+(.*)$", library_text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise ValueError(f"no subcircuit {subcircuit} in the bank library")
    ports = [field for field in start.group(1).split() if "=" not in field]
    end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(library_text, start.end())
    if not end:
        raise ValueError(f"subcircuit {subcircuit} has no end")
    found = []
    for line in library_text[start.end():end.start()].splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [index for index, field in enumerate(fields) if field in TERMINALS]
        if not models:
            raise ValueError(f"{subcircuit}: {fields[0]} is no kit device of the check")
        nodes = fields[1:models[0]]
        model = fields[models[0]]
        if len(nodes) != len(TERMINALS[model]):
            raise ValueError(f"{subcircuit}: {fields[0]} has {len(nodes)} nodes, not {len(TERMINALS[model])}")
        found.append((fields[0].lower(), model, nodes))
    if not found:
        raise ValueError(f"subcircuit {subcircuit} holds no device")
    return found, ports


def bank_devices(bank, node, library_text):
    """Return every bank device as (device path, model, {terminal: top-level node})."""
    found = []
    for cell in bank["cells"]:
        subcircuit, gate_ports = KINDS[cell["kind"]]
        devices, ports = subcircuit_devices(library_text, subcircuit)
        name = cell["name"].lower()
        outside = [node, "0"] + [f"{name}_{port.lower()}" for port in gate_ports]
        if len(ports) != len(outside):
            raise ValueError(f"subcircuit {subcircuit} has ports {' '.join(ports)}, not VR_P VSS and two gates")
        mapping = {port.lower(): value for port, value in zip(ports, outside)}
        for device, model, nodes in devices:
            terminals = {}
            for terminal, inner in zip(TERMINALS[model], nodes):
                terminals[terminal] = mapping.get(inner.lower(), f"x{name}.{inner.lower()}")
            found.append((f"x{name}.{device}", model, terminals))
    return found


def node_pairs(devices):
    """Return the distinct node pairs across the terminals of the devices, in first-seen order."""
    pairs = []
    seen = set()
    for _, _, terminals in devices:
        nodes = list(terminals.values())
        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                pair = tuple(sorted((nodes[first], nodes[second])))
                if pair[0] != pair[1] and pair not in seen:
                    seen.add(pair)
                    pairs.append(pair)
    return pairs


def span_name(index):
    """Return the figure name of one node pair's largest voltage."""
    return f"span{index}_v"


def span_lines(pairs):
    """Return control lines that print the largest magnitude of each pair's voltage over the run."""
    lines = []
    for index, (first, second) in enumerate(pairs):
        terms = [term if term == "0" else f"v({term})" for term in (first, second)]
        name = span_name(index)
        lines += [f"let {name} = vecmax(abs({terms[0]} - {terms[1]}))", f'echo "{name} = $&{name}"']
    return lines


def largest_span(devices, pairs, figures):
    """Return (volts, device, terminal, terminal) of the largest voltage across any device, the first on a tie."""
    index = {pair: number for number, pair in enumerate(pairs)}
    worst = None
    for device, _, terminals in devices:
        names = list(terminals)
        for first in range(len(names)):
            for second in range(first + 1, len(names)):
                pair = tuple(sorted((terminals[names[first]], terminals[names[second]])))
                if pair[0] == pair[1]:
                    continue
                try:
                    volts = figures[span_name(index[pair])]
                except KeyError:
                    raise ValueError(f"no voltage figure for {device} {names[first]}-{names[second]}") from None
                if worst is None or volts > worst[0]:
                    worst = (volts, device, names[first], names[second])
    if worst is None:
        raise ValueError("no device voltage to judge")
    return worst


def check_span(worst, limit=LIMIT_V):
    """Raise ValueError if the largest device voltage lies above the limit."""
    volts, device, first, second = worst
    if not math.isfinite(volts) or volts > limit:
        raise ValueError(f"{device} sees {volts:.6g} V between {first} and {second}, above {limit:g} V")


def gate_node(bench):
    """Return the follower's gate node in buffer_probe's bench."""
    node = "vg_"
    if not re.search(rf"\s{re.escape(node)}\s", "\n".join(bench)):
        raise ValueError(f"the buffer bench has no gate node {node}")
    return node


def check_gate(volts, supply, where):
    """Raise ValueError unless the follower's gate starts between the supplies."""
    if not 0.0 < volts < supply:
        raise ValueError(f"{where}: VG starts at {volts:.4g} V, outside the supplies 0 to {supply:g} V")


def tap_nodes(bench):
    """Return the string nodes of the taps in buffer_probe's bench."""
    text = "\n".join(bench)
    nodes = {}
    for reference, height in TAP_HEIGHTS.items():
        node = f"string{STRING['units'] - height}_"
        if not re.search(rf"\s{re.escape(node)}\s", text):
            raise ValueError(f"the buffer bench has no string node {node} for {reference}")
        nodes[reference] = node
    return nodes


def slot_charges(events, per_kind):
    """Return, per slot of the second conversion, the array's and the bank's VR_P charge, C.

    per_kind gives the charge of one closing cell of each kind, from the cell-charge check.
    """
    ends = events["slot_ends_s"]
    length = ends[1] - ends[0]
    bank = events["bank"]
    kinds = {cell["name"].lower(): cell["kind"] for cell in bank["cells"]}
    found = []
    for slot, end in enumerate(ends, start=1):
        start = end - (length if slot == 1 else end - ends[slot - 2])
        array = sum(charge for moment, charge in events["references"]["VR_P"]["pulses"] if start <= moment < end)
        cells = sum(per_kind[kinds[name.lower()]] for entry in bank["closes"] if start <= entry["time_s"] < end
                    for name in entry["cells"])
        found.append({"slot": slot, "array_c": array, "bank_c": cells})
    return found


def event_deck(events, candidate, name, picofarads, scale, voltage_check=False, mim_ratio=1.0, start="plain"):
    """Return the deck of one event file through one buffer with the bank, and its node pairs."""
    section, supply, temperature, vr_p = condition(name)
    events = scaled(events, vr_p, mim_ratio)
    bench = buffer_probe.bench_lines(candidate, "", supply, vr_p, scale, picofarads)
    taps = tap_nodes(bench)
    nodes = {"VR_P": "vr_p", **taps}
    stop = events["slot_ends_s"][-1] + charge_probe.TAIL_S

    # Write the circuit
    lines = [
        f"* Compensation bank probe: {candidate}, {picofarads:g} pF, string x{scale}, {name} "
        f"({section}, {supply:g} V, {temperature:g} C, VR_P {vr_p:g} V)",
        f"* Array charges scaled by VR_P over the file's {events['vr_p_v']:g} V"
        + ("" if mim_ratio == 1.0 else f", and by the kit's MIM unit over the file's, {mim_ratio:.6g}"),
        f".lib {CORNER_LIBRARY} {section}",
        f".include {BUFFER_LIBRARY}",
        f".include {BANK_LIBRARY}",
        f".options temp={temperature:g}",
        TOLERANCES,
        *buffer_probe.SOLVER,
        "",
        *bench,
        "",
        "* Tap decoupling and bridge, ideal",
        f"Ctap_vr_ad {taps['VR_AD']} 0 {BUFFER['tap_decoupling_pf']:g}p",
        f"Ctap_vr_cm {taps['VR_CM']} 0 {BUFFER['tap_decoupling_pf']:g}p",
        f"Cbridge {taps['VR_AD']} {taps['VR_CM']} {BUFFER['tap_bridge_pf']:g}p",
        "",
        *charge_probe.pulse_lines(events, nodes),
        "",
        *bank_lines(events["bank"], nodes["VR_P"], supply),
        *([f".nodeset v({nodes['VR_P']})={vr_p:g}"] if start == "vr_p" else []),
        "",
        f".tran {STEP_S:.6g} {stop:.12g} 0 {STEP_S:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
    ]

    # Measure the follower's gate at t = 0, and each reference at t = 0 and at each slot end
    lines.append(f"meas tran vg_0 find v({gate_node(bench)}) at=0")
    for reference, node in nodes.items():
        lines.append(f"meas tran {charge_probe.figure_name(reference)} find v({node}) at=0")
        for slot, moment in enumerate(events["slot_ends_s"], start=1):
            lines.append(f"meas tran {charge_probe.figure_name(reference, slot)} find v({node}) at={moment:.12g}")

    # Track every bank device's terminal voltages
    devices, pairs = [], []
    if voltage_check:
        devices = bank_devices(events["bank"], nodes["VR_P"], BANK_LIBRARY.read_text())
        pairs = node_pairs(devices)
        lines += span_lines(pairs)
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), events, nodes, devices, pairs


def event_run(events, candidate, name, picofarads, scale, folder, core, voltage_check=False, array_mim=True):
    """Run one event file with the bank and return its slot errors, the bookkeeping's, and the voltage check."""
    started = time.monotonic()

    # Measure the cells and the kit's unit at the condition first
    cells = cell_charges(name, events["bank"], Path(folder) / "cells", core)
    mim_ratio = cells["kit_unit_f"] / events["bank"]["unit_f"] if array_mim else 1.0

    # Take the first start whose run completes from a sound operating point
    _, supply, _, vr_p = condition(name)
    refused = []
    for start in STARTS:
        text, scaled_events, nodes, devices, pairs = event_deck(events, candidate, name, picofarads, scale,
                                                                voltage_check, mim_ratio, start)
        where = f"{candidate} at {name}, {start} start"
        try:
            measured = charge_probe.run(text, Path(folder) / start, core)
            buffer_probe.check_level(measured[charge_probe.figure_name("VR_P")], where, vr_p)
            check_gate(measured["vg_0"], supply, where)
        except (RuntimeError, ValueError) as error:
            refused.append(" ".join(str(error).split())[:300])
            progress(f"{where} refused: {refused[-1]}")
            continue
        break
    else:
        raise RuntimeError(f"{candidate} at {name}: no start ran: " + " / ".join(refused))
    seconds = time.monotonic() - started
    result = {
        "errors": charge_probe.errors(scaled_events, measured, nodes),
        "charges": slot_charges(scaled_events, {"sink": cells["sink_close"], "source": cells["source_close"]}),
        "cells": cells,
        "mim_ratio": mim_ratio,
        "start": start,
        "seconds": seconds,
    }
    if voltage_check:
        result["span"] = largest_span(devices, pairs, measured)

    # Take the bookkeeping of the same pair, bank and condition as the second simulation
    if "design" in events["bank"]:
        result["bookkeeping"] = compensation.events_bookkeeping(events, candidate, name, picofarads, scale)
    return result


def run_lines(result, prefix):
    """Return the name = number lines of one event run."""
    lines = charge_probe.report_lines(result["errors"], prefix)
    for entry in result["charges"]:
        slot = entry["slot"]
        lines.append(f"{prefix}slot{slot}_array_fc = {entry['array_c'] * 1e15:.4f}")
        lines.append(f"{prefix}slot{slot}_bank_fc = {entry['bank_c'] * 1e15:.4f}")
        lines.append(f"{prefix}slot{slot}_net_fc = {(entry['array_c'] + entry['bank_c']) * 1e15:.4f}")
    lines.append(f"{prefix}cell_sink_fc = {result['cells']['sink_close'] * 1e15:.4f}")
    lines.append(f"{prefix}cell_source_fc = {result['cells']['source_close'] * 1e15:.4f}")
    lines.append(f"{prefix}mim_ratio = {result['mim_ratio']:.6f}")
    for slot, value in enumerate(result.get("bookkeeping", ()), start=1):
        lines.append(f"{prefix}bookkeeping_slot{slot}_lsb = {value:.5f}")
    if "span" in result:
        volts, device, first, second = result["span"]
        lines.append(f"{prefix}largest_device_v = {volts:.6f}")
        progress(f"{prefix}largest_device_v is {device} between {first} and {second}")
    lines.append(f"{prefix}seconds = {result['seconds']:.1f}")
    return lines


def worst_run(results):
    """Return the label and result of the largest worst-slot magnitude, the first on a tie."""
    worst = None
    for label, result in results.items():
        total = result["errors"]["worst"]["total_lsb"]
        if worst is None or abs(total) > abs(worst[1]["errors"]["worst"]["total_lsb"]):
            worst = (label, result)
    if worst is None:
        raise ValueError("no run to compare")
    return worst


def cell_check_bank(source):
    """Return a one-cell-of-each-kind bank for the cell-charge check, sized as the given bank."""
    bank = {key: source[key] for key in ("unit_f", "unit_size_um", "switch_w_um", "switch_l_um", "vr_p_v")}
    bank["cells"] = [{"name": "sink", "kind": "sink", "slot": 1}, {"name": "source", "kind": "source", "slot": 1}]
    bank["closes"] = [{"time_s": CHECK_CLOSE_S, "cells": ["sink", "source"]}]
    bank["sampling_s"] = [[0.0, CHECK_CLOSE_S - 2 * BREAK_S], [CHECK_SAMPLING_S, CHECK_STOP_S]]
    return bank


def common_bank(events_by_name):
    """Return the sizes of the bank that every event file shares; raise ValueError if they differ."""
    keys = ("unit_f", "unit_size_um", "switch_w_um", "switch_l_um")
    found = None
    for name, events in events_by_name.items():
        sizes = {key: events["bank"][key] for key in keys}
        if found is None:
            found = (name, sizes)
        elif sizes != found[1]:
            raise ValueError(f"{name} has bank sizes {sizes}, but {found[0]} has {found[1]}")
    if found is None:
        raise ValueError("no event file")
    return found[1]


def check_windows():
    """Return the cell-charge check's windows: figure, sense source, start and end."""
    close_start = CHECK_CLOSE_S - BREAK_S - CHECK_MARGIN_S
    close_end = CHECK_SAMPLING_S - CHECK_MARGIN_S
    return (
        ("sink_close", "vsense_sink", close_start, close_end),
        ("source_close", "vsense_source", close_start, close_end),
        ("sink_sampling", "vsense_sink", close_end, CHECK_STOP_S),
        ("source_sampling", "vsense_source", close_end, CHECK_STOP_S),
    )


def cell_charge_deck(name, sizes):
    """Return the deck of one sink and one source cell on an ideal VR_P, and a bare unit."""
    section, supply, temperature, vr_p = condition(name)
    bank = cell_check_bank({**sizes, "vr_p_v": vr_p})
    lines = [
        f"* Compensation bank cell charges at {name} ({section}, {supply:g} V, {temperature:g} C, VR_P {vr_p:g} V)",
        f".lib {CORNER_LIBRARY} {section}",
        f".include {BANK_LIBRARY}",
        f".options temp={temperature:g}",
        TOLERANCES,
        *buffer_probe.SOLVER,
        "",
        "* Ideal VR_P, sensed per cell",
        f"Vvr_p vr_p 0 dc {vr_p:g}",
        "Vsense_sink vr_p sink_vr_p dc 0",
        "Vsense_source vr_p source_vr_p dc 0",
        "* Cells with ideal gate drivers (Vdriver_*)",
        *cell_lines(bank, "sink", "sink", "sink_vr_p", supply),
        *cell_lines(bank, "source", "source", "source_vr_p", supply),
        "* Bare unit, stepped to VR_P by an ideal source",
        f"Vunit unit_top 0 pwl(0 0 {CHECK_CLOSE_S:.12g} 0 {CHECK_CLOSE_S + EDGE_S:.12g} {vr_p:g})",
        f"Xbare unit_top 0 sky130_fd_pr__cap_mim_m3_1 w={sizes['unit_size_um']:g} l={sizes['unit_size_um']:g}",
        "",
        f".tran {CHECK_STEP_S:.6g} {CHECK_STOP_S:.12g} 0 {CHECK_STEP_S:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
    ]

    # Integrate each cell's VR_P current over each window and over the window's tail
    # ngspice prints an integral with its limits on the same line, so each is echoed alone.
    integrals = [(f"{figure}_c", source, start, end) for figure, source, start, end in check_windows()]
    integrals += [(f"{figure}_tail_c", source, end - SETTLE_WINDOW_S, end)
                  for figure, source, _, end in check_windows()]
    integrals.append(("unit_c", "vunit", CHECK_CLOSE_S - CHECK_MARGIN_S, CHECK_SAMPLING_S))
    for figure, source, start, end in integrals:
        lines.append(f"meas tran {figure}_integral integ i({source}) from={start:.12g} to={end:.12g}")
        lines.append(f'echo "{figure} = $&{figure}_integral"')

    # Read the kit's capacitance of the bare unit
    lines += ["let kit_unit_f = @c.xbare.c1[capacitance]", 'echo "kit_unit_f = $&kit_unit_f"']
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), [figure for figure, _, _, _ in integrals] + ["kit_unit_f"]


def check_settled(figures):
    """Raise ValueError if a window's tail still carries more than SETTLE_SHARE of its charge."""
    for figure, _, _, _ in check_windows():
        total, tail = figures[f"{figure}_c"], figures[f"{figure}_tail_c"]
        if abs(tail) > SETTLE_SHARE * abs(total):
            raise ValueError(f"{figure} has not settled: {tail:.3g} C of {total:.3g} C "
                             f"in its last {SETTLE_WINDOW_S:g} s")


def cell_charges(name, sizes, folder, core):
    """Run the cell-charge check at one condition and return its charges, C, and per-unit figures, F."""
    vr_p = condition(name)[3]
    started = time.monotonic()
    text, names = cell_charge_deck(name, sizes)
    figures = charge_probe.run(text, folder, core, names)
    seconds = time.monotonic() - started
    check_settled(figures)

    # Sign as in the bookkeeping: positive when VR_P delivers the charge
    # The bare unit's source drives the unit, so its branch current is the negative of the charge.
    found = {key: figures[f"{key}_c"] for key, _, _, _ in check_windows()}
    found["unit"] = -figures["unit_c"]
    found["expected_sink"] = sizes["unit_f"] * vr_p
    found["expected_source"] = -sizes["unit_f"] * vr_p / 2
    found["kit_unit_f"] = figures["kit_unit_f"]
    found["stepped_unit_f"] = found["unit"] / vr_p
    found["sink_unit_f"] = found["sink_close"] / vr_p
    found["source_unit_f"] = -2 * found["source_close"] / vr_p
    found["recharge_unit_f"] = found["source_sampling"] / vr_p

    # Split off what the switches add to the kit's own unit
    found["sink_switch"] = found["sink_close"] - found["kit_unit_f"] * vr_p
    found["source_switch"] = found["source_close"] + found["kit_unit_f"] * vr_p / 2
    found["seconds"] = seconds
    return found


def charge_lines(found, unit_f, prefix):
    """Return the name = number lines of one cell-charge check."""
    lines = []
    for key in ("sink_close", "expected_sink", "source_close", "expected_source", "sink_sampling",
                "source_sampling", "unit", "sink_switch", "source_switch"):
        lines.append(f"{prefix}{key}_fc = {found[key] * 1e15:.4f}")
    for key in ("kit_unit_f", "stepped_unit_f", "sink_unit_f", "source_unit_f", "recharge_unit_f"):
        label = key[:-2]
        lines.append(f"{prefix}{label}_ff = {found[key] * 1e15:.4f}")
        lines.append(f"{prefix}{label}_vs_file_percent = {(found[key] / unit_f - 1) * 100:+.3f}")
    lines.append(f"{prefix}seconds = {found['seconds']:.1f}")
    return lines


def parse_list(text, what, choices=None, convert=str):
    """Return the items of a comma-separated option; raise ValueError if one is bad or repeated."""
    items = []
    for field in text.split(","):
        try:
            item = convert(field.strip())
        except ValueError:
            raise ValueError(f"{what} {field!r} is not valid") from None
        if choices is not None and item not in choices:
            raise ValueError(f"{what} {field!r} is not one of {', '.join(map(str, choices))}")
        if item in items:
            raise ValueError(f"{what} {field!r} is given twice")
        items.append(item)
    return items


def event_files(folder):
    """Return the checked event files of a folder, by stem; raise ValueError if none or one is bad."""
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise ValueError(f"no event file in {folder}")
    return {path.stem: load(path) for path in paths}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Probe the VR_P compensation bank with the kit's devices.")
    parser.add_argument("--events", required=True, help="folder of event files (JSON) with a bank entry")
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--conditions", default=",".join(DEFAULT_CONDITIONS),
                        help=f"comma-separated conditions of {', '.join(CONDITIONS)}, or all")
    parser.add_argument("--decoupling-pf", default="150", help="comma-separated VR_P decoupling, pF")
    parser.add_argument("--string-scales", default="1", help="comma-separated multiples of the string, 1, 2 or 4")
    parser.add_argument("--cores", required=True, help="cores for taskset, one ngspice run on each at a time")
    parser.add_argument("--folder", default=None, help="folder for decks and logs, a temporary one by default")
    parser.add_argument("--cell-charge", action="store_true", help="run the cell-charge check instead of the events")
    parser.add_argument("--voltage-check", action="store_true",
                        help=f"check every bank device's terminal voltages against {LIMIT_V:g} V in each event run")
    parser.add_argument("--array-tt", action="store_true",
                        help="keep the array's charges at the tt MIM unit while the bank's units follow the corner")
    arguments = parser.parse_args(argv)

    # Check the inputs
    try:
        conditions = (list(CONDITIONS) if arguments.conditions == "all"
                      else parse_list(arguments.conditions, "condition", CONDITIONS))
        candidates = parse_list(arguments.candidates, "candidate", CANDIDATES)
        decouplings = parse_list(arguments.decoupling_pf, "decoupling", DECOUPLING_PF, float)
        scales = parse_list(arguments.string_scales, "string scale", STRING_SCALES, int)
        cores = parse_list(arguments.cores, "core", None, int)
        events = event_files(arguments.events)
    except ValueError as error:
        raise SystemExit(f"bank_probe: {error}") from None
    for stem, content in events.items():
        progress(f"{stem}: {len(content['bank']['cells'])} cells, {len(content['bank']['closes'])} closes")

    # List the runs
    if arguments.cell_charge:
        try:
            sizes = common_bank(events)
        except ValueError as error:
            raise SystemExit(f"bank_probe: {error}") from None
        jobs = [(name,) for name in conditions]
    else:
        jobs = [(candidate, picofarads, scale, name, stem) for candidate in candidates for picofarads in decouplings
                for scale in scales for name in conditions for stem in events]
    pool_cores = buffer_probe.Cores(cores)

    def work(job, folder):
        core = pool_cores.core()
        if arguments.cell_charge:
            label = f"cells_{job[0]}"
            return label, cell_charges(job[0], sizes, folder / label, core)
        candidate, picofarads, scale, name, stem = job
        label = f"{candidate}_{picofarads:g}pf_x{scale}_{name}_{stem}" + ("_array_tt" if arguments.array_tt else "")
        progress(f"running {label} on core {core}")
        return label, event_run(events[stem], candidate, name, picofarads, scale, folder / label, core,
                                arguments.voltage_check, not arguments.array_tt)

    # Run them, one ngspice run per core at a time, and print each as it finishes
    results, failures, over = {}, [], []
    with tempfile.TemporaryDirectory(prefix="bank_probe_") as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=len(cores)) as pool:
            futures = {pool.submit(work, job, folder): job for job in jobs}
            for future in as_completed(futures):
                try:
                    label, result = future.result()
                except (ValueError, RuntimeError) as error:
                    message = " | ".join(line for line in str(error).splitlines() if line.strip())
                    failures.append(f"{futures[future]}: {message}")
                    print(f"FAILED {futures[future]}: {message}", flush=True)
                    continue
                results[label] = result
                if arguments.cell_charge:
                    print("\n".join(charge_lines(result, sizes["unit_f"], f"{label}_")), flush=True)
                    print(f"run {label}: sink {result['sink_close'] * 1e15:.3f} fC, source "
                          f"{result['source_close'] * 1e15:.3f} fC, kit unit {result['kit_unit_f'] * 1e15:.3f} fF, "
                          f"{result['seconds']:.1f} s", flush=True)
                    continue
                print("\n".join(run_lines(result, f"{label}_")), flush=True)
                worst = result["errors"]["worst"]
                line = f"run {label}: worst {worst['total_lsb']:+.4f} LSB at slot {worst['slot']}"
                if "span" in result:
                    volts, device, first, second = result["span"]
                    line += f", largest device voltage {volts:.4f} V ({device} {first}-{second})"
                    try:
                        check_span(result["span"])
                    except ValueError as error:
                        over.append(f"{label}: {error}")
                print(f"{line}, {result['start']} start, {result['seconds']:.0f} s", flush=True)

    # Print the worst run and the failures
    if results and not arguments.cell_charge:
        label, result = worst_run(results)
        print(f"worst_run = {label}")
        print(f"worst_lsb = {result['errors']['worst']['total_lsb']:.5f}")
        print(f"worst_slot = {result['errors']['worst']['slot']}")
    if failures or over:
        for message in failures + over:
            progress(f"bank_probe: {message}")
        raise SystemExit(f"bank_probe: {len(failures)} of {len(jobs)} runs failed, {len(over)} above {LIMIT_V:g} V")


if __name__ == "__main__":
    main()
