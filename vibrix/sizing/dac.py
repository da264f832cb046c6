"""Sizing of the capacitor DAC"""

import math
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

# Kit model of one cap_mim_m3_1 unit at the nominal corner
MIM_FARAD_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
MIM_MISMATCH_UM = 0.0047

# Physical constants
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Monte Carlo of the drawn units
SEED = 130
RUNS = 400

# Hottest corner of the operating range, C
HOT_CELSIUS = 125.0

# Judge against the rows of the locked specification table, so that sizing and sign-off share one limit
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "frontend.limits.toml"

REFERENCES = ("VR_P", "VR_CM", "VR_AD", "VSS")
SEQUENCES = ("corrected", "plan", "conventional", "doubled")


class SizingError(ValueError):
    """Input that the sizing code cannot turn into a figure"""


@dataclass(frozen=True)
class Step:
    """One DAC step of the switching sequence"""

    kind: str
    group: str
    weight: int


@dataclass(frozen=True)
class Snapshot:
    """Switch state, plate voltages and top-plate voltages at one instant"""

    state: frozenset
    plates: np.ndarray
    top: np.ndarray

    @property
    def differential(self):
        return float(self.top[0] - self.top[1])


def limits(path=LIMITS):
    """Return the binding maxima of the dnl, inl and settling rows of the locked table"""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return {name: float(rows[name]["max"]) for name in ("dnl", "inl", "settling")}


def unit_capacitance(spec):
    """Return the capacitance of one drawn unit, F"""
    side = spec.unit_um + MIM_EDGE_UM
    return MIM_FARAD_PER_UM2 * side * side


def unit_mismatch(spec):
    """Return the relative sigma of one drawn unit"""
    side = spec.unit_um + MIM_EDGE_UM
    return MIM_MISMATCH_UM / side


def check_fraction(value, name="top-plate parasitic"):
    """Return a fraction from 0 to below 1, or raise"""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise SizingError(f"{name} must be a number, got {type(value).__name__}")
    if not math.isfinite(value) or not 0 <= value < 1:
        raise SizingError(f"{name} must be a fraction from 0 to below 1, got {value}")
    return float(value)


def check_weights(weights):
    """Return a weights table of whole unit counts, or raise"""
    if not isinstance(weights, dict) or not weights:
        raise SizingError("weights must be a table of group names and unit counts")
    for name, count in weights.items():
        if isinstance(count, bool) or not isinstance(count, int):
            raise SizingError(f"weight of {name} must be a whole number, got {count!r}")
        if count < 1:
            raise SizingError(f"weight of {name} must be at least 1, got {count}")
    return dict(weights)


def _check_runs(runs):
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 2:
        raise SizingError(f"a Monte Carlo needs a whole number of at least 2 runs, got {runs!r}")
    return runs


def _fraction_gcd(values):
    denominator = math.lcm(*(value.denominator for value in values))
    return Fraction(math.gcd(*(int(value * denominator) for value in values)), denominator)


