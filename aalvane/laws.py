"""The sizing laws of the front end, each a sympy equation that can be solved for any of its symbols."""

import collections

import numpy as np
import sympy

PAPER = "Comparative Analysis of Ultra-Low Current Measurement Topologies"
PLAN = "own sizing rule"

# kit mismatch per device, V·m
AP = 4.5e-9
AN = 7e-9

# the specification's linearity end and the curvature budgeted there
LINEAR_END = 1e-6
CURVATURE_BUDGET = 0.005

VTH_MARGIN = 0.025
EVENT_STEPS = 4
RECHARGE_TAUS = 7

# named constants that the forms carry as symbols
CONSTANTS = {
    name: sympy.Rational(repr(value))
    for name, value in (("Ap", AP), ("An", AN), ("Ilin", LINEAR_END), ("budget", CURVATURE_BUDGET), ("margin", VTH_MARGIN))
}

# unit and sign of every symbol
SYMBOLS = {
    "I": ("A", "positive"),
    "N": ("", "positive"),
    "Cf": ("F", "positive"),
    "Vth": ("V", "positive"),
    "Vcm": ("V", "positive"),
    "T": ("s", "positive"),
    "Trst": ("s", "positive"),
    "t": ("s", "positive"),
    "Ron": ("Ω", "positive"),
    "Vinit": ("V", "positive"),
    "Vt": ("V", "positive"),
    "Vth1": ("V", "positive"),
    "Vth2": ("V", "positive"),
    "t1": ("s", "any"),
    "t2": ("s", "any"),
    "Qref": ("C", "positive"),
    "Q": ("C", "positive"),
    "Cref": ("F", "positive"),
    "Vref": ("V", "positive"),
    "Vos": ("V", "any"),
    "UTP": ("V", "any"),
    "LTP": ("V", "any"),
    "Vsatp": ("V", "any"),
    "Vsatn": ("V", "any"),
    "R1": ("Ω", "positive"),
    "R2": ("Ω", "positive"),
    "dV": ("V", "positive"),
    "dt": ("s", "positive"),
    "Imin": ("A", "positive"),
    "Ileak": ("A", "positive"),
    "Td": ("s", "positive"),
    "Imax": ("A", "positive"),
    "Ron1": ("Ω", "positive"),
    "Ron2": ("Ω", "positive"),
    "Ileast": ("A", "positive"),
    "ceiling": ("Hz", "positive"),
    "e": ("V", "any"),
    "CL": ("F", "nonnegative"),
    "Cin": ("F", "nonnegative"),
    "gm1": ("S", "positive"),
    "tau": ("s", "positive"),
    "tau0": ("s", "positive"),
    "t_dump": ("s", "positive"),
    "Islew": ("A", "positive"),
    "sigma": ("V", "positive"),
    "gm_n": ("S", "positive"),
    "gm_m": ("S", "positive"),
    "WLp": ("m²", "positive"),
    "WLn": ("m²", "positive"),
    "WLm": ("m²", "positive"),
    "shortfall": ("", "nonnegative"),
}

SIGN_WORDS = {"positive": "positive", "nonnegative": "zero or positive"}

# limits closer than this, relative to the larger side, count as equal
EDGE = 1e-12

LOCALS = {name: sympy.Symbol(name, real=True) for name in list(SYMBOLS) + list(CONSTANTS)}
NUMBERS = {LOCALS[name]: value for name, value in CONSTANTS.items()}


class LawError(ValueError):
    pass


def pretty(expression):
    return str(expression).replace("**", "^").replace("*", "·")


def show(value, unit=""):
    value = np.asarray(value)
    text = f"{value.item():.6g}" if value.size == 1 else np.array2string(value, precision=6)
    return f"{text} {unit}".rstrip()


