"""SKY130 layers and rules"""

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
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
    "tap": 0.27,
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

# Cut sizes, um
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}

# Guard ring kinds: the implant over the tap and whether the ring sits in n-well
RING_KINDS = {
    "sub": {"implant": "psdm", "well": None},
    "nwell": {"implant": "nsdm", "well": "nwell"},
}

# Device names of the kit
MIM = "sky130_fd_pr__cap_mim_m3_1"
