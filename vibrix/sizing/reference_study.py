"""Reference architecture study"""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from vibrix.sizing import dac as sizing
from vibrix import spec as specs
from vibrix.sizing.reference_charge import (TIE, ReferenceChargeError, check_positive, path_index, path_text, switch_charges,
                                     walk_to_ends)

# References with a network of their own; VSS is ideal
REFERENCES = ("VR_P", "VR_CM", "VR_AD")

# Share of the settling row that the switches keep (the plan, section Reference buffer)
SWITCH_SHARE_LSB = 0.10

# Pfet under both MIM layers at its worst corner, fF/um2 (decoupling density study, section Area)
DENSITY_FF_UM2 = {"VR_P": 11.203, "VR_AD": 10.807, "VR_CM": 10.651}

# Pfet alone at its worst corner, and both MIM layers alone at theirs, fF/um2 (same study, section Densities)
PFET_DENSITY_FF_UM2 = {"VR_AD": 5.954, "VR_CM": 4.982}
MIM_PAIR_DENSITY_FF_UM2 = 2 * 1.790

# Area row and the plan's estimates of the parts that are not decoupling, mm2 (the plan, section Budgets)
OTHER_AREA_MM2 = {"array": 0.020, "drivers": 0.004, "bootstrap": 0.002, "buffer": 0.002}

# Leave out event charges below this, the float residue of plates that do not move, C
NEGLIGIBLE_C = 1e-21

# Pairs of paths that the transistor probes run: the worst pairs of the plan's drive, of a fast drive and of
# the bare taps under this bookkeeping, and full scale both ways
PROBE_PAIRS = {
    "worst_40ohm_150pf": ("++--------", "----------"),
    "worst_8ohm_200pf": ("-++-+--+--", "----------"),
    "full_scale_up": ("----------", "++++++++++"),
    "full_scale_down": ("++++++++++", "----------"),
    "worst_taps": ("+---++-++-", "-++-++++++"),
}

# Grid of the study
GRID_OHM = (2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0, 30.0, 40.0)
GRID_PF = (100.0, 150.0, 200.0, 300.0, 500.0)


def share():
    """Return the references' share of the settling row, LSB"""
    return sizing.limits()["settling"] - SWITCH_SHARE_LSB


def holds(magnitude):
    """Return whether the worst error of the three references keeps their share of the settling row"""
    if isinstance(magnitude, bool) or not isinstance(magnitude, (int, float, np.floating)) \
            or not math.isfinite(magnitude) or magnitude < 0:
        raise ReferenceChargeError(f"cannot judge a worst error of {magnitude!r}")
    return magnitude <= share()


def row_limit(name):
    """Return the maximum of one row of the locked table, in the row's unit"""
    rows = {row["name"]: row for row in tomllib.loads(sizing.LIMITS.read_text())["spec"]}
    return float(rows[name]["max"])


def area_row_mm2():
    """Return the area row of the locked table, mm2"""
    return row_limit("area") * 1e-6


@dataclass(frozen=True)
class Timing:
    """Timing of one conversion period"""

    period_s: float = 50e-9
    sampling_s: float = 20e-9
    slot_s: float = 2.5e-9
    slots: int = 11
    phases_s: tuple = (0.4e-9, 1.9e-9)

    def __post_init__(self):
        for name in ("period_s", "sampling_s", "slot_s"):
            check_positive(getattr(self, name), name.replace("_", " "))
        if len(self.phases_s) != 2 or not 0 < self.phases_s[0] < self.phases_s[1] < self.slot_s:
            raise ReferenceChargeError(f"phase times {self.phases_s} must rise inside the {self.slot_s} s slot")
        if self.spare_s < -1e-15:
            raise ReferenceChargeError(f"sampling and {self.slots} slots take more than the {self.period_s} s period")

    @property
    def spare_s(self):
        return self.period_s - self.sampling_s - self.slots * self.slot_s

    def shorter_sampling(self, sampling_s):
        """Return the timing with a new sampling phase and the slots stretched over the time it frees"""
        slot = (self.period_s - self.spare_s - sampling_s) / self.slots
        return replace(self, sampling_s=sampling_s, slot_s=slot)

    def event_times(self, count):
        """Return the times of the events of a step with one or two phases, from the start of its slot"""
        if count == 1:
            return self.phases_s[:1]
        if count == 2:
            return self.phases_s
        raise ReferenceChargeError(f"a step has {count} phases, expected one or two")


