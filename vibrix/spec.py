"""Front-end specification"""

import copy
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vibrix import kit
from vibrix.placement import ENDS, OrderError, finger_order

# Kit facts that bound the spec
GRID_UM = 0.005
CAPM_MIN_WIDTH_UM = 1.0
CAPM_BOTTOM_ENCLOSURE_UM = 0.14
CAPM_TO_OTHER_MET3_UM = 1.34
TAB_DEPTH_UM = 0.32
RES_HIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
# Magic reads a res_high_po body 0.16 um shorter than its l and needs it 0.35 um long (P+ poly.1a)
RES_HIGH_PO_LEAST_LENGTH_UM = 0.51

# Sampling phase of the plan, section Operating point, ns
SAMPLING_NS = 20.0

# Bit slots of a conversion that a compensation bank can serve, the last comparison's excluded
COMPENSATED_SLOTS = range(1, 11)

# Units of a source cell, charged in parallel and stacked in series (the plan, section VR_P charge compensation)
SOURCE_UNITS = 2

# Default spec of the front end
DEFAULT = {
    "unit": {
        "size_um": 3.0,
        "per_cu": 2,
    },
    "array": {
        "segments": ["PL", "PR", "NL", "NR"],
        "weights": {"B6": 32, "B5": 16, "B4": 8, "B3r": 8, "B2": 4, "B1": 2, "B0": 1},
        "redundant": "B3r",
        "rows": 24,
        "columns": 24,
        "pitch_um": 4.85,
        "dummy_rings": 1,
    },
    "references": {
        "vr_p": 0.55,
        "vr_cm": 0.275,
        "vr_ad": 0.34375,
    },
    "input": {
        "common_mode": 0.9,
    },
    "parasitic": {
        "top_plate_max": 0.08,
    },
    "guard_ring": {
        "width_um": 1.0,
        "clearance_um": 2.0,
    },
    "switch": {
        "averaging_w_um": 8.0,
        "averaging_l_um": 0.15,
        "hold_w_um": 8.0,
        "hold_l_um": 0.15,
        "sampling_w_um": 60.0,
        "sampling_l_um": 0.15,
    },
    "string": {
        "units": 8,
        "vr_ad_tap": 5,
        "vr_cm_tap": 4,
        "sheet_ohm": 325.0,
        "total_ohm": 11000.0,
        "unit_width_um": 2.85,
        "unit_length_um": 10.815,
    },
    # The compensation study's choice: the buffer's fit at ss_hot with the reference string at four times the
    # plan's resistance, and a MIM bridge between the taps
    "buffer": {
        "candidate": "fvf_mirror",
        "output_ohm": 31.4,
        "inductance_nh": 28.3,
        "decoupling_pf": 150.0,
        "string_scale": 4,
        "tap_decoupling_pf": 20.0,
        "tap_bridge_pf": 25.0,
        "vr_ad_buffer_ohm": 0.0,
        "coarse_reset": False,
        "coarse_gap_mv": 0.0,
        "handover_ns": 3.0,
    },
    # VR_P charge compensation bank: cells of drawn units per compensated slot, in the order of slots
    "compensation": {
        "enabled": True,
        "slots": [1, 2, 3, 4, 5],
        "unit_size_um": 3.0,
        "source_units": 2,
        "sink_cells": [7, 0, 8, 4, 3],
        "source_cells": [0, 38, 8, 8, 6],
        "switch_w_um": 0.42,
        "switch_l_um": 0.15,
    },
    "pair": {
        "device": "sky130_fd_pr__nfet_01v8",
        "finger_w_um": 2.0,
        "finger_l_um": 1.0,
        "fingers": 8,
        "dummies": 1,
    },
    "mirror": {
        "device": "sky130_fd_pr__nfet_01v8",
        "finger_w_um": 2.0,
        "finger_l_um": 2.0,
        "reference_fingers": 2,
        "ratios": [4],
        "dummies": 1,
    },
}

# Changes that give the small test array: three groups per segment in a 4 by 8 grid
SMALL_ARRAY = {"array": {"weights": {"B1": 2, "B0": 1, "B0r": 1}, "redundant": "B0r", "rows": 4, "columns": 8}}

# Changes that give the test cells of the MOS pair and mirror: each device, and a 1:2 pfet mirror
# The pfet pair takes larger fingers for the same offset, since the kit's pfet threshold varies 1.7 times as much.
MOS_TEST_CELLS = {
    "mos_pair_nfet": {"pair": {"device": "sky130_fd_pr__nfet_01v8"}},
    "mos_pair_pfet": {"pair": {"device": "sky130_fd_pr__pfet_01v8", "finger_w_um": 4.0, "finger_l_um": 2.0}},
    "mos_mirror_nfet": {"mirror": {"device": "sky130_fd_pr__nfet_01v8"}},
    "mos_mirror_pfet": {"mirror": {"device": "sky130_fd_pr__pfet_01v8", "ratios": [2]}},
}


