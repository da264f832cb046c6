"""VR_P charge compensation"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from vibrix.sizing import dac as sizing, reference_study, supply
from vibrix import spec as specs
from vibrix.sizing.reference_charge import TIE, ReferenceChargeError, path_index, path_text

ROOT = Path(__file__).resolve().parents[2]
STUDIES = ROOT / "benches" / "studies"

# Generated inputs: buffer fits, gate charges and the extracted array's top-plate parasitic
FITS = STUDIES / "buffer_fits.toml"
GATE_CHARGES = STUDIES / "gate_charge.toml"
PARASITICS = STUDIES / "top_parasitic.toml"

COMMAND = "python -m vibrix.sizing.compensation"

# Target of the references together with the bank, LSB (the plan, section VR_P charge compensation)
TARGET_LSB = 0.10

# Most slots that the bank may serve
MOST_SLOTS = 7

# Conditions of the study: library section, supply, temperature, VR_P, and the sign-off corner whose
# extracted array gives the top-plate parasitic (the one with the same capacitor corner)
CONDITIONS = {
    "tt": ("tt", 1.8, 27.0, 0.55, "tt"),
    "ss_hot": ("ss_hot", 1.62, 125.0, 0.55, "ss_hot"),
    "ff_cold": ("ff_cold", 1.98, -40.0, 0.55, "ff_cold"),
    "ss_cold": ("ss_hot", 1.62, -40.0, 0.55, "ss_hot"),
    "ff_hot": ("ff_cold", 1.62, 125.0, 0.55, "ff_cold"),
    "ss_passives_low": ("ss_low", 1.62, 125.0, 0.55, "ff_cold"),
    "ff_passives_high": ("ff_high", 1.98, -40.0, 0.55, "ss_hot"),
    "ff_cold_vr_p_low": ("ff_cold", 1.98, -40.0, 0.50, "ff_cold"),
    "ss_hot_vr_p_high": ("ss_hot", 1.62, 125.0, 0.60, "ss_hot"),
}
CORNERS = ("tt", "ss_hot", "ff_cold")

# Designs of the study: buffer candidates, VR_P decoupling and string resistance over the plan's
CANDIDATES = ("fvf_ab", "fvf_mirror")
DECOUPLING_PF = (100.0, 150.0)
STRING_SCALES = (1, 2, 4)

# Changes of the buffer's fitted R and L, one at a time, that a design must also hold the target under
# The fit lies within about 5% of the transistor probe, and about 5 fF of wiring on the follower's drain
# raises L by about 25% (reference architecture study), so the study asks for margin against both.
FIT_CHANGES = (("resistance", 0.8), ("resistance", 1.25), ("inductance", 0.8), ("inductance", 1.25))

# Condition at which the selection table is made
TABLE_CONDITION = "tt"

# Share of a bank switch's gate charge that reaches VR_P as the switch opens
# A first-order split: half of the channel and overlap charge goes to each side of the switch. The
# cell-charge runs of benches/studies/bank_probe.py showed that the sink's reset switch, whose dump VR_P
# refills, outweighs the turn-on of its select switch, so both kinds of cell draw this share from VR_P.
VR_P_SHARE = 0.5

# Gate charge of each switch's own inverter, as a share of the gate it drives (as for the DAC's drivers)
DRIVER_SHARE = 1.0

# Switches of a cell that toggle in every cycle in which the cell is used: the sink's reset and select switches,
# and the source's S1, S2 and S3
SWITCHES = {"sink": 2, "source": 3}

# Area of one cell's switches, its break-before-make gates and its control line, um2
# An estimate until the bank is drawn: a cell's three minimum nfet_01v8 switches take about 5 um2 in a row
# of 0.84 um pitch and 2 um height, and its break-before-make gates and control line somewhat more.
CELL_SWITCH_AREA_UM2 = 12.0

# Sign convention, as in the reference bookkeeping: a charge is positive when VR_P delivers it.


class CompensationError(ReferenceChargeError):
    """Input that the compensation bookkeeping cannot turn into a selection or a figure"""


def check_positive(value, name):
    """Return a finite positive number as a float, or raise"""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
            or value <= 0:
        raise CompensationError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Bank:
    """Cells of the compensation bank, by compensated slot"""

    enabled: bool
    slots: tuple
    unit: float
    sinks: tuple
    sources: tuple
    switch_w_um: float

    def __post_init__(self):
        if len(self.sinks) != len(self.slots) or len(self.sources) != len(self.slots):
            raise CompensationError("the bank needs one sink count and one source count for every slot")
        check_positive(self.unit, "bank unit capacitance")
        for count in self.sinks + self.sources:
            if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
                raise CompensationError(f"a cell count must be a whole number of 0 or more, got {count!r}")

    def counts(self, slot):
        """Return the sink and source cells that serve one slot"""
        if slot not in self.slots:
            return 0, 0
        index = self.slots.index(slot)
        return self.sinks[index], self.sources[index]

    @property
    def drawn_units(self):
        return sum(self.sinks) + specs.SOURCE_UNITS * sum(self.sources)


def unit_capacitance(size_um):
    """Return the capacitance of one drawn bank unit, by the array's model of a cap_mim_m3_1 unit, F"""
    side = check_positive(size_um, "bank unit size") + sizing.MIM_EDGE_UM
    return sizing.MIM_FARAD_PER_UM2 * side * side


def bank_of(spec):
    """Return the bank that the spec's compensation section describes"""
    section = spec["compensation"]
    return Bank(section["enabled"], tuple(section["slots"]), unit_capacitance(section["unit_size_um"]),
                tuple(section["sink_cells"]), tuple(section["source_cells"]), section["switch_w_um"])