@dataclass(frozen=True)
class Drive:
    """First-order model of the three references: VR_P buffer, string, tap decoupling and tap buffers"""

    resistance: float
    capacitance: float
    taps: str = "string"
    string_ohm: float = 11000.0
    tap_capacitance: tuple = (("VR_AD", 20e-12), ("VR_CM", 20e-12))
    tap_buffers: tuple = ()
    tap_bridge: float = 0.0
    inductance: float = 0.0
    coarse_reset: bool = False
    coarse_gap_v: float = 0.0
    handover_s: float = 3e-9

    def __post_init__(self):
        check_positive(self.resistance, "VR_P output resistance")
        check_positive(self.capacitance, "VR_P decoupling")
        if self.taps not in ("ideal", "string"):
            raise ReferenceChargeError(f"taps must be 'ideal' or 'string', got {self.taps!r}")
        check_positive(self.string_ohm, "string resistance")
        for name, value in self.tap_capacitance + self.tap_buffers:
            if name not in ("VR_AD", "VR_CM"):
                raise ReferenceChargeError(f"unknown tap '{name}'")
            check_positive(value, f"{name} tap figure")
        if not math.isfinite(self.inductance) or self.inductance < 0:
            raise ReferenceChargeError(f"the buffer's inductance must be 0 or positive, got {self.inductance}")
        if not math.isfinite(self.tap_bridge) or self.tap_bridge < 0:
            raise ReferenceChargeError(f"the bridge between the taps must be 0 or positive, got {self.tap_bridge}")
        if not math.isfinite(self.coarse_gap_v):
            raise ReferenceChargeError(f"coarse gap must be finite, got {self.coarse_gap_v}")
        check_positive(self.handover_s, "handover time")

    @property
    def nodes(self):
        return ("VR_P",) if self.taps == "ideal" else ("VR_P", "VR_AD", "VR_CM")

    def decoupling(self):
        """Return the decoupling of every reference with a node, F"""
        return {"VR_P": self.capacitance, **dict(self.tap_capacitance)} if self.taps == "string" \
            else {"VR_P": self.capacitance}


def drive_of(spec):
    """Return the drive that the spec's buffer section describes"""
    buffer = spec["buffer"]
    tap = buffer["tap_decoupling_pf"] * 1e-12
    buffers = (("VR_AD", buffer["vr_ad_buffer_ohm"]),) if buffer["vr_ad_buffer_ohm"] > 0 else ()
    return Drive(buffer["output_ohm"], buffer["decoupling_pf"] * 1e-12, string_ohm=spec["string"]["total_ohm"] * buffer["string_scale"],
                 tap_capacitance=(("VR_AD", tap), ("VR_CM", tap)), tap_buffers=buffers,
                 tap_bridge=buffer["tap_bridge_pf"] * 1e-12, inductance=buffer["inductance_nh"] * 1e-9,
                 coarse_reset=buffer["coarse_reset"], coarse_gap_v=buffer["coarse_gap_mv"] * 1e-3,
                 handover_s=buffer["handover_ns"] * 1e-9)