# Devices of the reference buffer cell: fvf_mirror of benches/studies/vrp_buffer.sp with its loop closed,
# its own bias current and the follower's gate bias from a replica
# The loop's break joins into the net drain, the follower's drain. Rows are MOS devices on shared diffusion
# in the library's finger order, one finger width to a row. A device's W is its fingers times the row's
# finger width. The core keeps the deck's L, its W and its mirror ratios but the pfet mirror's:
#   nfet mirror  reference 2/0.5, copy 2/0.5, sink 56/0.5 as 4 + 4 + 112 fingers of 0.5 um. Fingers of 1 um
#                give the reference and the copy one drain-sharing pair each, and only one device with an
#                odd number of pairs can sit at the centre of a common-centroid row.
#   push mirror  diode 1/0.2 and push 12/0.2 as 2 + 24 fingers of 0.5 um, sources on VR_P, push drain on VDD
#   pfet mirror  bias_p 1/0.25 and source 8/0.25 as 2 + 16 fingers of 0.5 um, about 37 uA into the drain.
#                The deck's ratio of 14 would move about 30 uA of the sink's current from the push device
#                to the follower and raise the output impedance by about a third.
#   follower     20/0.25 as 8 fingers of 2.5 um, sources on VR_P
#   driver       6/0.15 as 4 fingers of 1.5 um
#   capacitor    bias_decoupling, 10/10, as 4 pfet fingers of 2.5 um with source, drain and well on VDD
# The bias generator is a beta multiplier, about 1 uA in each branch at tt:
#   ptat nfet    ptat_diode 1/1 and level 8/1 as 2 + 16 fingers of 0.5 um, sources on VSS
#   degenerated  8/1 as 16 fingers of 0.5 um, 8 times ptat_diode, source on the degeneration resistor
#   ptat pfet    ptat_load 2/1, ptat_feed 2/1, reference_feed 9/1 and replica_feed 8/1 as 4 + 4 + 18 + 16
#                fingers of 0.5 um. reference_feed gives the nfet mirror's reference 4.5 times the
#                branch current, about 4.7 uA.
#   degeneration 14 units of 0.35 by 5.25 um, about 86 kohm
# Four copies of the branch current, about 4 uA, set VG through a stack from VSS: the nfet diode level, the
# level_shift resistor and the nfet diode replica, whose source sits near VR_P as the follower's does. VR_P
# is then the level diode's VGS, which falls with temperature, plus the resistor's drop, which rises with it.
# The stack has four times the devices and the current, and a quarter of the level shift, of the smallest
# stack that gives the same VR_P, which brings VR_P's sigma over mismatch to about 13 mV:
#   replica      4/0.25 as 8 fingers of 0.5 um
#   level        8/1 as 16 fingers of 0.5 um, in the ptat nfet row
#   level_shift  1 unit of 0.35 by 2.625 um, about 3.5 kohm
#   gate_filter  16 units of 0.35 by 5.25 um, about 100 kohm, from the replica's gate to VG
#   capacitor    gate_decoupling, 400 um2 as 5 nfet fingers of 8 by 10 um on VSS, holds VG against the
#                follower's gate capacitance
# The gate filter keeps VG's recovery after a load step slower than the step's own settling, since the
# larger replica alone would recover with a time constant near 30 ns and raise the overshoot past the
# row's 25%. It also filters the bias generator's noise from VR_P.
# The beta multiplier also rests with no current. The nfet startup, 0.84/1 as 2 fingers of 0.42 um, then
# feeds ptat_n from VDD while ptat_p sits near VDD. It stays off once the branches carry current, since
# ptat_p then lies only 0.10 to 0.21 V above ptat_n.
# A row's fields: kit device, finger width and length, dummy fingers at each end, the kind of contact at
# both ends of its devices' fingers (source or drain), the common source net, and its devices, each with
# its finger count, gate net and drain net. A capacitor's: kit device, finger width and length, fingers,
# dummies, gate net and the net of its diffusion. A resistor's: res_high_po model width, unit length,
# units in series and its two nets, first to last.
REFERENCE_BUFFER = {
    "ports": ["VDD", "VSS", "VR_P"],
    "loop": "drain",
    "rows": {
        "nfet_mirror": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 0.5, "finger_l_um": 0.5, "dummies": 1,
            "ends": "source", "source": "VSS",
            "devices": {
                "reference": {"fingers": 4, "gate": "bias_n", "drain": "bias_n"},
                "copy": {"fingers": 4, "gate": "bias_n", "drain": "bias_p"},
                "sink": {"fingers": 112, "gate": "bias_n", "drain": "VR_P"},
            },
        },
        "push_mirror": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 0.5, "finger_l_um": 0.2, "dummies": 1,
            "ends": "source", "source": "VR_P",
            "devices": {
                "diode": {"fingers": 2, "gate": "push_gate", "drain": "push_gate"},
                "push": {"fingers": 24, "gate": "push_gate", "drain": "VDD"},
            },
        },
        "follower": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 2.5, "finger_l_um": 0.25, "dummies": 1,
            "ends": "source", "source": "VR_P",
            "devices": {
                "follower": {"fingers": 8, "gate": "VG", "drain": "drain"},
            },
        },
        "pfet_mirror": {
            "device": "sky130_fd_pr__pfet_01v8", "finger_w_um": 0.5, "finger_l_um": 0.25, "dummies": 1,
            "ends": "source", "source": "VDD",
            "devices": {
                "bias_p": {"fingers": 2, "gate": "bias_p", "drain": "bias_p"},
                "source": {"fingers": 16, "gate": "bias_p", "drain": "drain"},
            },
        },
        "driver": {
            "device": "sky130_fd_pr__pfet_01v8", "finger_w_um": 1.5, "finger_l_um": 0.15, "dummies": 1,
            "ends": "source", "source": "VDD",
            "devices": {
                "driver": {"fingers": 4, "gate": "drain", "drain": "push_gate"},
            },
        },
        "ptat_nfet": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 0.5, "finger_l_um": 1.0, "dummies": 1,
            "ends": "source", "source": "VSS",
            "devices": {
                "ptat_diode": {"fingers": 2, "gate": "ptat_n", "drain": "ptat_n"},
                "level": {"fingers": 16, "gate": "level", "drain": "level"},
            },
        },
        "degenerated": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 0.5, "finger_l_um": 1.0, "dummies": 1,
            "ends": "source", "source": "degeneration",
            "devices": {
                "degenerated": {"fingers": 16, "gate": "ptat_n", "drain": "ptat_p"},
            },
        },
        "ptat_pfet": {
            "device": "sky130_fd_pr__pfet_01v8", "finger_w_um": 0.5, "finger_l_um": 1.0, "dummies": 1,
            "ends": "source", "source": "VDD",
            "devices": {
                "ptat_load": {"fingers": 4, "gate": "ptat_p", "drain": "ptat_p"},
                "ptat_feed": {"fingers": 4, "gate": "ptat_p", "drain": "ptat_n"},
                "reference_feed": {"fingers": 18, "gate": "ptat_p", "drain": "bias_n"},
                "replica_feed": {"fingers": 16, "gate": "ptat_p", "drain": "replica_gate"},
            },
        },
        "replica": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 0.5, "finger_l_um": 0.25, "dummies": 1,
            "ends": "source", "source": "replica_source",
            "devices": {
                "replica": {"fingers": 8, "gate": "replica_gate", "drain": "replica_gate"},
            },
        },
        "startup": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 0.42, "finger_l_um": 1.0, "dummies": 1,
            "ends": "source", "source": "ptat_n",
            "devices": {
                "startup": {"fingers": 2, "gate": "ptat_p", "drain": "VDD"},
            },
        },
    },
    "capacitors": {
        "bias_decoupling": {
            "device": "sky130_fd_pr__pfet_01v8", "finger_w_um": 2.5, "finger_l_um": 10.0, "fingers": 4,
            "dummies": 1, "gate": "bias_p", "diffusion": "VDD",
        },
        "gate_decoupling": {
            "device": "sky130_fd_pr__nfet_01v8", "finger_w_um": 8.0, "finger_l_um": 10.0, "fingers": 5,
            "dummies": 1, "gate": "VG", "diffusion": "VSS",
        },
    },
    "resistors": {
        "degeneration": {"width_um": 0.35, "length_um": 5.25, "units": 14, "nets": ["degeneration", "VSS"]},
        "level_shift": {"width_um": 0.35, "length_um": 2.625, "units": 1, "nets": ["replica_source", "level"]},
        "gate_filter": {"width_um": 0.35, "length_um": 5.25, "units": 16, "nets": ["replica_gate", "VG"]},
    },
}

