"""Tap drive probe"""

import argparse
import copy
import queue
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import charge_probe  # noqa: E402

# Plan: VR_P from its buffer, eight equal res_high_po units from VR_P to VSS
VR_P = 0.55
UNIT = "sky130_fd_pr__res_high_po_2p85"
UNIT_LENGTH_UM = 10.815
UNITS = 8
AD_UNITS = 5
CM_UNITS = 4

# Unit length of a second string of 5.5 kohm, 687.5 ohm a unit at tt
# Fitted to the kit's model at tt, 143.2 ohm of heads plus 113.9 ohm per um.
SHORT_UNIT_LENGTH_UM = 4.78

# Plan's 20 pF per tap with the stacked MIM layers rewired between the taps
# At tt the pfet gate holds 7.0 and 6.8 fF/um2 on VR_AD and VR_CM and each
# MIM layer above it 2.03 fF/um2 (decoupling density study), so the plan's
# area gives 12.6 pF of pfet to VSS per tap and 14.8 pF of MIM between them.
SAME_AREA_PFET_PF = 12.6
SAME_AREA_MIM_PF = 14.8

# Candidates: decoupling from each tap to VSS, decoupling between the taps,
# unit length of a second string, buffered taps
CANDIDATES = {
    "bare_20pf": {"decoupling_pf": 20.0, "bridge_pf": 0.0, "second_string_um": None, "buffered": ()},
    "bare_40pf": {"decoupling_pf": 40.0, "bridge_pf": 0.0, "second_string_um": None, "buffered": ()},
    "bare_80pf": {"decoupling_pf": 80.0, "bridge_pf": 0.0, "second_string_um": None, "buffered": ()},
    "bridge_20pf": {"decoupling_pf": 10.0, "bridge_pf": 20.0, "second_string_um": None, "buffered": ()},
    "bridge_same_area": {"decoupling_pf": SAME_AREA_PFET_PF, "bridge_pf": SAME_AREA_MIM_PF, "second_string_um": None, "buffered": ()},
    "bridge_40pf": {"decoupling_pf": 20.0, "bridge_pf": 40.0, "second_string_um": None, "buffered": ()},
    "bridge_25pf": {"decoupling_pf": 20.0, "bridge_pf": 25.0, "second_string_um": None, "buffered": ()},
    "substring_50ua": {"decoupling_pf": 20.0, "bridge_pf": 0.0, "second_string_um": UNIT_LENGTH_UM, "buffered": ()},
    "substring_100ua": {"decoupling_pf": 20.0, "bridge_pf": 0.0, "second_string_um": SHORT_UNIT_LENGTH_UM, "buffered": ()},
    "buffered_ad": {"decoupling_pf": 20.0, "bridge_pf": 0.0, "second_string_um": None, "buffered": ("VR_AD",)},
    "buffered_ad_cm": {"decoupling_pf": 20.0, "bridge_pf": 0.0, "second_string_um": None, "buffered": ("VR_AD", "VR_CM")},
}

CORNERS = ("tt", "ss_hot", "ff_cold")
TAPS = {"VR_AD": "vr_ad", "VR_CM": "vr_cm"}
FREQUENCIES_MHZ = (1, 10, 100)

# Bias of the followers, from one ideal reference current
BIAS_UA = 1.0
FOLLOWER_UNITS = 8

# Follower of one tap: a flipped voltage follower whose gate comes from a
# replica that sits on the string's tap. The replica's current is sunk again
# at the tap by a matched nfet, so that the tap carries no net bias current.
# Every device is a repeat of one unit, because narrow-width effects would
# otherwise shift the follower against its replica by tens of mV. The series
# resistor and capacitor at the follower's drain compensate the loop, since the
# drain and the 20 pF on the output would otherwise form two low poles and ring.
FOLLOWER = [
    ".subckt tap_follower tap out vdd pbias",
    "* Replica and its sink",
    "Xreplica_source gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4",
    "Xreplica gate gate tap 0 sky130_fd_pr__nfet_01v8 w=1 l=2",
    "Xsink_source sink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4",
    "Xsink_diode sink sink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4",
    "Xsink tap sink 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4",
    "* Follower units",
    *(
        line
        for index in range(FOLLOWER_UNITS)
        for line in (
            f"Xsource{index} drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4",
            f"Xfollower{index} drain gate out 0 sky130_fd_pr__nfet_01v8 w=1 l=2",
        )
    ),
    "* Shunt and compensation",
    "Xshunt out drain 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
    "Xzero drain zero 0 sky130_fd_pr__res_xhigh_po_0p35 l=30",
    "Czero zero 0 3p",
    ".ends tap_follower",
]


def progress(message):
    print(message, file=sys.stderr, flush=True)