class Network:
    """Linear network of the reference nodes: C dv/dt = -G v + i, with v the error from the DC level"""

    def __init__(self, spec, drive):
        self.drive = drive
        self.nodes = drive.nodes
        string = spec["string"]
        unit = drive.string_ohm / string["units"]
        places = {"VSS": 0, "VR_CM": string["vr_cm_tap"], "VR_AD": string["vr_ad_tap"], "VR_P": string["units"]}

        # Stamp the buffer, the string sections and the tap buffers
        count = len(self.nodes)
        conductance = np.zeros((count, count))
        where = {name: k for k, name in enumerate(self.nodes)}
        if not drive.inductance:
            conductance[0, 0] += 1 / drive.resistance
        order = sorted(places, key=places.get)
        for low, high in zip(order, order[1:]):
            value = 1 / (unit * (places[high] - places[low]))
            for a, b in ((low, high), (high, low)):
                if a in where:
                    conductance[where[a], where[a]] += value
                    if b in where:
                        conductance[where[a], where[b]] -= value
        for name, ohm in drive.tap_buffers:
            if name in where:
                conductance[where[name], where[name]] += 1 / ohm
        decoupling = drive.decoupling()
        capacitance = np.diag([decoupling[name] for name in self.nodes])
        if drive.tap_bridge and "VR_AD" in where:
            a, b = where["VR_AD"], where["VR_CM"]
            capacitance[[a, b], [a, b]] += drive.tap_bridge
            capacitance[[a, b], [b, a]] -= drive.tap_bridge
        self.capacitance = capacitance
        self.conductance = conductance
        inverse = np.linalg.inv(capacitance)

        # Write the state equations, with the buffer's current as one more state when it has an inductance
        size = count + (1 if drive.inductance else 0)
        system = np.zeros((size, size))
        system[:count, :count] = -inverse @ conductance
        if drive.inductance:
            system[:count, count] = inverse[:, 0]
            system[count, 0] = -1 / drive.inductance
            system[count, count] = -drive.resistance / drive.inductance
        self.size = size
        self.system = system
        self._kick = np.zeros((size, count))
        self._kick[:count, :] = inverse

        # Diagonalise once, so that every interval is one product
        values, vectors = np.linalg.eig(system)
        if np.any(values.real >= 0):
            raise ReferenceChargeError("the reference network has a node with no path to a source")
        self.rates = -values
        self._left = vectors
        self._right = np.linalg.inv(vectors)
        self._cache = {}
        self.columns = [sizing.REFERENCES.index(name) for name in self.nodes]

    def time_constants(self):
        """Return the time constants of the network's modes, longest first, s"""
        return sorted(1 / self.rates.real, reverse=True)

    def decay(self, states, interval):
        """Return the states after an interval with no events, one row per path"""
        if interval < 0:
            raise ReferenceChargeError(f"negative interval {interval}")
        key = round(interval * 1e15)
        if key not in self._cache:
            self._cache[key] = (self._left @ np.diag(np.exp(-self.rates * interval)) @ self._right).real
        return states @ self._cache[key].T

    def step(self, states, charges):
        """Return the states after each path's references deliver their charges at once"""
        return states - np.asarray(charges)[:, self.columns] @ self._kick.T

    def current(self, states):
        """Return the current that the VR_P buffer delivers in each state, A"""
        if self.drive.inductance:
            return states[:, len(self.nodes)]
        return -states[:, 0] / self.drive.resistance


@dataclass
class Tree:
    """Charges of every switch event of one conversion and every reset, on the default decision tree"""

    dac: object
    slots: list
    reset: np.ndarray
    plates_on_vr_p: float
    couplings: dict
    lsb: float
    capacitances: np.ndarray = field(repr=False)
    fraction: float = 0.0


def tree(spec, parasitic_fraction=None):
    """Return the charge tree of the corrected sequence, the reset charge of every end state and the couplings"""
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else parasitic_fraction
    fraction = sizing.check_fraction(fraction)
    dac = sizing.Dac(spec)
    capacitances, parasitic = dac.capacitances(fraction)
    common = spec["input"]["common_mode"]
    slots, ends = walk_to_ends(dac, capacitances, parasitic, common)

    # Reset every path's end state into the next sampling phase
    start = dac.sample(common, common)
    reset = np.array([switch_charges(dac, end, start, capacitances) for end in ends])

    # Take the plates that sit on VR_P through sampling
    held = [dac.index[plate] for plate, level in dac.reset if level == "VR_P"]
    couplings = {name: sizing.coupling_tables(dac, capacitances, parasitic, name) for name in REFERENCES}
    return Tree(dac, slots, reset, float(capacitances[held].sum()), couplings, dac.lsb(fraction), capacitances,
                fraction)