# Fields of each entry of a cell's device table
TABLE_FIELDS = {
    "rows": {"device", "finger_w_um", "finger_l_um", "dummies", "ends", "source", "devices"},
    "capacitors": {"device", "finger_w_um", "finger_l_um", "fingers", "dummies", "gate", "diffusion"},
    "resistors": {"width_um", "length_um", "units", "nets"},
}
DEVICE_FIELDS = {"fingers", "gate", "drain"}


class SpecError(ValueError):
    """A spec that cannot be drawn, with the field that is wrong"""

    def __init__(self, field, message):
        super().__init__(f"spec field '{field}': {message}")
        self.field = field


@dataclass(frozen=True)
class Spec:
    """A checked front-end spec"""

    data: dict

    def __getitem__(self, section):
        return self.data[section]

    @property
    def unit_um(self):
        return self.data["unit"]["size_um"]

    @property
    def per_cu(self):
        return self.data["unit"]["per_cu"]

    @property
    def weights(self):
        return dict(self.data["array"]["weights"])

    @property
    def segments(self):
        return list(self.data["array"]["segments"])

    @property
    def redundant(self):
        return self.data["array"]["redundant"]

    @property
    def rows(self):
        return self.data["array"]["rows"]

    @property
    def columns(self):
        return self.data["array"]["columns"]

    @property
    def pitch_um(self):
        return self.data["array"]["pitch_um"]

    @property
    def units_per_segment(self):
        return self.per_cu * sum(self.weights.values())

    @property
    def drawn_units(self):
        return self.units_per_segment * len(self.segments)

    @property
    def inner_dummies(self):
        return self.rows * self.columns - self.drawn_units

    def with_changes(self, changes):
        """Return a new checked spec with sections overridden"""
        return make(changes, base=self.data)


