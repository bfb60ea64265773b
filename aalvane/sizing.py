"""Sizes the integrator from a range request and writes its device list, prediction sheet and benches."""

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import numpy as np
import sympy
from scipy.optimize import brentq

from aalvane import devicetable, laws, protection, rate, sheets, tswitch
from aalvane.devices import LIMITS, check, cmim_capacitance, write_json
from aalvane.files import write_text
from aalvane.layout import placement
from aalvane.request import RequestError, read_request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT = os.path.join(ROOT, "tables", "tswitch_fit.yaml")
BENCHES = os.path.join(ROOT, "benches")

# operating conditions of the block
VDD = 3.3
VCM = 1.2
VREFL = 0.5
VREFH = 1.5
VREF = VREFH - VREFL
IBIAS = 10e-6
CL = 2e-12
TD = 50e-9

# event timing: the four short steps, and the share of the spacing an event may take
STEP_TIME = 5e-9
EVENT_SHARE = 0.8

# The bench's comparator: a divider from its output sets the hysteresis, at most a fifth of the
# settled step Qref/Cf, so a settled event always takes OUT back below the lower threshold.
DIVIDER_R1 = 100e3
RESISTOR_GRID = 10.0
HYSTERESIS_SHARE = 0.2

# output swing per event and comparator overshoot at 1 uA
SWING_PER_EVENT = 0.5
OVERSHOOT_LIMIT = 0.1

# cap_cmim unit
UNIT_SIDE = 8.11e-6

# gate capacitance of the HV devices: toxo and lov of the kit's PSP parameters
COX = 3.9 * 8.854e-12 / 7.4256e-9
OVERLAP = 63.866e-9

# bias: one IBIAS unit per reference branch, four in the tail and in each sink
TAIL_UNITS = 4
SINK_UNITS = 4

# The input pair stays in moderate inversion. Its gm/ID sets the least Cf through the gm1 rule.
PAIR_GM_ID = 15.0

# headroom left above Vdsat across the sinks and the PMOS mirror by the cascode gate diodes
CASCODE_MARGIN = 0.25

# finger width limit, under the latch-up reach of one tie row
FINGER_LIMIT = 10e-6
GRID = 10e-9

# OTA roles: device, length, gm/ID, |Vds| and |Vsb| of the table
ROLES = {
    "pair": ("sg13_hv_pmos", 1.0, None, 1.5, 1.0),
    "tail": ("sg13_hv_pmos", 2.0, 5.1, 0.5, 0.0),
    "sink": ("sg13_hv_nmos", 4.0, 6.9, 0.5, 0.0),
    "cascode_n": ("sg13_hv_nmos", 1.2, 11.6, 0.5, 0.0),
    "mirror": ("sg13_hv_pmos", 1.5, 7.3, 0.5, 0.0),
    "cascode_p": ("sg13_hv_pmos", 1.0, 9.6, 1.5, 0.0),
    "diode_n": ("sg13_hv_nmos", 4.0, None, 1.5, 0.0),
    "diode_p": ("sg13_hv_pmos", 4.0, None, 1.5, 0.0),
}

# T-switch: the fitted device, and the tie driver of the first cells
SWITCH_DEVICE = "sg13_hv_nmos"
SWITCH_WIDTHS = (1e-6, 16e-6)
DRIVER = {"pmos": (2e-6, 0.5e-6), "nmos": (1e-6, 0.5e-6)}

# The fit holds Ron at VCM. A bottom-plate switch at VREFH has 0.3 V less gate drive and more
# body effect, so we count it at twice its fitted Ron.
BOTTOM_RON_FACTOR = 2.0

# the specification's rows that the OTA must meet
GAIN_LIMIT_DB = 70.0
SUPPLY_LIMIT = 200e-6
OFFSET_LIMIT = 2e-3

RATE_CURRENTS = rate.CURRENTS
STRETCH_CURRENT = rate.STRETCH_CURRENT

PLACEHOLDER = re.compile(r"@([a-z][a-z0-9_]*)@")


class SizingError(ValueError):
    pass


@dataclass
class Quantity:
    name: str
    value: float
    unit: str
    rule: str


@dataclass
class Sizing:
    request: object
    quantities: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    predictions: list = field(default_factory=list)
    not_predicted: list = field(default_factory=list)
    fields: dict = field(default_factory=dict)

    def note(self, name, value, unit, rule):
        self.quantities.append(Quantity(name, float(value), unit, rule))
        return float(value)

    def value(self, name):
        return next(q.value for q in self.quantities if q.name == name)


def printed(form):
    """An equation of our own as sympy prints it."""
    left, right = form.split("=")
    return f"{left.strip()} = {sympy.sstr(sympy.sympify(right, locals=laws.LOCALS))}"


# sizes on the kit's grid

