"""SKY130 rule values and layer numbers used by the gdstk back-end and the cell template."""

# All lengths are integer nanometres, so every shape is on the 5 nm manufacturing grid.

GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "prboundary": (235, 4),
}

# RULES FROM THE KIT'S DESIGN RULE MANUAL
RULES = {
    "difftap.1": 150,     # diff or tap width
    "difftap.3": 270,     # diff or tap spacing
    "difftap.8": 180,     # nwell enclosure of p+ diff
    "difftap.9": 340,     # n+ diff to nwell
    "difftap.10": 180,    # nwell enclosure of n+ tap
    "difftap.11": 130,    # p+ tap to nwell
    "nwell.1": 840,       # nwell width
    "nwell.2a": 1270,     # nwell spacing
    "poly.1a": 150,       # poly width, also the shortest gate
    "poly.2": 210,        # poly spacing
    "poly.4": 75,         # poly to diff
    "poly.7": 250,        # diff extension past the gate
    "poly.8": 130,        # poly extension past diff
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.5a": 40,       # diff enclosure of licon
    "licon.5c": 60,       # diff enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.11": 55,       # licon on diff to gate
    "licon.14": 190,      # licon on poly to diff
    "licon.15": 100,      # npc enclosure of licon on poly
    "npc.1": 270,         # npc width
    "npc.2": 270,         # npc spacing
    "li.1": 170,          # li1 width
    "li.3": 170,          # li1 spacing
    "li.5": 80,           # li1 enclosure of licon, one direction
    "li.6": 56100,        # li1 area, nm2
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
    "m1.1": 140,          # met1 width
    "m1.2": 140,          # met1 spacing
    "m1.4": 30,           # met1 enclosure of mcon
    "m1.5": 60,           # met1 enclosure of mcon, one direction
    "m1.6": 83000,        # met1 area, nm2
    "via.1a": 150,        # via size
    "via.2": 170,         # via spacing
    "via.4a": 55,         # met1 enclosure of via
    "via.5a": 85,         # met1 enclosure of via, one direction
    "m2.1": 140,          # met2 width
    "m2.2": 140,          # met2 spacing
    "m2.4": 55,           # met2 enclosure of via
    "m2.5": 85,           # met2 enclosure of via, one direction
    "m2.6": 67600,        # met2 area, nm2
    "nsd.1": 380,         # implant width
    "nsd.2": 380,         # implant spacing
    "nsd.5a": 125,        # implant enclosure of diff
    "nsd.10b": 70110,     # n+ or p+ tap area, nm2 (psd.10b for p+)
    "licon.9": 110,       # licon on poly to psdm
    "lvtn.1a": 380,       # lvtn width
    "lvtn.2": 380,        # lvtn spacing
    "lvtn.4b": 180,       # lvtn enclosure of gate
    "lvtn.9": 380,        # lvtn to hvtp
    "hvtp.1": 380,        # hvtp width
    "hvtp.2": 380,        # hvtp spacing
    "hvtp.3": 180,        # hvtp enclosure of a pfet gate
    "hvtp.4": 180,        # hvtp to a pfet gate outside it
}

# The KLayout deck (sky130A_mr.drc) checks only hvtp.1 and hvtp.2. Magic's full rules take the
# hvt gate as the pfet gate under hvtp, so a gate that hvtp covers in part is two devices, and
# they ask for 0.36 um between an hvt gate and a standard-Vt pfet gate (hvtp.3 plus hvtp.4),
# and 0.74 um between an lvt gate and an hvt gate (lvtn.9 plus both enclosures).

# Spacing of each drawn layer to itself; copies that abut keep half of it inside their box
SPACING = {
    "diff": "difftap.3",
    "tap": "difftap.3",
    "poly": "poly.2",
    "licon1": "licon.2",
    "npc": "npc.2",
    "li1": "li.3",
    "mcon": "ct.2",
    "met1": "m1.2",
    "via": "via.2",
    "met2": "m2.2",
    "nsdm": "nsd.2",
    "psdm": "nsd.2",      # psd.2 is the same
    "lvtn": "lvtn.2",
    "hvtp": "hvtp.2",
}

# Implant and threshold layers, carried out to the box where copies abut. hvtp on a shared edge
# is still clear of a standard-Vt neighbour, whose gate lies at least 0.235 um inside its own box
# (poly.8 plus half of poly.2), over hvtp.4.
FILLED = ("nsdm", "psdm", "lvtn", "hvtp")

# Device models: channel kind, threshold layer and the rule for its enclosure of the gate
MODELS = {
    "nfet_01v8": {"kind": "n", "vt": None},
    "nfet_01v8_lvt": {"kind": "n", "vt": ("lvtn", "lvtn.4b")},
    "pfet_01v8": {"kind": "p", "vt": None},
    "pfet_01v8_hvt": {"kind": "p", "vt": ("hvtp", "hvtp.3")},
}
MIN_W = 420           # difftap.2
MIN_L = 150           # poly.1a

# TEMPLATE
SITE_W = 460
ROW_H = 5440
TRACK_Y = 340
TRACK_Y0 = 170
RAIL_W = 960
NWELL_Y = 2720
NWELL_EXT = 190


def exact_nm(value_um):
    """A length in um as integer nm, or None where it is no whole number of nm."""
    scaled = value_um * 1000
    whole = round(scaled)
    return whole if abs(scaled - whole) < 1e-6 else None


def um(value_nm):
    return value_nm / 1000.0