def number(name, value, sign="positive", where=""):
    """Checks one input and returns it as a float or a float array."""
    prefix = f"{where}: " if where else ""
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise LawError(f"{prefix}{name} must be a number, not {value!r}")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise LawError(f"{prefix}{name} must be a number, not {value!r}") from None
    if not np.all(np.isfinite(array)):
        raise LawError(f"{prefix}{name} must be a finite number, not {value!r}")
    unit = SYMBOLS.get(name, ("", ""))[0]
    if sign == "positive" and np.any(array <= 0):
        raise LawError(f"{prefix}{name} = {show(array, unit)} must be positive")
    if sign == "nonnegative" and np.any(array < 0):
        raise LawError(f"{prefix}{name} = {show(array, unit)} must be zero or positive")
    return float(array) if array.ndim == 0 else array


def violations(difference, left, right, strict):
    scale = np.maximum(np.abs(left), np.abs(right))
    if strict:
        return ~(difference > EDGE * scale)
    return ~(difference >= -EDGE * scale)


class Limit:
    """A relation between symbols of a law, such as T > N·Trst."""

    def __init__(self, left, relation, right, unit="", note=""):
        self.left = sympy.sympify(left, locals=LOCALS).subs(NUMBERS)
        self.right = sympy.sympify(right, locals=LOCALS).subs(NUMBERS)
        self.left_text = pretty(sympy.sympify(left, locals=LOCALS))
        self.right_text = pretty(sympy.sympify(right, locals=LOCALS))
        self.strict = {">": True, ">=": False}[relation]
        self.unit = unit
        self.note = note
        self.names = sorted(str(s) for s in (self.left - self.right).free_symbols)
        arguments = [LOCALS[name] for name in self.names]
        self.left_function = sympy.lambdify(arguments, self.left, "numpy")
        self.right_function = sympy.lambdify(arguments, self.right, "numpy")

    def failures(self, values):
        """Returns a mask of the entries that break the limit, and the two sides."""
        arguments = [values[name] for name in self.names]
        with np.errstate(all="ignore"):
            left = np.asarray(self.left_function(*arguments), dtype=float)
            right = np.asarray(self.right_function(*arguments), dtype=float)
        left, right = np.broadcast_arrays(left, right)
        return violations(left - right, left, right, self.strict), left, right

    def message(self, left, right, mask):
        mask = np.atleast_1d(mask)
        index = np.flatnonzero(mask)[0]
        left_value = np.broadcast_to(left, mask.shape).flat[index]
        right_value = np.broadcast_to(right, mask.shape).flat[index]
        words = "greater than" if self.strict else "at least"
        text = (f"{self.left_text} = {show(left_value, self.unit)} must be {words} "
                f"{self.right_text} = {show(right_value, self.unit)}")
        return text + (f", {self.note}" if self.note else "")


