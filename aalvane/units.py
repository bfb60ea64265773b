"""Units: SPICE numbers, the unit suffixes of figure names and engineering prefixes."""

import math
import re

# SPICE scale suffixes, upper or lower case
SPICE_SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
DECIMAL = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER = re.compile(rf"^{DECIMAL}$")
SPICE_NUMBER = re.compile(rf"^\s*({DECIMAL})(meg|[tgkmunpfa])?\s*$", re.IGNORECASE)

# name suffix: SI unit, SI value of one named unit, printed unit
UNITS = {
    "fa": ("A", 1e-15, "fA"),
    "pa": ("A", 1e-12, "pA"),
    "na": ("A", 1e-9, "nA"),
    "ua": ("A", 1e-6, "µA"),
    "fc": ("C", 1e-15, "fC"),
    "pc": ("C", 1e-12, "pC"),
    "mv": ("V", 1e-3, "mV"),
    "v": ("V", 1.0, "V"),
    "ns": ("s", 1e-9, "ns"),
    "us": ("s", 1e-6, "µs"),
    "mhz": ("Hz", 1e6, "MHz"),
    "khz": ("Hz", 1e3, "kHz"),
    "ff": ("F", 1e-15, "fF"),
    "pf": ("F", 1e-12, "pF"),
    "um2": ("m²", 1e-12, "µm²"),
    "db": ("dB", 1.0, "dB"),
    "deg": ("deg", 1.0, "deg"),
    "pct": ("%", 1.0, "%"),
    "kohm": ("Ω", 1e3, "kΩ"),
}
FIGURE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*\.[A-Za-z][A-Za-z0-9_]*$")

# A prefix on m² would read as a prefix on the metre, so areas and the
# dimensionless units are printed without one.
PREFIXED = {"A", "C", "V", "s", "Hz", "F", "Ω"}
PREFIXES = {
    -18: "a", -15: "f", -12: "p", -9: "n", -6: "µ", -3: "m",
    0: "", 3: "k", 6: "M", 9: "G", 12: "T",
}


class UnitError(ValueError):
    pass


# SPICE numbers

def si_value(text, where, error=UnitError):
    """The SI value of a number or of SPICE text such as '2u', '100k' or '1.5meg'."""
    if isinstance(text, bool):
        raise error(f"{where}: not a number: {text!r}")
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        match = SPICE_NUMBER.match(str(text))
        if not match:
            raise error(f"{where}: not a number: {text!r}")
        value = float(match.group(1)) * SPICE_SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise error(f"{where}: not a finite number: {text!r}")
    return float(f"{value:.12g}")


# figure units

def unit_of(figure, error=UnitError):
    """Returns (SI unit, factor, printed unit) from the figure's name suffix."""
    if not isinstance(figure, str) or not FIGURE.match(figure):
        raise error(f"figure {figure!r}: not a name of the form BENCH.NAME")
    name = figure.split(".", 1)[1]
    if "_" not in name:
        raise error(f"figure {figure}: the name has no unit suffix")
    suffix = name.rsplit("_", 1)[1]
    if suffix not in UNITS:
        raise error(f"figure {figure}: unknown unit suffix '_{suffix}'")
    return UNITS[suffix]


def real(value, where, error=UnitError):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: not a finite number: {value!r}")
    return float(value)


def to_named(figure, value, error=UnitError):
    factor = unit_of(figure, error)[1]
    return float(f"{real(value, figure, error) / factor:.12g}")


def from_named(figure, value, error=UnitError):
    factor = unit_of(figure, error)[1]
    return float(f"{real(value, figure, error) * factor:.12g}")


def signoff_unit(figure, error=UnitError):
    """The unit as the limits file spells it in ASCII (uA, um2, kohm)."""
    return unit_of(figure, error)[2].replace("µ", "u").replace("²", "2").replace("Ω", "ohm")


# number formats

def significant(value):
    """Four significant digits, written out in full between 1e-3 and 1e6."""
    rounded = float(f"{value:.4g}")
    if rounded == 0:
        return "0"
    if 1e-3 <= abs(rounded) < 1e6:
        return f"{rounded:f}".rstrip("0").rstrip(".")
    return f"{rounded:.4g}"


def engineering(value, unit):
    if unit not in PREFIXED:
        return f"{significant(value)} {unit}"
    rounded = float(f"{value:.4g}")
    if rounded == 0:
        return f"0 {unit}"
    exponent = 3 * (int(f"{rounded:e}".split("e")[1]) // 3)
    exponent = min(max(exponent, min(PREFIXES)), max(PREFIXES))
    return f"{rounded / 10 ** exponent:.4g} {PREFIXES[exponent]}{unit}"


def readable(value, unit, slack=1e-9):
    """Six digits with a prefix up to giga, for messages; a second or more stays in seconds."""
    if value == 0:
        return f"0 {unit}"
    if unit == "s" and abs(value) >= 1:
        return f"{value:.6g} s"
    for exponent in range(9, min(PREFIXES) - 1, -3):
        scale = 10.0 ** exponent
        if abs(value) >= scale * (1 - slack):
            return f"{value / scale:.6g} {PREFIXES[exponent]}{unit}"
    return f"{value:.6g} {unit}"
