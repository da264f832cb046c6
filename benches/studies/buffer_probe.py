"""VR_P buffer probe"""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy

from vibrix.layout import resistor
from vibrix import spec as specs

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import charge_probe  # noqa: E402
from charge_probe import parse_figures  # noqa: E402

LIBRARY = HERE / "vrp_buffer.sp"
CORNER_LIBRARY = charge_probe.LIBRARY
ROOT = HERE.parent.parent


class Condition(NamedTuple):
    """Section of the study library, supply, temperature and VR_P set point"""

    section: str
    supply_v: float
    temp_c: float
    vr_p_v: float


# The plan's VR_P, the set point of the three corners
VR_P = specs.default["references"]["vr_p"]

# Conditions: the reference study's corners, then the plan's crossings
# The last two put VR_P at the ends of the plan's 0.5 to 0.6 V range, low
# at 1.98 V and high at 1.62 V, until the replica that sets it is designed.
CONDITIONS = {
    "tt": Condition("tt", 1.8, 27.0, VR_P),
    "ss_hot": Condition("ss_hot", 1.62, 125.0, VR_P),
    "ff_cold": Condition("ff_cold", 1.98, -40.0, VR_P),
    "ss_cold": Condition("ss_hot", 1.62, -40.0, VR_P),
    "ff_hot": Condition("ff_cold", 1.62, 125.0, VR_P),
    "ss_passives_low": Condition("ss_low", 1.62, 125.0, VR_P),
    "ff_passives_high": Condition("ff_high", 1.98, -40.0, VR_P),
    "ff_cold_vr_p_low": Condition("ff_cold", 1.98, -40.0, 0.50),
    "ss_hot_vr_p_high": Condition("ss_hot", 1.62, 125.0, 0.60),
}

# Run the reference study's corners unless told otherwise
DEFAULT_CONDITIONS = ("tt", "ss_hot", "ff_cold")

# Bias currents fed from VDD into each candidate's bias ports, A
# The follower gate VG comes from an ideal servo in every bench.
CANDIDATES = {
    "probe_follower": {},
    "fvf_ab": {"IREF": 5e-6},
    "fvf_qfg": {"IREF": 5e-6},
    "fvf_ab_wide": {"IREF": 5e-6},
    "fvf_mirror": {"IREF": 5e-6},
    "fvf_mirror_ab": {"IREF": 5e-6},
    "fvf_mirror_cascode": {"IREF": 5e-6},
    "fvf_mirror_double": {"IREF": 5e-6},
    "fvf_mirror_triple": {"IREF": 5e-6},
}

# Start the solver with VR_P at its set point as well for these candidates
# Without it their operating point settles with every branch off. fvf_ab
# settles with VG far above VDD when given the same start, so it stays per
# candidate.
START_AT_SET_POINT = ("fvf_mirror_cascode",)

# String of the default spec, at 1, 2 or 4 times its resistance at tt
STRING = specs.default["string"]
STRING_UNITS = STRING["units"]
STRING_SCALES = (1, 2, 4)

# Loads
IMPEDANCE_PF = (0.0, 150.0, 200.0, 300.0)
LOOP_PF = (100.0, 150.0, 200.0, 300.0, 500.0)
EVENT_PF = (150.0, 200.0)
FREQUENCIES_HZ = (1e6, 1e7, 3e7, 1e8)

# Fit R_s and L in series to the bare impedance at these two frequencies
FIT_LOW_HZ = 1e6
FIT_HIGH_HZ = 1e8

# Take a bare impedance this much below R_s at the high frequency as no inductance
FIT_TOLERANCE = 1e-3

# Refuse an operating point whose VR_P misses the set point by more than this, V
# The servo can also settle with the follower starved and VG far outside the
# supplies, which the solver reports as a valid operating point.
VR_P_TOLERANCE_V = 1e-3

# Step the load by 10 uA after the bench has settled
STEP_A = 10e-6
STEP_AT_S = 10e-9
STEP_RISE_S = 0.1e-9
STEP_WINDOW_S = 100e-9
SETTLE_FRACTION = 0.05

# Rows that must hold at every corner: name, figures, largest or least
SUMMARIES = (
    ("largest_buffer_ua", r"buffer_ua", True),
    ("least_follower_vds_v", r"follower_vds_v", False),
    ("least_margin_deg", r"loop_\d+pf_margin_deg", False),
    ("largest_fit_rs_ohm", r"fit_rs_ohm", True),
    ("largest_fit_l_nh", r"fit_l_nh", True),
)

# Read the loop's low-frequency gain well above the servo's corner
LOW_FREQUENCY_HZ = 1e4

# Integrate with Gear's method, because the trapezoidal rule stalls on the
# kit fets' internal source nodes at these tolerances
SOLVER = (".options method=gear",)