def conversion(network, slots, timing, start):
    """Return the node errors at the end of sampling and of every slot, each row a decision prefix"""
    states = np.atleast_2d(np.asarray(start, dtype=float))
    if states.shape != (1, network.size):
        raise ReferenceChargeError(f"a conversion starts from one state of {network.size} values")
    tables = [states]
    peaks = {"source": 0.0, "sink": 0.0}
    for slot in slots:
        charges = np.asarray(slot.charges, dtype=float)
        if charges.shape[0] != 2 * len(states) or not np.all(np.isfinite(charges)):
            raise ReferenceChargeError(f"slot {slot.number} needs {2 * len(states)} finite rows of charge")

        # Split each prefix into its two children, then take the phases at their times
        states = np.repeat(states, 2, axis=0)
        now = 0.0
        for phase, time in enumerate(timing.event_times(charges.shape[1])):
            states = network.step(network.decay(states, time - now), charges[:, phase, :])
            peaks = record_peaks(network, states, peaks)
            now = time
        states = network.decay(states, timing.slot_s - now)
        tables.append(states)
    return tables, peaks


def record_peaks(network, states, peaks):
    """Return the largest sourcing and sinking current of the VR_P buffer after an event, A"""
    current = network.current(states)
    return {"source": max(peaks["source"], float(current.max())), "sink": max(peaks["sink"], float(-current.min()))}


def reset_charges(charges, drive, plates_on_vr_p):
    """Return the charges that the fine references deliver at reset, and the handover charge of VR_P"""
    charges = np.array(charges, dtype=float)
    handover = 0.0
    if drive.coarse_reset:
        charges[:, sizing.REFERENCES.index("VR_P")] = 0.0
        handover = plates_on_vr_p * drive.coarse_gap_v
    return charges, handover


def sampling_states(network, charge_tree, timing, first):
    """Return the node errors at the second sampling edge for every first path, and the reset's current peaks"""
    drive = network.drive
    end = first[len(charge_tree.slots)]
    states = network.decay(end, timing.period_s - timing.sampling_s - len(charge_tree.slots) * timing.slot_s)

    # Reset the plates, then hand them to the fine VR_P when a coarse reference reset them
    charges, handover = reset_charges(charge_tree.reset, drive, charge_tree.plates_on_vr_p)
    states = network.step(states, charges)
    peaks = record_peaks(network, states, {"source": 0.0, "sink": 0.0})
    if drive.coarse_reset:
        if drive.handover_s >= timing.sampling_s:
            raise ReferenceChargeError("the handover must fall inside the sampling phase")
        states = network.decay(states, timing.sampling_s - drive.handover_s)
        kick = np.zeros((1, len(sizing.REFERENCES)))
        kick[0, sizing.REFERENCES.index("VR_P")] = handover
        states = network.step(states, np.repeat(kick, len(states), axis=0))
        peaks = record_peaks(network, states, peaks)
        return network.decay(states, drive.handover_s), peaks
    return network.decay(states, timing.sampling_s), peaks


def long_run(network, timing, states):
    """Return the sampling-edge errors after the same path has repeated without end"""
    period = network.decay(np.eye(network.size), timing.period_s)
    return states @ np.linalg.inv(np.eye(network.size) - period)


def output_tables(network, charge_tree, timing, second, before):
    """Return, by slot end, the error of each reference on TP - TN, LSB, shape (second paths, first paths)"""
    tables = {name: [] for name in REFERENCES}
    for depth in range(1, len(second)):
        carried = network.decay(before, depth * timing.slot_s)
        for name in REFERENCES:
            coupling = np.asarray(charge_tree.couplings[name][depth])
            if name in network.nodes:
                column = network.nodes.index(name)
                error = second[depth][:, column][:, None] + carried[:, column][None, :]
            else:
                error = np.zeros((len(coupling), len(before)))
            tables[name].append(coupling[:, None] * error / charge_tree.lsb)
    return tables


def worst_place(tables):
    """Return the entry of largest magnitude over slot ends with its sign, slot and both paths

    Mirrored paths tie to the last bits, so the first entry within TIE of the peak is taken, which keeps the
    place the same under float noise.
    """
    if not tables:
        raise ReferenceChargeError("no slot end to judge")
    tables = [np.asarray(table, dtype=float) for table in tables]
    for depth, table in enumerate(tables, start=1):
        if table.size == 0 or not np.all(np.isfinite(table)):
            raise ReferenceChargeError(f"slot {depth} has no finite values")

    # Find the peak, then the first slot and entry that reach it
    peak = max(float(np.abs(table).max()) for table in tables)
    for depth, table in enumerate(tables, start=1):
        hits = np.flatnonzero(np.abs(table) >= peak * (1 - TIE))
        if len(hits):
            second, first = np.unravel_index(hits[0], table.shape)
            value = float(table[second, first])
            return {"value": value, "magnitude": abs(value), "slot": depth, "second": path_text(int(second), depth),
                    "first": path_text(int(first), table.shape[1].bit_length() - 1)}


