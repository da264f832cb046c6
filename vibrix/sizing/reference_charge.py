"""Reference charge of the capacitor DAC"""

import math
from dataclasses import dataclass

import numpy as np

from vibrix.sizing import dac as sizing

# Slot timing of the plan, section Timing of one bit slot, from the decision of each slot
SLOT_S = 2.5e-9
SLOTS = 11
FIRST_PHASE_S = 0.4e-9
SECOND_PHASE_S = 1.9e-9
PHASE_TIMES = {1: (FIRST_PHASE_S,), 2: (FIRST_PHASE_S, SECOND_PHASE_S)}

# Schemes of the ripple comparison, by sequence name of sizing.Dac
SCHEMES = {"corrected": "BCA-SS", "conventional": "Conventional, equal steps", "doubled": "Conventional, doubled step"}

# Claim of the reference paper: charge averaging halves the ripple coupled to the output
CLAIM_RATIO = 0.5

# Treat magnitudes this close to the largest as the same worst, as on mirrored paths
TIE = 1e-9

# Sign convention: a charge is positive when the reference delivers it into the array and negative when
# the array returns it into the reference.


class ReferenceChargeError(sizing.SizingError):
    """Input or switch state that the reference bookkeeping cannot turn into a charge"""


@dataclass(frozen=True)
class Slot:
    """Switch events of one slot over every decision prefix, in the order of sizing.Dac.slot_states"""

    number: int
    prefixes: tuple
    times: tuple
    charges: np.ndarray
    top_moves: np.ndarray


def check_positive(value, name):
    """Return a finite positive number as a float, or raise"""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ReferenceChargeError(f"{name} must be a number, got {type(value).__name__}")
    if not math.isfinite(value) or value <= 0:
        raise ReferenceChargeError(f"{name} must be finite and positive, got {value}")
    return float(value)


def check_scheme(sequence):
    """Return a sequence name of the ripple comparison, or raise"""
    if sequence not in SCHEMES:
        raise ReferenceChargeError(f"unknown scheme '{sequence}', expected one of {tuple(SCHEMES)}")
    return sequence


def buffer(spec):
    """Return the output resistance, the decoupling and the time constant of the first-order VR_P buffer"""
    resistance = check_positive(spec["buffer"]["output_ohm"], "buffer output resistance")
    capacitance = check_positive(spec["buffer"]["decoupling_pf"], "VR_P decoupling") * 1e-12
    return {"resistance": resistance, "capacitance": capacitance, "tau": resistance * capacitance}


def components(dac, state):
    """Return each group of joined plates of a switch state with the one reference it is tied to, or None"""
    groups, ties, _ = dac._components(state)

    # Refuse a group that two references drive at once
    result = []
    for members in groups:
        names = {name for number in members for name in ties[number]}
        if len(names) > 1:
            plates = ", ".join("_".join(dac.plates[number]) for number in members)
            raise ReferenceChargeError(f"plates {plates} are tied to {', '.join(sorted(names))} at once")
        result.append((members, names.pop() if names else None))
    return result


def switch_charges(dac, before, after, capacitances):
    """Return the charge that each reference of sizing.REFERENCES delivers in one switch change, C"""
    capacitances = np.asarray(capacitances, dtype=float)
    values = np.concatenate([before.plates, before.top, after.plates, after.top])
    if not np.all(np.isfinite(values)):
        raise ReferenceChargeError("a plate or top-plate voltage is not finite")

    # Take the bottom-plate charge of every plate against its own top plate
    old = capacitances * (before.plates - before.top[dac.side])
    new = capacitances * (after.plates - after.top[dac.side])

    # Charge each tied group through the reference it holds after the change
    owner = np.full(len(dac.plates), -1)
    for members, reference in components(dac, after.state):
        if reference is not None:
            owner[members] = sizing.REFERENCES.index(reference)
    tied = owner >= 0
    return np.bincount(owner[tied], weights=(new - old)[tied], minlength=len(sizing.REFERENCES))