class Dac:
    """Charge bookkeeping of the four segments on the floating top plates TP and TN"""

    def __init__(self, spec, sequence="corrected"):
        if sequence not in SEQUENCES:
            raise SizingError(f"unknown switching sequence '{sequence}', expected one of {SEQUENCES}")
        self.spec = spec
        self.sequence = sequence
        self.weights = check_weights(spec.weights)
        self.redundant = spec.redundant
        self.references = {
            "VR_P": spec["references"]["vr_p"],
            "VR_CM": spec["references"]["vr_cm"],
            "VR_AD": spec["references"]["vr_ad"],
            "VSS": 0.0,
        }

        # Number the plates and give each its top plate
        self.plates = [(segment, group) for segment in spec.segments for group in self.weights]
        self.index = {plate: number for number, plate in enumerate(self.plates)}
        self.side = np.array([0 if segment.startswith("P") else 1 for segment, _ in self.plates])
        self.sign = np.where(self.side == 0, 1.0, -1.0)

        # Take the on-resistance of each switch as its squares, L over W
        switch = spec["switch"]
        self.squares = {
            "averaging": switch["averaging_l_um"] / switch["averaging_w_um"],
            "hold": switch["hold_l_um"] / switch["hold_w_um"],
        }

        self.steps = self._order()
        self.reset = self._reset_state()
        self._levels = None
        self._codes = None

    # Switching sequence

    def _order(self):
        binary = sorted((name for name in self.weights if name != self.redundant),
                        key=lambda name: -self.weights[name])

        # Reuse every group whose DS step lies below the smallest BCA step
        ratio = round(self.references["VR_P"] / (self.references["VR_AD"] - self.references["VR_CM"]))
        least = min(self.weights[name] for name in binary)
        double = [name for name in binary if self.weights[name] < ratio * least]

        # Put the redundant step second, where it covers the first two decisions
        steps = [Step("average", binary[0], self.weights[binary[0]]),
                 Step("redundant", self.redundant, self.weights[self.redundant])]
        steps += [Step("average", name, self.weights[name]) for name in binary[1:]]
        if self.sequence in ("corrected", "plan"):
            steps += [Step("double", name, self.weights[name]) for name in double]
        return steps

    def _reset_state(self):
        state = set()
        for segment, group in self.plates:
            if group == self.redundant:
                level = "VR_CM"
            elif segment in ("PL", "NR"):
                level = "VR_P"
            else:
                level = "VSS"
            state.add(((segment, group), level))
        return frozenset(state)

    @staticmethod
    def _release(state, plates):
        return frozenset(switch for switch in state
                         if not (isinstance(switch[1], str) and switch[0] in plates))

    @staticmethod
    def _tie(state, plate, reference):
        return Dac._release(state, {plate}) | {(plate, reference)}

    def phases(self, state, number, decisions):
        """Return the switch states of step number, one per phase, for a decision list"""
        step = self.steps[number]
        above = decisions[number] > 0
        group = step.group

        if step.kind == "redundant":
            low, high = ("VSS", "VR_P") if above else ("VR_P", "VSS")
            for segment in self.spec.segments:
                state = self._tie(state, (segment, group), low if segment.startswith("P") else high)
            return [state]

        if step.kind == "average":
            positive, negative = (("PL", group), ("NL", group)) if above else (("PR", group), ("NR", group))
            if self.sequence == "conventional":
                moved = ("PL", group) if above else ("NR", group)
                return [self._tie(state, moved, "VSS")]
            if self.sequence == "doubled":
                state = self._tie(state, positive, "VSS" if above else "VR_P")
                return [self._tie(state, negative, "VR_P" if above else "VSS")]
            averaging = self._release(state, {positive, negative}) | {(positive, negative)}
            return [averaging, averaging | {(positive, "VR_CM"), (negative, "VR_CM")}]

        # Raise the other side by the DS step, on the pair that the BCA step averaged
        bca = next(k for k, other in enumerate(self.steps) if other.kind == "average" and other.group == group)
        pair = (("PL", group), ("NL", group)) if decisions[bca] > 0 else (("PR", group), ("NR", group))
        chosen = pair[1] if above else pair[0]
        if self.sequence == "plan":
            return [self._tie(state, chosen, "VR_AD")]
        opened = state - {pair, (chosen, "VR_CM")}
        return [opened, opened | {(chosen, "VR_AD")}]

    # DC solution of the switch network

    def _components(self, state):
        parent = list(range(len(self.plates)))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        ties = {number: [] for number in range(len(self.plates))}
        links = []
        for first, second in state:
            if isinstance(second, str):
                ties[self.index[first]].append(second)
            else:
                a, b = self.index[first], self.index[second]
                links.append((a, b))
                parent[root(a)] = root(b)
        groups = {}
        for number in range(len(self.plates)):
            groups.setdefault(root(number), []).append(number)
        return list(groups.values()), ties, links

    def levels(self, state, references=None):
        """Return the DC voltage of every plate in a switch state, NaN where a plate floats"""
        references = self.references if references is None else references
        hold = 1 / self.squares["hold"]
        averaging = 1 / self.squares["averaging"]
        components, ties, links = self._components(state)
        voltages = np.full(len(self.plates), np.nan)
        for members in components:
            if not any(ties[number] for number in members):
                continue

            # Take a plate held by one switch alone at its reference
            if len(members) == 1 and len(ties[members[0]]) == 1:
                voltages[members[0]] = references[ties[members[0]][0]]
                continue

            # Solve the resistive divider of a joined group
            where = {number: k for k, number in enumerate(members)}
            conductance = np.zeros((len(members), len(members)))
            source = np.zeros(len(members))
            for number in members:
                for name in ties[number]:
                    conductance[where[number], where[number]] += hold
                    source[where[number]] += hold * references[name]
            for a, b in links:
                if a in where:
                    i, j = where[a], where[b]
                    conductance[i, i] += averaging
                    conductance[j, j] += averaging
                    conductance[i, j] -= averaging
                    conductance[j, i] -= averaging
            voltages[members] = np.linalg.solve(conductance, source)
        return voltages

    def sample(self, vip, vin):
        """Return the snapshot at the end of sampling"""
        for value, name in ((vip, "VIP"), (vin, "VIN")):
            if not math.isfinite(value):
                raise SizingError(f"{name} must be finite, got {value}")
        return Snapshot(self.reset, self.levels(self.reset), np.array([float(vip), float(vin)]))

    def settle(self, state, before, capacitances, parasitic, references=None):
        """Return the DC snapshot after a switch change, with the charge of every floating node kept"""
        references = self.references if references is None else references
        capacitances, parasitic = check_array(self, capacitances, parasitic)
        driven = self.levels(state, references)
        components, ties, _ = self._components(state)
        islands = [members for members in components if not any(ties[number] for number in members)]

        # Sum the charge of each top plate and each floating island before the change
        old_top = before.top[self.side]
        top_charge = [np.sum(capacitances[self.side == s] * (before.top[s] - before.plates[self.side == s]))
                      + parasitic[s] * before.top[s] for s in range(2)]
        island_charge = [np.sum(capacitances[members] * (before.plates[members] - old_top[members]))
                         for members in islands]

        # Solve for the island voltages, then TP and TN
        size = len(islands) + 2
        matrix = np.zeros((size, size))
        right = np.zeros(size)
        for k, members in enumerate(islands):
            matrix[k, k] = np.sum(capacitances[members])
            for number in members:
                matrix[k, len(islands) + self.side[number]] -= capacitances[number]
            right[k] = island_charge[k]
        for s in range(2):
            row = len(islands) + s
            mine = self.side == s
            matrix[row, row] = np.sum(capacitances[mine]) + parasitic[s]
            held = mine & ~np.isnan(driven)
            right[row] = top_charge[s] + np.sum(capacitances[held] * driven[held])
            for k, members in enumerate(islands):
                matrix[row, k] -= np.sum(capacitances[[n for n in members if self.side[n] == s]])
        solution = np.linalg.solve(matrix, right)

        plates = driven.copy()
        for k, members in enumerate(islands):
            plates[members] = solution[k]
        return Snapshot(state, plates, solution[len(islands):])

    def convert_settled(self, capacitances, parasitic, vip, vin):
        """Convert one input through every phase of the sequence; return the code and the slot-end snapshots"""
        snapshot = self.sample(vip, vin)
        decisions = []
        slot_ends = [snapshot]
        for number in range(len(self.steps)):
            decisions.append(1 if snapshot.differential > 0 else -1)
            for state in self.phases(snapshot.state, number, decisions):
                snapshot = self.settle(state, snapshot, capacitances, parasitic)
            slot_ends.append(snapshot)
        last = 1 if snapshot.differential > 0 else -1
        return self.code(decisions, last), slot_ends

    # Nominal array and output code

    def side_units(self):
        """Return the logical units Cu of one side"""
        return 2 * sum(self.weights.values())

    def capacitances(self, parasitic_fraction):
        """Return the nominal plate capacitances and the top-plate parasitic of each side, F"""
        fraction = check_fraction(parasitic_fraction)
        cu = self.spec.per_cu * unit_capacitance(self.spec)
        plates = np.array([self.weights[group] * cu for _, group in self.plates])
        return plates, np.full(2, fraction * self.side_units() * cu)

    def lsb(self, parasitic_fraction):
        """Return the array LSB, the DS step of one Cu at the comparator, V"""
        fraction = check_fraction(parasitic_fraction)
        swing = self.references["VR_AD"] - self.references["VR_CM"]
        return swing / (self.side_units() * (1 + fraction))

    def slot_states(self, depth=None):
        """Return the slot-end switch states of every decision prefix, by depth, prefix index in binary"""
        depth = len(self.steps) if depth is None else depth
        layers = [[((), self.reset)]]
        for number in range(depth):
            layer = []
            for prefix, state in layers[-1]:
                for decision in (-1, 1):
                    decisions = prefix + (decision,)
                    layer.append((decisions, self.phases(state, number, decisions)[-1]))
            layers.append(layer)
        return layers

    def slot_levels(self):
        """Return, by depth, the change of every plate voltage from reset at each slot end"""
        if self._levels is None:
            start = self.levels(self.reset)
            tables = []
            for layer in self.slot_states():
                table = np.array([self.levels(state) - start for _, state in layer])
                if np.isnan(table).any():
                    raise SizingError("a plate floats at a slot end of the sequence")
                tables.append(table)
            self._levels = tables
        return self._levels

    def code_weights(self):
        """Return the step of each DS, BCA and B3r step in LSB, from the nominal array without parasitic"""
        # Keep the output weights of the design when the plan's DS steps fall short
        if self.sequence == "plan":
            return Dac(self.spec).code_weights()

        capacitances, parasitic = self.capacitances(0.0)
        movement = [float(m[0]) for m in self.movement(capacitances, parasitic, prefix=(1,) * len(self.steps))]
        steps = np.array([before - after for before, after in zip(movement, movement[1:])]) / self.lsb(0.0)
        weights = np.round(steps)
        if np.any(np.abs(steps - weights) > 1e-6) or np.any(weights < 1):
            raise SizingError(f"steps {steps} are not whole LSB")
        return [int(w) for w in weights]

    def code(self, decisions, last):
        """Return the output: the signed sum of the steps, less one if the last comparison finds TP < TN"""
        if self._codes is None:
            self._codes = self.code_weights()
        weights = self._codes
        return sum(d * w for d, w in zip(decisions, weights)) - (1 if last < 0 else 0)

    # Fast slot-end bookkeeping over many arrays

    def _gains(self, capacitances, parasitic):
        capacitances, parasitic = check_array(self, capacitances, parasitic)
        capacitances = np.atleast_2d(capacitances)
        parasitic = np.atleast_2d(parasitic)
        totals = np.stack([capacitances[:, self.side == s].sum(axis=1) + parasitic[:, s] for s in range(2)], axis=1)
        return self.sign * capacitances / totals[:, self.side]

    def movement(self, capacitances, parasitic, prefix):
        """Return the change of TP - TN from sampling at every slot end of one decision prefix"""
        gains = self._gains(capacitances, parasitic)
        tables = self.slot_levels()
        moves = [np.zeros(len(gains))]
        for depth in range(1, len(prefix) + 1):
            index = int("".join("1" if d > 0 else "0" for d in prefix[:depth]), 2)
            moves.append(gains @ tables[depth][index])
        return moves

    def thresholds(self, capacitances, parasitic):
        """Return, by depth, the input TP - TN at which each comparison of each prefix flips"""
        return self.gain_thresholds(self._gains(capacitances, parasitic))

    def gain_thresholds(self, gains):
        """Return, by depth, the flipping inputs of each array for its gains d(TP - TN)/d(plate voltage)"""
        gains = np.atleast_2d(gains)
        return [-(gains @ table.T) for table in self.slot_levels()]

    @staticmethod
    def intervals(thresholds, low=-np.inf, high=np.inf):
        """Return the input interval of every decision path of each array inside low to high, leaves in binary order"""
        runs = thresholds[0].shape[0]
        lows = np.full((runs, 1), low)
        highs = np.full((runs, 1), high)

        # Split the input interval of each prefix at its comparison, the lower half first
        for table in thresholds:
            lows = np.stack([lows, np.maximum(lows, table)], axis=2).reshape(runs, -1)
            highs = np.stack([np.minimum(highs, table), highs], axis=2).reshape(runs, -1)
        return lows, highs

    def leaf_codes(self):
        """Return the output code of every path of decisions, eleven bits with the first one highest"""
        if self._codes is None:
            self._codes = self.code_weights()
        count = len(self.steps) + 1
        leaves = np.arange(2 ** count)
        bits = (leaves[:, None] >> np.arange(count - 1, -1, -1)) & 1
        signed = 2 * bits[:, :-1] - 1
        return signed @ np.array(self._codes) - (1 - bits[:, -1])

    def convert(self, capacitances, parasitic, inputs):
        """Return the code of each differential input TP - TN at sampling for one array"""
        inputs = np.asarray(inputs, dtype=float)
        if not np.all(np.isfinite(inputs)):
            raise SizingError("inputs must be finite")
        thresholds = [row[0] for row in self.thresholds(capacitances, parasitic)]
        index = np.zeros(inputs.shape, dtype=int)
        for table in thresholds:
            index = 2 * index + (inputs > table[index])
        return self.leaf_codes()[index]

    def code_widths(self, capacitances, parasitic):
        """Return the width in volts of every inner code of each array, with the lowest code first"""
        low, high = self.intervals(self.thresholds(capacitances, parasitic))
        runs = low.shape[0]

        # Sum the pieces of every code, leaving out the two unbounded end codes
        codes = self.leaf_codes()
        least, most = codes.min(), codes.max()
        inner = (codes > least) & (codes < most)
        widths = np.zeros((runs, most - least - 1))
        pieces = np.clip(high[:, inner] - low[:, inner], 0, None)
        np.add.at(widths.T, codes[inner] - least - 1, pieces.T)
        return widths