def study(spec, drive, timing=None, charge_tree=None, history="two"):
    """Return the worst error of every reference and of all three on TP - TN over every pair of paths"""
    timing = Timing() if timing is None else timing
    charge_tree = tree(spec) if charge_tree is None else charge_tree
    if history not in ("two", "long"):
        raise ReferenceChargeError(f"history must be 'two' or 'long', got {history!r}")
    network = Network(spec, drive)

    # Run the first conversion from rest, reset, and run the second from rest
    first, peaks = conversion(network, charge_tree.slots, timing, np.zeros(network.size))
    before, reset_peaks = sampling_states(network, charge_tree, timing, first)
    if history == "long":
        before = long_run(network, timing, before)
    second, second_peaks = conversion(network, charge_tree.slots, timing, np.zeros(network.size))
    tables = output_tables(network, charge_tree, timing, second, before)
    total = [sum(tables[name][k] for name in REFERENCES) for k in range(len(second) - 1)]
    return {
        "total": worst_place(total),
        "by_reference": {name: worst_place(tables[name]) for name in REFERENCES if name in network.nodes},
        "peaks": {"conversion": {key: max(peaks[key], second_peaks[key]) for key in peaks}, "reset": reset_peaks},
        "time_constants": network.time_constants(),
        "tables": total,
    }


def pair_errors(result, first, second):
    """Return the error of all three references at every slot end of one pair of paths, LSB"""
    tables = result["tables"]
    for path in (first, second):
        if len(path) != len(tables) or set(path) - {"+", "-"}:
            raise ReferenceChargeError(f"a path is {len(tables)} decisions of + and -, got {path!r}")
    return [float(table[path_index(second[:depth]), path_index(first)])
            for depth, table in enumerate(tables, start=1)]


def decoupling_area_mm2(drive):
    """Return the area of the decoupling of every reference node, mm2"""
    taps = dict(drive.tap_capacitance)
    area = drive.capacitance * 1e15 / DENSITY_FF_UM2["VR_P"]

    # Stack both MIM layers on each tap's pfet, or lay them over both taps' pfets as the bridge
    if not drive.tap_bridge:
        return (area + sum(value * 1e15 / DENSITY_FF_UM2[name] for name, value in taps.items())) * 1e-6
    gates = sum(value * 1e15 / PFET_DENSITY_FF_UM2[name] for name, value in taps.items())
    return (area + max(gates, drive.tap_bridge * 1e15 / MIM_PAIR_DENSITY_FF_UM2)) * 1e-6


def grid(spec, ohms=GRID_OHM, picofarads=GRID_PF, base=None, timing=None, charge_tree=None):
    """Return the worst total and VR_P error over a grid of VR_P output resistance and decoupling"""
    charge_tree = tree(spec) if charge_tree is None else charge_tree
    base = drive_of(spec) if base is None else base
    rows = []
    for ohm in ohms:
        for pf in picofarads:
            drive = replace(base, resistance=ohm, capacitance=pf * 1e-12)
            result = study(spec, drive, timing, charge_tree)
            rows.append({"ohm": ohm, "pf": pf, "total": result["total"]["magnitude"],
                         "vr_p": result["by_reference"]["VR_P"]["magnitude"],
                         "source_ua": result["peaks"]["conversion"]["source"] * 1e6,
                         "area_mm2": decoupling_area_mm2(drive)})
    return rows