class Law:
    """One law: its equation, a numpy function of its natural form and a solver for each symbol."""

    def __init__(self, name, label, form, limits=()):
        left, right = form.split("=")
        self.name = name
        self.label = label
        self.form = form
        self.target = left.strip()
        self.equation = sympy.Eq(LOCALS[self.target], sympy.sympify(right, locals=LOCALS))
        self.constants = {str(s): CONSTANTS[str(s)] for s in self.equation.free_symbols if str(s) in CONSTANTS}
        self.numeric = self.equation.subs(NUMBERS)
        names = sorted(str(s) for s in self.numeric.free_symbols if str(s) != self.target)
        self.symbols = (self.target,) + tuple(names)
        self.inputs = tuple(names)
        self.function = sympy.lambdify([LOCALS[n] for n in names], self.numeric.rhs, "numpy")
        self.limits = tuple(limits)
        self.parameters = tuple(sorted({n for limit in self.limits for n in limit.names} - set(self.symbols)))
        self.solved = {}

    def __repr__(self):
        return f"<Law {self.name}: {self.form}>"

    def text(self):
        """The equation as sympy prints it."""
        return f"{self.target} = {sympy.sstr(self.equation.rhs)}"

    def __call__(self, **values):
        return self.solve(self.target, **values)

    def roots(self, unknown):
        """Sympy's roots for one symbol, lambdified once and kept."""
        if unknown not in self.solved:
            symbol = LOCALS[unknown]
            found = sympy.solve(self.numeric, symbol)
            if not found:
                raise LawError(f"{self.name}: sympy finds no closed form for {unknown}")
            others = [LOCALS[n] for n in self.symbols if n != unknown]
            functions = [sympy.lambdify(others, root, "numpy") for root in found]
            self.solved[unknown] = (found, functions)
        return self.solved[unknown]

    def check(self, values, where):
        for limit in self.limits:
            if all(name in values for name in limit.names):
                mask, left, right = limit.failures(values)
                if np.any(mask):
                    raise LawError(f"{where}: {limit.message(left, right, mask)}")

    def solve(self, unknown, **values):
        """Solves for one symbol from the others, checking signs and limits on both sides."""
        known = self.symbols + self.parameters
        if unknown in self.parameters:
            raise LawError(f"{self.name}: {unknown} enters only a limit, so it can't be solved for")
        if unknown not in self.symbols:
            raise LawError(f"{self.name}: no symbol {unknown!r} (symbols: {', '.join(known)})")
        given = set(values)
        wanted = set(known) - {unknown}
        strangers = sorted(given - set(known))
        if strangers:
            raise LawError(f"{self.name}: no symbol {strangers[0]!r} (symbols: {', '.join(known)})")
        if unknown in given:
            raise LawError(f"{self.name}: {unknown} is the unknown and can't be given as well")
        missing = sorted(wanted - given)
        if missing:
            raise LawError(f"{self.name}: {missing[0]} is missing")

        checked = {name: number(name, values[name], SYMBOLS[name][1], self.name) for name in sorted(wanted)}
        self.check(checked, self.name)

        found, functions = self.roots(unknown)
        arguments = [checked[n] for n in self.symbols if n != unknown]
        shape = np.broadcast(*[np.asarray(a) for a in checked.values()]).shape
        candidates, reasons = [], []
        for function in functions:
            with np.errstate(all="ignore"):
                value = np.broadcast_to(np.asarray(function(*arguments)), shape)
            value, reason = self.admit(unknown, value, checked)
            candidates.append(value)
            reasons.append(reason)

        masks = [np.isfinite(value) for value in candidates]
        count = np.sum(masks, axis=0)
        where = f"{self.name}, solved for {unknown}"
        if np.any(count == 0):
            reason = next((r for r in reasons if r), f"no real {unknown} solves it")
            raise LawError(f"{where}: {reason}")
        if np.any(count > 1):
            raise LawError(f"{where}: {int(np.max(count))} roots fit the limits, so {unknown} is ambiguous")
        result = np.select(masks, candidates)
        return float(result) if result.ndim == 0 else result

    def admit(self, unknown, value, checked):
        """Returns the root with NaN where it is not real or breaks a limit, and the first reason."""
        value = np.array(value)
        if np.iscomplexobj(value):
            real = np.abs(value.imag) <= 1e-9 * np.abs(value.real)
            value = np.where(real, value.real, np.nan)
        value = value.astype(float)
        bad = ~np.isfinite(value)
        reason = ""

        unit, sign = SYMBOLS[unknown]
        if sign == "positive":
            failing = ~bad & (value <= 0)
        elif sign == "nonnegative":
            failing = ~bad & (value < 0)
        else:
            failing = np.zeros_like(bad)
        if np.any(failing):
            reason = f"{unknown} = {show(value[failing].flat[0], unit)} must be {SIGN_WORDS[sign]}"
        bad |= failing

        full = dict(checked, **{unknown: value})
        for limit in self.limits:
            mask, left, right = limit.failures(full)
            mask = np.broadcast_to(mask, bad.shape) & ~bad
            if np.any(mask) and not reason:
                reason = limit.message(left, right, mask)
            bad |= mask
        return np.where(bad, np.nan, value), reason