def check_array(dac, capacitances, parasitic):
    """Return plate and parasitic capacitances as arrays, or raise"""
    capacitances = np.asarray(capacitances, dtype=float)
    parasitic = np.asarray(parasitic, dtype=float)
    if capacitances.shape[-1:] != (len(dac.plates),) or parasitic.shape[-1:] != (2,):
        raise SizingError(f"expected {len(dac.plates)} plate and 2 parasitic capacitances, "
                          f"got shapes {capacitances.shape} and {parasitic.shape}")
    if not (np.all(np.isfinite(capacitances)) and np.all(np.isfinite(parasitic))):
        raise SizingError("capacitances must be finite")
    if np.any(capacitances <= 0) or np.any(parasitic < 0):
        raise SizingError("plate capacitances must be positive and parasitics not negative")
    return capacitances, parasitic


def largest_magnitude(values):
    """Return the value of largest magnitude along the last axis, with its sign"""
    values = np.asarray(values, dtype=float)
    if values.shape[-1] == 0 or np.isnan(values).any():
        raise SizingError("no values, or NaN among them")
    where = np.argmax(np.abs(values), axis=-1)
    return np.take_along_axis(values, where[..., None], axis=-1)[..., 0]


def linearity(widths):
    """Return the largest |DNL| and |INL| of each array from its inner code widths, LSB"""
    widths = np.atleast_2d(np.asarray(widths, dtype=float))
    if widths.shape[1] < 2 or not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise SizingError("code widths must be finite, not negative, and at least two per array")

    # Measure against the mean inner width, one array LSB of that sample
    lsb = widths.mean(axis=1, keepdims=True)
    dnl = widths / lsb - 1
    inl = np.cumsum(dnl, axis=1)
    return np.abs(largest_magnitude(dnl)), np.abs(largest_magnitude(inl))