DEVICE = re.compile(r"^(X\w+)\s.*\bsky130_fd_pr__([np]fet_01v8)\b", re.IGNORECASE)

# Catch ngspice's own failures, which it prints without failing its exit code
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def parse_table(text, columns):
    """Return the named columns of a wrdata table with a header line; raise ValueError if bad."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("the table is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError("missing columns: " + ", ".join(missing))
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ValueError("repeated columns: " + ", ".join(repeated))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"line {number} is not numeric: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"line {number} is not finite: {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError("the table has fewer than two rows")
    data = numpy.array(rows)
    return {name: data[:, header.index(name)] for name in [header[0], *columns]}


def devices(library_text, candidate):
    """Return the names of the kit fets of one subcircuit of the library."""
    start = re.search(rf"^\.subckt\s+{re.escape(candidate)}\s", library_text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise ValueError(f"no subcircuit {candidate} in the library")
    end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(library_text, start.end())
    if not end:
        raise ValueError(f"subcircuit {candidate} has no end")
    found = []
    for line in library_text[start.end():end.start()].splitlines():
        match = DEVICE.match(line.strip())
        if match:
            found.append((match.group(1).lower(), match.group(2).lower()))
    return found


def interpolate_log(frequencies, values, frequency):
    """Return a positive quantity at one frequency, interpolated in log-log."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    return float(numpy.exp(numpy.interp(math.log(frequency), numpy.log(frequencies), numpy.log(values))))


def series_fit(low_ohm, high_ohm, high_hz=FIT_HIGH_HZ):
    """Return (R_s, L) of a resistance and inductance in series from |Z| at a low and a high frequency."""
    if not (math.isfinite(low_ohm) and low_ohm > 0 and math.isfinite(high_ohm) and high_ohm > 0):
        raise ValueError(f"the impedances must be positive, got {low_ohm!r} and {high_ohm!r} ohm")

    # Refuse a falling impedance, which no series inductance describes
    if high_ohm < low_ohm * (1 - FIT_TOLERANCE):
        raise ValueError(f"|Z| falls from {low_ohm:.4g} to {high_ohm:.4g} ohm, so no series L fits")
    reactance = math.sqrt(max(high_ohm ** 2 - low_ohm ** 2, 0.0))
    return low_ohm, reactance / (2 * math.pi * high_hz)


def condition(name):
    """Return the condition of a name; raise ValueError if there is none."""
    if name not in CONDITIONS:
        raise ValueError(f"unknown condition {name!r}; the probe has {', '.join(CONDITIONS)}")
    return CONDITIONS[name]


def run_label(name, scale):
    """Return the label of a condition and string scale in file and figure names."""
    return name if scale == 1 else f"{name}_string_x{scale}"


def string_unit_length(scale):
    """Return the unit length, um, that gives the string scale times its resistance at tt."""
    if scale not in STRING_SCALES:
        raise ValueError(f"string scale {scale!r} is not one of {', '.join(map(str, STRING_SCALES))}")
    return resistor.unit_length_for(scale * STRING["total_ohm"], STRING_UNITS, STRING["unit_width_um"], STRING["sheet_ohm"])


def string_unit(scale):
    """Return the kit device and size of one string unit."""
    return f"sky130_fd_pr__res_high_po w={STRING['unit_width_um']:g} l={string_unit_length(scale):g}"


def check_level(volts, where, set_point):
    """Raise ValueError unless a run starts with VR_P at its set point."""
    if abs(volts - set_point) > VR_P_TOLERANCE_V:
        raise ValueError(f"{where}: VR_P starts at {volts:.4f} V, {(volts - set_point) * 1e3:+.2f} mV off its set point of {set_point:g} V")


def check_operating_point(figures, supply, set_point):
    """Raise ValueError unless VR_P sits at its set point and VG lies between the supplies."""
    check_level(figures["vr_p_v"], "operating point", set_point)
    if not 0.0 < figures["gate_v"] < supply:
        raise ValueError(f"VG is {figures['gate_v']:.4g} V, outside the supplies 0 to {supply:g} V")


def crossings(frequencies, magnitudes, phases_deg):
    """Return (frequency, phase margin) at every downward unity crossing of a loop gain."""
    found = []
    for index in range(1, len(frequencies)):
        above, below = magnitudes[index - 1], magnitudes[index]
        if above >= 1.0 > below:
            # Interpolate in log magnitude against log frequency
            share = math.log(above) / (math.log(above) - math.log(below))
            log_frequency = math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases_deg[index - 1] + share * (phases_deg[index] - phases_deg[index - 1])
            found.append((math.exp(log_frequency), 180.0 + phase))
    return found