@dataclass(frozen=True)
class CellCharges:
    """Charge that VR_P delivers to one sink cell and to one source cell as it closes, C"""

    sink: float
    source: float

    @classmethod
    def at(cls, unit, vr_p, switch_charge):
        """Return the cells' charges at one VR_P, with the charge of each cell's switches"""
        unit = check_positive(unit, "bank unit capacitance")
        vr_p = check_positive(vr_p, "VR_P")
        if not math.isfinite(switch_charge) or switch_charge < 0:
            raise CompensationError(f"a switch's gate charge must be 0 or positive, got {switch_charge}")

        # Refill the channel charge that a sink's reset switch dumps on its unit as it opens, and take the
        # channel charge that a source's parallel switch dumps into VR_P as it opens
        return cls(unit * vr_p + VR_P_SHARE * switch_charge, -unit * vr_p / 2 + VR_P_SHARE * switch_charge)


def select(charges, cells, sinks, sources):
    """Return, for every charge, the sink and source cells whose sum comes nearest and the remainder, C

    On a tie the selection takes the fewest cells, then the fewest source cells.
    """
    charges = np.asarray(charges, dtype=float)
    if not np.all(np.isfinite(charges)):
        raise CompensationError("an array charge is not finite")
    for count, name in ((sinks, "sink"), (sources, "source")):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise CompensationError(f"the {name} count must be a whole number of 0 or more, got {count!r}")

    # List every choice, best first on a tie
    choices = sorted(((b, a) for b in range(sinks + 1) for a in range(sources + 1)), key=lambda c: (sum(c), c[1]))
    delivered = np.array([b * cells.sink + a * cells.source for b, a in choices])
    remainders = charges[:, None] + delivered[None, :]
    magnitudes = np.abs(remainders)

    # Take the first choice within TIE of each row's least remainder
    least = magnitudes.min(axis=1, keepdims=True)
    picked = np.argmax(magnitudes <= least * (1 + TIE) + 1e-24, axis=1)
    chosen = np.array(choices)[picked]
    return chosen[:, 0], chosen[:, 1], remainders[np.arange(len(charges)), picked]


def cover(charges, cells):
    """Return the fewest sink and source cells with which every charge gets its nearest selection"""
    charges = np.asarray(charges, dtype=float)
    if len(charges) == 0:
        raise CompensationError("no charge to cover")
    if cells.sink <= 0 or cells.source >= 0:
        raise CompensationError("a sink cell must take charge from VR_P and a source cell give it")

    # Bound the counts by the largest charge of each sign, then let the selection find what it uses
    sinks = int(math.ceil(max(-charges.min(), 0.0) / cells.sink)) + 1
    sources = int(math.ceil(max(charges.max(), 0.0) / -cells.source)) + 1
    chosen_sinks, chosen_sources, _ = select(charges, cells, sinks, sources)
    return int(chosen_sinks.max()), int(chosen_sources.max())


def vr_p_charges(slot):
    """Return the VR_P charge of every prefix in one slot, summed over its phases, C"""
    return np.asarray(slot.charges, dtype=float)[:, :, sizing.REFERENCES.index("VR_P")].sum(axis=1)


@dataclass(frozen=True)
class Table:
    """Selection of every compensated slot for every decision prefix"""

    bank: Bank
    cells: CellCharges
    slots: dict

    def selection(self, slot, prefix):
        """Return the sink and source cells that close in one slot on one decision prefix"""
        if slot not in self.slots:
            return 0, 0
        if len(prefix) != slot or set(prefix) - {"+", "-"}:
            raise CompensationError(f"slot {slot} takes a prefix of {slot} decisions of + and -, got {prefix!r}")
        entry = self.slots[slot]
        index = path_index(prefix)
        return int(entry["sinks"][index]), int(entry["sources"][index])


def table(bank, charge_tree, cells):
    """Return the selection table of a bank over a charge tree"""
    if not bank.enabled:
        raise CompensationError("the bank is off, so it has no selection table")
    depth = len(charge_tree.slots)
    slots = {}
    for slot, sinks, sources in zip(bank.slots, bank.sinks, bank.sources):
        if not 1 <= slot <= depth:
            raise CompensationError(f"slot {slot} lies outside the conversion's {depth} slots")
        charges = vr_p_charges(charge_tree.slots[slot - 1])
        chosen_sinks, chosen_sources, remainders = select(charges, cells, sinks, sources)
        slots[slot] = {"charges": charges, "sinks": chosen_sinks, "sources": chosen_sources,
                       "remainders": remainders}
    return Table(bank, cells, slots)


@dataclass(frozen=True)
class Condition:
    """One corner or crossing with the buffer's fit, the string and the bank's switch charge"""

    name: str
    section: str
    vdd: float
    temperature: float
    vr_p: float
    parasitic: float
    string_ohm: float
    resistance: float
    inductance: float
    buffer_ua: float
    string_ua: float
    least_margin_deg: float
    gate_charge_fc_per_um: dict
    mim_ratio: float = 1.0


