"""Coarse reset reference probe"""

import argparse
import copy
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import charge_probe  # noqa: E402
from charge_probe import parse_figures  # noqa: E402

LIBRARY = HERE / "reference_corners.lib"
SOURCE = HERE / "coarse_reset.sp"

# Corners: section of the study library, supply, temperature
CORNERS = {
    "tt": (1.8, 27.0),
    "ss_hot": (1.62, 125.0),
    "ff_cold": (1.98, -40.0),
}

# Timing of the second conversion, s (the plan, section Timing of one bit slot)
RESET_S = 50e-9
EDGE_S = 70e-9
SLOT_S = 2.5e-9
SLOTS = 10

# Plates on VR_P during sampling, 63 Cu per side, and their reset draw
UNIT_F = 39.69e-15
PLATES_F = 126 * UNIT_F
RESET_CHARGE_C = 0.70e-12

# Levels, V
VR_P_V = 0.55
COMMON_MODE_V = 0.9

# Switches of the plate model
SWITCH_OHM = 20.0
BREAK_S = 0.1e-9
RAMP_S = 10e-12

# Follower current over the current fed into each bias branch (coarse reset library)
BRANCH_RATIO = 8

# Sweep of the ideal gate bias at tt, V
GATE_SWEEP_V = (0.9, 1.7, 0.1e-3)

# Run a little past the last slot end, with tight tolerances for errors of a few uV
TAIL_S = 0.5e-9
STEP_S = 20e-12
OPTIONS = "reltol=1e-5 vntol=1e-9 abstol=1e-14"