def least_margin(found):
    """Return the crossing with the smallest phase margin, the first on a tie."""
    if not found:
        raise ValueError("the loop gain never falls through 1")
    worst = found[0]
    for crossing in found[1:]:
        if crossing[1] < worst[1]:
            worst = crossing
    return worst


def loop_figures(table, picofarads):
    """Return the low-frequency gain, unity frequency and least phase margin into one load."""
    frequencies = table["frequency"]
    magnitudes = table[f"loop{picofarads:g}_mag"]
    phases = table[f"loop{picofarads:g}_deg"]

    # Unwrap the phase so that the low-frequency end sits near 0 degrees
    phases = phases - 360.0 * round(phases[0] / 360.0)
    frequency, margin = least_margin(crossings(frequencies, magnitudes, phases))
    gain = interpolate_log(frequencies, magnitudes, LOW_FREQUENCY_HZ)
    return {"gain_db": 20 * math.log10(gain), "unity_mhz": frequency / 1e6, "margin_deg": margin}


def step_figures(table, column):
    """Return the peak, final value and settling time of a load step."""
    time = table["time"]
    voltage = table[column]
    before = voltage[time < STEP_AT_S][-1]
    deviation = voltage - before
    after = time >= STEP_AT_S
    peak = deviation[after][numpy.argmax(numpy.abs(deviation[after]))]
    final = deviation[-1]

    # Take the last time the response lies outside the band around the final value
    band = SETTLE_FRACTION * abs(peak)
    outside = after & (numpy.abs(deviation - final) > band)
    settle = time[outside][-1] - STEP_AT_S if outside.any() else 0.0
    return {"peak_uv": peak * 1e6, "final_uv": final * 1e6, "settle_ns": settle * 1e9}


def worst_slot(result):
    """Return the slot and value of the largest magnitude in a charge-probe result, the first on a tie."""
    worst = None
    for entry in result["slots"]:
        if worst is None or abs(entry["total_lsb"]) > abs(worst["total_lsb"]):
            worst = entry
    if worst is None:
        raise ValueError("the result has no slot")
    return worst["slot"], worst["total_lsb"], worst["error_v"]["VR_P"]


def extreme(results, candidate, pattern, largest, magnitude=False):
    """Return (value, corner, name) of the largest or least figure of a candidate, the first on a tie."""
    pattern = re.compile(pattern) if isinstance(pattern, str) else pattern
    found = None
    for (name_candidate, corner), figures in results.items():
        if name_candidate != candidate:
            continue
        for name, value in figures.items():
            if not pattern.fullmatch(name):
                continue
            key = abs(value) if magnitude else value
            if found is None or (key > found[0] if largest else key < found[0]):
                found = (key, value, corner, name)
    if found is None:
        raise ValueError(f"no figure of {candidate} matches {pattern.pattern}")
    return found[1], found[2], found[3]


def bench_lines(candidate, tag, supply, set_point, scale, picofarads, loop_v=0, loop_i=0, load=None):
    """Return one copy of the bench: supply, buffer, bias, string, servo, decoupling and load."""
    node = f"vr_p_{tag}" if tag else "vr_p"
    vdd, gate = f"vdd_{tag}", f"vg_{tag}"
    unit = string_unit(scale)
    bias = CANDIDATES[candidate]
    lines = [f"* Copy {tag or 'main'}"]

    # Feed the supply through its own source, so that each copy reads its own current
    lines.append(f"Vsupply_{tag} {vdd} 0 dc {supply:g}")
    ports = " ".join(f"{port.lower()}_{tag}" for port in bias)
    lines.append(f"Xbuffer_{tag} {vdd} 0 {node} {gate} {ports} {candidate} loop_v={loop_v} loop_i={loop_i}")
    for port, current in bias.items():
        lines.append(f"I{port.lower()}_{tag} {vdd} {port.lower()}_{tag} dc {current:g}")

    # Hang the string from VR_P, every unit's body on VSS
    taps = [node] + [f"string{unit}_{tag}" for unit in range(1, STRING_UNITS)] + [f"string_end_{tag}"]
    for index in range(STRING_UNITS):
        lines.append(f"Xstring{index}_{tag} {taps[index]} {taps[index + 1]} 0 {unit}")
    lines.append(f"Vstring_{tag} string_end_{tag} 0 dc 0")

    # Hold VR_P at its set point at DC only
    # The servo's 1 F integrator stands for an ideal replica bias. Its corner
    # sits below 1 kHz, so it takes no part in any AC figure or transient here.
    lines.append(f"Eservo_{tag} servo_{tag} 0 vol='1e6 * ({set_point:g} - v({node}))'")
    lines.append(f"Rservo_{tag} servo_{tag} {gate} 1e6")
    lines.append(f"Cservo_{tag} {gate} 0 1")
    start = f" v({node})={set_point:g}" if candidate in START_AT_SET_POINT else ""
    lines.append(f".nodeset v({gate})=1.3{start}")
    if picofarads:
        lines.append(f"Cdecoupling_{tag} {node} 0 {picofarads:g}p")
    if load:
        lines.append(load.format(node=node, tag=tag))
    return lines


