"""SKY130 layers and rules"""

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "boundary": (235, 4),
    # Own marker of a device group that needs a guard ring; no kit deck reads layer 236
    "mark": (236, 0),
}

# GDS layer and texttype of the label of each routing layer
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# Least spacing of each layer to itself, um
SPACING = {
    "nwell": 1.27,
    "diff": 0.27,
    "tap": 0.27,
    "poly": 0.21,
    "rpm": 0.84,
    "npc": 0.27,
    "licon": 0.17,
    "li1": 0.17,
    "mcon": 0.19,
    "met1": 0.14,
    "via1": 0.17,
    "met2": 0.14,
    "via2": 0.2,
    "met3": 0.3,
    "via3": 0.2,
    "met4": 0.3,
    "capm": 0.84,
    "nsdm": 0.38,
    "psdm": 0.38,
}

# Least spacing between two different layers, um, for shapes of two abutting cells
CROSS_SPACING = {
    ("nwell", "diff"): 0.34,
    ("nwell", "tap"): 0.13,
    ("diff", "tap"): 0.13,
    ("poly", "diff"): 0.075,
    ("poly", "tap"): 0.055,
    ("rpm", "nsdm"): 0.2,
    # Keep the resistor's rules from the rpm edge, which lies 0.2 um outside its poly
    ("rpm", "poly"): 0.28,
    ("rpm", "diff"): 0.325,
    ("rpm", "tap"): 0.325,
}



def margin(layer):
    """Keep-out of a layer inside an abutment box, um

    Half of the layer's own spacing, raised where a rule to another layer needs
    more than the other layer keeps on its side.
    """
    keep = SPACING.get(layer, 0.0) / 2
    for (first, second), spacing in CROSS_SPACING.items():
        if layer in (first, second):
            other = second if layer == first else first
            keep = max(keep, spacing - SPACING.get(other, 0.0) / 2)
    return keep


# Cut sizes, um
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}

# Guard ring kinds: the implant over the tap and whether the ring sits in n-well
RING_KINDS = {
    "sub": {"implant": "psdm", "well": None},
    "nwell": {"implant": "nsdm", "well": "nwell"},
}

# Device names of the kit
MIM = "sky130_fd_pr__cap_mim_m3_1"

# MOS devices of the kit: least drawn finger, implant, well, guard ring kind and rail
MOS = {
    "sky130_fd_pr__nfet_01v8": {"least_w_um": 0.42, "least_l_um": 0.15, "implant": "nsdm",
                                "well": None, "ring": "sub", "rail": "VSS"},
    "sky130_fd_pr__pfet_01v8": {"least_w_um": 0.42, "least_l_um": 0.15, "implant": "psdm",
                                "well": "nwell", "ring": "nwell", "rail": "VDD"},
}