# laws of the paper

RESET_COUNTING = Law(
    "reset counting", f"{PAPER}, Section II.A, eq. 1",
    "I = N*Cf*(Vth - Vcm)/T",
    [Limit("Vth", ">", "Vcm", "V")])

RESET_CORRECTED = Law(
    "reset-time correction", f"{PAPER}, Section V.A, eq. 8",
    "I = N*Cf*(Vth - Vcm)/(T - N*Trst)",
    [Limit("Vth", ">", "Vcm", "V"), Limit("T", ">", "N*Trst", "s")])

RESET_DURATION = Law(
    "reset duration", f"{PAPER}, Section V.A, eq. 7",
    "t = Ron*Cf*log(Vinit/Vt)",
    [Limit("Vinit", ">", "Vt", "V")])

DIRECT_SLOPE = Law(
    "direct slope", f"{PAPER}, Section II.B, eq. 2",
    "I = Cf*(Vth2 - Vth1)/(t2 - t1)",
    [Limit("Vth2", ">", "Vth1", "V"), Limit("t2", ">", "t1", "s")])

CHARGE_BALANCE = Law(
    "charge balance", f"{PAPER}, Section II.C, eq. 3",
    "I = N*Qref/T")

REFERENCE_CHARGE = Law(
    "reference charge", f"{PAPER}, Section IV, eq. 6",
    "Qref = Cref*Vref")

CHARGE_BALANCE_OFFSET = Law(
    "charge balance with offset", f"{PAPER}, Section V.D, eq. 11",
    "I = N*Cref*(Vref - Vos)/T",
    [Limit("Vref", ">", "Vos", "V")])

HYSTERESIS_UPPER = Law(
    "upper threshold point", f"{PAPER}, Section IV, eq. 4",
    "UTP = Vth + (Vsatp - Vth)*R2/(R1 + R2)",
    [Limit("Vsatp", ">", "Vth", "V")])

HYSTERESIS_LOWER = Law(
    "lower threshold point", f"{PAPER}, Section IV, eq. 5",
    "LTP = Vth + (Vsatn - Vth)*R2/(R1 + R2)",
    [Limit("Vth", ">", "Vsatn", "V")])

THRESHOLD_DIFFERENCE = Law(
    "threshold difference through the divider", f"{PAPER}, Section V.E, eq. 12",
    "dV = (Vth2 - Vth1)*R1/(R1 + R2)",
    [Limit("Vth2", ">", "Vth1", "V")])

# dt·Ileak < Cf·dV holds for every positive Imin, and stating it gives a plain message
LEAST_CURRENT = Law(
    "least measurable current", f"{PAPER}, Section VI.A, eq. 13",
    "dt = Cf*dV*Imin/(Ileak*(Ileak + Imin))",
    [Limit("Cf*dV", ">", "dt*Ileak", "C")])

LEAST_CURRENT_APPROX = Law(
    "least measurable current, approximated", f"{PAPER}, Section VI.A, eq. 14",
    "dt = Cf*dV*Imin/Ileak**2")

OVERSHOOT = Law(
    "comparator overshoot", f"{PAPER}, Section VI.B.1",
    "dV = I*Td/Cf")

CEILING_CURRENT = Law(
    "charge-balance ceiling", f"{PAPER}, Section VI.B.3, eq. 16",
    "Imax = Vref/(5*(Ron1 + Ron2))")

# laws of the sizing

QREF_RULE = Law(
    "Qref rule", f"{PLAN}, Qref",
    "Qref = Ileast*T",
    [Limit("Ileast*T", ">=", "Ilin/ceiling", "C",
           note="so no Qref fits between them (Qref ≤ Ileast·T and Qref ≥ 1 µA/ceiling)")])