def deck_head(candidate, analysis, name, scale, library):
    """Return the first lines of a deck: title, library section, buffers and temperature."""
    case = condition(name)
    return [
        f"* VR_P buffer {candidate}, {analysis} at {name}, string x{scale}",
        f".lib {CORNER_LIBRARY} {case.section}",
        f".include {library}",
        f".temp {case.temp_c:g}",
        "",
    ]


def small_signal_deck(candidate, name, library, device_names, table_path, scale=1):
    """Return the deck of the operating point, output impedance and loop gain at one condition."""
    supply, set_point = condition(name).supply_v, condition(name).vr_p_v
    lines = deck_head(candidate, "small signal", name, scale, library)

    # Drive each output impedance copy with 1 A AC into VR_P
    for picofarads in IMPEDANCE_PF:
        tag = f"z{picofarads:g}"
        lines += bench_lines(candidate, tag, supply, set_point, scale, picofarads, load="Iprobe_{tag} 0 {node} dc 0 ac 1")

    # Inject voltage and current at the loop break, one copy each (Middlebrook)
    for picofarads in LOOP_PF:
        lines += bench_lines(candidate, f"v{picofarads:g}", supply, set_point, scale, picofarads, loop_v=1)
        lines += bench_lines(candidate, f"i{picofarads:g}", supply, set_point, scale, picofarads, loop_i=1)

    # Print the operating point of the bare copy
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines.append("let vr_p_v = v(vr_p_z0)")
    lines.append("let supply_ua = -i(vsupply_z0) * 1e6")
    lines.append("let string_ua = i(vstring_z0) * 1e6")
    lines.append("let follower_vds_v = v(xbuffer_z0.loop_out) - v(vr_p_z0)")
    lines.append("let gate_v = v(vg_z0)")
    for name in ("vr_p_v", "supply_ua", "string_ua", "follower_vds_v", "gate_v"):
        lines.append(f'echo "{name} = $&{name}"')
    for name, model in device_names:
        lines.append(f"let {name}_ua = @m.xbuffer_z0.{name}.msky130_fd_pr__{model}[id] * 1e6")
        lines.append(f"let {name}_gm_ms = @m.xbuffer_z0.{name}.msky130_fd_pr__{model}[gm] * 1e3")
        lines.append(f'echo "{name}_ua = $&{name}_ua"')
        lines.append(f'echo "{name}_gm_ms = $&{name}_gm_ms"')

    # Sweep and write the impedances and loop gains
    lines.append("ac dec 40 1e3 1e11")
    columns = []
    for picofarads in IMPEDANCE_PF:
        lines.append(f"let z{picofarads:g}_ohm = mag(v(vr_p_z{picofarads:g}))")
        columns.append(f"z{picofarads:g}_ohm")
    # Combine T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -a / b and
    # Ti = -i / (1 + i), where a and b are the two ends under voltage
    # injection and i is the driver's share of the injected current. Written
    # without Tv and Ti, it stays finite when either of them is infinite.
    for picofarads in LOOP_PF:
        v, i = f"v{picofarads:g}", f"i{picofarads:g}"
        a, b = f"v(xbuffer_{v}.loop_out)", f"v(xbuffer_{v}.loop_in)"
        share = f"i(v.xbuffer_{i}.vloop)"
        lines.append(f"let loop{picofarads:g} = ({a} * {share} - {b} * (1 + {share})) / ({b} * (2 + {share}) - {a} * (1 + {share}))")
        lines.append(f"let loop{picofarads:g}_mag = mag(loop{picofarads:g})")
        lines.append(f"let loop{picofarads:g}_deg = cph(loop{picofarads:g}) * 180 / pi")
        columns += [f"loop{picofarads:g}_mag", f"loop{picofarads:g}_deg"]
    lines.append(f"wrdata {table_path} {' '.join(columns)}")
    lines += ["quit 0", ".endc", ".end", ""]
    names = ["vr_p_v", "supply_ua", "string_ua", "follower_vds_v", "gate_v"] + [f"{name}_{unit}" for name, _ in device_names for unit in ("ua", "gm_ms")]
    return "\n".join(lines), names, columns


