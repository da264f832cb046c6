"""Schematic writer"""

import re
from collections import Counter

from vibrix import spec as specs
from vibrix.netlists import array_nets, schematics

MIM_LINE = re.compile(r"^X(\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$")


def parse(text):
    devices = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = MIM_LINE.match(line)
            assert match, f"unparsed device line: {line}"
            devices.append(match.groups())
    return devices


def test_one_instance_per_drawn_unit_on_the_full_array():
    spec = specs.default
    text = schematics(spec)["cdac_array"]

    # Refuse any multiplier on any line
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE)

    devices = parse(text)
    per_net = Counter(bottom for _, top, bottom, w, l in devices if bottom != "VSS")
    print(f"cdac_array: {len(devices)} instances, {len(per_net)} groups")
    for net in array_nets(spec):
        group = net.split("_", 1)[1]
        assert per_net[net] == spec.per_cu * spec.weights[group], net
    assert sum(per_net.values()) == 568
    assert len(devices) == 26 * 26
    assert all(w == "3" and l == "3" for _, _, _, w, l in devices)


def test_tops_and_names():
    devices = parse(schematics(specs.default)["cdac_array"])
    names = [name for name, *_ in devices]
    assert len(set(names)) == len(names)
    for _, top, bottom, _, _ in devices:
        if bottom == "VSS":
            assert top == "VSS"
        else:
            assert top == ("TP" if bottom[0] == "P" else "TN")
