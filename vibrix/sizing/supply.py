"""Supply current of the front end"""

import numpy as np

from vibrix.sizing import dac as sizing
from vibrix.sizing.reference_charge import ReferenceChargeError, check_positive

# Sample rate and supply of the plan, section Operating point
SAMPLE_RATE_HZ = 20e6
VDD_V = 1.8

# Gate charge of an nfet_01v8 at L 0.15 um per um of width, tt, fC (run of benches/studies/gate_charge.sp)
# A driver switch swings its gate from VSS to VDD with its channel near VR_CM, and the sampling switch's
# gate is boosted from VSS to VDD above an input at the common mode.
GATE_CHARGE_FC_PER_UM = {"driver": 2.055, "sampling": 2.879}

# Charge of each gate's own inverter, as a share of the gate it drives
DRIVER_SHARE = 1.0

# Auxiliary loop of the bootstrapped switch, as a share of the main loop (the plan, section Sampling switch)
AUXILIARY_SHARE = 0.1


def turn_ons(dac, path):
    """Return the switches that close in one cycle of a path: its steps, then the reset into sampling"""
    decisions = [1 if mark == "+" else -1 for mark in path]
    if len(decisions) != len(dac.steps) or set(path) - {"+", "-"}:
        raise ReferenceChargeError(f"a path is {len(dac.steps)} decisions of + and -, got {path!r}")

    # Count every tie or link that a phase adds to the one before
    state = dac.reset
    closed = {"tie": 0, "link": 0}
    for number in range(len(dac.steps)):
        for after in dac.phases(state, number, decisions):
            for switch in after - state:
                closed["tie" if isinstance(switch[1], str) else "link"] += 1
            state = after
    for switch in dac.reset - state:
        closed["tie"] += 1
    return closed


def driver_charge(spec, dac, path):
    """Return the charge that the bottom-plate drivers take from VDD in one cycle of a path, C"""
    switch = spec["switch"]
    closed = turn_ons(dac, path)
    per_um = GATE_CHARGE_FC_PER_UM["driver"] * 1e-15 * (1 + DRIVER_SHARE)
    return per_um * (closed["tie"] * switch["hold_w_um"] + closed["link"] * switch["averaging_w_um"])


def bootstrap_charge(spec):
    """Return the charge that both bootstrapped switches take from VDD in one cycle, C"""
    width = spec["switch"]["sampling_w_um"]
    per_side = GATE_CHARGE_FC_PER_UM["sampling"] * 1e-15 * width * (1 + AUXILIARY_SHARE) * (1 + DRIVER_SHARE)
    return 2 * per_side


def reference_charges(charge_tree):
    """Return, for every path, the charge that each reference delivers over one cycle, and the drawn part alone"""
    total = np.zeros((1, len(sizing.REFERENCES)))
    drawn = np.zeros((1, len(sizing.REFERENCES)))
    for slot in charge_tree.slots:
        charges = np.asarray(slot.charges, dtype=float)
        if charges.shape[0] != 2 * len(total):
            raise ReferenceChargeError(f"slot {slot.number} needs {2 * len(total)} rows of charge")
        total = np.repeat(total, 2, axis=0) + charges.sum(axis=1)
        drawn = np.repeat(drawn, 2, axis=0) + np.clip(charges, 0, None).sum(axis=1)
    reset = np.asarray(charge_tree.reset, dtype=float)
    if reset.shape != total.shape:
        raise ReferenceChargeError(f"the reset needs {total.shape} charges, got {reset.shape}")
    return total + reset, drawn + np.clip(reset, 0, None)


def budget(spec, charge_tree, bias_ua, rate_hz=SAMPLE_RATE_HZ):
    """Return the supply current of every contributor, uA, with the mean over every code path"""
    rate_hz = check_positive(rate_hz, "sample rate")
    for name, value in bias_ua.items():
        if not np.isfinite(value) or value < 0:
            raise ReferenceChargeError(f"bias current of {name} must be finite and not negative, got {value}")

    # Take the drawn reference charge from VDD, since the returned charge goes to VSS through the shunt
    total, drawn = reference_charges(charge_tree)
    references = [sizing.REFERENCES.index(name) for name in ("VR_P", "VR_CM", "VR_AD")]
    dac = charge_tree.dac
    depth = len(dac.steps)
    paths = ["".join("+" if (index >> shift) & 1 else "-" for shift in range(depth - 1, -1, -1))
             for index in range(2 ** depth)]
    drivers = np.array([driver_charge(spec, dac, path) for path in paths])
    currents = {
        **{name: float(value) for name, value in bias_ua.items()},
        "reference charge": float(drawn[:, references].sum(axis=1).mean()) * rate_hz * 1e6,
        "bootstrap": bootstrap_charge(spec) * rate_hz * 1e6,
        "drivers": float(drivers.mean()) * rate_hz * 1e6,
    }
    return {
        "currents": currents,
        "total_ua": sum(currents.values()),
        "net_reference_ua": {name: float(total[:, sizing.REFERENCES.index(name)].mean()) * rate_hz * 1e6
                             for name in ("VR_P", "VR_CM", "VR_AD")},
        "drivers_most_ua": float(drivers.max()) * rate_hz * 1e6,
    }