def bound(samples):
    """Return mean plus three sample sigma"""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 or not np.all(np.isfinite(samples)):
        raise SizingError("bound needs at least two finite samples")
    return float(samples.mean() + 3 * samples.std(ddof=1))


def passes(value, limit):
    """Return whether a figure stays below its limit"""
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise SizingError(f"cannot judge {value} against {limit}")
    return value < limit


def draw_arrays(spec, runs=RUNS, seed=SEED, parasitic_fraction=None):
    """Return plate capacitances of runs arrays, each drawn unit with its own mismatch draw, and the parasitics"""
    runs = _check_runs(runs)
    dac = Dac(spec)
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else parasitic_fraction
    nominal, parasitic = dac.capacitances(fraction)
    counts = np.array([spec.per_cu * dac.weights[group] for _, group in dac.plates])
    generator = np.random.default_rng(seed)
    draws = 1 + unit_mismatch(spec) * generator.standard_normal((runs, counts.sum()))
    starts = np.concatenate([[0], np.cumsum(counts)[:-1]])
    plates = unit_capacitance(spec) * np.add.reduceat(draws, starts, axis=1)
    return plates, np.tile(parasitic, (runs, 1)), nominal


def monte_carlo(spec, runs=RUNS, seed=SEED, parasitic_fraction=None):
    """Return the largest |DNL| and |INL| of every drawn array and their mean plus three sigma"""
    plates, parasitic, _ = draw_arrays(spec, runs, seed, parasitic_fraction)
    return linearity_figures(Dac(spec), plates, parasitic)


