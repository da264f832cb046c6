"""Pelgrom mismatch of the MOS pair and mirror"""

import argparse
import ast
import functools
import math
import operator
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from vibrix import spec as specs
from vibrix.linearity_bench import FAILED

# Kit devices that this calculation reads
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# Kit files under the combined model folder
LIBRARY = "sky130.lib.spice"
GLOBALS = "continuous/models_global.spice"
CARDS = "continuous/models_fet.spice"

# Weak-inversion bound of gm / Id at 27 C, q / kT
GM_OVER_ID_LIMIT = 1 / 0.025865

# Mirror operating point: step the input current this far each side of its value
CURRENT_STEP = 0.01

# Supply of the operating point, the plan's nominal
SUPPLY_V = 1.8

# Random functions of the kit's expressions, and the absolute Gaussian draw that this reader takes
RANDOM = re.compile(r"\b(a?gauss|a?unif|limit)\s*\(", re.I)
DRAW = re.compile(r"\bagauss\s*\(\s*([^,()]+),\s*([^,()]+),\s*([^,()]+)\)", re.I)


class PelgromError(ValueError):
    """A hand figure that cannot be worked out, with the reason"""


@dataclass(frozen=True)
class Device:
    """One device of equal fingers, one kit instance per finger"""

    model: str
    width_um: float
    length_um: float
    fingers: int


def say(message):
    print(f"pelgrom: {message}", file=sys.stderr, flush=True)


