"""Hand calculations that tests hold the tables and the benches against."""

import math

VCM = 1.2
CURRENT = 1e-3

# dpantenna model cards of diodes.lib: is, n, rs, ik, isr, m, vj
DIODES = {
    "dparea": (8.569e-20, 1.003, 1.728e5, 2.957e-7, 2.421e-19, 0.3171, 0.6628),
    "dpperim": (1.186e-20, 1.006, 1.577e6, 2.158e-8, 7.211e-18, 0.1512, 0.5241),
    "dpcorner": (6.965e-21, 1.0, 4.734e5, 1.19e-8, 0.0, 0.5, 0.7),
}
THERMAL = 1.38064852e-23 / 1.6021766208e-19 * 300.15


def bisect(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


def diode_current(model, area, vd):
    """ngspice's diode at tnom: diffusion and recombination currents, the knee, then gmin."""
    saturation, emission, _, knee, recombination, grading, potential = DIODES[model]
    current = saturation * area * math.expm1(vd / (emission * THERMAL))
    current += (recombination * area * math.expm1(vd / (2 * THERMAL))
                * ((1 - vd / potential) ** 2 + 0.005) ** (grading / 2))
    return current / (1 + math.sqrt(current / (knee * area))) + 1e-12 * vd


def branch_current(model, area, voltage):
    resistance = DIODES[model][2] / area
    vd = bisect(lambda vd: vd + diode_current(model, area, vd) * resistance - voltage, 0.0, voltage)
    return diode_current(model, area, vd)


def dpantenna_voltage(side_um, current):
    """Anode voltage of a square dpantenna of the given side carrying current, its cathode at 0."""
    # DEV_A = l*w/1p, DEV_P = (l+w)/0.5u, DEV_C = 4, in um
    areas = {"dparea": side_um * side_um, "dpperim": 2 * side_um / 0.5, "dpcorner": 4}
    return bisect(lambda v: sum(branch_current(m, a, v) for m, a in areas.items()) - current, 0.0, 20.0)


def square_law_voltage(v1, n1, v2, n2, n):
    """Source voltage of a PMOS clamp of n fingers, gate at VCM, from a square law through two clamps
    of n1 and n2 fingers whose source voltages are v1 and v2 at the same current."""
    # V = VCM + |Vth| + sqrt(2 I / (k n)), so V is straight in 1/sqrt(n)
    slope = (v1 - v2) / (1 / math.sqrt(n1) - 1 / math.sqrt(n2))
    threshold = v1 - VCM - slope / math.sqrt(n1)
    gain = 2 * CURRENT / slope ** 2
    return VCM + threshold + math.sqrt(2 * CURRENT / (gain * n))