def _merge(base, changes, path=""):
    merged = copy.deepcopy(base)
    for key, value in changes.items():
        where = f"{path}.{key}" if path else key
        if key not in base:
            raise SpecError(where, "unknown key")
        if isinstance(base[key], dict) and key != "weights":
            if not isinstance(value, dict):
                raise SpecError(where, f"expected a table, got {type(value).__name__}")
            merged[key] = _merge(base[key], value, where)
        else:
            merged[key] = copy.deepcopy(value)
    return merged


def _number(data, field):
    section, key = field.split(".")
    value = data[section][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(field, f"expected a number, got {type(value).__name__}")
    if not math.isfinite(value):
        raise SpecError(field, "must be finite")
    return float(value)


def _positive(data, field):
    value = _number(data, field)
    if value <= 0:
        raise SpecError(field, f"must be positive, got {value}")
    return value


def _integer(data, field, least=1):
    section, key = field.split(".")
    value = data[section][key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(field, f"expected a whole number, got {type(value).__name__}")
    if value < least:
        raise SpecError(field, f"must be at least {least}, got {value}")
    return value


def _on_grid(value, field):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SpecError(field, f"{value} um is off the {GRID_UM * 1000:.0f} nm grid")


def _check_weights(data):
    weights = data["array"]["weights"]
    if not isinstance(weights, dict) or not weights:
        raise SpecError("array.weights", "expected a table of group names and unit counts")
    for name, count in weights.items():
        if isinstance(count, bool) or not isinstance(count, int):
            raise SpecError(f"array.weights.{name}", f"expected a whole number, got {type(count).__name__}")
        if count < 1:
            raise SpecError(f"array.weights.{name}", f"must be at least 1, got {count}")
    redundant = data["array"]["redundant"]
    if not isinstance(redundant, str):
        raise SpecError("array.redundant", f"expected a group name, got {type(redundant).__name__}")
    if redundant not in weights:
        raise SpecError("array.redundant", f"'{redundant}' is not a group of array.weights")

    # Require 1, 2, 4 ... with no gap, plus one copy for the redundant group
    binary = sorted(count for name, count in weights.items() if name != redundant)
    expected = [2**k for k in range(len(binary))]
    if binary != expected:
        raise SpecError("array.weights", f"weights {binary} are not the binary series {expected}")
    if weights[redundant] not in binary[:-1]:
        raise SpecError("array.weights", f"redundant group {redundant} = {weights[redundant]} "
                        "must repeat a binary weight below the largest")


def _check_segments(data):
    segments = data["array"]["segments"]
    if not isinstance(segments, list) or not all(isinstance(name, str) for name in segments):
        raise SpecError("array.segments", "expected a list of segment names")
    if sorted(segments) != ["NL", "NR", "PL", "PR"]:
        raise SpecError("array.segments", f"must be PL, PR, NL and NR, got {segments}")


def _check_grid(data):
    unit = data["unit"]["size_um"]
    per_cu = data["unit"]["per_cu"]
    rows = _integer(data, "array.rows", least=2)
    columns = _integer(data, "array.columns", least=2)
    _integer(data, "array.dummy_rings", least=1)
    if rows % 4:
        raise SpecError("array.rows", f"{rows} rows cannot be shared equally by the TP and TN rows of both halves")
    if columns % 2:
        raise SpecError("array.columns", f"{columns} columns have no point-symmetric pairs for every slot")
    units = per_cu * sum(data["array"]["weights"].values()) * len(data["array"]["segments"])
    if units > rows * columns:
        raise SpecError("array.rows", f"{units} drawn units do not fit a {rows} by {columns} grid")
    if (rows * columns - units) % 4:
        raise SpecError("array.rows", f"{rows * columns - units} inner dummies cannot be split over both sides in pairs")

    # Keep capm.11 between a unit and the next unit's bottom plate and its tab
    pitch = data["array"]["pitch_um"]
    least = unit + CAPM_BOTTOM_ENCLOSURE_UM + CAPM_TO_OTHER_MET3_UM + TAB_DEPTH_UM
    if pitch < least - 1e-9:
        raise SpecError("array.pitch_um", f"{pitch} um is below {least:.3f} um for {unit} um units")


def _check_references(data):
    vr_p = _positive(data, "references.vr_p")
    vr_cm = _positive(data, "references.vr_cm")
    vr_ad = _positive(data, "references.vr_ad")
    if abs(vr_cm - vr_p / 2) > 1e-9:
        raise SpecError("references.vr_cm", f"must be VR_P / 2 = {vr_p / 2}, got {vr_cm}")
    if abs(vr_ad - (vr_cm + vr_p / 8)) > 1e-9:
        raise SpecError("references.vr_ad", f"must be VR_CM + VR_P / 8 = {vr_cm + vr_p / 8}, got {vr_ad}")
    if vr_p > 0.6:
        raise SpecError("references.vr_p", f"{vr_p} V is above the 0.6 V that a plain nfet switch passes")


def _check_string(data):
    units = _integer(data, "string.units", least=2)
    for field in ("string.vr_ad_tap", "string.vr_cm_tap"):
        tap = _integer(data, field)
        if tap >= units:
            raise SpecError(field, f"tap {tap} is not inside a string of {units} units")
    _positive(data, "string.sheet_ohm")
    _positive(data, "string.total_ohm")

    # Hold each tap at the fraction of VR_P that its reference asks for
    vr_p = data["references"]["vr_p"]
    for field, reference in (("string.vr_ad_tap", "vr_ad"), ("string.vr_cm_tap", "vr_cm")):
        tap = data["string"][field.split(".")[1]]
        wanted = data["references"][reference] / vr_p
        if abs(tap / units - wanted) > 1e-9:
            raise SpecError(field, f"tap {tap} of {units} units gives {tap / units:g} of VR_P, "
                            f"but references.{reference} is {wanted:g} of VR_P")

    # Check the unit against the kit's res_high_po models
    width = _positive(data, "string.unit_width_um")
    least = RES_HIGH_PO_WIDTHS_UM[0]
    if width < least - 1e-9:
        raise SpecError("string.unit_width_um", f"{width} um is below the kit's least res_high_po width of {least} um")
    if not any(abs(width - model) < 1e-9 for model in RES_HIGH_PO_WIDTHS_UM):
        widths = ", ".join(f"{model}" for model in RES_HIGH_PO_WIDTHS_UM)
        raise SpecError("string.unit_width_um", f"{width} um is no res_high_po model width ({widths} um)")
    length = _positive(data, "string.unit_length_um")
    _on_grid(length, "string.unit_length_um")
    least = RES_HIGH_PO_LEAST_LENGTH_UM
    if length < least - 1e-9:
        raise SpecError("string.unit_length_um", f"{length} um is below the kit's least res_high_po length of {least} um")


def _check_buffer(data):
    candidate = data["buffer"]["candidate"]
    if not isinstance(candidate, str) or not candidate.isidentifier():
        raise SpecError("buffer.candidate", f"expected the name of a buffer of the study's deck, got {candidate!r}")
    _positive(data, "buffer.output_ohm")
    _positive(data, "buffer.decoupling_pf")
    _integer(data, "buffer.string_scale")
    _positive(data, "buffer.tap_decoupling_pf")

    # Take 0 as no inductance, no bridge between the taps, and a VR_AD tap on the string alone
    for field, meaning in (("buffer.inductance_nh", "no inductance"), ("buffer.tap_bridge_pf", "no bridge"),
                           ("buffer.vr_ad_buffer_ohm", "no buffer")):
        if _number(data, field) < 0:
            raise SpecError(field, f"must be 0 for {meaning}, or positive")
    if not isinstance(data["buffer"]["coarse_reset"], bool):
        raise SpecError("buffer.coarse_reset", f"expected true or false, got {type(data['buffer']['coarse_reset']).__name__}")
    _number(data, "buffer.coarse_gap_mv")
    handover = _positive(data, "buffer.handover_ns")
    if handover >= SAMPLING_NS:
        raise SpecError("buffer.handover_ns", f"{handover} ns does not fall inside the {SAMPLING_NS} ns sampling phase")


def _counts(data, field, length):
    counts = data["compensation"][field.split(".")[1]]
    if not isinstance(counts, list) or len(counts) != length:
        raise SpecError(field, f"expected a list of {length} cell counts, one for each compensated slot")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int):
            raise SpecError(field, f"each count must be a whole number, got {count!r}")
        if count < 0:
            raise SpecError(field, f"each count must be 0 or more, got {count}")
    return counts


def _check_compensation(data):
    section = data["compensation"]
    if not isinstance(section["enabled"], bool):
        raise SpecError("compensation.enabled", f"expected true or false, got {type(section['enabled']).__name__}")
    slots = section["slots"]
    if not isinstance(slots, list) or not slots:
        raise SpecError("compensation.slots", "expected a list of slot numbers")
    for slot in slots:
        if isinstance(slot, bool) or not isinstance(slot, int):
            raise SpecError("compensation.slots", f"each slot must be a whole number, got {slot!r}")
        if slot not in COMPENSATED_SLOTS:
            raise SpecError("compensation.slots", f"slot {slot} lies outside the slots "
                            f"{COMPENSATED_SLOTS.start} to {COMPENSATED_SLOTS.stop - 1}")
    if len(set(slots)) != len(slots):
        raise SpecError("compensation.slots", f"slots {slots} repeat a slot")

    # Check the unit as the array's units are checked
    unit = _positive(data, "compensation.unit_size_um")
    _on_grid(unit, "compensation.unit_size_um")
    if unit < CAPM_MIN_WIDTH_UM:
        raise SpecError("compensation.unit_size_um", f"{unit} um is below the kit's capm width of {CAPM_MIN_WIDTH_UM} um")
    units = section["source_units"]
    if isinstance(units, bool) or not isinstance(units, int) or units != SOURCE_UNITS:
        raise SpecError("compensation.source_units", f"a source cell stacks {SOURCE_UNITS} units, got {units!r}")
    sinks = _counts(data, "compensation.sink_cells", len(slots))
    sources = _counts(data, "compensation.source_cells", len(slots))
    if section["enabled"] and not sum(sinks) + sum(sources):
        raise SpecError("compensation.enabled", "the bank is on but holds no cell")

    # Check the switches against the kit's nfet
    least = kit.MOS["sky130_fd_pr__nfet_01v8"]
    for key, floor in (("switch_w_um", least["least_w_um"]), ("switch_l_um", least["least_l_um"])):
        value = _positive(data, f"compensation.{key}")
        _on_grid(value, f"compensation.{key}")
        if value < floor - 1e-9:
            raise SpecError(f"compensation.{key}", f"{value} um is below the kit's least nfet_01v8 of {floor} um")


def _check_fingers(data, section):
    device = data[section]["device"]
    if not isinstance(device, str) or device not in kit.MOS:
        known = ", ".join(kit.MOS)
        raise SpecError(f"{section}.device", f"'{device}' is not a MOS device of the kit ({known})")
    for key, least in (("finger_w_um", kit.MOS[device]["least_w_um"]), ("finger_l_um", kit.MOS[device]["least_l_um"])):
        field = f"{section}.{key}"
        value = _positive(data, field)
        _on_grid(value, field)
        if value < least - 1e-9:
            raise SpecError(field, f"{value} um is below the kit's least {device} finger of {least} um")
    _integer(data, f"{section}.dummies")


def _check_pair(data):
    _check_fingers(data, "pair")
    fingers = _integer(data, "pair.fingers")
    try:
        finger_order({"A": fingers, "B": fingers}, "drain")
    except OrderError as error:
        raise SpecError("pair.fingers", f"{fingers} fingers per device: {error}") from None


def _check_mirror(data):
    _check_fingers(data, "mirror")
    reference = _integer(data, "mirror.reference_fingers")
    ratios = data["mirror"]["ratios"]
    if not isinstance(ratios, list) or not ratios:
        raise SpecError("mirror.ratios", "expected a list of output to reference ratios")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise SpecError("mirror.ratios", f"each ratio must be a whole number of 1 or more, got {ratio!r}")

    # Refuse a reference that drain-sharing pairs cannot make
    try:
        finger_order({"IN": reference}, "source")
    except OrderError as error:
        raise SpecError("mirror.reference_fingers", f"{reference} fingers: {error}") from None
    counts = {"IN": reference}
    counts.update({f"OUT{k + 1}": reference * ratio for k, ratio in enumerate(ratios)})
    try:
        finger_order(counts, "source")
    except OrderError as error:
        raise SpecError("mirror.ratios", f"ratios {ratios} of {reference} reference fingers: {error}") from None


def _check(data):
    # Check types and signs
    unit = _positive(data, "unit.size_um")
    per_cu = _integer(data, "unit.per_cu")
    if per_cu % 2:
        raise SpecError("unit.per_cu", f"{per_cu} drawn units per Cu leave odd groups with no point-symmetric pairs")
    pitch = _positive(data, "array.pitch_um")
    _positive(data, "input.common_mode")
    cp = _number(data, "parasitic.top_plate_max")
    if not 0 <= cp < 1:
        raise SpecError("parasitic.top_plate_max", f"must be a fraction from 0 to 1, got {cp}")
    ring = _positive(data, "guard_ring.width_um")
    clearance = _positive(data, "guard_ring.clearance_um")
    for key in data["switch"]:
        _positive(data, f"switch.{key}")

    # Check the drawing grid and the kit's capm width
    for value, field in ((unit, "unit.size_um"), (pitch, "array.pitch_um"),
                         (ring, "guard_ring.width_um"), (clearance, "guard_ring.clearance_um")):
        _on_grid(value, field)
    if unit < CAPM_MIN_WIDTH_UM:
        raise SpecError("unit.size_um", f"{unit} um is below the kit's capm width of {CAPM_MIN_WIDTH_UM} um (capm.1)")

    _check_segments(data)
    _check_weights(data)
    _check_grid(data)
    _check_references(data)
    _check_string(data)
    _check_buffer(data)
    _check_compensation(data)
    _check_pair(data)
    _check_mirror(data)


# Device tables of cells


def _table_number(value, field, least, grid=True):
    """Return a size of a device table, checked against a least value and the grid"""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(field, f"expected a size in um, got {value!r}")
    if value < least - 1e-9:
        raise SpecError(field, f"{value} um is below the least of {least} um")
    if grid:
        _on_grid(value, field)
    return float(value)


def _table_count(value, field, least):
    """Return a whole count of a device table, at least a least value"""
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(field, f"expected a whole number, got {value!r}")
    if value < least:
        raise SpecError(field, f"must be at least {least}, got {value}")
    return value


def _table_net(value, field):
    """Return a net name of a device table"""
    if not isinstance(value, str) or not value.isidentifier():
        raise SpecError(field, f"expected a net name, got {value!r}")
    return value


def _table_entries(table, section):
    """Return the entries of one section of a device table, each with exactly its fields"""
    entries = table.get(section)
    if not isinstance(entries, dict):
        raise SpecError(section, "expected a table of named entries")
    for name, entry in entries.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise SpecError(section, f"entry name {name!r} is no identifier")
        if not isinstance(entry, dict):
            raise SpecError(f"{section}.{name}", "expected a table of fields")
        wanted = TABLE_FIELDS[section]
        for key in sorted(set(entry) - wanted):
            raise SpecError(f"{section}.{name}.{key}", "unknown key")
        for key in sorted(wanted - set(entry)):
            raise SpecError(f"{section}.{name}.{key}", "missing")
    return entries


def _table_fingers(entry, field):
    """Check the kit device and finger size of a row or capacitor; return the device's rail"""
    device = entry["device"]
    if not isinstance(device, str) or device not in kit.MOS:
        raise SpecError(f"{field}.device", f"'{device}' is not a MOS device of the kit ({', '.join(kit.MOS)})")
    least = kit.MOS[device]
    _table_number(entry["finger_w_um"], f"{field}.finger_w_um", least["least_w_um"])
    _table_number(entry["finger_l_um"], f"{field}.finger_l_um", least["least_l_um"])
    return least["rail"]


def check_table(table):
    """Return the nets of a cell's device table, or raise SpecError naming the wrong field

    Names of devices, capacitors and resistors share one space, so that each
    names one instance group of the schematic.
    """
    if not isinstance(table, dict):
        raise SpecError("table", "expected a table of ports, rows, capacitors and resistors")
    for key in sorted(set(table) - {"ports", "loop", "rows", "capacitors", "resistors"}):
        raise SpecError(key, "unknown key")
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports:
        raise SpecError("ports", "expected a list of port nets")
    for port in ports:
        _table_net(port, "ports")
    if len(set(ports)) != len(ports):
        raise SpecError("ports", f"ports {ports} repeat a net")

    names = []
    gates, diffusion = set(), set()

    # Check every row and its finger order
    for name, row in _table_entries(table, "rows").items():
        field = f"rows.{name}"
        rail = _table_fingers(row, field)
        _table_count(row["dummies"], f"{field}.dummies", 1)
        if row["ends"] not in ENDS:
            raise SpecError(f"{field}.ends", f"expected one of {', '.join(ENDS)}, got {row['ends']!r}")
        diffusion.add(_table_net(row["source"], f"{field}.source"))
        devices = row["devices"]
        if not isinstance(devices, dict) or not devices:
            raise SpecError(f"{field}.devices", "expected a table of devices")
        counts = {}
        for device, entry in devices.items():
            where = f"{field}.devices.{device}"
            if not isinstance(device, str) or not device.isidentifier():
                raise SpecError(f"{field}.devices", f"device name {device!r} is no identifier")
            if not isinstance(entry, dict) or set(entry) != DEVICE_FIELDS:
                raise SpecError(where, f"expected the fields {', '.join(sorted(DEVICE_FIELDS))}")
            counts[device] = _table_count(entry["fingers"], f"{where}.fingers", 1)
            gate = _table_net(entry["gate"], f"{where}.gate")
            if gate == rail:
                raise SpecError(f"{where}.gate", f"a gate on the row's rail {rail} is a dummy, not a device")
            gates.add(gate)
            diffusion.add(_table_net(entry["drain"], f"{where}.drain"))
            names.append((device, where))
        try:
            finger_order(counts, row["ends"])
        except OrderError as error:
            raise SpecError(f"{field}.devices", f"finger counts {counts}: {error}") from None

    # Check every capacitor
    for name, capacitor in _table_entries(table, "capacitors").items():
        field = f"capacitors.{name}"
        _table_fingers(capacitor, field)
        _table_count(capacitor["fingers"], f"{field}.fingers", 1)
        _table_count(capacitor["dummies"], f"{field}.dummies", 1)
        gate = _table_net(capacitor["gate"], f"{field}.gate")
        plate = _table_net(capacitor["diffusion"], f"{field}.diffusion")
        if gate == plate:
            raise SpecError(f"{field}.gate", f"gate and diffusion are both on {gate}")
        gates.add(gate)
        diffusion.add(plate)
        names.append((name, field))

    # Check every resistor against the kit's res_high_po
    for name, resistor in _table_entries(table, "resistors").items():
        field = f"resistors.{name}"
        width = resistor["width_um"]
        if isinstance(width, bool) or not isinstance(width, (int, float)) or \
                not any(abs(width - model) < 1e-9 for model in RES_HIGH_PO_WIDTHS_UM):
            widths = ", ".join(f"{model}" for model in RES_HIGH_PO_WIDTHS_UM)
            raise SpecError(f"{field}.width_um", f"{width!r} is no res_high_po model width ({widths} um)")
        _table_number(resistor["length_um"], f"{field}.length_um", RES_HIGH_PO_LEAST_LENGTH_UM)
        _table_count(resistor["units"], f"{field}.units", 1)
        nets = resistor["nets"]
        if not isinstance(nets, list) or len(nets) != 2:
            raise SpecError(f"{field}.nets", f"expected two nets, got {nets!r}")
        for net in nets:
            diffusion.add(_table_net(net, f"{field}.nets"))
        if nets[0] == nets[1]:
            raise SpecError(f"{field}.nets", f"both ends are on {nets[0]}")
        names.append((name, field))

    # Refuse a repeated name, a port that touches nothing and a loop with no break
    seen = {}
    for name, where in names:
        if name in seen:
            raise SpecError(where, f"name {name} is also {seen[name]}")
        seen[name] = where
    nets = gates | diffusion | {"VDD", "VSS"}
    for port in ports:
        if port not in nets:
            raise SpecError("ports", f"port {port} touches no device")
    if "loop" in table:
        loop = _table_net(table["loop"], "loop")
        if loop not in gates or loop not in diffusion:
            raise SpecError("loop", f"net {loop} must drive a gate and be driven by a drain to break a loop")
        if loop in ports:
            raise SpecError("loop", f"net {loop} is a port, which the loop view cannot split")
    return sorted(nets)


def make(changes=None, base=None):
    """Return a checked spec: the base (default: the plan's) with changes"""
    merged = _merge(DEFAULT if base is None else base, changes or {})
    _check(merged)
    return Spec(merged)


def load(path):
    """Return the checked spec of a TOML file of changes to the default"""
    path = Path(path)
    try:
        changes = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError("file", f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError("file", f"{path} is not TOML: {error}") from None
    return make(changes)


def from_option(path):
    """Return the spec that a --spec option names, or the default"""
    return load(path) if path else default


default = make()