def linearity_figures(dac, plates, parasitic):
    """Return the linearity figures of a set of arrays"""
    dnl, inl = linearity(dac.code_widths(plates, parasitic))
    return {"dnl": dnl, "inl": inl, "dnl_bound": bound(dnl), "inl_bound": bound(inl)}


def unit_gain(spec, weights=None):
    """Return the smallest unit count per segment with and without the reused groups, and their ratio"""
    weights = check_weights(spec.weights if weights is None else weights)
    dac = Dac(spec.with_changes({"array": {"weights": weights}}))
    steps = dac.code_weights()

    # Find the LSB per Cu of each kind of step
    per_cu = {}
    for step, size in zip(dac.steps, steps):
        per_cu.setdefault(step.kind, Fraction(size, step.weight))

    # Give each DS step its own BCA group when nothing is reused
    reused = [Fraction(weight) for weight in weights.values()]
    separate = reused + [Fraction(size) / per_cu["average"]
                         for step, size in zip(dac.steps, steps) if step.kind == "double"]
    with_reuse = sum(reused) / _fraction_gcd(reused)
    without = sum(separate) / _fraction_gcd(separate)
    return {
        "units_with_reuse": int(with_reuse),
        "units_without_reuse": int(without),
        "gain": float(without / with_reuse),
        "least_group_ratio": float(_fraction_gcd(reused) / _fraction_gcd(separate)),
    }


