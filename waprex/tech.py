"""SG13G2 layers and the layout rules that the generators use.

Rule names and values are those of the kit's layout rules (KLayout deck and
its default rule table); distances are in um.
"""

KIT = "ihp-sg13g2"
GRID = 0.005

# block routing grid at the tech LEF's pitches: Metal2 tracks in x on the site boundaries, Metal1 tracks in y
SITE_PITCH = 0.48
METAL2_TRACK_PITCH = SITE_PITCH
METAL1_TRACK_PITCH = 0.42

# layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RULES = {
    # active
    "Act.a": 0.15,   # width
    "Act.b": 0.21,   # space
    "Act.d": 0.122,  # area
    # gate poly
    "Gat.a": 0.13,   # width
    "Gat.b": 0.18,   # space
    "Gat.c": 0.18,   # extension over Activ (end cap)
    "Gat.d": 0.07,   # space to Activ
    "Gat.e": 0.09,   # area
    # contact
    "Cnt.a": 0.16,   # size
    "Cnt.b": 0.18,   # space
    "Cnt.c": 0.07,   # Activ enclosure
    "Cnt.d": 0.07,   # GatPoly enclosure
    "Cnt.e": 0.14,   # contact on GatPoly space to Activ
    "Cnt.f": 0.11,   # contact on Activ space to GatPoly
    # metal 1
    "M1.a": 0.16,    # width
    "M1.b": 0.18,    # space
    "M1.c": 0.0,     # enclosure of Cont
    "M1.c1": 0.05,   # end-cap enclosure of Cont
    "M1.d": 0.09,    # area
    "M1.e": 0.22,    # space beside a line wider than 0.3 over a parallel run of 1.0
    # via 1
    "V1.a": 0.19,    # size
    "V1.b": 0.22,    # space
    "V1.b1": 0.29,   # space with three or more neighbours within 0.311
    "V1.c": 0.01,    # Metal1 enclosure
    "V1.c1": 0.05,   # Metal1 end-cap enclosure
    # metal 2
    "M2.a": 0.20,    # width (Mn.a)
    "M2.b": 0.21,    # space (Mn.b)
    "M2.c": 0.005,   # Via1 enclosure (Mn.c)
    "M2.c1": 0.05,   # Via1 end-cap enclosure (Mn.c1)
    "M2.d": 0.144,   # area (Mn.d)
    # wells and implant
    "NW.c": 0.31,    # NWell enclosure of P+ Activ
    "NW.d": 0.31,    # NWell space to N+ Activ
    "pSD.c": 0.18,   # pSD enclosure of P+ Activ in NWell
    "pSD.d": 0.18,   # pSD space to N+ Activ
    "pSD.i": 0.30,   # pSD enclosure of a PFET gate
    "pSD.j": 0.30,   # pSD space to an NFET gate
}

# block routing: a Via1 landing on a pin bar, and the spacing of a block Metal2 wire
LANDING_HALF_X = RULES["V1.a"] / 2 + RULES["V1.c"]
LANDING_HALF_Y = RULES["V1.a"] / 2 + RULES["V1.c1"]
M2_TRACK_CLEARANCE = RULES["M2.a"] / 2 + RULES["M2.b"]

# device models and their drawn limits
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MIN_W = 0.15
MIN_L = 0.13


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