def step_deck(candidate, name, library, table_path, scale=1):
    """Return the deck of the 10 uA load step into each decoupling."""
    supply, set_point = condition(name).supply_v, condition(name).vr_p_v
    lines = deck_head(candidate, "load step", name, scale, library)
    step = f"pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + STEP_RISE_S:g} {STEP_A:g})"
    columns = []
    for picofarads in EVENT_PF:
        tag = f"s{picofarads:g}"
        lines += bench_lines(candidate, tag, supply, set_point, scale, picofarads, load="Istep_{tag} {node} 0 " + step)
        columns.append(f"v(vr_p_{tag})")
    stop = STEP_AT_S + STEP_WINDOW_S
    lines += [
        "",
        f".tran 10p {stop:g} 0 20p",
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-14",
        *SOLVER,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {table_path} {' '.join(columns)}",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), columns


def run_ngspice(deck_text, folder, stem, core):
    """Run one deck and return its output; raise RuntimeError if ngspice fails or reports an error."""
    path = Path(folder) / f"{stem}.sp"
    path.write_text(deck_text)
    command = ["ngspice", "-b", "-n", *charge_probe.KIT_MODE, path.name]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{stem}.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} with exit {result.returncode}:\n{output[-2000:]}")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise RuntimeError(f"ngspice reported errors on {path}:\n" + "\n".join(errors[:20]))
    return result.stdout


def small_signal(candidate, name, library, folder, core, scale=1):
    """Return the operating point, impedance and loop figures of one candidate at one condition."""
    case = condition(name)
    stem = f"ac_{candidate}_{run_label(name, scale)}"
    device_names = devices(Path(library).read_text(), candidate)
    table_path = Path(folder) / f"{stem}.txt"
    text, names, columns = small_signal_deck(candidate, name, library, device_names, table_path, scale)
    output = run_ngspice(text, folder, stem, core)
    figures = parse_figures(output, names)
    table = parse_table(table_path.read_text(), columns)
    try:
        check_operating_point(figures, case.supply_v, case.vr_p_v)
    except ValueError as error:
        raise ValueError(f"{candidate} at {run_label(name, scale)}: {error}") from None

    # Count the buffer and its bias apart from the string
    figures["buffer_ua"] = figures["supply_ua"] - figures["string_ua"]
    for picofarads in IMPEDANCE_PF:
        for frequency in FREQUENCIES_HZ:
            value = interpolate_log(table["frequency"], table[f"z{picofarads:g}_ohm"], frequency)
            figures[f"z_{picofarads:g}pf_{frequency / 1e6:g}mhz_ohm"] = value

    # Fit R_s and L to the bare impedance
    low = interpolate_log(table["frequency"], table["z0_ohm"], FIT_LOW_HZ)
    high = interpolate_log(table["frequency"], table["z0_ohm"], FIT_HIGH_HZ)
    resistance, inductance = series_fit(low, high)
    figures["fit_rs_ohm"] = resistance
    figures["fit_l_nh"] = inductance * 1e9
    for picofarads in LOOP_PF:
        for key, value in loop_figures(table, picofarads).items():
            figures[f"loop_{picofarads:g}pf_{key}"] = value
    return figures


def step(candidate, name, library, folder, core, scale=1):
    """Return the load-step figures of one candidate at one condition."""
    stem = f"step_{candidate}_{run_label(name, scale)}"
    table_path = Path(folder) / f"{stem}.txt"
    text, columns = step_deck(candidate, name, library, table_path, scale)
    run_ngspice(text, folder, stem, core)
    table = parse_table(table_path.read_text(), columns)
    for column in columns:
        check_level(table[column][0], f"{candidate} at {run_label(name, scale)}, {column}", condition(name).vr_p_v)
    figures = {}
    for picofarads, column in zip(EVENT_PF, columns):
        for key, value in step_figures(table, column).items():
            figures[f"step_{picofarads:g}pf_{key}"] = value
    return figures


def event_run(candidate, condition_name, library, folder, core, scale, events, name, picofarads, reset):
    """Return the worst slot of one event file through one candidate at one condition."""
    case = condition(condition_name)

    # Drop the reset charge of VR_P when the run goes without it
    if not reset:
        events = charge_probe.load_events(events)
        events["reset"]["charges_c"]["VR_P"] = 0.0
    bench = bench_lines(candidate, "", case.supply_v, case.vr_p_v, scale, picofarads)
    circuit = [f".include {library}", *SOLVER] + bench
    nodes = {"VR_P": "vr_p"}

    # Hand the charge probe the library section, which is its corner
    text = charge_probe.deck(events, circuit, case.section, nodes, case.temp_c)
    measured = charge_probe.run(text, Path(folder) / f"events_{candidate}", core)
    where = f"{candidate} at {run_label(condition_name, scale)}, {name}"
    check_level(measured[charge_probe.figure_name("VR_P")], where, case.vr_p_v)
    slot, total, error = worst_slot(charge_probe.errors(events, measured, nodes))
    label = f"events_{name}_{picofarads:g}pf_{'reset' if reset else 'noreset'}"
    return {f"{label}_worst_lsb": total, f"{label}_worst_slot": slot, f"{label}_worst_mv": error * 1e3}