def coupling_tables(dac, capacitances, parasitic, reference, depth=None):
    """Return, by depth, d(TP - TN)/d reference at each slot end of every decision prefix"""
    if reference not in REFERENCES:
        raise SizingError(f"unknown reference '{reference}'")
    gains = dac._gains(capacitances, parasitic)[0]
    unit = {name: (1.0 if name == reference else 0.0) for name in REFERENCES}
    tables = []
    for layer in dac.slot_states(depth):
        slopes = np.array([dac.levels(state, unit) for _, state in layer])
        if np.isnan(slopes).any():
            raise SizingError("a plate floats at a slot end of the sequence")
        tables.append(slopes @ gains)
    return tables


def coupling(dac, snapshot, capacitances, parasitic, reference):
    """Return d(TP - TN)/d reference of one snapshot by settling it again with the reference raised by 1 V"""
    raised = dict(dac.references)
    raised[reference] += 1.0
    again = dac.settle(snapshot.state, snapshot, capacitances, parasitic, raised)
    return again.differential - snapshot.differential


def _prefix_text(decisions):
    return "".join("+" if d > 0 else "-" for d in decisions)


def worst_coupling(dac, capacitances, parasitic, reference="VR_P"):
    """Return the largest |d(TP - TN)/d reference| over every slot end and code path, and where it lies"""
    tables = coupling_tables(dac, capacitances, parasitic, reference)
    layers = dac.slot_states()
    peak = max(float(np.max(np.abs(table))) for table in tables[1:])
    places = [(depth, _prefix_text(layers[depth][k][0]))
              for depth in range(1, len(tables)) for k in np.flatnonzero(np.abs(tables[depth]) >= peak * (1 - 1e-12))]
    return {"coupling": peak, "places": places}