def string_nodes(top, prefix, taps):
    """Return the nodes of an eight-unit string from its top to VSS, with the taps' nodes at their heights."""
    heights = {AD_UNITS: taps["VR_AD"], CM_UNITS: taps["VR_CM"]}
    inner = [heights.get(height, f"{prefix}{height}") for height in range(UNITS - 1, 0, -1)]
    return [top, *inner, "0"]


def circuit(name, supply):
    """Return the SPICE lines of one candidate."""
    candidate = CANDIDATES[name]
    buffered = candidate["buffered"]
    string_node = {"VR_AD": "string_ad" if "VR_AD" in buffered else "vr_ad",
                   "VR_CM": "string_cm" if "VR_CM" in buffered else "vr_cm"}

    # Name the string nodes from the top
    nodes = string_nodes("vr_p_string", "main", string_node)

    # Drive VR_P and VDD from ideal sources, and sense the main string's current
    lines = [
        f"Vvr_p vr_p 0 {VR_P}",
        f"Vvdd vdd 0 {supply}",
        "Vmain_string vr_p vr_p_string 0",
        "* Main string",
    ]
    lines += [f"Xmain{index} {nodes[index]} {nodes[index + 1]} 0 {UNIT} l={UNIT_LENGTH_UM}" for index in range(UNITS)]

    # Add the second string, its taps tied to the main string's
    if candidate["second_string_um"] is not None:
        second = string_nodes("vr_p", "second", string_node)
        lines.append("* Second string")
        lines += [
            f"Xsecond{index} {second[index]} {second[index + 1]} 0 {UNIT} l={candidate['second_string_um']}"
            for index in range(UNITS)
        ]

    # Add the followers
    if buffered:
        lines += ["* Followers and their bias", *FOLLOWER, f"Ibias pbias 0 {BIAS_UA}u",
                  "Xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4"]
        for reference in buffered:
            lines.append(f"Xfollow_{reference.lower()} {string_node[reference]} {TAPS[reference]} vdd pbias tap_follower")

    # Decouple the taps with ideal capacitors
    lines.append("* Decoupling")
    for reference, node in TAPS.items():
        lines.append(f"Cdecouple_{node} {node} 0 {candidate['decoupling_pf']:g}p")

    # Bridge the taps, since the array couples their difference
    if candidate["bridge_pf"]:
        lines.append(f"Cbridge vr_ad vr_cm {candidate['bridge_pf']:g}p")
    return lines


def ac_deck(name, corner):
    """Return a deck that prints the DC levels, currents and tap impedances of one candidate."""
    supply, temperature = charge_probe.CORNERS[corner]
    lines = [
        f"* Tap drive {name} at {corner}, DC and AC",
        f".lib {charge_probe.LIBRARY} {corner}",
        f".options temp={temperature:g} reltol=1e-5 vntol=1e-9 abstol=1e-14",
        *circuit(name, supply),
        "* Test currents",
        "Itest_vr_ad vr_ad 0 dc 0 ac 1",
        "Itest_vr_cm vr_cm 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
    ]

    # Print the DC levels and currents
    figures = {
        "vr_ad_dc_v": "v(vr_ad)",
        "vr_cm_dc_v": "v(vr_cm)",
        "main_string_ua": "i(vmain_string) * 1e6",
        "vr_p_current_ua": "-i(vvr_p) * 1e6",
        "vdd_current_ua": "-i(vvdd) * 1e6",
    }
    for figure, expression in figures.items():
        lines += [f"let {figure} = {expression}", f'echo "{figure} = $&{figure}"']

    # Measure each tap with and without its decoupling
    for label, capacitance in (("zout", None), ("zdrive", "1e-18")):
        if capacitance:
            lines += [f"alter cdecouple_{node} {capacitance}" for node in TAPS.values()]
            if CANDIDATES[name]["bridge_pf"]:
                lines.append(f"alter cbridge {capacitance}")
        for node in TAPS.values():
            other = next(item for item in TAPS.values() if item != node)
            lines += [f"alter @itest_{node}[acmag] = 1", f"alter @itest_{other}[acmag] = 0", "ac dec 20 100k 1g"]
            lines += [
                f"meas ac {label}_{node}_{frequency}mhz_ohm find vm({node}) at={frequency}e6"
                for frequency in FREQUENCIES_MHZ
            ]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def warmed_up(events, count):
    """Return events preceded by count repeats of the first conversion and its reset."""
    if count < 0:
        raise ValueError(f"warm-up count is negative: {count}")
    events = copy.deepcopy(events)
    period = events["reset"]["time_s"]
    shift = count * period
    for name, entry in events["references"].items():
        first = [pulse for pulse in entry["pulses"] if pulse[0] < period]
        reset = events["reset"]["charges_c"][name]

        # Repeat the first conversion, each copy followed by its reset
        pulses = []
        for repeat in range(count):
            pulses += [[time + repeat * period, charge] for time, charge in first]
            if reset:
                pulses.append([(repeat + 1) * period, reset])
        pulses += [[time + shift, charge] for time, charge in entry["pulses"]]
        entry["pulses"] = pulses
    events["slot_ends_s"] = [time + shift for time in events["slot_ends_s"]]
    events["reset"]["time_s"] += shift
    events["generator"] += f", warmed up by {count} repeats of the first conversion"
    return charge_probe.load_events(events)


