import math

# lengths are integers in nm, the database unit
DBU = 0.001
GRID = 5

# gds layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "areaid_sc": (81, 4),
}

# label text (datatype 5) and pin shapes (datatype 16) on the routing layers
ROUTING = ("li", "met1", "met2", "met3", "met4")
LABELS = {name: (LAYERS[name][0], 5) for name in ROUTING}
PINS = {name: (LAYERS[name][0], 16) for name in ROUTING}

# names and values as in the kit's Magic technology file, libs.tech/magic/sky130A.tech
RULES = {
    # diffusion and tap
    "difftap.1": 150,   # width
    "difftap.2": 420,   # transistor width
    "difftap.3": 270,   # spacing
    "difftap.8": 180,   # nwell enclosure of p diffusion
    "difftap.9": 340,   # n diffusion to nwell
    "difftap.10": 180,  # nwell enclosure of n tap
    "difftap.11": 130,  # p tap to nwell
    "nwell.1": 840,
    "nsd.5a": 125,      # implant enclosure of diffusion
    # poly
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,       # poly to diffusion
    "poly.5": 55,       # poly to tap
    "poly.7": 250,      # diffusion past gate
    "poly.8": 130,      # poly endcap past diffusion
    # licon
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,     # diffusion enclosure
    "licon.5c": 60,     # diffusion enclosure, one direction
    "licon.7": 120,     # tap enclosure, one direction
    "licon.8": 50,      # poly enclosure
    "licon.8a": 80,     # poly enclosure, one direction
    "licon.11": 55,     # diffusion contact to gate
    "licon.14": 190,    # poly contact to diffusion
    "licon.9+psdm.5a": 235,  # poly contact to p diffusion
    "licon.15": 100,    # npc enclosure of poly contact
    "npc.1": 270,
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,         # enclosure of licon, one direction
    "li.6": 56100,      # area, nm2
    # mcon and metal 1
    "ct.1": 170,
    "ct.2": 190,
    "met1.1": 140,
    "met1.2": 140,
    "met1.4": 30,
    "met1.5": 60,
    "met1.6": 83000,
    # via1 and metal 2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "met2.1": 140,
    "met2.2": 140,
    "met2.4": 55,
    "met2.5": 85,
    "met2.6": 67600,
    # via2 and metal 3
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.4a": 85,      # enclosure, one direction
    "met3.1": 300,
    "met3.2": 300,
    "met3.4": 65,
    "met3.6": 240000,
}

# lmax and wmax close the bins of the continuous models in the kit's combined library, so ngspice
# finds no model for a device past them
MOS = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": None,
                  "lmin": 150, "lmax": 20200, "wmin": 420, "wmax": 1010000, "pad_rule": "licon.14"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": "nwell",
                  "lmin": 150, "lmax": 20200, "wmin": 420, "wmax": 1010000, "pad_rule": "licon.9+psdm.5a"},
}

# ring type: tap implant, well
RINGS = {
    "p": {"implant": "psdm", "well": None},
    "n": {"implant": "nsdm", "well": "nwell"},
}


def nm(value_um):
    """Convert um to nm, refusing values off the 5 nm grid."""
    if not math.isfinite(value_um):
        raise ValueError(f"{value_um} um is not a finite length")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value