def events(spec, drive_paths, timing=None, charge_tree=None):
    """Return the charge events of two conversions on a pair of paths, in the probes' event format"""
    timing = Timing() if timing is None else timing
    charge_tree = tree(spec) if charge_tree is None else charge_tree
    first, second = drive_paths
    depth = len(charge_tree.slots)
    for path in (first, second):
        if len(path) != depth or set(path) - {"+", "-"}:
            raise ReferenceChargeError(f"a path is {depth} decisions of + and -, got {path!r}")

    # Put every event of both conversions at its absolute time
    pulses = {name: [] for name in REFERENCES}
    for offset, path in ((0.0, first), (timing.period_s, second)):
        for slot in charge_tree.slots:
            row = path_index(path[:slot.number])
            begin = offset + timing.sampling_s + (slot.number - 1) * timing.slot_s
            for phase, time in enumerate(timing.event_times(slot.charges.shape[1])):
                for name in REFERENCES:
                    charge = float(slot.charges[row, phase, sizing.REFERENCES.index(name)])
                    if abs(charge) > NEGLIGIBLE_C:
                        pulses[name].append([begin + time, charge])
    reset = charge_tree.reset[path_index(first)]
    index = path_index(second)
    return {
        "generator": "vibrix.sizing.reference_study.events, the first-order bookkeeping of the default spec",
        "paths": [first, second],
        "slot_ends_s": [timing.period_s + timing.sampling_s + k * timing.slot_s for k in range(1, depth + 1)],
        "lsb_v": charge_tree.lsb,
        "references": {name: {"pulses": pulses[name],
                              "coupling": [float(charge_tree.couplings[name][k][path_index(second[:k])])
                                           for k in range(1, depth + 1)]}
                       for name in REFERENCES},
        "reset": {"time_s": timing.period_s, "capacitance_f": charge_tree.plates_on_vr_p,
                  "charges_c": {name: float(reset[sizing.REFERENCES.index(name)]) for name in REFERENCES}},
    }


def print_grid(rows, out=sys.stdout):
    """Print a grid as a table of worst total error, LSB, with the decoupling area of each column"""
    ohms = sorted({row["ohm"] for row in rows})
    pfs = sorted({row["pf"] for row in rows})
    cell = {(row["ohm"], row["pf"]): row for row in rows}
    print("ohm \\ pF " + "".join(f"{pf:>9g}" for pf in pfs), file=out)
    for ohm in ohms:
        print(f"{ohm:>9g}" + "".join(f"{cell[ohm, pf]['total']:>9.3f}" for pf in pfs), file=out)
    print("area mm2 " + "".join(f"{cell[ohms[0], pf]['area_mm2']:>9.4f}" for pf in pfs), file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the reference study's grid, or write a probe's event file")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--taps", choices=("ideal", "string"), default="string")
    parser.add_argument("--inductance-nh", type=float, default=0.0, help="inductance in series with R in the grid")
    parser.add_argument("--events", help="write the charge events of two conversions to this JSON file")
    parser.add_argument("--probe-events", metavar="FOLDER", help="write the event files of the probes' pairs here")
    parser.add_argument("--first", help="decisions of the first conversion as + and -, written --first=...")
    parser.add_argument("--second", help="decisions of the second conversion, written --second=...")
    parser.add_argument("--sampling-ns", type=float, default=Timing().sampling_s * 1e9,
                        help="sampling phase; the slots share the rest of the period")
    arguments = parser.parse_args(argv)
    spec = specs.from_option(arguments.spec)

    # Write one event file
    charge_tree = tree(spec)
    timing = Timing().shorter_sampling(arguments.sampling_ns * 1e-9)
    if arguments.probe_events:
        folder = Path(arguments.probe_events)
        folder.mkdir(parents=True, exist_ok=True)
        for name, paths in PROBE_PAIRS.items():
            (folder / f"{name}.json").write_text(json.dumps(events(spec, paths, timing, charge_tree), indent=1))
            print(f"wrote {folder / name}.json", file=sys.stderr)
        return 0
    if arguments.events:
        if not (arguments.first and arguments.second):
            parser.error("--events needs --first and --second")
        paths = (arguments.first, arguments.second)
        found = events(spec, paths, timing, charge_tree)
        Path(arguments.events).write_text(json.dumps(found, indent=1))
        print(f"wrote {arguments.events}", file=sys.stderr)
        return 0

    # Print the grid around the spec's drive
    base = replace(drive_of(spec), taps=arguments.taps, inductance=arguments.inductance_nh * 1e-9)
    print(f"grid of worst error on TP - TN, second of two conversions, taps {arguments.taps}, "
          f"{arguments.inductance_nh:g} nH in series with R", file=sys.stderr)
    print_grid(grid(spec, base=base, timing=timing, charge_tree=charge_tree))
    return 0


if __name__ == "__main__":
    sys.exit(main())