def walk(dac, capacitances, parasitic, common_mode=0.0, depth=None):
    """Return the switch events of the first depth slots on the decision tree, each prefix settled once"""
    return walk_to_ends(dac, capacitances, parasitic, common_mode, depth)[0]


def walk_to_ends(dac, capacitances, parasitic, common_mode=0.0, depth=None):
    """Return the switch events of walk() and the settled snapshot of every prefix of the last slot"""
    check_scheme(dac.sequence)
    if len(dac.steps) >= SLOTS:
        raise ReferenceChargeError(f"{len(dac.steps)} steps leave no slot of the {SLOTS} for the last comparison")
    depth = len(dac.steps) if depth is None else depth
    if isinstance(depth, bool) or not isinstance(depth, int) or not 1 <= depth <= len(dac.steps):
        raise ReferenceChargeError(f"depth must be a whole number from 1 to {len(dac.steps)}, got {depth!r}")
    layer = [((), dac.sample(common_mode, common_mode))]
    slots = []
    for number in range(depth):
        prefixes, charges, moves, following = [], [], [], []

        # Settle each phase of the step for both decisions, children in the order of slot_states
        for prefix, snapshot in layer:
            for decision in (-1, 1):
                decisions = prefix + (decision,)
                now = snapshot
                events, shifts = [], []
                for state in dac.phases(snapshot.state, number, decisions):
                    after = dac.settle(state, now, capacitances, parasitic)
                    events.append(switch_charges(dac, now, after, capacitances))
                    shifts.append(after.top - now.top)
                    now = after
                prefixes.append(decisions)
                charges.append(events)
                moves.append(shifts)
                following.append((decisions, now))

        # Time the phases as the plan's slot does
        counts = {len(events) for events in charges}
        if len(counts) != 1 or next(iter(counts)) not in PHASE_TIMES:
            raise ReferenceChargeError(f"step {number + 1} has {sorted(counts)} phases, expected one or two")
        slots.append(Slot(number + 1, tuple(prefixes), PHASE_TIMES[counts.pop()], np.array(charges), np.array(moves)))
        layer = following
    return slots, [snapshot for _, snapshot in layer]


def slot_errors(slots, resistance, capacitance):
    """Return, by slot end from the end of sampling, the VR_P error of every decision prefix, V"""
    resistance = check_positive(resistance, "buffer output resistance")
    capacitance = check_positive(capacitance, "VR_P decoupling")
    tau = resistance * capacitance
    vr_p = sizing.REFERENCES.index("VR_P")

    # Start every conversion with VR_P at its nominal value
    error = np.zeros(1)
    errors = [error]
    for slot in slots:
        charges = np.asarray(slot.charges, dtype=float)
        if charges.shape[0] != 2 * len(error) or not np.all(np.isfinite(charges)):
            raise ReferenceChargeError(f"slot {slot.number} needs {2 * len(error)} finite rows of charge")

        # Carry the parent's error through the slot into both of its children
        error = np.repeat(error, 2) * math.exp(-SLOT_S / tau)

        # Take each event's charge from the decoupling at once, then let it recover through R
        for phase, time in enumerate(slot.times):
            error = error - charges[:, phase, vr_p] / capacitance * math.exp(-(SLOT_S - time) / tau)
        errors.append(error)
    return errors


def path_text(index, depth):
    """Return the decisions of a prefix index as + and -, first decision first"""
    return "".join("+" if (index >> shift) & 1 else "-" for shift in range(depth - 1, -1, -1))


def path_index(path):
    """Return the prefix index of decisions written as + and -"""
    return int(path.replace("+", "1").replace("-", "0"), 2)


def worst(tables):
    """Return the value of largest magnitude over the slot ends 1 on, with its sign, slot and paths"""
    ends = list(tables)[1:]
    if not ends or any(len(table) == 0 for table in ends):
        raise ReferenceChargeError("no slot end to judge")
    ends = [np.asarray(table, dtype=float) for table in ends]
    if any(not np.all(np.isfinite(table)) for table in ends):
        raise ReferenceChargeError("a slot-end value is not finite")

    # Find the peak, then every place within TIE of it
    peak = max(float(np.max(np.abs(table))) for table in ends)
    places = [(slot, path_text(int(index), slot))
              for slot, table in enumerate(ends, start=1)
              for index in np.flatnonzero(np.abs(table) >= peak * (1 - TIE))]
    slot, path = places[0]
    value = float(ends[slot - 1][path_index(path)])
    return {"value": value, "magnitude": peak, "slot": slot, "paths": [p for s, p in places if s == slot],
            "places": places}