SUMMING_ERROR = Law(
    "summing-node error", f"{PLAN}, summing-node error while ramping",
    "e = I*(1 + CL/Cf)/gm1")

# IN sits e below VCM + Vos when the dump ends, so the charge per event grows with the current.
EVENT_CHARGE = Law(
    "charge per event", f"{PAPER}, Section V.D, eq. 11, with the ramp error of the summing node",
    "Q = Cref*(Vref - Vos + e)",
    [Limit("Vref + e", ">", "Vos", "V")])

GM1_RULE = Law(
    "gm1 rule", f"{PLAN}, gm1 from the nonlinearity budget",
    "gm1 = Ilin*(1 + CL/Cf)/(budget*Vref)")

LOOP_TIME_CONSTANT = Law(
    "loop time constant", f"{PLAN}, loop time constants",
    "tau = (CL*Cf + CL*Cin + Cf*Cin)/(gm1*Cf)")

DUMP_STEP = Law(
    "dump step", f"{PLAN}, dump step, design-review finding R3",
    "t_dump = Qref*(1 + CL/Cf)/Islew + 5*tau0 + 7*Ron*Cref")

THRESHOLD = Law(
    "comparator threshold", f"{PLAN}, VTH, design-review finding R9",
    "Vth = Vcm + Qref/Cf + Ilin*Td/Cf + margin")

RECHARGE_SHORTFALL = Law(
    "recharge shortfall", f"{PLAN}, pending list and faults, design-review finding R4",
    "shortfall = exp(-t/(Ron*Cref))")

OFFSET_SIGMA = Law(
    "offset sigma", f"{PLAN}, offset, design-review finding R10",
    "sigma = sqrt(2*(Ap**2/WLp + (gm_n/gm1)**2*An**2/WLn + (gm_m/gm1)**2*Ap**2/WLm))")

LAWS = (
    RESET_COUNTING, RESET_CORRECTED, RESET_DURATION, DIRECT_SLOPE, CHARGE_BALANCE,
    REFERENCE_CHARGE, CHARGE_BALANCE_OFFSET, HYSTERESIS_UPPER, HYSTERESIS_LOWER,
    THRESHOLD_DIFFERENCE, LEAST_CURRENT, LEAST_CURRENT_APPROX, OVERSHOOT, CEILING_CURRENT,
    QREF_RULE, SUMMING_ERROR, EVENT_CHARGE, GM1_RULE, LOOP_TIME_CONSTANT, DUMP_STEP, THRESHOLD, OFFSET_SIGMA,
    RECHARGE_SHORTFALL,
)


# sizing functions

def qref_rule(Ileast, T, ceiling):
    """The largest Qref that still gives one count per window at the least current."""
    return QREF_RULE(Ileast=Ileast, T=T, ceiling=ceiling)


def loaded_time_constant(CL, Cf, Cin, Cload, gm1):
    """The loop time constant with the request's input load beside the OTA's own input capacitance."""
    Cload = number("Cload", Cload, "nonnegative", "loaded time constant")
    Cin = number("Cin", Cin, "nonnegative", "loaded time constant")
    return LOOP_TIME_CONSTANT(CL=CL, Cf=Cf, Cin=Cin + Cload, gm1=gm1)


def event_spacing(t_dump, t_step, ceiling):
    """Returns the time of one event (dump plus four steps) and the spacing 1/ceiling it must fit in."""
    where = "event spacing"
    t_dump = number("t_dump", t_dump, "positive", where)
    t_step = number("t_step", t_step, "positive", where)
    ceiling = number("ceiling", ceiling, "positive", where)
    event = t_dump + EVENT_STEPS * t_step
    spacing = 1 / ceiling
    late = violations(spacing - event, spacing, event, strict=False)
    if np.any(late):
        raise LawError(f"{where}: an event of {show(event, 's')} (t_dump + {EVENT_STEPS}·t_step) "
                       f"does not fit within 1/ceiling = {show(spacing, 's')} at ceiling = {show(ceiling, 'Hz')}")
    return event, spacing


