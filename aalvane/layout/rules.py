"""Layers and the spacings the generator draws with, in um."""

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001

# GDS keeps only numbered properties, so the device name goes under attribute 1
DEVICE_PROPERTY = 1

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
WELL_KINDS = {"sg13_hv_pmos"}
CAPACITORS = {"cap_cmim": "cmim"}

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4_pin": (50, 2),
    "metal4_text": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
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

    # straps and the routing grid: strap columns along x, tracks along y
    "strap": 0.20,
    "strap_endcap": 0.10,
    "column": 0.46,
    "track": 0.30,
    "track_pitch": 0.60,

    # wells, taps and oxide
    "oxide_margin": 0.40,
    "tap_space": 0.60,
    "tap_height": 1.00,  # an ntap1 any narrower fails NBL.a
    "well_space": 3.50,  # wells on different nets, NBL.c asks 3.2
    "well_tap_enclosure": 0.24,
    "band_space": 3.00,  # a band's upper row to the next band's lower row, n-well included

    # The router's wires: width across and reach past the last node along. A via takes the 0.05 um that
    # V1.c1 and Vn.c1 ask on two opposite sides from the width on Metal1 and Metal3 and from the reach on
    # Metal2 and Metal4, so wires on neighbouring nodes keep M1.b and Mn.b whichever way they end.
    "wire_metal1": 0.29,
    "reach_metal1": 0.105,
    "wire_metal2": 0.20,
    "reach_metal2": 0.145,
    "wire_metal3": 0.30,
    "reach_metal3": 0.105,
    "wire_metal4": 0.20,
    "reach_metal4": 0.145,
    "obstacle_space": 0.25,  # kept from a drawn shape of another net, above M1.b, Mn.b and Mn.e

    # guard ring: a 1 um ptap1 strip, as the body ties; 1.2 um from any row keeps NW.f1 (0.62) and TGO.c (0.34)
    "ring": 1.00,
    "ring_space": 1.20,
    "ring_cont_enclosure": 0.07,  # Cnt.c, as the kit's ptap1 draws it
    "psd_enclosure": 0.03,  # pSD.c1
    "ring_room": 2.00,  # inside the ring, right of the rows, for the summing node's way up to Metal4
    "summing_pin": 1.80,  # the summing node's pin on Metal4, above the centre of the ring's upper side

    # diodes and resistors beside the rows: the kit's ntap1 insets its Metal1 0.08 um, and a cathode strip
    # 2 um wide leaves a strap column over it
    "diode_metal_widening": 0.05,
    "diode_tap": 2.00,
    "diode_tap_space": 1.00,
    "diode_well": 0.31,  # NW.c, as the kit's dpantenna draws it
    "tap_metal_inset": 0.08,
    "part_drop": 1.00,
    "bus_least": 0.60,  # a Metal3 bus of one strap, long enough for M3.d

    # one tie row must reach every finger end, kept under the kit's 20 um of LU.a and LU.b
    "latchup_reach": 19.0,

    # finger width and length, which the PCells would snap in silence
    "size_grid": 0.01,

    # MIM units, their plates and the kit's limits on one unit
    "unit_gap": 1.20,  # MIM.b asks 0.6; the plates' Metal5 margins of MIM.c (0.6 each) meet in the gap
    "topmetal": 1.64,
    "topmetal_space": 1.64,
    "plate_join": 2.00,
    "mim_area_least": 1.30,  # um2, MIM.f
    "mim_area_most": 5625.0,  # um2, MIM.g

    # one array of matched units: different plates keep the 0.6 of M5.f between their Metal5 margins of MIM.c,
    # and a Via4 at the middle of a gap stays 0.85 off the MIMs
    "array_gap": 1.90,
    "mim_enclosure": 0.60,
    "topvia2": 0.90,
    "topmetal2": 2.00,
    "port_drop": 3.00,  # a bottom plate's link below its top plate's, so the islands at the risers stay apart
    "port_wire": 0.50,
    "pad": 2.00,

    # links from the arrays to the channel
    "topvia": 0.42,
    "riser_pitch": 1.20,
    "array_clearance": 3.00,
    "riser_to_plate": 3.00,  # also keeps Via4 more than the 0.81 of MIM.i off a MIM
    "array_space": 3.00,
    "island": 1.00,
    "link": 1.00,
}


def nm(value):
    """um to database units, on the 5 nm drawing grid."""
    return int(round(value / DBU / 5.0)) * 5


def rule(name):
    return nm(RULES[name])