def read_toml(path, what):
    """Return a generated TOML file, or raise naming what it should hold"""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CompensationError(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CompensationError(f"{path} is not TOML: {error}") from None


def number(entry, key, where, positive=True):
    """Return a finite number of a table entry, positive unless told otherwise"""
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompensationError(f"{where} has no finite {key}, got {value!r}")
    if positive and value <= 0:
        raise CompensationError(f"{where} has {key} = {value}, which must be positive")
    return float(value)


def find_entry(entries, where, **keys):
    """Return the one entry of a list of tables that matches every key"""
    if not isinstance(entries, list):
        raise CompensationError(f"{where} holds no list of entries")
    found = [entry for entry in entries if isinstance(entry, dict) and all(entry.get(k) == v for k, v in keys.items())]
    label = ", ".join(f"{k} {v}" for k, v in keys.items())
    if not found:
        raise CompensationError(f"{where} has no entry for {label}")
    if len(found) > 1:
        raise CompensationError(f"{where} has {len(found)} entries for {label}")
    return found[0]


def check_place(entry, name, where):
    """Raise unless a generated entry was run at the condition's supply, temperature and VR_P"""
    _, vdd, temperature, vr_p, _ = CONDITIONS[name]
    for key, wanted in (("vdd_v", vdd), ("temp_c", temperature), ("vr_p_v", vr_p)):
        if abs(number(entry, key, where, positive=False) - wanted) > 1e-9:
            raise CompensationError(f"{where} was run with {key} = {entry[key]}, but {name} has {wanted}")


def condition(name, candidate, string_scale=1, fits=None, gate_charges=None, parasitics=None):
    """Return one condition of the study from the generated fits, gate charges and parasitics"""
    fits = FITS if fits is None else fits
    gate_charges = GATE_CHARGES if gate_charges is None else gate_charges
    parasitics = PARASITICS if parasitics is None else parasitics
    if name not in CONDITIONS:
        raise CompensationError(f"unknown condition {name!r}; the study has {', '.join(CONDITIONS)}")
    section, vdd, temperature, vr_p, corner = CONDITIONS[name]

    # Read the buffer's fit and the string's current
    where = f"{fits}, {candidate} at {name} with the string at {string_scale} times"
    fit = find_entry(read_toml(fits, "buffer fits").get("fit"), str(fits), candidate=candidate, condition=name,
                     string_scale=string_scale)
    check_place(fit, name, where)
    string_ua = number(fit, "string_ua", where)

    # Read the gate charges and the extracted array's parasitic
    where_gate = f"{gate_charges}, {name}"
    gate = find_entry(read_toml(gate_charges, "gate charges").get("condition"), str(gate_charges), name=name)
    check_place(gate, name, where_gate)
    per_um = {kind: number(gate, f"{kind}_fc_per_um", where_gate) for kind in ("driver", "sampling", "bank")}
    mim_ratio = number(gate, "mim_unit_ff", where_gate) * 1e-15 / unit_capacitance(specs.default["unit"]["size_um"])
    found = find_entry(read_toml(parasitics, "top-plate parasitics").get("corner"), str(parasitics), name=corner)
    parasitic = number(found, "top_plate_fraction", f"{parasitics}, {corner}")
    if parasitic >= 1:
        raise CompensationError(f"{parasitics}, {corner}: a top-plate fraction of {parasitic} is not below 1")
    return Condition(name, section, vdd, temperature, vr_p, parasitic, vr_p / (string_ua * 1e-6),
                     number(fit, "fit_rs_ohm", where), number(fit, "fit_l_nh", where, positive=False) * 1e-9,
                     number(fit, "buffer_ua", where), string_ua, number(fit, "least_margin_deg", where,
                                                                         positive=False), per_um, mim_ratio)


def read_capacitances(path, spec):
    """Return the measured array of one linearity sample from its capacitance table"""
    from vibrix import linearity
    from vibrix.placement import group_net

    # Read every row of port, to TP and to TN in fF
    rows = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CompensationError(f"no capacitance table at {path}") from None
    if not lines or lines[0].strip() != "port,to_tp_ff,to_tn_ff":
        raise CompensationError(f"{path} does not start with the linearity bench's header")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise CompensationError(f"{path}, line {number}: {line!r} is not a port and two numbers") from None
        if len(fields) != 3 or not all(math.isfinite(value) for value in values):
            raise CompensationError(f"{path}, line {number}: {line!r} is not a port and two numbers")
        rows[fields[0]] = [value * 1e-15 for value in values]

    # Put the plates in the sizing code's order
    dac = sizing.Dac(spec)
    try:
        plates = [rows[group_net(*plate)] for plate in dac.plates]
        measured = linearity.Measured(np.array([p[0] for p in plates]), np.array([p[1] for p in plates]),
                                      rows["VSS"][0], rows["VSS"][1], rows["TP-TN"][0])
    except KeyError as error:
        raise CompensationError(f"{path} has no row {error.args[0]}") from None
    return dac, measured


def measure_parasitics(folder, spec, corners=CORNERS):
    """Return the top-plate parasitic of each corner's linearity samples: mean, least, most and count"""
    from vibrix import linearity

    found = {}
    for corner in corners:
        tables = sorted(Path(folder).glob(f"{corner}_sample_*/capacitance.csv"))
        if not tables:
            raise CompensationError(f"{folder} holds no linearity sample of {corner}")
        values = []
        for path in tables:
            dac, measured = read_capacitances(path, spec)
            try:
                values.append(max(linearity.top_parasitic(dac, measured)))
            except linearity.LinearityError as error:
                raise CompensationError(f"{path}: {error}") from None
        found[corner] = {"top_plate_fraction": float(np.mean(values)), "least": float(min(values)),
                         "most": float(max(values)), "samples": len(values)}
    return found


def write_parasitics(path, found, command):
    """Write the measured top-plate parasitics as the generated TOML file that the study reads"""
    lines = ["# Top-plate parasitic of the extracted cdac_array, mean of the larger side over each corner's",
             "# linearity samples. Generated by vibrix.sizing.compensation from the linearity bench's capacitance",
             f"# tables: {command}", ""]
    for corner, entry in found.items():
        lines += ["[[corner]]", f'name = "{corner}"']
        lines += [f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}"
                  for key, value in entry.items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def switch_charge(bank, place):
    """Return the gate charge of one bank switch at a condition, C"""
    return place.gate_charge_fc_per_um["bank"] * 1e-15 * bank.switch_w_um


def scaled_tree(charge_tree, factor, mim_ratio=1.0):
    """Return a charge tree at another VR_P and MIM corner: the charges scale with both, the LSB with VR_P"""
    factor = check_positive(factor, "VR_P ratio")
    charge = factor * check_positive(mim_ratio, "MIM corner ratio")
    slots = [replace(slot, charges=np.asarray(slot.charges) * charge) for slot in charge_tree.slots]
    return replace(charge_tree, slots=slots, reset=np.asarray(charge_tree.reset) * charge,
                   lsb=charge_tree.lsb * factor)


def compensated_tree(charge_tree, selections, cells, recharge, reset_switch):
    """Return a charge tree whose VR_P events carry the bank's cells as well as the array's charge

    selections maps a slot to the sink and source counts of every prefix. Each cell closes with the
    step's first event. At the reset, each used source cell recharges from VR_P, and each used cell's
    VR_P switch gives the charge reset_switch of its kind.
    """
    column = sizing.REFERENCES.index("VR_P")
    depth = len(charge_tree.slots)
    slots = list(charge_tree.slots)
    used = {"sink": np.zeros(2 ** depth), "source": np.zeros(2 ** depth)}
    for slot, (sinks, sources) in selections.items():
        sinks, sources = np.asarray(sinks), np.asarray(sources)
        current = slots[slot - 1]
        charges = np.array(current.charges, dtype=float)
        if len(sinks) != len(charges) or len(sources) != len(charges):
            raise CompensationError(f"slot {slot} needs a selection for each of its {len(charges)} prefixes")
        charges[:, 0, column] += sinks * cells.sink + sources * cells.source
        slots[slot - 1] = replace(current, charges=charges)

        # Count each path's cells, for the reset
        repeat = 2 ** (depth - slot)
        used["sink"] += np.repeat(sinks, repeat)
        used["source"] += np.repeat(sources, repeat)
    reset = np.array(charge_tree.reset, dtype=float)
    reset[:, column] += used["source"] * recharge + used["sink"] * reset_switch["sink"] \
        + used["source"] * reset_switch["source"]
    return replace(charge_tree, slots=slots, reset=reset), used


def remainders(bank, charge_tree, place, selection_table):
    """Return each compensated slot's remainder on every prefix at one condition, C, at the condition's VR_P"""
    factor = place.vr_p / charge_tree.dac.references["VR_P"] * place.mim_ratio
    cells = CellCharges.at(bank.unit * place.mim_ratio, place.vr_p, switch_charge(bank, place))
    found = {}
    for slot, entry in selection_table.slots.items():
        charges = vr_p_charges(charge_tree.slots[slot - 1]) * factor
        found[slot] = charges + entry["sinks"] * cells.sink + entry["sources"] * cells.source
    return found


def with_bank(bank, charge_tree, place, selection_table):
    """Return the charge tree of one condition, at its VR_P, with the bank switched by the table"""
    tree = scaled_tree(charge_tree, place.vr_p / charge_tree.dac.references["VR_P"], place.mim_ratio)
    if not bank.enabled:
        return tree, {"sink": 0.0, "source": 0.0}
    gate = switch_charge(bank, place)
    unit = bank.unit * place.mim_ratio
    cells = CellCharges.at(unit, place.vr_p, gate)
    selections = {slot: (entry["sinks"], entry["sources"]) for slot, entry in selection_table.slots.items()}

    # Take the dump of each sink's select switch as it opens at the reset
    # A source's stacking switch dumps onto its lower unit as it opens, which VR_P refills as the parallel
    # switch closes and draws its own channel, and the two are taken to cancel.
    reset_switch = {"sink": VR_P_SHARE * gate, "source": 0.0}
    tree, used = compensated_tree(tree, selections, cells, unit * place.vr_p, reset_switch)
    return tree, {kind: float(count.mean()) for kind, count in used.items()}


def drive_at(spec, place, decoupling_pf=None):
    """Return the spec's drive with the buffer's fit and the string's resistance at one condition"""
    base = reference_study.drive_of(spec)
    capacitance = base.capacitance if decoupling_pf is None else check_positive(decoupling_pf, "decoupling") * 1e-12
    return replace(base, resistance=place.resistance, inductance=place.inductance, string_ohm=place.string_ohm,
                   capacitance=capacitance)


def trees(spec, places):
    """Return the charge tree at each distinct top-plate parasitic of the conditions"""
    found = {}
    for place in places:
        if place.parasitic not in found:
            found[place.parasitic] = reference_study.tree(spec, place.parasitic)
    return found


def table_condition(places):
    """Return the condition at which the selection table is made"""
    for place in places:
        if place.name == TABLE_CONDITION:
            return place
    raise CompensationError(f"the conditions do not include {TABLE_CONDITION}, where the table is made")


def evaluate(spec, bank, places, decoupling_pf=None, charge_trees=None, table_tree=None, table_place=None):
    """Return the worst error of the three references at every condition with the bank switched by its table,
    which is made at table_place, by default the conditions' own tt"""
    charge_trees = trees(spec, places) if charge_trees is None else charge_trees
    table_place = table_condition(places) if table_place is None else table_place
    if table_tree is None:
        table_tree = charge_trees[table_place.parasitic]
    selection_table = None
    if bank.enabled:
        cells = CellCharges.at(bank.unit, table_tree.dac.references["VR_P"],
                               switch_charge(bank, table_place))
        selection_table = table(bank, table_tree, cells)
    results = {}
    for place in places:
        tree, used = with_bank(bank, charge_trees[place.parasitic], place, selection_table)
        result = reference_study.study(spec, drive_at(spec, place, decoupling_pf), charge_tree=tree)
        found = {"total": result["total"], "vr_p": result["by_reference"]["VR_P"]["magnitude"], "used": used}
        if bank.enabled:
            found["remainders"] = remainders(bank, charge_trees[place.parasitic], place, selection_table)
        results[place.name] = found
    return results, selection_table


def fit_margin(spec, bank, places, decoupling_pf=None, charge_trees=None):
    """Return the worst error over the corners with each of FIT_CHANGES made to the buffer's fit, and the
    change that gives it"""
    charge_trees = trees(spec, places) if charge_trees is None else charge_trees
    found = None
    for field, factor in FIT_CHANGES:
        changed = [replace(place, **{field: getattr(place, field) * factor}) for place in places]
        results, _ = evaluate(spec, bank, changed, decoupling_pf, charge_trees)
        name, magnitude = worst(results)
        if found is None or magnitude > found[0]:
            found = (magnitude, f"{field} times {factor:g} at {name}")
    return found


def bank_for(slots, charge_tree, cells, base):
    """Return a bank that serves slots 1 to slots with the fewest cells that cover its table"""
    if isinstance(slots, bool) or not isinstance(slots, int) or not 1 <= slots <= MOST_SLOTS:
        raise CompensationError(f"the bank serves 1 to {MOST_SLOTS} slots, got {slots!r}")
    counts = [cover(vr_p_charges(charge_tree.slots[slot - 1]), cells) for slot in range(1, slots + 1)]
    return replace(base, enabled=True, slots=tuple(range(1, slots + 1)), sinks=tuple(c[0] for c in counts),
                   sources=tuple(c[1] for c in counts))


def worst(results):
    """Return the condition and magnitude of the largest total error, the first on a tie"""
    if not results:
        raise CompensationError("no condition to judge")
    name = None
    for candidate, result in results.items():
        magnitude = result["total"]["magnitude"]
        if not math.isfinite(magnitude):
            raise CompensationError(f"{candidate} has no finite error")
        if name is None or magnitude > results[name]["total"]["magnitude"] * (1 + TIE):
            name = candidate
    return name, results[name]["total"]["magnitude"]


def holds(magnitude):
    """Return whether a worst error keeps the compensation's target"""
    if isinstance(magnitude, bool) or not isinstance(magnitude, (int, float, np.floating)) \
            or not math.isfinite(magnitude) or magnitude < 0:
        raise CompensationError(f"cannot judge a worst error of {magnitude!r}")
    return magnitude <= TARGET_LSB


def fewest_slots(spec, places, decoupling_pf=None, charge_trees=None):
    """Return, for 1 to MOST_SLOTS slots, the covering bank and its results, and the fewest that hold"""
    charge_trees = trees(spec, places) if charge_trees is None else charge_trees
    table_place = table_condition(places)
    table_tree = charge_trees[table_place.parasitic]
    base = bank_of(spec)
    cells = CellCharges.at(base.unit, table_tree.dac.references["VR_P"], switch_charge(base, table_place))
    rows, chosen = [], None
    for count in range(1, MOST_SLOTS + 1):
        bank = bank_for(count, table_tree, cells, base)
        results, _ = evaluate(spec, bank, places, decoupling_pf, charge_trees, table_tree)
        name, magnitude = worst(results)
        rows.append({"slots": count, "bank": bank, "results": results, "worst": name, "magnitude": magnitude})
        if chosen is None and holds(magnitude):
            chosen = count
    return rows, chosen


def bank_area_um2(bank, spec):
    """Return the bank's area: its units on a square lattice inside a dummy ring, the cells' switches, and a
    substrate guard ring, um2"""
    pitch = spec["array"]["pitch_um"]
    side = (math.ceil(math.sqrt(bank.drawn_units)) + 2 * spec["array"]["dummy_rings"]) * pitch
    cells = sum(bank.sinks) + sum(bank.sources)
    ring = spec["guard_ring"]["width_um"] + spec["guard_ring"]["clearance_um"]
    return side * side + cells * CELL_SWITCH_AREA_UM2 + 4 * ring * (side + ring)


def area_mm2(spec, bank, decoupling_pf):
    """Return the front end's area by part: the plan's other parts, the decoupling and the bank, mm2"""
    drive = replace(reference_study.drive_of(spec), capacitance=check_positive(decoupling_pf, "decoupling") * 1e-12)
    parts = dict(reference_study.OTHER_AREA_MM2)
    parts["decoupling"] = reference_study.decoupling_area_mm2(drive)
    parts["compensation bank"] = bank_area_um2(bank, spec) * 1e-6 if bank.enabled else 0.0
    return parts


def current_ua(spec, place, charge_tree, bank, used, rate_hz=supply.SAMPLE_RATE_HZ):
    """Return the supply current of every load at one condition and its own supply, uA

    The bank's sink and source charge is booked on top of the array's drawn charge, as if the buffer
    supplied both, which bounds the current from above: a source cell's charge in fact replaces part of
    the array's draw.
    """
    tree = scaled_tree(charge_tree, place.vr_p / charge_tree.dac.references["VR_P"], place.mim_ratio)
    found = supply.budget(spec, tree, {"buffer with its bias": place.buffer_ua, "string": place.string_ua},
                          rate_hz)["currents"]

    # Take every gate at the condition's own supply and corner
    found["drivers"] *= place.gate_charge_fc_per_um["driver"] / supply.GATE_CHARGE_FC_PER_UM["driver"]
    found["bootstrap"] *= place.gate_charge_fc_per_um["sampling"] / supply.GATE_CHARGE_FC_PER_UM["sampling"]
    if bank.enabled:
        unit_charge = bank.unit * place.mim_ratio * place.vr_p
        found["bank sink charge"] = used["sink"] * unit_charge * rate_hz * 1e6
        found["bank source recharge"] = used["source"] * unit_charge * rate_hz * 1e6
        turn_ons = SWITCHES["sink"] * used["sink"] + SWITCHES["source"] * used["source"]
        found["bank switches"] = (turn_ons * switch_charge(bank, place) * (1 + DRIVER_SHARE) * rate_hz * 1e6)
    return found


def places_of(candidate, names=tuple(CONDITIONS), string_scale=1, **paths):
    """Return the conditions of one buffer candidate"""
    return [condition(name, candidate, string_scale, **paths) for name in names]


def fitted_places(candidate, names, string_scale=1, **paths):
    """Return the conditions that the buffer probe has a fit of, and the error of each that it has none of

    Any other error, and a missing fit at the table's condition, is raised.
    """
    places, unfitted = [], {}
    for name in names:
        try:
            places.append(condition(name, candidate, string_scale, **paths))
        except CompensationError as error:
            if name == TABLE_CONDITION or " has no entry for " not in str(error):
                raise
            unfitted[name] = str(error)
    return places, unfitted


def print_unfitted(unfitted, out=None):
    """Print each condition left out for want of a fit"""
    for name, error in unfitted.items():
        print(f"{name:<20} not fitted: {error}", file=out or sys.stdout)


def pair_errors(spec, bank, place, paths, charge_tree, selection_table, decoupling_pf=None):
    """Return the error of the three references at every slot end of the second conversion of one pair of
    paths at one condition, LSB, with the bank switched by a table made on the same charge tree"""
    tree, _ = with_bank(bank, charge_tree, place, selection_table)
    result = reference_study.study(spec, drive_at(spec, place, decoupling_pf), charge_tree=tree)
    return reference_study.pair_errors(result, *paths)


def events_bookkeeping(events, candidate, name, decoupling_pf, scale, fits=None):
    """Return the bookkeeping's error at every slot end of the second conversion for the pair of paths,
    bank and parasitic of a probe's event file, at one condition, LSB"""
    design = events["bank"]["design"]
    spec = specs.default.with_changes({
        "buffer": {"string_scale": scale},
        "compensation": {"enabled": True, "slots": design["slots"], "sink_cells": design["sinks"],
                         "source_cells": design["sources"]}})
    bank = bank_of(spec)
    charge_tree = reference_study.tree(spec, events["top_plate_fraction"])
    table_place = condition(TABLE_CONDITION, candidate, scale, fits=fits)
    cells = CellCharges.at(bank.unit, charge_tree.dac.references["VR_P"], switch_charge(bank, table_place))
    selection_table = table(bank, charge_tree, cells)
    place = condition(name, candidate, scale, fits=fits)
    return pair_errors(spec, bank, place, tuple(events["paths"]), charge_tree, selection_table, decoupling_pf)


def string_scale(spec):
    """Return the reference string's resistance as a multiple of the plan's, which the fits are keyed by"""
    scale = spec["buffer"]["string_scale"]
    if scale not in STRING_SCALES:
        raise CompensationError(f"the buffer fits hold the string at {STRING_SCALES} times the plan's, not {scale}")
    return scale


def report_figures(spec, names=CORNERS):
    """Return what the sizing report prints of the bank: its table, remainders, the references with and
    without it, the supply current and the area at each condition"""
    bank = bank_of(spec)
    places = places_of(spec["buffer"]["candidate"], names, string_scale(spec))
    charge_trees = trees(spec, places)
    results, selection_table = evaluate(spec, bank, places, charge_trees=charge_trees)
    without, _ = evaluate(spec, replace(bank, enabled=False), places, charge_trees=charge_trees)
    currents = {place.name: current_ua(spec, place, charge_trees[place.parasitic], bank, results[place.name]["used"])
                for place in places}
    return {"bank": bank, "places": places, "table": selection_table, "results": results, "without": without,
            "currents": currents, "area": area_mm2(spec, bank, spec["buffer"]["decoupling_pf"]),
            "bank_area_um2": bank_area_um2(bank, spec) if bank.enabled else 0.0}


def design(spec, candidate, decoupling_pf, scale, crossings=(), fits=None):
    """Return the fewest-slot bank that holds the target at the three corners for one buffer, decoupling and
    string, with its worst error, current and area, and the same bank at each crossing that has a fit"""
    changed = spec.with_changes({"buffer": {"string_scale": scale}})
    places = places_of(candidate, CORNERS, scale, fits=fits)
    charge_trees = trees(changed, places)
    rows, chosen = fewest_slots(changed, places, decoupling_pf, charge_trees)
    row = rows[(chosen or MOST_SLOTS) - 1]
    currents = {place.name: current_ua(changed, place, charge_trees[place.parasitic], row["bank"],
                                       row["results"][place.name]["used"]) for place in places}

    # Run the chosen bank at the crossings, and name those the probe could not fit
    found, missing = {}, {}
    for name in crossings:
        try:
            place = condition(name, candidate, scale, fits=fits)
        except CompensationError as error:
            missing[name] = str(error)
            continue
        extra = trees(changed, [place])
        results, _ = evaluate(changed, row["bank"], [place], decoupling_pf, {**charge_trees, **extra},
                              table_place=table_condition(places))
        found[name] = results[name]
        currents[name] = current_ua(changed, place, {**charge_trees, **extra}[place.parasitic], row["bank"],
                                    results[name]["used"])
    sums = {name: sum(loads.values()) for name, loads in currents.items()}
    most = max((name for name in sums if name in CORNERS), key=sums.get)
    margin = fit_margin(changed, row["bank"], places, decoupling_pf, charge_trees)
    return {"candidate": candidate, "decoupling_pf": decoupling_pf, "string_scale": scale, "slots": chosen,
            "fit_margin": margin,
            "bank": row["bank"], "worst": row["worst"], "magnitude": row["magnitude"], "rows": rows,
            "currents": currents, "current_ua": sums[most], "current_at": most, "crossings": found,
            "missing": missing, "area_mm2": sum(area_mm2(changed, row["bank"], decoupling_pf).values())}


def current_row_ua():
    """Return the supply-current row of the locked table, uA"""
    return reference_study.row_limit("supply_current")


def pick(designs):
    """Return the design of least current, then least area, that holds the target as fitted and with its fit
    changed and keeps the current row, the first on a tie, or None"""
    found = None
    for design in designs:
        if design["slots"] is None or not holds(design["magnitude"]) or not holds(design["fit_margin"][0]):
            continue
        if design["current_ua"] > current_row_ua():
            continue
        key = (design["current_ua"], design["area_mm2"])
        if found is None or key < (found["current_ua"], found["area_mm2"]):
            found = design
    return found


def cell_names(bank):
    """Return the names of every cell of the bank with its kind and slot, slot by slot"""
    cells = []
    for slot, sinks, sources in zip(bank.slots, bank.sinks, bank.sources):
        cells += [{"name": f"slot{slot}_sink{k + 1}", "kind": "sink", "slot": slot} for k in range(sinks)]
        cells += [{"name": f"slot{slot}_source{k + 1}", "kind": "source", "slot": slot} for k in range(sources)]
    return cells


def events(spec, paths, charge_tree, selection_table, timing=None):
    """Return the probes' event file of a pair of paths, with the bank's cells and when each closes"""
    timing = reference_study.Timing() if timing is None else timing
    found = reference_study.events(spec, paths, timing, charge_tree)
    found["generator"] = "vibrix.sizing.compensation.events, the array's charge and the bank's selection table"
    bank = selection_table.bank

    # Close each slot's selected cells with the step's first event, in both conversions
    closes = []
    for offset, path in ((0.0, paths[0]), (timing.period_s, paths[1])):
        for slot in bank.slots:
            sinks, sources = selection_table.selection(slot, path[:slot])
            names = [f"slot{slot}_sink{k + 1}" for k in range(sinks)]
            names += [f"slot{slot}_source{k + 1}" for k in range(sources)]
            if names:
                time = offset + timing.sampling_s + (slot - 1) * timing.slot_s + timing.phases_s[0]
                closes.append({"time_s": time, "cells": names})
    found["bank"] = {
        "unit_f": bank.unit,
        "unit_size_um": spec["compensation"]["unit_size_um"],
        "switch_w_um": spec["compensation"]["switch_w_um"],
        "switch_l_um": spec["compensation"]["switch_l_um"],
        "vr_p_v": charge_tree.dac.references["VR_P"],
        "cells": cell_names(bank),
        "closes": closes,
        "sampling_s": [[0.0, timing.sampling_s], [timing.period_s, timing.period_s + timing.sampling_s]],
        "design": {"slots": list(bank.slots), "sinks": list(bank.sinks), "sources": list(bank.sources)},
    }
    found["vr_p_v"] = charge_tree.dac.references["VR_P"]
    found["top_plate_fraction"] = charge_tree.fraction
    return found


def write_probe_events(folder, spec, candidate, decoupling_pf, scale, fits=None):
    """Write the probes' event files of one design: the study's five pairs and the worst pair at each corner"""
    import json

    found = design(spec, candidate, decoupling_pf, scale, fits=fits)
    changed = spec.with_changes({"buffer": {"string_scale": scale}})
    places = places_of(candidate, CORNERS, scale, fits=fits)
    table_place = table_condition(places)
    charge_tree = reference_study.tree(changed, table_place.parasitic)
    cells = CellCharges.at(found["bank"].unit, charge_tree.dac.references["VR_P"],
                           switch_charge(found["bank"], table_place))
    selection_table = table(found["bank"], charge_tree, cells)

    # Take the study's pairs and each corner's worst pair with this bank
    # The worst names the second path only up to its slot, so the rest of it is taken as - decisions.
    row = found["rows"][(found["slots"] or MOST_SLOTS) - 1]
    pairs = dict(reference_study.PROBE_PAIRS)
    depth = len(charge_tree.slots)
    for name in CORNERS:
        total = row["results"][name]["total"]
        pairs[f"worst_with_bank_{name}"] = (total["first"], total["second"].ljust(depth, "-"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, paths in pairs.items():
        if paths in [pairs[other] for other in written]:
            continue
        (folder / f"{name}.json").write_text(json.dumps(events(changed, paths, charge_tree, selection_table),
                                                        indent=1))
        written.append(name)
    return found, written


def print_table(selection_table, out=sys.stdout):
    """Print the selection of every compensated slot and prefix with its remainder, fC"""
    print("slot prefix      array_fc  sinks sources remainder_fc", file=out)
    for slot, entry in selection_table.slots.items():
        for index, charge in enumerate(entry["charges"]):
            print(f"{slot:>4} {path_text(index, slot):<11} {charge * 1e15:>9.2f} {int(entry['sinks'][index]):>6} "
                  f"{int(entry['sources'][index]):>7} {entry['remainders'][index] * 1e15:>12.3f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the compensation bank's selection table and its study")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--candidate", help="buffer candidate of the fits file, the spec's by default")
    parser.add_argument("--decoupling-pf", type=float, help="VR_P decoupling in place of the spec's")
    parser.add_argument("--string-scale", type=int, choices=STRING_SCALES, help="the spec's by default")
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--grid", action="store_true", help="print the worst error for 1 to 7 compensated slots")
    parser.add_argument("--choose", action="store_true",
                        help="print the fewest-slot bank of every buffer, decoupling and string of the study")
    parser.add_argument("--probe-events", metavar="FOLDER",
                        help="write the probes' event files of the candidate, decoupling and string, and stop")
    parser.add_argument("--parasitics-from", metavar="FOLDER",
                        help="write the top-plate parasitics from a signoff run's linearity samples, and stop")
    arguments = parser.parse_args(argv)
    spec = specs.from_option(arguments.spec)
    arguments.candidate = arguments.candidate or spec["buffer"]["candidate"]
    arguments.string_scale = arguments.string_scale or spec["buffer"]["string_scale"]

    # Write the parasitics file
    if arguments.parasitics_from:
        try:
            found = measure_parasitics(arguments.parasitics_from, spec)
        except CompensationError as error:
            print(f"compensation: {error}", file=sys.stderr)
            return 1
        write_parasitics(PARASITICS, found, f"{COMMAND} --parasitics-from {arguments.parasitics_from}")
        print(f"compensation: wrote {PARASITICS.relative_to(ROOT)}", file=sys.stderr)
        return 0
    names = arguments.conditions.split(",")

    # Write the event files of one design
    if arguments.probe_events:
        picofarads = arguments.decoupling_pf or spec["buffer"]["decoupling_pf"]
        found, written = write_probe_events(arguments.probe_events, spec, arguments.candidate, picofarads,
                                            arguments.string_scale)
        print(f"compensation: {arguments.candidate}, {picofarads:g} pF, string at {arguments.string_scale} times, "
              f"{found['slots']} slots; wrote {', '.join(written)} in {arguments.probe_events}", file=sys.stderr)
        return 0

    # Print every design of the study
    if arguments.choose:
        print("candidate     pF scale slots units worst_lsb at                   current_ua at        area_mm2"
              "  fit_changed_lsb")
        designs = []
        for candidate in CANDIDATES:
            for picofarads in DECOUPLING_PF:
                for scale in STRING_SCALES:
                    # Print a design that the probe could not fit at a corner as no design
                    try:
                        found = design(spec, candidate, picofarads, scale)
                    except CompensationError as error:
                        print(f"{candidate:<12} {picofarads:>4g} {scale:>5}     -  not fitted: {error}", flush=True)
                        continue
                    designs.append(found)
                    print(f"{candidate:<12} {picofarads:>4g} {scale:>5} {found['slots'] or '-':>5} "
                          f"{found['bank'].drawn_units:>5} {found['magnitude']:>9.4f} {found['worst']:<20} "
                          f"{found['current_ua']:>10.1f} {found['current_at']:<9} {found['area_mm2']:>8.4f}"
                          f"  {found['fit_margin'][0]:>8.4f} ({found['fit_margin'][1]})",
                          flush=True)
        chosen = pick(designs)
        print("least current, then least area, that holds the target as fitted and with the fit changed: "
              + (f"{chosen['candidate']}, {chosen['decoupling_pf']:g} pF, string at {chosen['string_scale']} times, "
                 f"{chosen['slots']} slots" if chosen else "none"))
        return 0
    if TABLE_CONDITION not in names:
        parser.error(f"the conditions must include {TABLE_CONDITION}, where the table is made")
    try:
        places, unfitted = fitted_places(arguments.candidate, names, arguments.string_scale)
    except CompensationError as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 1
    names = [name for name in names if name not in unfitted]
    charge_trees = trees(spec, places)
    decoupling = f"{arguments.decoupling_pf:g} pF" if arguments.decoupling_pf else "the spec's decoupling"
    print(f"compensation: {arguments.candidate}, {decoupling}, string at {arguments.string_scale} times",
          file=sys.stderr)

    # Print the grid of compensated slots
    if arguments.grid:
        rows, chosen = fewest_slots(spec, places, arguments.decoupling_pf, charge_trees)
        print("slots  units " + "".join(f"{name:>18}" for name in names))
        for row in rows:
            print(f"{row['slots']:>5} {row['bank'].drawn_units:>6} "
                  + "".join(f"{row['results'][name]['total']['magnitude']:>18.4f}" for name in names))
        print(f"fewest slots that hold {TARGET_LSB} LSB: {chosen if chosen else 'none'}")
        print_unfitted(unfitted)
        return 0

    # Print the spec's table and its remainders
    results, selection_table = evaluate(spec, bank_of(spec), places, arguments.decoupling_pf, charge_trees)
    if selection_table is not None:
        print_table(selection_table)
        print("condition            slot  least_fc  most_fc")
        for name in names:
            for slot, values in results[name]["remainders"].items():
                print(f"{name:<20} {slot:>4} {values.min() * 1e15:>9.3f} {values.max() * 1e15:>8.3f}")
    print("condition              worst_lsb  slot  first       second      vr_p_alone")
    for name in names:
        total = results[name]["total"]
        print(f"{name:<20} {total['magnitude']:>11.4f} {total['slot']:>5}  {total['first']:<11} "
              f"{total['second']:<11} {results[name]['vr_p']:.4f}")
    print_unfitted(unfitted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