def recharge(Ron, Cref, event_time, ceiling):
    """Returns the recharge settling 7·Ron·Cref and the idle time at the ceiling that must hold it."""
    where = "recharge"
    Ron = number("Ron", Ron, "positive", where)
    Cref = number("Cref", Cref, "positive", where)
    event_time = number("event_time", event_time, "positive", where)
    ceiling = number("ceiling", ceiling, "positive", where)
    settle = RECHARGE_TAUS * Ron * Cref
    idle = 1 / ceiling - event_time
    short = violations(idle - settle, idle, settle, strict=False)
    if np.any(short):
        raise LawError(f"{where}: {RECHARGE_TAUS}·Ron·Cref = {show(settle, 's')} does not fit the idle time "
                       f"1/ceiling − event_time = {show(idle, 's')} at ceiling = {show(ceiling, 'Hz')}")
    return settle, idle


def recharge_shortfall(Ron, Cref, spacing, t_dump, t_step):
    """The part of Vref that the bottom plate still lacks when the next event's dump step begins.

    The recharge runs from the end of one dump step to the start of the next, spacing − t_step − t_dump.
    """
    where = "recharge shortfall"
    spacing = number("spacing", spacing, "positive", where)
    t_dump = number("t_dump", t_dump, "positive", where)
    t_step = number("t_step", t_step, "positive", where)
    idle = spacing - t_step - t_dump
    if np.any(idle <= 0):
        raise LawError(f"{where}: the next dump step begins before this one ends, spacing = {show(spacing, 's')}")
    return RECHARGE_SHORTFALL(t=idle, Ron=Ron, Cref=Cref)


def event_charge(I, Cref, Vref, Vos, CL, Cf, gm1):
    """The charge that one event moves into IN while OUT ramps at I/Cf."""
    e = SUMMING_ERROR(I=I, CL=CL, Cf=Cf, gm1=gm1)
    return EVENT_CHARGE(Cref=Cref, Vref=Vref, Vos=Vos, e=e)


def count_rate(I, Cref, Vref, Vos, CL, Cf, gm1, ceiling):
    """I over the charge per event, held at the ceiling where the current asks for more."""
    ceiling = number("ceiling", ceiling, "positive", "count rate")
    return np.minimum(I / event_charge(I, Cref, Vref, Vos, CL, Cf, gm1), ceiling)


LineFit = collections.namedtuple("LineFit", "worst_pct intercept slope deviation_pct")


def line_fit(currents, rates, weighted=True):
    """Fits rate = a + b·I and returns the worst |rate − line|/line in percent with the fit.

    With weighted set, each residual is divided by its own rate, so every decade of current
    counts alike. The unweighted fit is kept to show what the plain least squares would read.
    """
    where = "line fit"
    currents = np.atleast_1d(number("I", currents, "positive", where))
    rates = np.atleast_1d(number("rate", rates, "positive", where))
    if currents.ndim != 1 or rates.ndim != 1 or currents.size != rates.size:
        raise LawError(f"{where}: {currents.size} currents but {rates.size} rates")
    if currents.size < 3:
        raise LawError(f"{where}: {currents.size} points, and a line with a deviation needs at least 3")
    if np.ptp(currents) == 0:
        raise LawError(f"{where}: every current is {show(currents[0], 'A')}, so no slope can be fitted")

    weights = 1 / rates if weighted else np.ones_like(rates)
    design = np.column_stack([np.ones_like(currents), currents]) * weights[:, None]
    (intercept, slope), *_ = np.linalg.lstsq(design, rates * weights, rcond=None)
    line = intercept + slope * currents
    if np.any(line <= 0):
        raise LawError(f"{where}: the fitted line is not positive at every current")
    deviation = 100 * (rates - line) / line
    return LineFit(float(np.max(np.abs(deviation))), float(intercept), float(slope), deviation)