def models_folder():
    """Return the kit's combined model folder"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PelgromError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PelgromError(f"cannot read {path}: {error.strerror}") from None


def _cards(text):
    """Return the cards of a SPICE text, comments dropped and continuations joined"""
    cards = []
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def _assignments(card):
    """Return the name = value pairs of a card, names in lower case"""
    pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", card)
    return {name.lower(): value.strip("{}'").strip() for name, value in pairs}


# Operators that a kit expression may use
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(text, names, where, seen=()):
    """Return the value of a kit expression, looking names up in names"""
    try:
        tree = ast.parse(text.lower(), mode="eval")
    except SyntaxError:
        raise PelgromError(f"{where}: cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt" and len(node.args) == 1:
            return math.sqrt(value(node.args[0]))
        if isinstance(node, ast.Name):
            return lookup(node.id)
        raise PelgromError(f"{where}: the expression {text!r} holds {ast.unparse(node)!r}, which this reader does not know")

    def lookup(name):
        if name in seen:
            raise PelgromError(f"{where}: {name} is defined through itself")
        if name not in names:
            raise PelgromError(f"{where}: {name} has no value")
        found = names[name]
        return found if isinstance(found, float) else _evaluate(found, names, where, seen + (name,))

    try:
        return value(tree.body)
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise PelgromError(f"{where}: {text!r} cannot be evaluated: {error}") from None


@functools.lru_cache(maxsize=None)
def _model(folder, model):
    """Return the threshold term of a kit device: its parameters and its delvto expression"""
    folder = Path(folder)

    # Read the matching constant
    constant = f"sw_mm_vth0_{model}"
    values = {}
    for card in _cards(_read(folder / GLOBALS)):
        if card.lower().startswith(".param"):
            values.update(_assignments(card))
    if constant not in values:
        raise PelgromError(f"{folder / GLOBALS} gives no matching constant {constant}")

    # Find the device's subcircuit
    cards = _cards(_read(folder / CARDS))
    starts = [k for k, card in enumerate(cards) if re.match(rf"\.subckt\s+{re.escape(model)}\s", card, re.I)]
    if len(starts) != 1:
        raise PelgromError(f"{folder / CARDS} holds {len(starts)} subcircuits {model}, not one")
    end = next((k for k in range(starts[0], len(cards)) if cards[k].lower().startswith(".ends")), len(cards))
    body = cards[starts[0]:end]

    # Gather the subcircuit's parameters and its device card
    parameters = _assignments(body[0])
    for card in body[1:]:
        if card.lower().startswith(".param"):
            parameters.update(_assignments(card))
    devices = [card for card in body[1:] if card[0] in "mM"]
    if len(devices) != 1:
        raise PelgromError(f"{model} has {len(devices)} device cards, not one")
    instance = _assignments(devices[0])

    # Refuse a kit that varies more than the threshold of this device
    drawn = {name for name, text in parameters.items() if RANDOM.search(text)}
    grew = True
    while grew:
        more = {name for name, text in parameters.items()
                if name not in drawn and any(re.search(rf"\b{other}\b", text, re.I) for other in drawn)}
        drawn |= more
        grew = bool(more)
    varied = sorted(name for name, text in instance.items()
                    if RANDOM.search(text) or any(re.search(rf"\b{other}\b", text, re.I) for other in drawn))
    if varied != ["delvto"]:
        raise PelgromError(f"the kit varies {', '.join(varied) or 'nothing'} of {model}; this calculation "
                           "takes the threshold alone")
    for card in body[1:]:
        if card.lower().startswith(".model") and (RANDOM.search(card) or any(
                re.search(rf"\b{name}\b", card, re.I) for name in drawn)):
            raise PelgromError(f"a model card of {model} varies with mismatch; this calculation takes the threshold alone")
    return float(_evaluate(values[constant], values, constant)), parameters, instance["delvto"]


def _known(model):
    if model not in DEVICES:
        raise PelgromError(f"unknown device {model}; known: {', '.join(DEVICES)}")


def threshold_sigma(model, width_um, length_um, folder=None):
    """Return the threshold sigma of one kit instance, V, as the kit's delvto draws it"""
    _known(model)
    for value, name in ((width_um, "width"), (length_um, "length")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PelgromError(f"the {name} of a {model} finger must be a positive number of um, got {value!r}")
    constant, parameters, delvto = _model(str(folder or models_folder()), model)

    # Evaluate delvto at draws of 0, 1 and 2
    # Hold the corner and process shifts (sw_...) at zero, as they move every instance
    # alike, and mult at 1, as every finger is an instance of its own.
    def at(draw):
        names = {"l": float(length_um), "w": float(width_um), "mult": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": 1.0,
                 f"sw_mm_vth0_{model}": constant, "draw": float(draw)}
        for name, text in parameters.items():
            if name not in names:
                names[name] = DRAW.sub(r"((\1) + (\2) / (\3) * draw)", text)
        corner = set(re.findall(r"\bsw_\w+", delvto + " ".join(parameters.values()), re.I))
        names.update({name.lower(): 0.0 for name in corner if name.lower() not in names})
        return _evaluate(DRAW.sub(r"((\1) + (\2) / (\3) * draw)", delvto), names, f"delvto of {model}")

    # Require a draw that enters once and linearly
    sigma = at(1) - at(0)
    if not (math.isfinite(sigma) and sigma > 0) or abs(at(2) - at(0) - 2 * sigma) > 1e-9 * sigma:
        raise PelgromError(f"delvto of {model} does not move in proportion to its draw")
    return sigma


def device_sigma(device, folder=None):
    """Return the threshold sigma of a device of equal fingers, V"""
    if isinstance(device.fingers, bool) or not isinstance(device.fingers, int) or device.fingers < 1:
        raise PelgromError(f"a device needs a whole number of fingers, 1 or more, got {device.fingers!r}")
    return threshold_sigma(device.model, device.width_um, device.length_um, folder) / math.sqrt(device.fingers)


def pair_offset_sigma(device, folder=None):
    """Return the offset sigma of a pair of two equal devices, V

    The kit varies only the threshold, so the offset is the threshold difference
    at any bias.
    """
    return math.sqrt(2) * device_sigma(device, folder)


def mirror_error_sigma(reference, output, gm_over_id, folder=None):
    """Return the sigma of a mirror's ratio error, as a fraction, at gm / Id of its devices, 1/V"""
    if isinstance(gm_over_id, bool) or not isinstance(gm_over_id, (int, float)) or not math.isfinite(gm_over_id):
        raise PelgromError(f"gm / Id must be a number, got {gm_over_id!r}")
    if not 0 < gm_over_id <= GM_OVER_ID_LIMIT:
        raise PelgromError(f"gm / Id of {gm_over_id} /V is outside 0 to {GM_OVER_ID_LIMIT:.2f} /V, q / kT at 27 C")
    if reference.model != output.model:
        raise PelgromError(f"a mirror of {reference.model} and {output.model} is not one kind of device")
    return gm_over_id * math.hypot(device_sigma(reference, folder), device_sigma(output, folder))


def library_section(folder, section):
    """Return the cards of one section of the kit library, with whole paths

    ngspice reads a .lib section several times slower than the same files as
    .include lines, so the section is written out.
    """
    path = Path(folder) / LIBRARY
    match = re.search(rf"^\.lib\s+{re.escape(section)}[ \t]*$(.*?)^\.endl", _read(path), re.S | re.M)
    if not match:
        raise PelgromError(f"{path} has no section {section}")
    cards = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include ") and len(words) == 2:
            cards.append(f'.include "{path.parent / words[1]}"')
        elif line.startswith(".lib ") and len(words) == 3:
            cards += library_section(path.parent / Path(words[1]).parent, words[2])
        elif line.startswith("."):
            cards.append(line.strip())
    return cards


def mirror_deck(netlist, cell, model, current, folder):
    """Return the deck of a mirror's operating point at its input current and a step each side"""
    _known(model)
    low, high = current * (1 - CURRENT_STEP), current * (1 + CURRENT_STEP)

    # Feed IN from the supply for an nfet mirror, and into ground for a pfet mirror
    if "nfet" in model:
        feed = [f"Iin VDD IN dc {current:g}", f"Xmirror IN OUT1 VSS {cell}"]
    else:
        feed = [f"Iin IN VSS dc {current:g}", f"Xmirror IN OUT1 VDD {cell}"]
    lines = [f"* Operating point of {cell}",
             *library_section(folder, "tt"),
             f'.include "{Path(netlist).resolve()}"',
             f"Vvdd VDD 0 dc {SUPPLY_V:g}",
             "Vvss VSS 0 dc 0",
             *feed,
             "Ecopy OUT1 0 IN 0 1",
             ".control",
             f"dc Iin {low:.6g} {high:.6g} {current * CURRENT_STEP:.6g}",
             "print v(in)",
             "echo done",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def mirror_gm_over_id(netlist, cell, model, current, folder=None):
    """Return gm / Id of a mirror's diode device at its input current, 1/V, from a tt operating point"""
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
        raise PelgromError(f"the input current must be a positive number of A, got {current!r}")
    if not Path(netlist).is_file():
        raise PelgromError(f"the netlist {netlist} does not exist")
    folder = Path(folder or models_folder())
    if not (folder / LIBRARY).is_file():
        raise PelgromError(f"the kit library {folder / LIBRARY} does not exist")

    # Run ngspice on one thread in a folder of its own
    with tempfile.TemporaryDirectory(prefix="pelgrom_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        (work / "mirror.sp").write_text(mirror_deck(netlist, cell, model, current, folder))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
        try:
            done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=work, capture_output=True, text=True, env=environment)
        except FileNotFoundError:
            raise PelgromError("ngspice is not on the PATH") from None
    text = done.stdout + done.stderr
    failed = FAILED.search(text)
    if done.returncode != 0 or failed or not re.search(r"^done\s*$", text, re.M):
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise PelgromError(f"ngspice failed on {cell}: {reason}")

    # Read the input voltage at each current
    volts = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", text, re.M)]
    if len(volts) != 3:
        raise PelgromError(f"ngspice gave {len(volts)} input voltages of {cell}, not 3")
    swing = abs(volts[2] - volts[0])
    if not swing > 0:
        raise PelgromError(f"the input voltage of {cell} does not move with its current")
    return math.log((1 + CURRENT_STEP) / (1 - CURRENT_STEP)) / swing


def pair_device(spec):
    """Return one device of the spec's pair"""
    pair = spec["pair"]
    return Device(pair["device"], pair["finger_w_um"], pair["finger_l_um"], pair["fingers"])


def mirror_devices(spec):
    """Return the reference and the first output of the spec's mirror"""
    mirror = spec["mirror"]
    size = (mirror["device"], mirror["finger_w_um"], mirror["finger_l_um"])
    return Device(*size, mirror["reference_fingers"]), Device(*size, mirror["reference_fingers"] * mirror["ratios"][0])


# SPICE scale suffixes
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_parameter(path, name):
    """Return the number that a deck's .param line gives a name"""
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", _read(path), re.I | re.M)
    if not match:
        raise PelgromError(f"{path} sets no .param {name}")
    number = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", match[1].lower())
    if not number:
        raise PelgromError(f"{path}: .param {name} = {match[1]} is not a number")
    return float(number[1]) * SUFFIXES.get(number[2], 1.0)


def hand_figures(spec, netlists, deck):
    """Return the hand sigma of every figure of the mismatch bench, in its unit, by figure name"""
    current = deck_parameter(deck, "mirror_in")
    figures = {}
    for cell, name in (("mos_pair_nfet", "pair_offset_mv"), ("mos_pair_pfet", "pfet_pair_offset_mv")):
        device = pair_device(spec.with_changes(specs.MOS_TEST_CELLS[cell]))
        figures[name] = pair_offset_sigma(device) * 1e3
    for cell, name in (("mos_mirror_nfet", "mirror_error_pct"), ("mos_mirror_pfet", "pfet_mirror_error_pct")):
        reference, output = mirror_devices(spec.with_changes(specs.MOS_TEST_CELLS[cell]))
        say(f"reading gm / Id of {cell} at {current * 1e6:g} uA")
        ratio = mirror_gm_over_id(Path(netlists) / f"{cell}.spice", cell, reference.model, current)
        figures[f"{cell}_gm_over_id"] = ratio
        figures[name] = mirror_error_sigma(reference, output, ratio) * 100
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the Pelgrom sigma of every figure of the mismatch bench")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--netlists", default="build/netlists", help="folder of the cells' schematics")
    parser.add_argument("--deck", default="benches/mismatch.sp", help="the mismatch bench, for its mirror current")
    args = parser.parse_args(argv)
    try:
        figures = hand_figures(specs.from_option(args.spec), args.netlists, args.deck)
    except (PelgromError, specs.SpecError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