def transient(name, corner, events, folder, core):
    """Return the slot-end errors of VR_AD and VR_CM of one candidate."""
    supply, temperature = charge_probe.CORNERS[corner]
    text = charge_probe.deck(events, circuit(name, supply), corner, TAPS, temperature)
    measured = charge_probe.run(text, folder, core)
    return charge_probe.errors(events, measured, TAPS)


def worst_corner(results):
    """Return the corner and total of the largest magnitude, the first on a tie."""
    worst = None
    for corner, result in results.items():
        total = result["worst"]["total_lsb"]
        if worst is None or abs(total) > abs(worst[1]):
            worst = (corner, total)
    if worst is None:
        raise ValueError("no corner to compare")
    return worst


def probe(name, corner, runs, folder, core):
    """Run one candidate at one corner and return its figures as lines."""
    progress(f"running {name} at {corner} on core {core}")
    lines = []
    prefix = f"{name}_{corner}_"

    # Print the DC levels, currents and impedances
    figures = charge_probe.run(ac_deck(name, corner), folder, core)
    for label, level in (("vr_ad", VR_P * AD_UNITS / UNITS), ("vr_cm", VR_P * CM_UNITS / UNITS)):
        figures[f"{label}_dc_error_mv"] = (figures[f"{label}_dc_v"] - level) * 1e3
    figures["extra_current_ua"] = figures["vr_p_current_ua"] - figures["main_string_ua"] + figures["vdd_current_ua"]
    lines += [f"{prefix}{figure} = {value + 0.0:.6g}" for figure, value in figures.items()]

    # Print the slot-end errors of each event set
    results = {}
    for label, events in runs.items():
        result = transient(name, corner, events, folder, core)
        results[label] = result
        lines += charge_probe.report_lines(result, prefix=f"{prefix}{label}_")
    return lines, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Probe the drive of VR_AD and VR_CM with the charges of event files.")
    parser.add_argument("--events", required=True, action="append", help="charge-event file (JSON), repeatable")
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--warmup", type=int, default=10, help="repeats of the first conversion for the steady state")
    parser.add_argument("--cores", default="4,5", help="cores for taskset, one run on each at a time")
    parser.add_argument("--folder", default=None, help="folder for decks and logs, a temporary one by default")
    arguments = parser.parse_args(argv)

    # Check the choices
    names = arguments.candidates.split(",")
    corners = arguments.corners.split(",")
    unknown = [name for name in names if name not in CANDIDATES] + [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit("taps_probe: unknown candidates or corners: " + ", ".join(unknown))

    # Read the event files, each as it is and warmed up
    runs = {}
    for index, path in enumerate(arguments.events):
        try:
            events = charge_probe.load_events(path)
        except ValueError as error:
            raise SystemExit(f"taps_probe: {error}")
        label = f"events{index}" if len(arguments.events) > 1 else "events"
        runs[f"{label}_two"] = events
        if arguments.warmup:
            runs[f"{label}_steady"] = warmed_up(events, arguments.warmup)
        progress(f"{label} is {path}: {events['generator']}")

    # Run the candidates, one run per core at a time
    cores = arguments.cores.split(",")
    free = queue.Queue()
    for core in cores:
        free.put(core)

    def on_free_core(name, corner, folder):
        core = free.get()
        try:
            return probe(name, corner, runs, folder, core)
        finally:
            free.put(core)

    jobs = [(name, corner) for name in names for corner in corners]
    with tempfile.TemporaryDirectory(prefix="taps_") as scratch:
        folder = Path(arguments.folder) if arguments.folder else Path(scratch)
        with ThreadPoolExecutor(max_workers=len(cores)) as pool:
            futures = [pool.submit(on_free_core, name, corner, folder / f"{name}_{corner}") for name, corner in jobs]
            outcomes = [future.result() for future in futures]

    # Print the figures and the worst corner of each candidate and event set
    results = {}
    for (name, corner), (lines, by_run) in zip(jobs, outcomes):
        print("\n".join(lines), flush=True)
        for label, result in by_run.items():
            results.setdefault((name, label), {})[corner] = result
    for (name, label), by_corner in results.items():
        corner, total = worst_corner(by_corner)
        progress(f"worst corner of {name} with {label}: {corner}")
        print(f"{name}_{label}_worst_lsb = {total:.5f}")


if __name__ == "__main__":
    main()
