"""Sizing of the input pad protection from the request and the clamp tables."""

import math

from aalvane import junction, sheets
from aalvane.devices import LIMITS

VDD = 3.3

# the levels at which the clamp tables were swept
VCM = junction.VCM
CLAMP_CURRENT = junction.CURRENT

# every device of the cell stays within VDD + 10 % at the clamp bench's 1 mA
DEVICE_LIMIT = 1.1 * VDD
GUARD_LIMIT = 2.3

# Kept under the device limit for the extracted wiring and vias, which the schematic tables do not hold.
WIRING_MARGIN = 0.1

# a sum that is exactly at a bound in decimal can land one bit above it in floating point
ROUNDING = 1e-9

# A pad 1 V beyond a clamp's knee drives at most 1 mA, at the resistor's least sheet resistance (res_bcs).
EXCURSION = 1.0
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_HEAD = 35e-6        # Ohm m, each head's resistance times the width
RPPD_WIDENING = 6e-9     # the model's weff = w + 6 nm
# the kit's rppd PCell rates 0.6 mA for its least width of 0.5 um
RPPD_CURRENT_DENSITY = 0.6e-3 / 0.5e-6
# a head that holds a strap column and its via, and more than twice the current rating
RPPD_LEAST_WIDTH = 2e-6

GRID = 10e-9
# the least HV NMOS in the kit's range
PARK_SIZE = (LIMITS["sg13_hv_nmos"]["w"][0], LIMITS["sg13_hv_nmos"]["l"][0])

# follower compensation
GUARD_CAP = 1e-12        # the plan's 70 deg at 1 uA bias for the schematic ota; pad_mux sizes it for 60 deg

PORTS = ["PAD", "PROT", "GUARD", "PARK", "VCM", "VSS"]


class ProtectionError(ValueError):
    pass