# Fields of one fit in the fits file, in order
FIT_TEXT = ("candidate", "condition", "section")
FIT_FIELDS = (
    *FIT_TEXT,
    "vdd_v",
    "temp_c",
    "vr_p_v",
    "string_scale",
    "string_unit_length_um",
    "buffer_ua",
    "string_ua",
    "fit_rs_ohm",
    "fit_l_nh",
    *(f"margin_{picofarads:g}pf_deg" for picofarads in LOOP_PF),
    "least_margin_deg",
)

# Report the load step into this decoupling, when the step ran
FITS_STEP_PF = 150.0
STEP_FIELDS = tuple(f"step_{FITS_STEP_PF:g}pf_{key}" for key in ("peak_uv", "final_uv", "settle_ns"))
FAILURE_FIELDS = ("candidate", "condition", "string_scale", "run", "message")
SIGNIFICANT = 6


def significant(value):
    """Return a finite number rounded to the fits file's significant digits."""
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{value!r} is not finite")
    return float(f"{number:.{SIGNIFICANT}g}")


def fit_row(candidate, name, scale, figures):
    """Return the fits-file row of one candidate at one condition and string scale."""
    case = condition(name)
    row = {
        "candidate": candidate,
        "condition": name,
        "section": case.section,
        "vdd_v": significant(case.supply_v),
        "temp_c": significant(case.temp_c),
        "vr_p_v": significant(case.vr_p_v),
        "string_scale": scale,
        "string_unit_length_um": significant(string_unit_length(scale)),
    }
    for field in ("buffer_ua", "string_ua", "fit_rs_ohm", "fit_l_nh"):
        row[field] = significant(figures[field])

    # Take the least margin over the loads from the rounded margins, so that the file agrees with itself
    margins = [significant(figures[f"loop_{picofarads:g}pf_margin_deg"]) for picofarads in LOOP_PF]
    for picofarads, margin in zip(LOOP_PF, margins):
        row[f"margin_{picofarads:g}pf_deg"] = margin
    row["least_margin_deg"] = min(margins)
    if all(field in figures for field in STEP_FIELDS):
        for field in STEP_FIELDS:
            row[field] = significant(figures[field])
    return row


def toml_value(value):
    """Return a string, integer or float as TOML."""
    if isinstance(value, str):
        # Escape quotes, backslashes and control characters, which TOML does not take raw
        escaped = []
        for character in value:
            if character in '"\\':
                escaped.append("\\" + character)
            elif ord(character) < 0x20 or ord(character) == 0x7F:
                escaped.append(f"\\u{ord(character):04x}")
            else:
                escaped.append(character)
        return '"' + "".join(escaped) + '"'
    if isinstance(value, bool):
        raise ValueError(f"{value!r} has no place in the fits file")
    if isinstance(value, int):
        return str(value)
    text = f"{significant(value):.{SIGNIFICANT}g}"

    # Give whole numbers a point, so that they read back as floats
    return text if any(mark in text for mark in ".e") else text + ".0"


def recorded(argv):
    """Return the arguments of a run without the scratch folder and the cores, which name this machine."""
    kept, skip = [], False
    for argument in argv:
        if skip:
            skip = False
            continue
        if argument in ("--folder", "--cores"):
            skip = True
            continue
        if argument.startswith(("--folder=", "--cores=")):
            continue
        kept.append(argument)
    return kept


def write_fits(path, rows, failures, command):
    """Write the fits file: a generated header, one [[fit]] per row, one [[failure]] per failed run."""
    lines = [
        "# VR_P buffer fits",
        "# Generated by benches/studies/buffer_probe.py. Run it again rather than editing this file.",
        f"# Command: {command}",
    ]
    for table, entries, fields in (("fit", rows, FIT_FIELDS + STEP_FIELDS), ("failure", failures, FAILURE_FIELDS)):
        for entry in entries:
            lines += ["", f"[[{table}]]"]
            lines += [f"{field} = {toml_value(entry[field])}" for field in fields if field in entry]
    Path(path).write_text("\n".join(lines) + "\n")


def _checked_entry(entry, required, optional, where):
    """Return an entry with its fields checked for presence and type; raise ValueError if bad."""
    if not isinstance(entry, dict):
        raise ValueError(f"{where} is not a table")
    missing = [field for field in required if field not in entry]
    if missing:
        raise ValueError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(required) - set(optional))
    if unknown:
        raise ValueError(f"{where} has unknown fields {', '.join(unknown)}")
    present = [field for field in optional if field in entry]
    if present and len(present) != len(optional):
        raise ValueError(f"{where} has only part of {', '.join(optional)}")
    for field, value in entry.items():
        if field in FIT_TEXT or field in ("run", "message"):
            if not isinstance(value, str) or not value:
                raise ValueError(f"{where}: {field} is not a name: {value!r}")
        elif field == "string_scale":
            if isinstance(value, bool) or not isinstance(value, int) or value not in STRING_SCALES:
                raise ValueError(f"{where}: string_scale {value!r} is not one of {', '.join(map(str, STRING_SCALES))}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}: {field} is not a finite number: {value!r}")
    return entry