def progress(message):
    print(message, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Timing:
    """Reset, sampling edge, slot ends and the reset draw of the second conversion."""

    reset_s: float = RESET_S
    edge_s: float = EDGE_S
    slot_ends_s: tuple = tuple(EDGE_S + SLOT_S * slot for slot in range(1, SLOTS + 1))
    plates_f: float = PLATES_F
    reset_charge_c: float = RESET_CHARGE_C

    @property
    def old_v(self):
        """Plate level before reset that makes the reset draw the charge."""
        return VR_P_V - self.reset_charge_c / self.plates_f


@dataclass(frozen=True)
class Fine:
    """Fine VR_P, an ideal source behind a resistance with its decoupling."""

    resistance_ohm: float
    capacitance_f: float

    @property
    def label(self):
        return f"{label_number(self.resistance_ohm)}ohm_{label_number(self.capacitance_f * 1e12)}pf"


@dataclass(frozen=True)
class Case:
    """One way to reset the plates.

    kind is "direct" (onto the fine VR_P at reset), "follower" (the kit
    follower, bias "ideal" or "replica") or "source" (an ideal VR_PC at
    source_v). handover_s counts from the reset.
    """

    kind: str
    bias: str = ""
    current_a: float = 0.0
    handover_s: float = 0.0
    gate_v: float = 0.0
    source_v: float = 0.0
    decoupling_f: float = 0.0

    @property
    def label(self):
        if self.kind == "direct":
            return "direct"
        handover = f"th{label_number(self.handover_s * 1e9)}"
        if self.kind == "source":
            return f"source_{handover}"
        return f"{self.bias}_{label_number(self.current_a * 1e6)}ua_{handover}"


def label_number(value):
    """Return a number as a name part, with p for the decimal point."""
    return f"{round(value, 3):g}".replace(".", "p").replace("-", "m")


def worst(values):
    """Return the index and value of the largest magnitude, the first on a tie."""
    if not values:
        raise ValueError("no values to pick the worst from")
    index = 0
    for position, value in enumerate(values):
        if not math.isfinite(value):
            raise ValueError(f"value {position} is not finite: {value!r}")
        if abs(value) > abs(values[index]):
            index = position
    return index, values[index]


def timing_of(events):
    """Return the timing and reset draw of a checked event file."""
    ends = tuple(events["slot_ends_s"])
    return Timing(
        reset_s=events["reset"]["time_s"],
        edge_s=2 * ends[0] - ends[1],
        slot_ends_s=ends,
        plates_f=events["reset"]["capacitance_f"],
        reset_charge_c=events["reset"]["charges_c"]["VR_P"],
    )


def control(start_s, stop_s):
    """Return a PWL switch drive that is on from start_s (None for t = 0) to stop_s."""
    if start_s is None:
        return f"pwl(0 1 {stop_s:.12g} 1 {stop_s + RAMP_S:.12g} 0)"
    return f"pwl(0 0 {start_s:.12g} 0 {start_s + RAMP_S:.12g} 1 {stop_s:.12g} 1 {stop_s + RAMP_S:.12g} 0)"


def circuit_lines(case, fine, timing, supply, switch_ohm=SWITCH_OHM):
    """Return the SPICE lines of the fine VR_P, the coarse source and the plate model."""
    if case.kind not in ("direct", "follower", "source"):
        raise ValueError(f"unknown case kind {case.kind!r}")

    # Keep each switch edge of the handover inside sampling
    reset = timing.reset_s
    handover = reset + case.handover_s
    if case.kind != "direct" and not reset + RAMP_S < handover - BREAK_S < handover + RAMP_S < timing.edge_s:
        raise ValueError(f"handover {case.handover_s:g} s after reset does not lie inside sampling")
    lines = [
        f".include {SOURCE}",
        "",
        "* Fine VR_P, first order",
        f"Vfine fine_source 0 dc {VR_P_V}",
        f"Rfine fine_source vr_p {fine.resistance_ohm:.6g}",
        f"Cfine vr_p 0 {fine.capacitance_f:.6g}",
        "",
        "* Plates at their level before reset, top plates at the input common mode",
        f"Vcommon common 0 dc {COMMON_MODE_V}",
        f"Cplates common plate {timing.plates_f:.6g}",
        f"Vold old 0 dc {timing.old_v:.9g}",
        f".model plate_switch sw vt=0.5 vh=0 ron={switch_ohm:g} roff=1e12",
        "",
    ]

    # Time the break-before-make edges
    lines += [
        "* Release the plates before reset",
        f"Vdrive_old drive_old 0 {control(None, reset - BREAK_S)}",
        "Sold plate old drive_old 0 plate_switch",
    ]
    if case.kind == "direct":
        lines += [
            "* Reset onto the fine VR_P",
            f"Vdrive_fine drive_fine 0 {control(reset, timing.edge_s)}",
        ]
    else:
        lines += [
            "* Reset onto VR_PC and hand over to the fine VR_P",
            f"Vdrive_coarse drive_coarse 0 {control(reset, handover - BREAK_S)}",
            "Scoarse plate coarse_sense drive_coarse 0 plate_switch",
            "Vsense_coarse vr_pc coarse_sense 0",
            f"Vdrive_fine drive_fine 0 {control(handover, timing.edge_s)}",
        ]
    lines += [
        "Sfine plate fine_sense drive_fine 0 plate_switch",
        "Vsense_fine vr_p fine_sense 0",
        "",
    ]

    # Add the coarse source
    if case.kind == "source":
        lines += ["* Ideal VR_PC", f"Vcoarse vr_pc 0 dc {case.source_v:.9g}", ""]
    elif case.kind == "follower":
        lines += [
            "* Coarse follower, its supply sensed on its own",
            f"Vsupply supply 0 dc {supply:g}",
            "Vsense_follower supply follower_drain 0",
            f"Ibias supply bias_n dc {case.current_a / BRANCH_RATIO:.6g}",
            "Xcoarse follower_drain 0 vr_pc gate bias_n coarse_reference",
        ]
        if case.bias == "replica":
            lines += [
                f"Ireplica supply gate dc {case.current_a / BRANCH_RATIO:.6g}",
                "Xreplica 0 gate vr_p coarse_replica",
            ]
        elif case.bias == "ideal":
            lines.append(f"Vgate gate 0 dc {case.gate_v:.9g}")
        else:
            raise ValueError(f"unknown bias {case.bias!r}")
        if case.decoupling_f > 0:
            lines.append(f"Ccoarse vr_pc 0 {case.decoupling_f:.6g}")
        lines.append("")
    return lines


def case_names(case, slots=SLOTS):
    """Return the figures that a case deck prints."""
    names = ["vr_p_0_v", "fine_charge_fc", "edge_error_mv"]
    names += [f"slot{slot}_error_mv" for slot in range(1, slots + 1)]
    if case.kind != "direct":
        names += ["vr_pc_0_v", "gap_mv", "coarse_charge_fc", "plate_handover_v", "residual_mv"]
    if case.kind == "follower":
        names += ["follower_ua", "supply_ua"]
    return names


def case_deck(case, fine, timing, corner, switch_ohm=SWITCH_OHM):
    """Return a deck that runs one case through sampling and the conversion."""
    supply, temperature = CORNERS[corner]
    reset = timing.reset_s
    handover = reset + case.handover_s
    stop = timing.slot_ends_s[-1] + TAIL_S
    lines = [
        f"* Coarse reset probe, {case.label}, {fine.label} at {corner}",
        f".lib {LIBRARY} {corner}",
        f".options temp={temperature:g} {OPTIONS}",
        "",
        *circuit_lines(case, fine, timing, supply, switch_ohm),
        f".tran {STEP_S:.6g} {stop:.12g} 0 {STEP_S:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "",
        "* Measure the charge drawn from the fine VR_P during sampling",
        "meas tran m_vrp0 find v(vr_p) at=0",
        f"meas tran m_fine integ i(Vsense_fine) from={reset - BREAK_S:.12g} to={timing.edge_s + BREAK_S:.12g}",
        "let fine_charge = m_fine * 1e15",
        'echo "vr_p_0_v = $&m_vrp0"',
        'echo "fine_charge_fc = $&fine_charge"',
        "",
        "* Measure the fine VR_P at the sampling edge and the slot ends",
        f"meas tran m_edge find v(vr_p) at={timing.edge_s:.12g}",
        "let edge_error = (m_edge - m_vrp0) * 1e3",
        'echo "edge_error_mv = $&edge_error"',
    ]
    for slot, time in enumerate(timing.slot_ends_s, start=1):
        lines += [
            f"meas tran m_slot{slot} find v(vr_p) at={time:.12g}",
            f"let slot{slot}_error = (m_slot{slot} - m_vrp0) * 1e3",
            f'echo "slot{slot}_error_mv = $&slot{slot}_error"',
        ]

    # Measure the coarse source
    if case.kind != "direct":
        lines += [
            "",
            "* Measure the coarse reset and the plates at the handover",
            "meas tran m_vrpc0 find v(vr_pc) at=0",
            "let gap = (m_vrpc0 - m_vrp0) * 1e3",
            f"meas tran m_coarse integ i(Vsense_coarse) from={reset - BREAK_S:.12g} to={handover:.12g}",
            "let coarse_charge = m_coarse * 1e15",
            f"meas tran m_plate find v(plate) at={handover - BREAK_S:.12g}",
            "let residual = (m_vrpc0 - m_plate) * 1e3",
            'echo "vr_pc_0_v = $&m_vrpc0"',
            'echo "gap_mv = $&gap"',
            'echo "coarse_charge_fc = $&coarse_charge"',
            'echo "plate_handover_v = $&m_plate"',
            'echo "residual_mv = $&residual"',
        ]
    if case.kind == "follower":
        lines += [
            "",
            "* Count the follower and every bias branch at t = 0",
            "meas tran m_follower find i(Vsense_follower) at=0",
            "meas tran m_supply find i(Vsupply) at=0",
            "let follower = m_follower * 1e6",
            "let supply_current = -m_supply * 1e6",
            'echo "follower_ua = $&follower"',
            'echo "supply_ua = $&supply_current"',
        ]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), case_names(case, len(timing.slot_ends_s))