def vr_p_budget(spec, parasitic_fraction=None):
    """Return the largest VR_P coupling and the VR_P error at a slot end that keeps the settling limit"""
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else check_fraction(parasitic_fraction)
    dac = Dac(spec)
    worst = worst_coupling(dac, *dac.capacitances(fraction))
    allowed = limits()["settling"] * dac.lsb(fraction) / worst["coupling"]
    first = min(depth for depth, _ in worst["places"])
    return {
        "coupling": worst["coupling"],
        "places": worst["places"],
        "first_slot": first,
        "paths": sorted({path[:first] for depth, path in worst["places"] if depth == first}),
        "error_v": allowed,
        "lsb_v": dac.lsb(fraction),
    }


def ripple_ratio(spec, parasitic_fraction=None):
    """Return the VR_P and VR_CM coupling of BCA-SS against conventional switching with steps of equal size"""
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else check_fraction(parasitic_fraction)
    bca = Dac(spec)
    conventional = Dac(spec, "conventional")
    doubled = Dac(spec, "doubled")
    depth = len(conventional.steps)
    array = bca.capacitances(fraction)
    ours = coupling_tables(bca, *array, "VR_P", depth)
    theirs = coupling_tables(conventional, *array, "VR_P", depth)
    paper = coupling_tables(doubled, *array, "VR_P", 1)

    # Compare slot ends where the conventional coupling is not zero
    ratios = []
    for mine, other in zip(ours[1:], theirs[1:]):
        defined = np.abs(other) > 1e-12
        ratios.extend(np.abs(mine[defined]) / np.abs(other[defined]))

    # Take VR_CM over the BCA and B3r slots of both, and over the DS slots
    common = coupling_tables(bca, *array, "VR_CM")
    common_conventional = coupling_tables(conventional, *array, "VR_CM", depth)
    ds_slots = [k for k, step in enumerate(bca.steps, start=1) if step.kind == "double"]

    # Round off the float residue of couplings that cancel
    def largest(tables, slots):
        return round(max(float(np.max(np.abs(tables[k]))) for k in slots), 12)

    return {
        "msb_bca": float(np.max(np.abs(ours[1]))),
        "msb_conventional": float(np.max(np.abs(theirs[1]))),
        "msb_doubled": float(np.max(np.abs(paper[1]))),
        "msb_ratio": float(np.max(np.abs(ours[1])) / np.max(np.abs(theirs[1]))),
        "msb_ratio_doubled": float(np.max(np.abs(ours[1])) / np.max(np.abs(paper[1]))),
        "ratio_least": float(min(ratios)),
        "ratio_most": float(max(ratios)),
        "vr_cm_bca": largest(common, range(1, depth + 1)),
        "vr_cm_conventional": largest(common_conventional, range(1, depth + 1)),
        "vr_cm_ds": largest(common, ds_slots),
    }


