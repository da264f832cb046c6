"""Reference buffer variants on the extracted cell"""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import reference_crossings  # noqa: E402
from buffer_probe import Cores  # noqa: E402

DEFAULT_FOLDER = ROOT / "build" / "buffer_variants"

# Fingers of the extracted cell, as Magic writes them, which a variant repeats
FINGERS = {
    "source": "drain bias_p VDD VDD sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.25",
    "sink": "VR_P bias_n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5",
    "push": "VDD push_gate VR_P VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.2",
    "diode": "push_gate push_gate VR_P VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.2",
    "driver": "push_gate drain VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15",
}

# Fingers added to the drawn cell by each variant, and nets whose wiring capacitors it drops
# The first three split the sink's current between follower and push device,
# the next three change the push mirror's ratio and the driver. The last keeps
# the devices and drops the wiring of the follower's drain, which no layout can.
VARIANTS = {
    "drawn": {},
    "follower_up": {"source": 8},
    "sink_up": {"sink": 16},
    "follower_and_sink_up": {"source": 8, "sink": 16},
    "push_ratio_18": {"push": 12},
    "push_ratio_6": {"diode": 2},
    "driver_double": {"driver": 4},
    "without_drain_wiring": {"unwired": ["drain"]},
}

WIRING = re.compile(r"^C\w*\s+(\S+)\s+(\S+)\s+\S+", re.IGNORECASE)

SUBCIRCUIT = "reference_buffer"


def variant_netlist(text, added):
    """Return the extracted buffer with the fingers of a variant added; raise ValueError if it cannot."""
    end = re.search(rf"^\.ends\s+{SUBCIRCUIT}\s*$", text, re.MULTILINE)
    if not re.search(rf"^\.subckt\s+{SUBCIRCUIT}\s", text, re.MULTILINE) or not end:
        raise ValueError(f"the netlist holds no subcircuit {SUBCIRCUIT}")
    lines = []
    added = dict(added)
    unwired = set(added.pop("unwired", []))
    if unwired:
        text = drop_wiring(text, unwired)
    for kind, count in added.items():
        if kind not in FINGERS:
            raise ValueError(f"no finger kind {kind}")
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"{kind}: expected a positive count of fingers, got {count!r}")
        lines += [f"Xvariant_{kind}_{k} {FINGERS[kind]}" for k in range(count)]
    block = "".join(line + "\n" for line in lines)
    return text[:end.start()] + block + text[end.start():]


def drop_wiring(text, nets):
    """Return the netlist without the buffer's capacitors that touch any of the nets; raise ValueError if none does."""
    kept, dropped, inside = [], 0, False
    for line in text.splitlines(keepends=True):
        if re.match(rf"^\.subckt\s+{SUBCIRCUIT}\s", line):
            inside = True
        elif re.match(r"^\.ends\b", line):
            inside = False
        match = WIRING.match(line)
        if inside and match and nets & set(match.groups()):
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise ValueError(f"no capacitor of {SUBCIRCUIT} touches {', '.join(sorted(nets))}")
    return "".join(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the reference bench on the extracted buffer with fingers added.")
    parser.add_argument("--variants", default=",".join(VARIANTS), help=f"comma-separated variants of {', '.join(VARIANTS)}")
    parser.add_argument("--condition", default="tt", help="condition of the study's corner library")
    parser.add_argument("--cores", default="2,3", help="cores for taskset, one ngspice run on each at a time")
    parser.add_argument("--folder", default=str(DEFAULT_FOLDER), help="folder of the runs, one subfolder per variant")
    arguments = parser.parse_args(argv)

    # Write every variant's netlist and deck before any run
    folder = Path(arguments.folder).resolve()
    buffer_path, string_path = (ROOT / path for path in reference_crossings.EXTRACTED)
    try:
        drawn = buffer_path.read_text()
        decks = {}
        for name in arguments.variants.split(","):
            if name not in VARIANTS:
                raise ValueError(f"no variant {name}")
            netlist = folder / name / "reference_buffer.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(variant_netlist(drawn, VARIANTS[name]))
            deck = reference_crossings.DECK.read_text()
            decks[name] = reference_crossings.standalone_deck(deck, arguments.condition, (netlist, string_path))
    except (OSError, ValueError) as error:
        raise SystemExit(f"buffer_variants: {error}") from None
    cores = Cores(arguments.cores.split(","))

    # Run them, one ngspice run per core at a time
    jobs = {}
    for name, deck_text in decks.items():

        def call(core, name=name, deck_text=deck_text):
            return reference_crossings.run(arguments.condition, deck_text, folder / name / "run", core)

        jobs[f"variant {name} at {arguments.condition}"] = (name, call)
    reference_crossings.run_all(jobs, cores, "buffer_variants")

if __name__ == "__main__":
    main()