def read_fits(path):
    """Return the fits and failures of a fits file; raise ValueError if it is missing or bad."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not TOML: {error}") from None
    unknown = sorted(set(data) - {"fit", "failure"})
    if unknown:
        raise ValueError(f"{path} has unknown tables {', '.join(unknown)}")
    fits, failures = data.get("fit", []), data.get("failure", [])
    if not isinstance(fits, list) or not isinstance(failures, list):
        raise ValueError(f"{path}: fit and failure must be arrays of tables")
    if not fits:
        raise ValueError(f"{path} has no fit")

    # Check each fit against the condition table and its own margins
    seen = set()
    for index, entry in enumerate(fits):
        where = f"{path} fit {index + 1}"
        _checked_entry(entry, FIT_FIELDS, STEP_FIELDS, where)
        try:
            case = condition(entry["condition"])
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        expected = {"section": case.section, "vdd_v": significant(case.supply_v),
                    "temp_c": significant(case.temp_c), "vr_p_v": significant(case.vr_p_v)}
        for field, value in expected.items():
            if entry[field] != value:
                raise ValueError(f"{where}: {field} is {entry[field]!r}, but {entry['condition']} has {value!r}")
        least = min(entry[f"margin_{picofarads:g}pf_deg"] for picofarads in LOOP_PF)
        if entry["least_margin_deg"] != least:
            raise ValueError(f"{where}: least_margin_deg is {entry['least_margin_deg']!r}, but the least margin is {least!r}")
        key = (entry["candidate"], entry["condition"], entry["string_scale"])
        if key in seen:
            raise ValueError(f"{where} repeats {key}")
        seen.add(key)
    for index, entry in enumerate(failures):
        _checked_entry(entry, FAILURE_FIELDS, (), f"{path} failure {index + 1}")
    return {"fit": fits, "failure": failures}


class Cores:
    """Hand each worker thread one core of a fixed list."""

    def __init__(self, cores):
        self.cores = list(cores)
        self.lock = threading.Lock()
        self.local = threading.local()

    def core(self):
        if not hasattr(self.local, "core"):
            with self.lock:
                if not self.cores:
                    raise RuntimeError("more workers than cores")
                self.local.core = self.cores.pop(0)
        return self.local.core


def parse_scales(text):
    """Return the string scales of a comma-separated option; raise ValueError if bad."""
    scales = []
    for field in text.split(","):
        try:
            scale = int(field)
        except ValueError:
            raise ValueError(f"string scale {field!r} is not a whole number") from None
        if scale not in STRING_SCALES:
            raise ValueError(f"string scale {scale} is not one of {', '.join(map(str, STRING_SCALES))}")
        if scale in scales:
            raise ValueError(f"string scale {scale} is given twice")
        scales.append(scale)
    return scales


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Probe VR_P buffer candidates at the reference study's conditions.")
    parser.add_argument("--candidates", default=",".join(CANDIDATES), help="comma-separated subcircuits of the library")
    parser.add_argument("--conditions", "--corners", dest="conditions", default=",".join(DEFAULT_CONDITIONS),
                        help=f"comma-separated conditions of {', '.join(CONDITIONS)}")
    parser.add_argument("--string-scale", default="1",
                        help="comma-separated multiples of the string's resistance at tt, each 1, 2 or 4")
    parser.add_argument("--library", default=str(LIBRARY))
    parser.add_argument("--events", default="none", help="folder of charge-event files (JSON), or 'none'")
    parser.add_argument("--reset", choices=("with", "without", "both"), default="with",
                        help="run the events with VR_P's reset charge, without it, or both")
    parser.add_argument("--cores", default="2,3", help="cores for taskset, one ngspice run on each at a time")
    parser.add_argument("--folder", default=None, help="folder for decks and logs, a temporary one by default")
    parser.add_argument("--fits", default=None, help="TOML file to write the fits of every run to")
    arguments = parser.parse_args(argv)

    # Check the inputs
    candidates = arguments.candidates.split(",")
    conditions = arguments.conditions.split(",")
    for candidate in candidates:
        if candidate not in CANDIDATES:
            raise SystemExit(f"buffer_probe: unknown candidate {candidate!r}")
    for name in conditions:
        try:
            condition(name)
        except ValueError as error:
            raise SystemExit(f"buffer_probe: {error}") from None
    try:
        scales = parse_scales(arguments.string_scale)
    except ValueError as error:
        raise SystemExit(f"buffer_probe: {error}") from None
    library = Path(arguments.library).resolve()
    event_files = []
    if arguments.events != "none":
        event_files = sorted(Path(arguments.events).glob("*.json"))
        if not event_files:
            raise SystemExit(f"buffer_probe: no event file in {arguments.events}")

        # Refuse sections that the charge probe does not run
        for name in conditions:
            if condition(name).section not in charge_probe.CORNERS:
                raise SystemExit(f"buffer_probe: the charge probe has no corner {condition(name).section!r} for {name}")
    events = {path.stem: charge_probe.load_events(path) for path in event_files}
    resets = {"with": (True,), "without": (False,), "both": (True, False)}[arguments.reset]
    cores = Cores(arguments.cores.split(","))
    for scale in scales:
        progress(f"string x{scale}: {STRING_UNITS} units of {string_unit(scale)}")

    with tempfile.TemporaryDirectory(prefix="buffer_probe_") as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)

        # List the runs
        jobs = []
        for candidate in candidates:
            for scale in scales:
                for name in conditions:
                    jobs.append((candidate, name, scale, small_signal, ()))
                    jobs.append((candidate, name, scale, step, ()))
                    for event_name, content in events.items():
                        for picofarads in EVENT_PF:
                            for reset in resets:
                                jobs.append((candidate, name, scale, event_run, (content, event_name, picofarads, reset)))

        # Run them, one ngspice run per core at a time
        # Keep a failed run's message and go on, so that one starved buffer does not hide the other rows.
        def work(job):
            candidate, name, scale, function, extra = job
            label = run_label(name, scale)
            progress(f"running {function.__name__} of {candidate} at {label} {' '.join(str(item) for item in extra[1:])}")
            try:
                if function is event_run:
                    figures = function(candidate, name, library, folder, cores.core(), scale, *extra)
                else:
                    figures = function(candidate, name, library, folder, cores.core(), scale)
            except (ValueError, RuntimeError) as error:
                progress(f"FAILED {function.__name__} of {candidate} at {label}: {error}")
                return job, None, str(error)
            return job, figures, None

        results = {}
        runs = {}
        failures = []
        with ThreadPoolExecutor(max_workers=len(cores.cores)) as pool:
            for (candidate, name, scale, function, extra), figures, error in pool.map(work, jobs):
                if error is not None:
                    failures.append({"candidate": candidate, "condition": name, "string_scale": scale,
                                     "run": function.__name__, "message": error.replace(str(folder), "FOLDER")})
                    continue
                label = run_label(name, scale)
                runs[(candidate, label)] = (name, scale)
                results.setdefault((candidate, label), {}).update(figures)

    # Print the figures
    for (candidate, label), figures in results.items():
        for name, value in figures.items():
            print(f"{candidate}_{label}_{name} = {value:.6g}")

    # Write one fit for each run whose small signal went through
    if arguments.fits:
        rows = []
        for (candidate, label), figures in results.items():
            name, scale = runs[(candidate, label)]
            if "fit_rs_ohm" in figures:
                rows.append(fit_row(candidate, name, scale, figures))
        relative = Path(__file__).resolve().relative_to(ROOT)
        write_fits(arguments.fits, rows, failures, shlex.join(["python", str(relative), *recorded(argv)]))
        progress(f"wrote {len(rows)} fits and {len(failures)} failures to {arguments.fits}")

    # Stop before the summaries when a run failed, since they would leave it out
    if failures:
        for failure in failures:
            progress(f"failed: {failure['run']} of {failure['candidate']} at {run_label(failure['condition'], failure['string_scale'])}")
        raise SystemExit(f"buffer_probe: {len(failures)} of {len(jobs)} runs failed, so no summary is printed")

    # Print each candidate's worst condition of the rows
    for candidate in candidates:
        for label, pattern, largest in SUMMARIES:
            value, where, name = extreme(results, candidate, pattern, largest)
            print(f"{candidate}_{label} = {value:.6g}")
            progress(f"{label} of {candidate}: {where} {name}")

        # Print the worst event figure over conditions and files
        for picofarads in EVENT_PF:
            for reset in [("noreset", "reset")[flag] for flag in resets] if events else ():
                pattern = re.compile(rf"events_(\w+)_{picofarads:g}pf_{reset}_worst_lsb")
                value, where, name = extreme(results, candidate, pattern, True, magnitude=True)
                slot = results[(candidate, where)][name.replace("_lsb", "_slot")]
                print(f"{candidate}_worst_{picofarads:g}pf_{reset}_lsb = {value:.6g}")
                print(f"{candidate}_worst_{picofarads:g}pf_{reset}_slot = {slot:.6g}")
                progress(f"worst event of {candidate} into {picofarads:g} pF with {reset}: {where} {name}")


if __name__ == "__main__":
    main()
