"""Layers and the spacings the generator draws with, in um."""

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001

# GDS keeps only numbered properties, so the device name goes under attribute 1
DEVICE_PROPERTY = 1

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
WELL_KINDS = {"sg13_hv_pmos"}

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "thick_oxide": (44, 0),
}

RULES = {
    # kit minimums drawn exactly
    "cont": 0.16,
    "cont_space": 0.18,
    "poly_cont_enclosure": 0.07,
    "via": 0.19,

    # device wiring
    "bar": 0.30,
    "bar_space": 0.30,
    "bar_overhang": 0.30,
    "via_end_margin": 0.20,
    "device_space": 1.00,

    # straps and tracks
    "strap": 0.20,
    "strap_endcap": 0.10,
    "column": 0.46,
    "track": 0.30,
    "track_pitch": 0.60,
    "track_overhang": 0.25,
    "track_least": 1.00,
    "channel_margin": 1.20,

    # wells, taps and oxide
    "oxide_margin": 0.40,
    "tap_space": 0.60,
    "tap_height": 1.00,  # an ntap1 any narrower fails NBL.a
    "well_space": 3.50,  # wells on different nets, NBL.c asks 3.2
    "well_tap_enclosure": 0.24,

    # one tie row must reach every finger end, kept under the kit's 20 um of LU.a and LU.b
    "latchup_reach": 19.0,

    # finger width and length, which the PCells would snap in silence
    "size_grid": 0.01,
}


def nm(value):
    """um to database units, on the 5 nm drawing grid."""
    return int(round(value / DBU / 5.0)) * 5


def rule(name):
    return nm(RULES[name])
