"""Schematics of the cells"""

import argparse
import sys
from pathlib import Path

from vibrix import spec as specs

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Top plate of each segment, as the plan's block diagram draws it
TOP_PLATE = {"PL": "TP", "PR": "TP", "NL": "TN", "NR": "TN"}


def array_nets(spec):
    """Return the bottom-plate nets in port order: segments, then groups by weight"""
    groups = sorted(spec.weights, key=lambda name: -spec.weights[name])
    return [f"{segment}_{group}" for segment in spec.segments for group in groups]


def array_schematic(spec, name):
    """Write a MIM array with its dummy ring, one instance per drawn unit

    The kit draws MIM mismatch per instance, so a group of n units is n instances
    and never one instance with m= or mult=.
    """
    unit = spec.unit_um
    ports = ["TP", "TN", "VSS"] + array_nets(spec)
    lines = [f"* {name}: {spec.drawn_units} drawn units of {unit} um and their dummies",
             f".subckt {name} {' '.join(ports)}"]
    for segment in spec.segments:
        for group, weight in spec.weights.items():
            net = f"{segment}_{group}"
            for k in range(weight * spec.per_cu):
                lines.append(f"XC_{net}_{k} {TOP_PLATE[segment]} {net} {MIM} w={unit:g} l={unit:g}")

    # Add the ring and the inner dummies, both plates on ground
    ring = 2 * (spec.columns + 2) + 2 * spec.rows
    for k in range(ring + spec.inner_dummies):
        lines.append(f"XD_{k} VSS VSS {MIM} w={unit:g} l={unit:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ring_schematic(spec, name, net):
    """Write a guard ring around one MIM unit"""
    unit = 3.0
    return (f"* {name}: a guard ring on {net} around one {unit:g} um MIM unit\n"
            f".subckt {name} A B {net}\nXC A B {MIM} w={unit:g} l={unit:g}\n.ends {name}\n")


def schematics(spec):
    """Return every cell's schematic text by name"""
    return {
        "cdac_array": array_schematic(spec, "cdac_array"),
        "mim_array_small": array_schematic(spec.with_changes(specs.SMALL_ARRAY), "mim_array_small"),
        "guard_ring_sub": ring_schematic(spec, "guard_ring_sub", "VSS"),
        "guard_ring_nwell": ring_schematic(spec, "guard_ring_nwell", "VDD"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the schematic of every cell")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--out", default="build/netlists", help="folder of the SPICE files")
    args = parser.parse_args(argv)
    try:
        spec = specs.from_option(args.spec)
    except specs.SpecError as error:
        print(f"netlists: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in schematics(spec).items():
        (out / f"{name}.spice").write_text(text)
        print(f"netlists: {name}: {text.count(chr(10)) - 3} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