def calibration_deck(currents_a):
    """Return a deck that finds the ideal gate bias that puts VR_PC on VR_P at tt."""
    supply, temperature = CORNERS["tt"]
    start, stop, step = GATE_SWEEP_V
    lines = [
        "* Ideal gate bias of the coarse follower at tt",
        f".lib {LIBRARY} tt",
        f".options temp={temperature:g} {OPTIONS}",
        f".include {SOURCE}",
        f"Vsupply supply 0 dc {supply:g}",
        "",
    ]
    names = []
    for current in currents_a:
        tag = label_number(current * 1e6)
        lines += [
            f"* Follower at {tag} uA",
            f"Ibias_{tag} supply bias_{tag} dc {current / BRANCH_RATIO:.6g}",
            f"Vgate_{tag} gate_{tag} 0 dc {start}",
            f"Xcoarse_{tag} supply 0 vr_pc_{tag} gate_{tag} bias_{tag} coarse_reference",
            "",
        ]
    lines += [".control", "set num_threads=1"]
    for current in currents_a:
        tag = label_number(current * 1e6)
        lines += [
            f"dc Vgate_{tag} {start} {stop} {step}",
            f"meas dc m_gate_{tag} when v(vr_pc_{tag})={VR_P_V}",
            f'echo "gate_{tag}ua_v = $&m_gate_{tag}"',
        ]
        names.append(f"gate_{tag}ua_v")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), names