def up_to_grid(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def rppd_resistance(width, length, sheet):
    """The kit's rppd at one sheet resistance: the body over its effective width and both heads."""
    return sheet * length / (width + RPPD_WIDENING) + 2 * RPPD_HEAD / width


def size_rppd(current=CLAMP_CURRENT, excursion=EXCURSION):
    """(width, length): wide enough for the current, long enough that the excursion drives no more."""
    width = max(RPPD_LEAST_WIDTH, up_to_grid(current / RPPD_CURRENT_DENSITY))
    target = excursion / current
    heads = 2 * RPPD_HEAD / width
    if target <= heads:
        raise ProtectionError(f"an rppd {width * 1e6:g} um wide has {heads:.0f} Ohm in its heads, above the {target:.0f} Ohm asked")
    length = max(0.5e-6, up_to_grid((target - heads) * (width + RPPD_WIDENING) / RPPD_SHEET["bcs"]))
    return width, length


def guard_fingers(table):
    """The least GUARD clamp that holds GUARD at GUARD_LIMIT with 1 mA at every corner."""
    return junction.least_size("guard_pmos", lambda _corner, value: value <= GUARD_LIMIT + ROUNDING, table)


def diode_side(table, fingers):
    """The least dpantenna that keeps PROT within the device limit above the clamped GUARD at every corner."""
    bound = DEVICE_LIMIT - WIRING_MARGIN

    def holds(corner, value):
        return junction.forward("guard_pmos", corner, fingers, table) + value <= bound + ROUNDING
    return junction.least_size("dpantenna", holds, table)


def clamp_width(table):
    """The least negative clamp, one finger, in um, that keeps the park switch and the dpantenna, whose far side is VCM, within
    the device limit while PROT is pulled below VSS."""
    bound = DEVICE_LIMIT - WIRING_MARGIN
    return junction.least_size("nmos_clamp", lambda _corner, value: VCM - value <= bound + ROUNDING, table)


def figures(table, guard, side, clamp, corner="tt"):
    """The clamp bench's figures at one corner from the tables."""
    guard_v = junction.forward("guard_pmos", corner, guard, table)
    prot_high = guard_v + junction.forward("dpantenna", corner, side, table)
    prot_low = junction.forward("nmos_clamp", corner, clamp, table)
    return {
        "guard_high_v": guard_v,
        "prot_high_v": prot_high,
        "prot_low_v": prot_low,
        "max_device_v": max(prot_high, VCM - prot_low),
        "max_device_parked_v": max(prot_high, VDD - prot_low),
    }


def diffusions(clamp):
    """The NMOS diffusions on PROT as (count, width in um): the negative clamp's two, and the park switch's drain."""
    return [(2, clamp), (1, PARK_SIZE[0] * 1e6)]


def leakage(leak_table, clamp, process="tt", temp=27.0):
    """Current into PROT at VCM in A: each NMOS diffusion on PROT at its width."""
    total = 0.0
    for count, width in diffusions(clamp):
        total += count * junction.leak_per_diffusion(process, temp, width, leak_table) * 1e-15
    return total


def size(sizing, branch_per_bias, table=junction.FORWARD_TABLE, leak_table=junction.LEAK_TABLE):
    """Adds the cell, its quantities and the clamp bench's predictions to the sizing. Each folded branch
    of the ota carries branch_per_bias times its IBIAS."""
    request = sizing.request
    try:
        guard = int(guard_fingers(table))
        side = diode_side(table, guard)
        clamp = clamp_width(table)
    except junction.JunctionError as error:
        raise ProtectionError(f"pad protection: {error}") from None
    rppd_w, rppd_l = size_rppd()
    side_m = side * 1e-6

    sizing.note("rppd_w", rppd_w, "m", "w = max(2 um, I_clamp/J_rppd), the kit's 0.6 mA per 0.5 um")
    sizing.note("rppd_l", rppd_l, "m", "R(bcs) = 1 V/1 mA")
    sizing.note("rppd_r", rppd_resistance(rppd_w, rppd_l, RPPD_SHEET["typ"]), "Ohm", "at res_typ")
    sizing.note("guard_clamp_fingers", guard, "", f"least with V(GUARD) <= {GUARD_LIMIT:g} V at 1 mA, every corner")
    sizing.note("diode_side", side_m, "m", f"least with V(PROT) <= {DEVICE_LIMIT - WIRING_MARGIN:.2f} V at 1 mA, every corner")
    sizing.note("clamp_w", clamp * 1e-6, "m", f"least with VCM - V(PROT) <= {DEVICE_LIMIT - WIRING_MARGIN:.2f} V at -1 mA, every corner")
    ibias_guard = sizing.note("ibias_guard", 2 * request.greatest_current / branch_per_bias, "A",
                              "each folded branch carries twice the greatest current")

    n, p = "sg13_hv_nmos", "sg13_hv_pmos"
    park_w, park_l = PARK_SIZE
    sizing.devices["pad_protection"] = {
        "ports": list(PORTS),
        "devices": [
            {"name": "RPAD", "kind": "rppd", "terminals": {"plus": "PAD", "minus": "PROT", "bulk": "VSS"},
             "w": rppd_w, "l": rppd_l, "fingers": 1, "multiplier": 1, "group": "series"},
            {"name": "DPOS", "kind": "dpantenna", "terminals": {"anode": "PROT", "cathode": "GUARD"},
             "w": side_m, "l": side_m, "fingers": 1, "multiplier": 1, "group": "clamps"},
            {"name": "MNEG", "kind": n, "terminals": {"d": "PROT", "g": "VSS", "s": "PROT", "b": "VSS"},
             "w": clamp * 1e-6, "l": junction.CLAMP_LENGTH * 1e-6, "fingers": 1, "multiplier": 1, "group": "clamps"},
            {"name": "MPARK", "kind": n, "terminals": {"d": "PROT", "g": "PARK", "s": "GUARD", "b": "VSS"},
             "w": park_w, "l": park_l, "fingers": 1, "multiplier": 1, "group": "park"},
            {"name": "MGUARD", "kind": p, "terminals": {"d": "VSS", "g": "VCM", "s": "GUARD", "b": "GUARD"},
             "w": guard * junction.GUARD_FINGER * 1e-6, "l": junction.GUARD_LENGTH * 1e-6, "fingers": guard, "multiplier": 1,
             "group": "guard"},
        ],
    }

    # predictions of the clamp bench
    at_tt = figures(table, guard, side, clamp)
    every = [figures(table, guard, side, clamp, corner) for corner in junction.CORNERS]
    worst = max(corner["max_device_v"] for corner in every)
    worst_parked = max(corner["max_device_parked_v"] for corner in every)
    leak = leakage(leak_table, clamp)
    table_note = "from the clamp tables, schematic devices at 1 mA"
    sizing.predictions += [
        sheets.Prediction("clamp.guard_high_v", "V(GUARD) = V_p(W_guard, 1 mA)", at_tt["guard_high_v"], "tt", table_note),
        sheets.Prediction("clamp.prot_high_v", "V(PROT) = V_p(W_guard, 1 mA) + V_d(A_diode, 1 mA)", at_tt["prot_high_v"], "tt", table_note),
        sheets.Prediction("clamp.prot_low_v", "V(PROT) = V_n(W_clamp, -1 mA)", at_tt["prot_low_v"], "tt", table_note),
        sheets.Prediction("clamp.max_device_v", "V_max = max(V_high(PROT), VCM - V_low(PROT))", worst,
                          "greatest of " + " ".join(junction.CORNERS), "PROT against VSS, or VCM against PROT"),
        sheets.Prediction("clamp.max_device_parked_v", "V_max = max(V_high(PROT), VDD - V_low(PROT))", worst_parked,
                          "greatest of " + " ".join(junction.CORNERS), "PARK at VDD against PROT below VSS"),
        sheets.Prediction("clamp.guard_error_mv", "V(GUARD) - VCM = Vos", 0.0, "tt",
                          "the follower's systematic offset is not in the laws, so Vos = 0"),
        sheets.Prediction("clamp.prot_leak_fa", "I_PROT = sum(n_i*I_j(W_i))", leak, "tt",
                          f"the clamp's two diffusions of {clamp:g} um and the park switch's drain, "
                          "from the junction table; the dpantenna at the follower's offset is left out"),
    ]
    sizing.fields.update({
        "ibias_guard": f"{ibias_guard:.6g}",
        "guard_cap_side": f"{math.sqrt(GUARD_CAP / 1.5e-3) * 1e6:.3f}u",
        "clamp_current": f"{CLAMP_CURRENT:g}",
    })
