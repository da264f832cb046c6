"""Schematics of the cells"""

import argparse
import sys
from pathlib import Path

from vibrix import kit, spec as specs

from vibrix.layout import mosaic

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


def string_schematic(spec, name):
    """Write the res_high_po string, one instance per unit and per end dummy

    Node k has k units below it. Each unit's l is its drawn POLYRES length and its
    substrate terminal is VSS.
    """
    string = spec["string"]
    units = string["units"]
    width = string["unit_width_um"]
    length = string["unit_length_um"]
    model = "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")
    names = {0: "VSS", units: "VR_P", string["vr_ad_tap"]: "VR_AD", string["vr_cm_tap"]: "VR_CM"}
    nodes = [names.get(k, f"N{k}") for k in range(units + 1)]
    lines = [f"* {name}: {units} res_high_po units of {width:g} by {length:g} um and two end dummies",
             f".subckt {name} VR_P VR_AD VR_CM VSS"]
    for k in range(units):
        lines.append(f"XR{k} {nodes[k + 1]} {nodes[k]} VSS {model} l={length:g}")
    for k in range(2):
        lines.append(f"XD{k} VSS VSS VSS {model} l={length:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def pair_schematic(spec, name):
    """Write the interdigitated pair, one kit instance per drawn finger

    The row ends in drains of A, and beyond each end lies a dummy with its gate
    and outer diffusion on the rail, so the dummy next to each end is a device
    from DA to the rail. Any further dummies have every terminal on the rail and
    are left out, as LVS drops them.
    """
    pair = spec["pair"]
    device = pair["device"]
    rail = kit.MOS[device]["rail"]
    size = f"w={pair['finger_w_um']:g} l={pair['finger_l_um']:g}"
    lines = [f"* {name}: {pair['fingers']} fingers each of A and B, and the two dummies beside them",
             f".subckt {name} DA DB GA GB S {rail}"]
    for side in ("A", "B"):
        for k in range(pair["fingers"]):
            lines.append(f"XM{side}{k} D{side} G{side} S {rail} {device} {size}")
    for k in range(2):
        lines.append(f"XMD{k} DA {rail} {rail} {rail} {device} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def mirror_schematic(spec, name):
    """Write the current mirror, one kit instance per drawn finger

    The reference is diode-connected on IN and output k carries ratio k times
    its fingers. The row's ends are sources on the rail, so every dummy has all
    its terminals on the rail and is left out, as LVS drops it.
    """
    mirror = spec["mirror"]
    device = mirror["device"]
    rail = kit.MOS[device]["rail"]
    size = f"w={mirror['finger_w_um']:g} l={mirror['finger_l_um']:g}"
    reference = mirror["reference_fingers"]
    outputs = [f"OUT{k + 1}" for k in range(len(mirror["ratios"]))]
    ratios = ":".join(["1"] + [f"{ratio:g}" for ratio in mirror["ratios"]])
    lines = [f"* {name}: a {ratios} mirror of {reference} reference fingers",
             f".subckt {name} IN {' '.join(outputs)} {rail}"]
    for k in range(reference):
        lines.append(f"XMR{k} IN IN {rail} {rail} {device} {size}")
    for output, ratio in zip(outputs, mirror["ratios"]):
        for k in range(reference * ratio):
            lines.append(f"XM{output}_{k} {output} IN {rail} {rail} {device} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def res_high_po(width):
    """Return the kit's res_high_po model of a width"""
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


def table_schematic(table, name, loop=False):
    """Write a cell from its device table, one kit instance per drawn finger and unit

    A dummy beside a contact off the rail is a device from that net to the rail,
    so each end of a row whose outer fingers end in such a contact gets one; the
    outer diffusion of a row is its source, or with drain ends the first
    device's drain. Dummies with every terminal on the rail are left out, as LVS
    drops them. Each resistor is its units in series with an end dummy on each
    side. With loop set, the table's loop net is split into loop_out, which the
    drains drive, and loop_in, which the gates see, joined by the injection
    sources of the study's deck.
    """
    specs.check_table(table)
    loop_net = table.get("loop") if loop else None

    def gate_net(net):
        return "loop_in" if net == loop_net else net

    def diffusion_net(net):
        return "loop_out" if net == loop_net else net

    parameters = " loop_v=0 loop_i=0" if loop_net else ""
    lines = [f"* {name}: written by vibrix.netlists (make netlists) from a device table of vibrix.spec"]
    if loop_net:
        lines.append(f"* net {loop_net} split into loop_out and loop_in as in benches/studies/vrp_buffer.sp")
    lines.append(f".subckt {name} {' '.join(table['ports'])}{parameters}")

    # Write every finger of every row, then the dummies that touch a net
    for row_name, row in table["rows"].items():
        device = row["device"]
        rail = kit.MOS[device]["rail"]
        size = f"w={row['finger_w_um']:g} l={row['finger_l_um']:g}"
        lines.append(f"* row {row_name}")
        for key, entry in row["devices"].items():
            drain = diffusion_net(entry["drain"])
            for k in range(entry["fingers"]):
                lines.append(f"X{key}_{k} {drain} {gate_net(entry['gate'])} {diffusion_net(row['source'])} "
                             f"{rail} {device} {size}")
        first = next(iter(row["devices"].values()))
        outer = row["source"] if row["ends"] == "source" else first["drain"]
        if outer != rail:
            for k in range(2):
                lines.append(f"X{row_name}_dummy_{k} {diffusion_net(outer)} {rail} {rail} {rail} {device} {size}")

    # Write the capacitors, drain and source on one net
    for key, capacitor in table["capacitors"].items():
        device = capacitor["device"]
        rail = kit.MOS[device]["rail"]
        size = f"w={capacitor['finger_w_um']:g} l={capacitor['finger_l_um']:g}"
        plate = diffusion_net(capacitor["diffusion"])
        lines.append(f"* capacitor {key}")
        for k in range(capacitor["fingers"]):
            lines.append(f"X{key}_{k} {plate} {gate_net(capacitor['gate'])} {plate} {rail} {device} {size}")
        if capacitor["dummies"] and capacitor["diffusion"] != rail:
            for k in range(2):
                lines.append(f"X{key}_dummy_{k} {plate} {rail} {rail} {rail} {device} {size}")

    # Write each resistor's units from its first net to its last
    for key, resistor in table["resistors"].items():
        model = res_high_po(resistor["width_um"])
        units = resistor["units"]
        first, last = (diffusion_net(net) for net in resistor["nets"])
        nodes = [first] + [f"{key}_{k}" for k in range(1, units)] + [last]
        lines.append(f"* resistor {key}")
        for k in range(units):
            lines.append(f"X{key}_{k} {nodes[k]} {nodes[k + 1]} VSS {model} l={resistor['length_um']:g}")
        for k in range(2):
            lines.append(f"X{key}_dummy_{k} VSS VSS VSS {model} l={resistor['length_um']:g}")

    # Break the loop with the study's injection sources
    if loop_net:
        lines.append("* loop break at the gates of the loop net")
        lines.append("Vloop loop_out loop_in dc 0 ac {loop_v}")
        lines.append("Iloop VSS loop_in dc 0 ac {loop_i}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def subcircuit_ports(text, name):
    """Return the port list of one subcircuit of a schematic text"""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"schematic of {name} has no .subckt {name}")


def mosaic_schematic(texts, name="abutment_mosaic"):
    """Write the mosaic as one instance of each primitive's schematic per place

    Nets keep the mosaic's names: the substrate net is shared and every other
    net takes the place's prefix. The primitives' subcircuits follow the top.
    """
    instances = []
    nets = set()
    for prefix, primitive, _ in mosaic.places(mosaic.PRIMITIVES):
        wired = [mosaic.net_name(prefix, port) for port in subcircuit_ports(texts[primitive], primitive)]
        nets.update(wired)
        instances.append(f"X{prefix} {' '.join(wired)} {primitive}")
    ports = sorted(nets)
    lines = [f"* {name}: {len(instances)} placed primitives",
             f".subckt {name} {' '.join(ports)}", *instances, f".ends {name}"]
    used = [texts[primitive] for primitive in mosaic.PRIMITIVES]
    return "\n".join(lines) + "\n" + "".join(used)


def schematics(spec):
    """Return every cell's schematic text by name"""
    texts = {
        "cdac_array": array_schematic(spec, "cdac_array"),
        "mim_array_small": array_schematic(spec.with_changes(specs.SMALL_ARRAY), "mim_array_small"),
        "guard_ring_sub": ring_schematic(spec, "guard_ring_sub", "VSS"),
        "guard_ring_nwell": ring_schematic(spec, "guard_ring_nwell", "VDD"),
        "mos_pair_nfet": pair_schematic(spec.with_changes(specs.MOS_TEST_CELLS["mos_pair_nfet"]), "mos_pair_nfet"),
        "mos_pair_pfet": pair_schematic(spec.with_changes(specs.MOS_TEST_CELLS["mos_pair_pfet"]), "mos_pair_pfet"),
        "mos_mirror_nfet": mirror_schematic(spec.with_changes(specs.MOS_TEST_CELLS["mos_mirror_nfet"]),
                                            "mos_mirror_nfet"),
        "mos_mirror_pfet": mirror_schematic(spec.with_changes(specs.MOS_TEST_CELLS["mos_mirror_pfet"]),
                                            "mos_mirror_pfet"),
        "res_string_ref": string_schematic(spec, "res_string_ref"),
        "reference_buffer": table_schematic(specs.REFERENCE_BUFFER, "reference_buffer"),
    }
    texts["abutment_mosaic"] = mosaic_schematic(texts)
    return texts


def views(spec):
    """Return the bench views that are never signed off, by name"""
    return {"reference_buffer_loop": table_schematic(specs.REFERENCE_BUFFER, "reference_buffer_loop", loop=True)}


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
    written = dict(schematics(spec))
    written.update(views(spec))
    for name, text in written.items():
        (out / f"{name}.spice").write_text(text)
        instances = sum(1 for line in text.splitlines() if line.startswith("X"))
        print(f"netlists: {name}: {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