def slot_shares(errors_mv, events):
    """Return the VR_P share at each slot end, LSB, from the event file's coupling."""
    coupling = events["references"]["VR_P"]["coupling"]
    return [coupling[index] * error * 1e-3 / events["lsb_v"] for index, error in enumerate(errors_mv)]


def run_full(probe, events, case, fine, corner, folder, core, switch_ohm=SWITCH_OHM):
    """Run one case with the conversion pulses of the event file; return the VR_P share at each slot end."""
    # Move the VR_P reset charge onto the plate model
    quiet = copy.deepcopy(events)
    quiet["reset"]["charges_c"]["VR_P"] = 0.0
    supply, temperature = CORNERS[corner]
    nodes = {"VR_P": "vr_p"}
    lines = circuit_lines(case, fine, timing_of(events), supply, switch_ohm)
    text = probe.deck(quiet, lines, corner, nodes, temperature)
    measured = probe.run(text, Path(folder) / "full", core)
    return [entry["lsb"]["VR_P"] for entry in probe.errors(quiet, measured, nodes)["slots"]]


def cases_of(arguments, gates):
    """Return the direct case and every coarse case of the sweep."""
    cases = [Case("direct")]
    for bias in arguments.bias:
        for current_ua in arguments.current_ua:
            for handover_ns in arguments.handover_ns:
                cases.append(
                    Case(
                        "follower",
                        bias=bias,
                        current_a=current_ua * 1e-6,
                        handover_s=handover_ns * 1e-9,
                        gate_v=gates.get(current_ua, 0.0),
                        decoupling_f=arguments.coarse_decoupling_pf * 1e-12,
                    )
                )
    return cases


def parse_fine(text):
    """Return a Fine from OHM:PF text."""
    resistance, colon, capacitance = text.partition(":")
    try:
        fine = Fine(float(resistance), float(capacitance) * 1e-12)
    except ValueError:
        raise argparse.ArgumentTypeError(f"bad fine VR_P {text!r}; write OHM:PF, for example 8:150") from None
    if not colon or not fine.resistance_ohm > 0 or not fine.capacitance_f > 0:
        raise argparse.ArgumentTypeError(f"bad fine VR_P {text!r}; write OHM:PF with both positive")
    return fine