def on_grid(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def fingered(width, fingers=None):
    """Total width and finger count, every finger on the 10 nm grid and no wider than the limit."""
    fingers = fingers or max(1, math.ceil(width / FINGER_LIMIT - 1e-9))
    finger = on_grid(width / fingers)
    return round(finger * fingers, 12), fingers


def paired(width):
    """fingered, with an even finger count, so that a matched pair splits evenly over the placer's two rows."""
    width, fingers = fingered(width)
    if fingers % placement.ROWS:
        width, fingers = fingered(width, fingers + placement.ROWS - fingers % placement.ROWS)
    return width, fingers


def dummies(cell, devices, matched):
    """The dummies that the placement rule asks for the matched groups."""
    try:
        return placement.dummies(cell, devices, matched)
    except placement.PlacementError as error:
        raise SizingError(str(error)) from None


def mos(name, kind, terminals, width, length, fingers, group):
    return {"name": name, "kind": kind, "terminals": terminals, "w": width, "l": length,
            "fingers": fingers, "multiplier": 1, "group": group}


def series_stack(name, kind, terminals, width, length, fingers, group):
    """One long switch as devices in series under one gate, each no longer than the kit's PCell allows.

    The first device keeps the name and the drain, the last one the source, and the nets between them
    are NAME_S1, NAME_S2 and so on.
    """
    longest = LIMITS[kind]["l"][1]
    count = max(1, math.ceil(length / longest - 1e-9))
    each = on_grid(length / count)
    nodes = [terminals["d"]] + [f"{name}_S{index}" for index in range(1, count)] + [terminals["s"]]
    return [mos(name if index == 0 else f"{name}_{index + 1}", kind,
                {"d": nodes[index], "g": terminals["g"], "s": nodes[index + 1], "b": terminals["b"]},
                width, each, fingers, group)
            for index in range(count)]


def unit_capacitance():
    return cmim_capacitance(UNIT_SIDE, UNIT_SIDE)


# capacitors and thresholds

def size_capacitors(sizing, fit_gm1):
    request = sizing.request
    unit = sizing.note("c_unit", unit_capacitance(), "F", "CJ·w·l + CJSW·2(w + l) of the kit's cmim_core")

    # Qref: the largest whole number of units under Ileast·T that still meets 1 µA at the ceiling
    try:
        qref_top = laws.qref_rule(request.least_current, request.count_window, request.count_rate_ceiling)
    except laws.LawError as error:
        raise SizingError(str(error)) from None
    units = math.floor(qref_top / (unit * VREF) + 1e-9)
    least = laws.LINEAR_END / request.count_rate_ceiling
    if units < 1 or units * unit * VREF < least:
        raise SizingError(f"Qref: no whole number of {unit * 1e15:.2f} fF units gives a Qref between "
                          f"{least:.4g} C and Ileast·T = {qref_top:.4g} C")
    cref = sizing.note("cref", units * unit, "F", f"{units} units, the most with Cref·Vref ≤ Ileast·T")
    qref = sizing.note("qref", laws.REFERENCE_CHARGE.solve("Qref", Cref=cref, Vref=VREF), "C", "Qref = Cref·Vref")

    # Cf: the swing per event, the overshoot, and the least Cf that the pair's gm1 can serve
    swing = qref / SWING_PER_EVENT
    overshoot = laws.LINEAR_END * TD / OVERSHOOT_LIMIT
    served = float(laws.GM1_RULE.solve("Cf", gm1=fit_gm1, CL=CL, Vref=VREF))
    cf_least = max(swing, overshoot, served)
    cf_units = math.ceil(cf_least / unit - 1e-9)
    cf_units += cf_units % 2
    cf = sizing.note("cf", cf_units * unit, "F",
                     f"{cf_units} units, the fewest even count over Qref/{SWING_PER_EVENT} V, Ilin·Td/{OVERSHOOT_LIMIT} V "
                     f"and the Cf at which gm1 = {fit_gm1 * 1e6:.0f} µS meets the curvature budget; even, so that "
                     f"Cf's units stand in pairs about the array's centre")
    sizing.note("vth", laws.THRESHOLD.solve("Vth", Vcm=VCM, Qref=qref, Cf=cf, Td=TD), "V",
                "Vth = Vcm + Qref/Cf + Ilin·Td/Cf + margin")
    return units, cf_units


def size_comparator(sizing):
    """The divider and reference of the bench's hysteretic comparator, whose upper threshold is VTH."""
    qref, cf, vth = sizing.value("qref"), sizing.value("cf"), sizing.value("vth")
    step = qref / cf
    widest = HYSTERESIS_SHARE * step
    r2 = math.floor(DIVIDER_R1 * widest / (VDD - widest) / RESISTOR_GRID + 1e-9) * RESISTOR_GRID
    if r2 <= 0:
        raise SizingError(f"comparator: a hysteresis of at most {widest * 1e3:.3g} mV needs R2 under "
                          f"{RESISTOR_GRID:g} Ω beside R1 = {DIVIDER_R1 / 1e3:g} kΩ")
    sizing.note("r1", DIVIDER_R1, "Ω", "comparator divider, from the output to the reference input")
    sizing.note("r2", r2, "Ω", f"the largest on a {RESISTOR_GRID:g} Ω grid with UTP − LTP ≤ "
                f"{HYSTERESIS_SHARE:g}·Qref/Cf = {widest * 1e3:.3f} mV")
    reference = sizing.note("vref_cmp", laws.HYSTERESIS_UPPER.solve("Vth", UTP=vth, Vsatp=VDD, R1=DIVIDER_R1, R2=r2),
                            "V", "the comparator's reference, from UTP = Vth + (Vsatp − Vth)·R2/(R1 + R2) with UTP = VTH")
    sizing.note("utp", vth, "V", "upper threshold point, VTH")
    ltp = sizing.note("ltp", laws.HYSTERESIS_LOWER(Vth=reference, Vsatn=0.0, R1=DIVIDER_R1, R2=r2), "V",
                      "LTP = Vth + (Vsatn − Vth)·R2/(R1 + R2), Vsatn = 0")
    sizing.note("hysteresis", vth - ltp, "V", "UTP − LTP")


# OTA

def role_point(role, gm_id):
    device, length, _, vds, vsb = ROLES[role]
    return devicetable.lookup(device, "tt", length, vds, gm_id, vsb)


def actual(role, current, width):
    device, length, _, vds, vsb = ROLES[role]
    gm_id = devicetable.gm_id_at(device, "tt", length, vds, current / width, vsb)
    return gm_id, devicetable.lookup(device, "tt", length, vds, gm_id, vsb)


def gain_at(role, current, width, vds):
    """gm/gds at the device's own Vds, linear between the table's two Vds columns and held
    at the nearer one outside them. The body stays at the role's, because the NMOS tables
    hold no body column; so the NMOS cascode's gmb is left out."""
    device, length, _, _, vsb = ROLES[role]
    ratios = []
    for column in devicetable.DRAINS:
        gm_id = devicetable.gm_id_at(device, "tt", length, column, current / width, vsb)
        ratios.append(devicetable.lookup(device, "tt", length, column, gm_id, vsb).gm_gds)
    return float(np.interp(vds, devicetable.DRAINS, ratios))


def diode_gm_id(role, vgs):
    """The gm/ID at which a diode-connected device of this role sits at |Vgs|."""
    device, length, _, vds, vsb = ROLES[role]
    grid = np.array(devicetable.GM_ID, dtype=float)
    voltages = np.array([devicetable.lookup(device, "tt", length, vds, g, vsb).vgs for g in grid])
    if not voltages[-1] < vgs < voltages[0]:
        raise SizingError(f"{role}: a cascode bias of {vgs:.3f} V is outside what the table reaches "
                          f"({voltages[-1]:.3f} V to {voltages[0]:.3f} V)")
    return float(np.interp(vgs, voltages[::-1], grid[::-1]))


def width_for(role, current, gm_id):
    return current / role_point(role, gm_id).id_w


def check_ota(gain, supply, offset):
    """Refuses an OTA whose predicted gain, supply current or offset misses the specification's row."""
    for figure, value, limit, fits in (
        ("ac.gain_db", gain, GAIN_LIMIT_DB, gain >= GAIN_LIMIT_DB),
        ("dc.idd_ua", supply * 1e6, SUPPLY_LIMIT * 1e6, supply <= SUPPLY_LIMIT),
        ("dc.offset_mv", offset * 1e3, OFFSET_LIMIT * 1e3, offset <= OFFSET_LIMIT),
    ):
        if not fits:
            raise SizingError(f"{figure}: the sized OTA predicts {value:.4g} against the specification's {limit:g}")


def size_ota(sizing):
    tail = TAIL_UNITS * IBIAS
    branch = SINK_UNITS * IBIAS - tail / 2
    cf = sizing.value("cf")

    # input pair from the gm1 rule at half the tail
    gm1 = sizing.note("gm1", laws.GM1_RULE.solve("gm1", CL=CL, Cf=cf, Vref=VREF), "S",
                      "gm1 = Ilin·(1 + CL/Cf)/(budget·Vref)")
    pair_w, pair_fingers = paired(width_for("pair", tail / 2, gm1 / (tail / 2)))

    # mirror units and their multiples
    tail_unit, tail_fingers = fingered(width_for("tail", IBIAS, ROLES["tail"][2]))
    sink_unit, sink_fingers = fingered(width_for("sink", IBIAS, ROLES["sink"][2]))
    casn_w, casn_fingers = paired(width_for("cascode_n", branch, ROLES["cascode_n"][2]))
    mirror_w, mirror_fingers = paired(width_for("mirror", branch, ROLES["mirror"][2]))
    casp_w, casp_fingers = paired(width_for("cascode_p", branch, ROLES["cascode_p"][2]))

    # cascode gate diodes leave Vdsat plus the margin across the sinks and the mirror
    sink_gm_id, sink_point = actual("sink", SINK_UNITS * IBIAS, SINK_UNITS * sink_unit)
    mirror_gm_id, mirror_point = actual("mirror", branch, mirror_w)
    _, casn_point = actual("cascode_n", branch, casn_w)
    casp_gm_id, casp_point = actual("cascode_p", branch, casp_w)
    vcn = casn_point.vgs + sink_point.vdsat + CASCODE_MARGIN

    # MP6's source sits one mirror Vds below VDD, between the table's two body columns
    mirror_vds = mirror_point.vdsat + CASCODE_MARGIN
    device, casp_length, _, casp_vds, _ = ROLES["cascode_p"]
    raised = devicetable.lookup(device, "tt", casp_length, casp_vds, casp_gm_id, 1.0).vgs
    vcp = casp_point.vgs + (raised - casp_point.vgs) * mirror_vds + mirror_vds
    diode_n_w, _ = fingered(width_for("diode_n", IBIAS, diode_gm_id("diode_n", vcn)), 1)
    diode_p_w, _ = fingered(width_for("diode_p", IBIAS, diode_gm_id("diode_p", vcp)), 1)

    length = {role: ROLES[role][1] * 1e-6 for role in ROLES}
    p, n = "sg13_hv_pmos", "sg13_hv_nmos"
    devices = [
        # input pair and tail
        mos("MP1", p, {"d": "F1", "g": "INP", "s": "TAIL", "b": "VDD"}, pair_w, length["pair"], pair_fingers, "input_pair"),
        mos("MP2", p, {"d": "F2", "g": "INN", "s": "TAIL", "b": "VDD"}, pair_w, length["pair"], pair_fingers, "input_pair"),
        mos("MP0", p, {"d": "TAIL", "g": "VBP", "s": "VDD", "b": "VDD"}, TAIL_UNITS * tail_unit, length["tail"], TAIL_UNITS * tail_fingers, "tail"),

        # folding sinks and NMOS cascodes
        mos("MN1", n, {"d": "F1", "g": "IBIAS", "s": "VSS", "b": "VSS"}, SINK_UNITS * sink_unit, length["sink"], SINK_UNITS * sink_fingers, "sink"),
        mos("MN2", n, {"d": "F2", "g": "IBIAS", "s": "VSS", "b": "VSS"}, SINK_UNITS * sink_unit, length["sink"], SINK_UNITS * sink_fingers, "sink"),
        mos("MN3", n, {"d": "X1", "g": "VCN", "s": "F1", "b": "VSS"}, casn_w, length["cascode_n"], casn_fingers, "cascode_n"),
        mos("MN4", n, {"d": "OUT", "g": "VCN", "s": "F2", "b": "VSS"}, casn_w, length["cascode_n"], casn_fingers, "cascode_n"),

        # PMOS load, low-voltage cascode mirror
        mos("MP3", p, {"d": "P1", "g": "X1", "s": "VDD", "b": "VDD"}, mirror_w, length["mirror"], mirror_fingers, "load_mirror"),
        mos("MP4", p, {"d": "P2", "g": "X1", "s": "VDD", "b": "VDD"}, mirror_w, length["mirror"], mirror_fingers, "load_mirror"),
        mos("MP5", p, {"d": "X1", "g": "VCP", "s": "P1", "b": "VDD"}, casp_w, length["cascode_p"], casp_fingers, "cascode_p"),
        mos("MP6", p, {"d": "OUT", "g": "VCP", "s": "P2", "b": "VDD"}, casp_w, length["cascode_p"], casp_fingers, "cascode_p"),

        # bias from IBIAS, one unit in each branch
        mos("MNB1", n, {"d": "IBIAS", "g": "IBIAS", "s": "VSS", "b": "VSS"}, sink_unit, length["sink"], sink_fingers, "bias"),
        mos("MNB2", n, {"d": "VBP", "g": "IBIAS", "s": "VSS", "b": "VSS"}, sink_unit, length["sink"], sink_fingers, "bias"),
        mos("MNB3", n, {"d": "VCP", "g": "IBIAS", "s": "VSS", "b": "VSS"}, sink_unit, length["sink"], sink_fingers, "bias"),
        mos("MPB1", p, {"d": "VBP", "g": "VBP", "s": "VDD", "b": "VDD"}, tail_unit, length["tail"], tail_fingers, "tail"),
        mos("MPB2", p, {"d": "VCN", "g": "VBP", "s": "VDD", "b": "VDD"}, tail_unit, length["tail"], tail_fingers, "bias"),

        # cascode gate diodes
        mos("MNC", n, {"d": "VCN", "g": "VCN", "s": "VSS", "b": "VSS"}, diode_n_w, length["diode_n"], 1, "bias"),
        mos("MPC", p, {"d": "VCP", "g": "VCP", "s": "VDD", "b": "VDD"}, diode_p_w, length["diode_p"], 1, "bias"),
    ]
    # the pairs whose match sets the offset, in two-dimensional common centroid with their dummies; the
    # ratioed bias mirrors (MNB1 to MN1 and MN2, MPB1 to MP0) set bias currents only and are drawn whole
    matched = ["sink", "cascode_n", "load_mirror", "cascode_p", "input_pair"]
    devices += dummies("ota", devices, matched)
    sizing.devices["ota"] = {"ports": ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"], "devices": devices, "matched": matched}

    # small-signal figures at tt from the tables, each device's gm/gds at its own Vds with OUT at VCM
    pair_gm_id, pair_point = actual("pair", tail / 2, pair_w)
    gm_pair = pair_gm_id * tail / 2
    gm_sink = sink_gm_id * SINK_UNITS * IBIAS
    gm_mirror = mirror_gm_id * branch
    fold_v = sink_point.vdsat + CASCODE_MARGIN
    tail_v = VCM + pair_point.vgs
    own = {
        "sink": gain_at("sink", SINK_UNITS * IBIAS, SINK_UNITS * sink_unit, fold_v),
        "pair": gain_at("pair", tail / 2, pair_w, tail_v - fold_v),
        "cascode_n": gain_at("cascode_n", branch, casn_w, VCM - fold_v),
        "mirror": gain_at("mirror", branch, mirror_w, mirror_vds),
        "cascode_p": gain_at("cascode_p", branch, casp_w, VDD - mirror_vds - VCM),
    }
    fold = 1 / (gm_sink / own["sink"] + gm_pair / own["pair"])
    down = own["cascode_n"] * fold
    up = own["cascode_p"] * own["mirror"] / gm_mirror
    rout = down * up / (down + up)
    sizing.note("gm_pair", gm_pair, "S", "gm/ID of the drawn pair at half the tail, from the tt table")
    sizing.note("rout", rout, "Ω", "(gm·ro of MN4)·(ro of MN2 ∥ ro of MP2) ∥ (gm·ro of MP6)·(ro of MP4), "
                "each at its own Vds with OUT at VCM, no body effect")
    sizing.note("vcn", vcn, "V", "Vgs of MN4 + Vdsat of MN2 + margin")
    sizing.note("vcp", vcp, "V", "Vsg of MP6 + Vdsat of MP4 + margin")

    gain = 20 * math.log10(gm_pair * rout)
    supply = tail + 2 * branch + 3 * IBIAS
    offset = laws.OFFSET_SIGMA.solve(
        "sigma", gm_n=gm_sink, gm_m=gm_mirror, gm1=gm_pair,
        WLp=pair_w * length["pair"], WLn=SINK_UNITS * sink_unit * length["sink"], WLm=mirror_w * length["mirror"])
    ugf = gm_pair / (2 * math.pi * CL)
    cin = (2 / 3) * COX * pair_w * length["pair"] + 2 * COX * OVERLAP * pair_w
    sizing.note("cin", cin, "F", "(2/3)·Cox·W·L + 2·Cox·lov·W of MP2, its source held")

    check_ota(gain, supply, offset)

    sizing.predictions += [
        sheets.Prediction("ac.gain_db", printed("A0 = gm1*Rout"), gain, "tt"),
        sheets.Prediction("ac.ugf_mhz", printed("f_u = gm1/(2*pi*CL)"), ugf, "tt"),
        sheets.Prediction("dc.idd_ua", printed("Idd = Itail + 2*Ibranch + 3*IBIAS"), supply, "all",
                          "IBIAS itself comes from its own source"),
        sheets.Prediction("dc.offset_mv", laws.OFFSET_SIGMA.text(), offset, "tt, sigma of 40 samples"),
    ]
    return gm_pair


# switches

def ron_width(fit, target, length):
    """The least width whose fitted Ron is at most target, within the fitted widths."""
    low, high = SWITCH_WIDTHS

    def excess(log_width):
        return math.log10(tswitch.predict_ron(fit, SWITCH_DEVICE, 10 ** log_width, length) / target)

    if excess(math.log10(low)) <= 0:
        return low
    if excess(math.log10(high)) > 0:
        return None
    return on_grid(10 ** brentq(excess, math.log10(low), math.log10(high), xtol=1e-9))


def least_leaky(fit, target):
    """Leakage, width, length and Ron of the switch with the least inner leakage at 27 C and Ron ≤ target."""
    best = None
    for key in fit["devices"][SWITCH_DEVICE]["ron"]["by_length"]:
        length = float(key)
        width = ron_width(fit, target, length)
        if width is None:
            continue
        ron = tswitch.predict_ron(fit, SWITCH_DEVICE, width, length)
        leak = tswitch.predict_leakage(fit, SWITCH_DEVICE, "inner", 27, ron, length)
        if best is None or leak < best[0]:
            best = (leak, width, length, ron)
    return best


def recharge_length(fit, width, cref, settle):
    """The least length on the grid at which a switch of this width settles Cref in 7·Ron·Cref ≥ settle at tt."""
    lengths = sorted(float(key) for key in fit["devices"][SWITCH_DEVICE]["ron_typical"]["by_length"])

    def excess(log_length):
        ron = tswitch.predict_typical_ron(fit, SWITCH_DEVICE, width, 10 ** log_length)
        return math.log10(laws.RECHARGE_TAUS * ron * cref / settle)

    low, high = math.log10(lengths[0]), math.log10(lengths[-1])
    if excess(high) < 0:
        raise SizingError(f"no fitted length up to {lengths[-1] * 1e6:g} µm settles {cref * 1e15:.0f} fF "
                          f"as slowly as {settle * 1e9:.0f} ns at w = {width * 1e6:g} µm")
    if excess(low) >= 0:
        return lengths[0]
    return on_grid(10 ** brentq(excess, low, high, xtol=1e-12))


def size_switches(sizing, fit, gm1):
    request = sizing.request
    cref, qref, cf = sizing.value("cref"), sizing.value("qref"), sizing.value("cf")
    spacing = 1 / request.count_rate_ceiling

    # the OTA's part of the dump step
    cin = sizing.value("cin")
    tau0 = sizing.note("tau0", laws.LOOP_TIME_CONSTANT.solve("tau", CL=CL, Cf=cf, Cin=cin, gm1=gm1), "s",
                       "tau0 = (CL·Cf + CL·Cin + Cf·Cin)/(gm1·Cf)")
    sizing.note("tau_load", laws.loaded_time_constant(CL, cf, cin, request.input_load, gm1), "s",
                "the same with the request's input load added to Cin")
    islew = TAIL_UNITS * IBIAS
    ota_part = float(qref * (1 + CL / cf) / islew + 5 * tau0)

    # Ron budget of the dump path: bottom switch, then the two series devices of the T-switch
    settle = min(EVENT_SHARE * spacing - laws.EVENT_STEPS * STEP_TIME - ota_part, ota_part)
    if settle <= 0:
        raise SizingError(f"count_rate_ceiling: the OTA's part of the dump step ({ota_part * 1e9:.1f} ns) and "
                          f"{laws.EVENT_STEPS} steps of {STEP_TIME * 1e9:g} ns leave no time for the switches within "
                          f"{EVENT_SHARE:g}·1/ceiling = {EVENT_SHARE * spacing * 1e9:.1f} ns")
    path = settle / (laws.RECHARGE_TAUS * cref)
    target = path / (2 + BOTTOM_RON_FACTOR / 2)

    best = least_leaky(fit, target)
    if best is None:
        raise SizingError(f"T-switch: no fitted {SWITCH_DEVICE} reaches Ron ≤ {target:.0f} Ω within "
                          f"{SWITCH_WIDTHS[1] * 1e6:g} µm")
    leak, width, length, ron = best
    sizing.note("switch_w", width, "m", f"least inner leakage with Ron ≤ {target:.0f} Ω at ss, 85 °C")
    sizing.note("switch_l", length, "m", "the fitted length of least leakage")
    sizing.note("switch_ron", ron, "Ω", "the fit at ss, 85 °C")

    t_dump = sizing.note(
        "t_dump", laws.DUMP_STEP.solve("t_dump", Qref=qref, CL=CL, Cf=cf, Islew=islew, tau0=tau0,
                                       Ron=ron * (2 + BOTTOM_RON_FACTOR / 2), Cref=cref),
        "s", "t_dump = Qref·(1 + CL/Cf)/Islew + 5·tau0 + 7·Ron·Cref")
    try:
        event, _ = laws.event_spacing(t_dump, STEP_TIME, request.count_rate_ceiling)
        sizing.note("event", event, "s", f"t_dump + {laws.EVENT_STEPS}·{STEP_TIME * 1e9:g} ns")
        recharge_ron = ron + BOTTOM_RON_FACTOR * ron / 2
        settle_time, idle = laws.recharge(recharge_ron, cref, event, request.count_rate_ceiling)
    except laws.LawError as error:
        raise SizingError(str(error)) from None
    sizing.note("recharge", settle_time, "s", f"7·Ron·Cref of the tie and the low switch, within {idle * 1e9:.1f} ns idle")

    # how far the recharge switch MLOW is from a settling that fills the 1 uA event period
    strong_w, strong_fingers = fingered(2 * width)
    period = qref / RATE_CURRENTS[-1]
    mlow_ron = tswitch.predict_typical_ron(fit, SWITCH_DEVICE, strong_w, length)
    sizing.note("recharge_tt", laws.RECHARGE_TAUS * mlow_ron * cref, "s",
                f"7·Ron·Cref of MLOW alone at tt, 27 °C, against the 1 µA period of {period * 1e9:.0f} ns")
    sizing.note("slow_recharge_l", recharge_length(fit, strong_w, cref, period), "m",
                "the least MLOW length whose 7·Ron·Cref at tt exceeds the 1 µA period, the same width")

    tie_w, _ = fingered(max(SWITCH_WIDTHS[0], width / 2), 1)
    series_w, series_fingers = fingered(width)
    n, p = "sg13_hv_nmos", "sg13_hv_pmos"
    sizing.devices["tswitch"] = {"ports": ["A", "B", "VCM", "EN", "VDD", "VSS"], "devices": [
        # series pair and tie
        mos("MSA", n, {"d": "A", "g": "EN", "s": "MID", "b": "VSS"}, series_w, length, series_fingers, "series"),
        mos("MSB", n, {"d": "MID", "g": "EN", "s": "B", "b": "VSS"}, series_w, length, series_fingers, "series"),
        mos("MT", n, {"d": "MID", "g": "ENB", "s": "VCM", "b": "VSS"}, tie_w, length, 1, "tie"),

        # tie driver
        mos("MPI", p, {"d": "ENB", "g": "EN", "s": "VDD", "b": "VDD"}, *DRIVER["pmos"], 1, "driver"),
        mos("MNI", n, {"d": "ENB", "g": "EN", "s": "VSS", "b": "VSS"}, *DRIVER["nmos"], 1, "driver"),
    ]}
    # the middle node passes the reference charge on to IN, so the router keeps other nets off it
    sizing.devices["tswitch"]["quiet"] = ["MID"]
    return length, strong_w, strong_fingers, leak


# the whole block

def size_integrator(sizing, cref_units, cf_units, length, strong_w, strong_fingers):
    n, p = "sg13_hv_nmos", "sg13_hv_pmos"
    unit = {"kind": "cap_cmim", "w": UNIT_SIDE, "l": UNIT_SIDE, "fingers": 1}
    supplies = {"VDD": "VDD", "VSS": "VSS", "VCM": "VCM"}
    sizing.devices["integrator"] = {
        "ports": ["VDD", "VSS", "IBIAS", "IN", "OUT", "CAL_OUT", "VCM", "VREFL", "VREFH",
                  "RST", "INJ_TIE", "INJ_DUMP", "INJ_CAL", "INJ_HIGH"],
        "devices": [
            # feedback and reference capacitors, top plate first
            {"name": "CF", **unit, "terminals": {"plus": "IN", "minus": "OUT"}, "multiplier": cf_units, "group": "capacitors"},
            {"name": "CREF", **unit, "terminals": {"plus": "TOP", "minus": "BOTTOM"}, "multiplier": cref_units, "group": "capacitors"},

            # top-plate tie and bottom-plate switches
            mos("MTIE", n, {"d": "TOP", "g": "INJ_TIE", "s": "VCM", "b": "VSS"}, strong_w, length, strong_fingers, "injector"),
            *series_stack("MLOW", n, {"d": "BOTTOM", "g": "HIGH_B", "s": "VREFL", "b": "VSS"}, strong_w, length, strong_fingers, "injector"),
            mos("MHIGH", n, {"d": "BOTTOM", "g": "INJ_HIGH", "s": "VREFH", "b": "VSS"}, strong_w, length, strong_fingers, "injector"),

            # complement of INJ_HIGH
            mos("MPH", p, {"d": "HIGH_B", "g": "INJ_HIGH", "s": "VDD", "b": "VDD"}, *DRIVER["pmos"], 1, "driver"),
            mos("MNH", n, {"d": "HIGH_B", "g": "INJ_HIGH", "s": "VSS", "b": "VSS"}, *DRIVER["nmos"], 1, "driver"),
        ],
        "instances": [
            {"name": "ota", "cell": "ota", "nets": {"INP": "VCM", "INN": "IN", "OUT": "OUT", "IBIAS": "IBIAS", "VDD": "VDD", "VSS": "VSS"}},
            {"name": "reset", "cell": "tswitch", "nets": {"A": "OUT", "B": "IN", "EN": "RST", **supplies}},
            {"name": "dump", "cell": "tswitch", "nets": {"A": "TOP", "B": "IN", "EN": "INJ_DUMP", **supplies}},
            {"name": "cal", "cell": "tswitch", "nets": {"A": "TOP", "B": "CAL_OUT", "EN": "INJ_CAL", **supplies}},
        ],
    }
    # Cref's units at the array's centre and Cf's about them, in a ring of dummy units
    integrator = sizing.devices["integrator"]
    integrator["matched"] = ["capacitors"]
    integrator["quiet"] = ["TOP"]
    integrator["devices"] += dummies("integrator", integrator["devices"], integrator["matched"])
    for instance in sizing.devices["integrator"]["instances"]:
        order = sizing.devices[instance["cell"]]["ports"]
        instance["nets"] = {port: instance["nets"][port] for port in order}


def predict_block(sizing, leak_27, fit, length, gm1):
    qref, cf = sizing.value("qref"), sizing.value("cf")
    ron = sizing.value("switch_ron")
    leak_85 = tswitch.predict_leakage(fit, SWITCH_DEVICE, "inner", 85, ron, length)

    # Count rates of the unloaded bench. The OTA's systematic offset is not in the laws, so Vos = 0.
    request = sizing.request
    cref = sizing.value("cref")
    ceiling = request.count_rate_ceiling

    def rates(currents):
        return laws.count_rate(np.array(currents), cref, VREF, 0.0, CL, cf, gm1, ceiling)

    linearity = laws.line_fit(RATE_CURRENTS, rates(RATE_CURRENTS)).worst_pct
    stretch = laws.line_fit(RATE_CURRENTS + (STRETCH_CURRENT,), rates(RATE_CURRENTS + (STRETCH_CURRENT,))).worst_pct
    noload = laws.event_charge(RATE_CURRENTS[-1], cref, VREF, 0.0, CL, cf, gm1)
    first = cf * (sizing.value("vth") - VCM) / RATE_CURRENTS[0] + sizing.value("tau_load")
    rate_law = printed("rate = I/(Cref*(Vref - Vos + e))")
    unmodelled = ("counts neither the charge that the tie and dump switches release nor the wiring "
                  "capacitance between TOP and BOTTOM, because the tool has no layout or channel-charge model")
    sizing.predictions += [
        sheets.Prediction("leak.sum_leak_fa", printed("I_leak = 2*I_inner(Ron, L)"), 2 * leak_27, "greatest of tt ss ff sf fs",
                          "inner devices of the reset and dump T-switches, from the fit"),
        sheets.Prediction("leak.sum_leak_fa", printed("I_leak = 2*I_inner(Ron, L)"), 2 * leak_85, "greatest of tt ss ff sf fs at temp=85",
                          "the stretch row"),
        sheets.Prediction("rate.qref_fc", printed("Qref = Cref*(Vref - Vos)"), qref, "tt",
                          f"1/slope of the loaded sweep's line, Vos = 0; {unmodelled}"),
        sheets.Prediction("rate.qref_noload_fc", laws.EVENT_CHARGE.text(), noload, "tt",
                          f"I/rate at 1 uA without the load, Vos = 0; {unmodelled}"),
        sheets.Prediction("rate.linearity_pct", rate_law, linearity, "tt",
                          "relative-weighted line, 10 nA to 1 uA, unloaded rates"),
        sheets.Prediction("rate.linearity_2u6_pct", rate_law, stretch, "tt",
                          "relative-weighted line, 10 nA to 2.6 uA, the rate held at the ceiling above it"),
        sheets.Prediction("rate.first_event_us", printed("t_first = Cf*(Vth - Vcm)/I + tau_load"), first, "tt",
                          "from the join to the first event at 10 nA with the load"),
        sheets.Prediction("rate.least_spacing_ns", printed("t_least = 1/f_ceil"), 1 / ceiling, "tt",
                          "least time between two event starts over every run"),
    ]
    sizing.not_predicted += [
        ("rate.linearity_load_pct", "the ripple on IN at the end of the dump sets the loaded sweep, and no law "
                                    "of the tool holds it within 20 %"),
        ("loop.pm_deg", "the device tables hold no capacitances, so the non-dominant poles are not predicted"),
        ("leak.clamp_vds_mv", "the tie holds the middle node at VCM, so the predicted Vds is the offset of the "
                              "leakage bench's forced IN, zero in the laws"),
        ("cal.ratio_error_pct", "the input mux and the calibration bench are not built yet"),
        ("padleak.leak_fa", "the pad_mux cell and its padleak bench are not built yet"),
        ("integrator.area_um2", "the tool has no area model of the placement yet"),
    ]


def size(request, fit=None):
    fit = fit or tswitch.read_fit(FIT)
    sizing = Sizing(request)
    tail = TAIL_UNITS * IBIAS
    cref_units, cf_units = size_capacitors(sizing, PAIR_GM_ID * tail / 2)
    size_comparator(sizing)
    gm1 = size_ota(sizing)
    length, strong_w, strong_fingers, leak = size_switches(sizing, fit, gm1)
    size_integrator(sizing, cref_units, cf_units, length, strong_w, strong_fingers)
    predict_block(sizing, leak, fit, length, gm1)
    sizing.fields = {
        "input_load": f"{request.input_load:.6g}",
        "cload": f"{CL:.6g}",
        "vth": f"{sizing.value('vth'):.6g}",
        "vcm": f"{VCM:g}",
        "vrefl": f"{VREFL:g}",
        "vrefh": f"{VREFH:g}",
        "ibias": f"{IBIAS:.6g}",
        "utp": f"{sizing.value('utp'):.6g}",
        "ltp": f"{sizing.value('ltp'):.6g}",
        "td": f"{TD:.6g}",
        "spacing": f"{1 / request.count_rate_ceiling:.6g}",
        "step": f"{STEP_TIME:.6g}",
        "t_dump": f"{sizing.value('t_dump'):.6g}",
        "qref": f"{sizing.value('qref'):.6g}",
        "cf": f"{sizing.value('cf'):.6g}",
        "cin": f"{sizing.value('cin'):.6g}",
        "tau_load": f"{sizing.value('tau_load'):.6g}",
    }
    protection.size(sizing, SINK_UNITS - TAIL_UNITS / 2)
    return sizing


# outputs

def fill(text, fields, where):
    """Fills @name@ fields of a bench template; an unknown field is refused."""
    def value(match):
        name = match.group(1)
        if name not in fields:
            raise SizingError(f"{where}: unknown template field @{name}@")
        return fields[name]
    return PLACEHOLDER.sub(value, text)


def device_list(sizing, source):
    data = {"kit": "ihp-sg13g2", "cells": sizing.devices}
    checked = check(data, source)
    return {**checked, "variant": sizing.request.name, "source": source}


def sizes_report(sizing):
    lines = [f"# Sizes of {sizing.request.name}", "", "Written by aalvane.sizing.", "",
             "| Quantity | Value | Unit | Rule |", "|---|---|---|---|"]
    for quantity in sizing.quantities:
        lines.append(f"| {quantity.name} | {quantity.value:.4g} | {quantity.unit} | {quantity.rule} |")
    return "\n".join(lines) + "\n"


def write(sizing, source, folder):
    """Writes every output into a staging folder beside the target, then moves it into place."""
    parent = os.path.dirname(os.path.abspath(folder))
    os.makedirs(parent, exist_ok=True)
    staging = tempfile.mkdtemp(dir=parent, prefix=".sizing")
    try:
        write_json(device_list(sizing, source), os.path.join(staging, "devices.json"))
        sheets.write_prediction(staging, sizing.request.name, sizing.predictions, sizing.not_predicted)
        write_text(os.path.join(staging, "sizes.md"), sizes_report(sizing))
        os.makedirs(os.path.join(staging, "benches"))
        for name in sorted(os.listdir(BENCHES)):
            if name.endswith(".sp"):
                with open(os.path.join(BENCHES, name)) as handle:
                    text = fill(handle.read(), sizing.fields, f"benches/{name}")
                write_text(os.path.join(staging, "benches", name), text)

        # keep what other steps built in the folder, replace only ours
        os.makedirs(folder, exist_ok=True)
        for name in os.listdir(staging):
            target = os.path.join(folder, name)
            if os.path.isdir(target) and not os.path.islink(target):
                shutil.rmtree(target)
            os.replace(os.path.join(staging, name), target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the integrator from a range request.")
    parser.add_argument("request")
    parser.add_argument("folder", help="build/VARIANT")
    args = parser.parse_args(argv)
    try:
        request = read_request(args.request)
        sizing = size(request)
        write(sizing, args.request, args.folder)
    except (RequestError, SizingError, laws.LawError, tswitch.FitError, devicetable.TableError,
            protection.ProtectionError) as error:
        print(f"aalvane.sizing: {error}", file=sys.stderr)
        return 2
    print(f"{request.name}: Qref {sizing.value('qref') * 1e15:.1f} fC, Cf {sizing.value('cf') * 1e12:.3f} pF, "
          f"VTH {sizing.value('vth'):.4f} V, gm1 {sizing.value('gm1') * 1e6:.1f} µS, "
          f"T-switch {sizing.value('switch_w') * 1e6:.2f}/{sizing.value('switch_l') * 1e6:.2f} µm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