def dac_range(dac, capacitances, parasitic):
    """Return the sum of the steps towards each sign and the smaller of the two, V"""
    last = len(dac.steps)
    positive = -float(dac.movement(capacitances, parasitic, (1,) * last)[-1][0])
    negative = float(dac.movement(capacitances, parasitic, (-1,) * last)[-1][0])
    return {"positive": positive, "negative": negative, "covered": min(positive, negative)}


def covers(spec, parasitic_fraction, dac=None):
    """Return whether the steps reach plus and minus VR_P / 2 at a top-plate parasitic"""
    dac = Dac(spec) if dac is None else dac
    span = dac_range(dac, *dac.capacitances(parasitic_fraction))["covered"]
    return span >= spec["references"]["vr_p"] / 2


def largest_covered_parasitic(spec, dac=None):
    """Return the largest top-plate parasitic, as a fraction of one side's array, that the steps still cover"""
    dac = Dac(spec) if dac is None else dac
    if not covers(spec, 0.0, dac):
        raise SizingError("the steps do not cover plus and minus VR_P / 2 even without a top-plate parasitic")

    # Bisect, since the range falls as the parasitic grows
    low, high = 0.0, 1.0 - 1e-12
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if covers(spec, middle, dac) else (low, middle)
    return low


def range_figures(spec, parasitic_fraction=None):
    """Return the DAC range in LSB against the half input range, the margin and the largest covered parasitic"""
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else check_fraction(parasitic_fraction)
    dac = Dac(spec)
    span = dac_range(dac, *dac.capacitances(fraction))["covered"]
    half = spec["references"]["vr_p"] / 2
    return {
        "steps_lsb": span / dac.lsb(fraction),
        "half_range_lsb": half / dac.lsb(fraction),
        "margin_of_half_range": span / half - 1,
        "margin_of_full_scale": (span - half) / (2 * half),
        "largest_parasitic": largest_covered_parasitic(spec, dac),
    }


def ds_steps(spec, sequence, parasitic_fraction=None):
    """Return each settled DS step in LSB and the plate rises of the first, from the full bookkeeping"""
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else check_fraction(parasitic_fraction)
    dac = Dac(spec, sequence)
    capacitances, parasitic = dac.capacitances(fraction)
    swing = dac.references["VR_AD"] - dac.references["VR_CM"]

    # Walk the path where every decision finds TP > TN
    decisions = [1] * len(dac.steps)
    snapshot = dac.sample(0.0, 0.0)
    steps, rises = [], None
    for number, step in enumerate(dac.steps):
        before = snapshot
        for state in dac.phases(snapshot.state, number, decisions):
            snapshot = dac.settle(state, snapshot, capacitances, parasitic)
        if step.kind != "double":
            continue
        steps.append((step.group, (before.differential - snapshot.differential) / dac.lsb(fraction)))
        if rises is None:
            moved = (snapshot.plates - before.plates) / swing
            rises = {dac.plates[k]: float(moved[k]) for k in np.flatnonzero(np.abs(moved) > 1e-12)}
    return {"steps": steps, "rises": rises}


def kt_c_noise(spec, temperature_celsius=HOT_CELSIUS, parasitic_fraction=None):
    """Return sqrt(2 kT / C) of one side, the differential sampled noise, V rms"""
    fraction = spec["parasitic"]["top_plate_max"] if parasitic_fraction is None else check_fraction(parasitic_fraction)
    if not math.isfinite(temperature_celsius) or temperature_celsius <= -ZERO_CELSIUS:
        raise SizingError(f"temperature must be above absolute zero, got {temperature_celsius}")
    dac = Dac(spec)
    side = dac.side_units() * spec.per_cu * unit_capacitance(spec) * (1 + fraction)
    return math.sqrt(2 * BOLTZMANN * (temperature_celsius + ZERO_CELSIUS) / side)