def main(argv=None):
    parser = argparse.ArgumentParser(description="Probe a coarse reset reference for the VR_P-side plates.")
    parser.add_argument("--events", help="charge-event file; sets the reset draw and the coupling")
    parser.add_argument("--full", action="store_true", help="also run the conversion pulses of the event file")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--fine", nargs="+", type=parse_fine, default=[parse_fine("8:150"), parse_fine("40:150")], help="OHM:PF")
    parser.add_argument("--handover-ns", nargs="+", type=float, default=[10.0, 14.0, 17.0], help="after reset")
    parser.add_argument("--current-ua", nargs="+", type=float, default=[20.0, 30.0], help="follower bias")
    parser.add_argument("--bias", nargs="+", default=["replica", "ideal"], choices=["replica", "ideal"])
    parser.add_argument("--coarse-decoupling-pf", type=float, default=0.0)
    parser.add_argument("--switch-ohm", type=float, default=SWITCH_OHM)
    parser.add_argument("--folder", help="folder for decks and logs, a temporary one by default")
    parser.add_argument("--core", help="core for taskset")
    arguments = parser.parse_args(argv)

    # Read the event file
    events = None
    probe = None
    if arguments.full and not arguments.events:
        raise SystemExit("coarse_probe: --full needs --events")
    if arguments.events:
        probe = charge_probe
        try:
            events = probe.load_events(arguments.events)
        except ValueError as error:
            raise SystemExit(f"coarse_probe: {error}")
        timing = timing_of(events)
    else:
        timing = Timing()
    print(f"reset_charge_fc = {timing.reset_charge_c * 1e15:.3f}")
    print(f"plates_pf = {timing.plates_f * 1e12:.4f}")
    print(f"plate_old_v = {timing.old_v:.6f}")
    print(f"switch_ohm = {arguments.switch_ohm:g}")
    print(f"coarse_decoupling_pf = {arguments.coarse_decoupling_pf:g}")

    with tempfile.TemporaryDirectory(prefix="coarse_") as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)

        # Find the ideal gate bias at tt
        gates = {}
        if "ideal" in arguments.bias:
            progress("finding the ideal gate bias at tt")
            text, names = calibration_deck([current * 1e-6 for current in arguments.current_ua])
            figures = charge_probe.run(text, Path(folder) / "calibration", arguments.core, names)
            for current in arguments.current_ua:
                name = f"gate_{label_number(current)}ua_v"
                gates[current] = figures[name]
                print(f"ideal_{name} = {figures[name]:.6f}")

        # Run every case at every corner
        for corner in arguments.corners:
            for fine in arguments.fine:
                for case in cases_of(arguments, gates):
                    prefix = f"{corner}_{fine.label}_{case.label}"
                    progress(f"running {prefix}")
                    text, names = case_deck(case, fine, timing, corner, arguments.switch_ohm)
                    figures = charge_probe.run(text, Path(folder) / prefix, arguments.core, names)
                    for name in names:
                        print(f"{prefix}_{name} = {figures[name]:.6g}")

                    # Weigh the slot errors by the coupling
                    if events is not None:
                        errors_mv = [figures[f"slot{slot}_error_mv"] for slot in range(1, SLOTS + 1)]
                        index, value = worst(slot_shares(errors_mv, events))
                        print(f"{prefix}_reset_worst_lsb = {value:.5f}")
                        print(f"{prefix}_reset_worst_slot = {index + 1}")

                    # Add the conversion pulses
                    if arguments.full:
                        progress(f"running {prefix} with the conversion pulses")
                        shares = run_full(probe, events, case, fine, corner, folder, arguments.core, arguments.switch_ohm)
                        index, value = worst(shares)
                        print(f"{prefix}_full_worst_lsb = {value:.5f}")
                        print(f"{prefix}_full_worst_slot = {index + 1}")


if __name__ == "__main__":
    main()