def ripple(spec, sequence, parasitic_fraction=None):
    """Return the VR_P error times its coupling at every slot end of every path of one scheme, LSB"""
    check_scheme(sequence)
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else parasitic_fraction
    fraction = sizing.check_fraction(fraction)
    dac = sizing.Dac(spec, sequence)
    capacitances, parasitic = dac.capacitances(fraction)
    drive = buffer(spec)

    # Walk the tree, then weight each slot-end error with the coupling of that slot end
    slots = walk(dac, capacitances, parasitic, spec["input"]["common_mode"])
    errors = slot_errors(slots, drive["resistance"], drive["capacitance"])
    couplings = sizing.coupling_tables(dac, capacitances, parasitic, "VR_P", len(dac.steps))
    lsb = dac.lsb(fraction)
    output = [error * coupling / lsb for error, coupling in zip(errors, couplings)]
    return {"dac": dac, "slots": slots, "errors": errors, "couplings": couplings, "output": output,
            "worst": worst(output), "lsb": lsb, "capacitances": capacitances, "parasitic": parasitic}


def ratio(numerator, denominator):
    """Return the ratio of two worst magnitudes, or raise where it means nothing"""
    for value in (numerator, denominator):
        if not math.isfinite(value):
            raise ReferenceChargeError(f"cannot take a ratio of {numerator} and {denominator}")
    if denominator <= 0:
        raise ReferenceChargeError(f"cannot take a ratio against a worst of {denominator}")
    return numerator / denominator


def msb_charges(result, decision=1):
    """Return the charge of each reference summed over the phases of the first step for one decision, C"""
    slot = result["slots"][0]
    index = slot.prefixes.index((decision,))
    return dict(zip(sizing.REFERENCES, slot.charges[index].sum(axis=0)))


def halves(value):
    """Return whether a ratio of worst ripples bears out the claim of one half"""
    if not math.isfinite(value) or value < 0:
        raise ReferenceChargeError(f"cannot judge a ratio of {value}")
    return value <= CLAIM_RATIO


def ripple_figures(spec, parasitic_fraction=None):
    """Return the ripple comparison by VR_P error times coupling, with the MSB charges and the buffer"""
    return compare(spec, {name: ripple(spec, name, parasitic_fraction) for name in SCHEMES})


def compare(spec, results):
    """Return the ripple comparison from the results of ripple() for every scheme"""
    missing = [name for name in SCHEMES if name not in results]
    if missing:
        raise ReferenceChargeError(f"no results for {', '.join(missing)}")
    bca, conventional, doubled = (results[name] for name in SCHEMES)
    drive = buffer(spec)
    unit = spec.per_cu * sizing.unit_capacitance(spec) * bca["dac"].references["VR_P"]

    # Judge the claim against equal steps, and print the paper's doubled step beside it
    halved = ratio(bca["worst"]["magnitude"], conventional["worst"]["magnitude"])
    against_doubled = ratio(bca["worst"]["magnitude"], doubled["worst"]["magnitude"])

    # Report the error and coupling behind each worst
    places = {}
    for name, result in results.items():
        found = result["worst"]
        index = path_index(found["paths"][0])
        places[name] = dict(found, error_v=float(result["errors"][found["slot"]][index]),
                            coupling=float(result["couplings"][found["slot"]][index]))
    return {
        "ratio": halved,
        "ratio_doubled": against_doubled,
        "halved": halves(halved),
        "worst": places,
        "msb": {name: msb_charges(results[name]) for name in SCHEMES},
        "unit_charge": unit,
        "slots": {name: len(results[name]["slots"]) for name in SCHEMES},
        **drive,
    }
