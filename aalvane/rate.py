"""Count rates of the charge-balance bench from the event starts and comparator crossings of one transient."""

import math
import re

import numpy as np

from aalvane import laws

# the currents of the linearity row, and the stretch point
CURRENTS = (10e-9, 30e-9, 100e-9, 300e-9, 1e-6)
STRETCH_CURRENT = 2.6e-6

# a gap this much longer than the spacing ends a burst
BURST_TOLERANCE = 0.01

INTERVALS = 3
BURSTS = 3
TAUS = 20

# The ends of a loaded window count as the same state when the charge they hold apart is within
# 1 % of I·T, and that charge is credited to the window. A tighter match only made runs longer:
# the loaded loop settles into bursts whose IN level alternates by 0.1 mV to 0.5 mV.
MATCH = 1e-2

# a held tail is this many times longer than any burst before it
HELD_BURSTS = 2

# The comparator's switching is seen at an analog time point, and in the bench an event has
# started up to 0.7 ns (area monitor, 300 nA, tt) before the interpolated crossing plus the delay.
# A crossing is therefore looked for up to half the delay after start − delay.
CROSSING_MARGIN = 0.5

STATE = re.compile(r"[01U][srzu]")
WAVE_HEADER = ["time", "v(in)", "v(out)"]


# least slope of the loaded line, as a share of the unloaded line's, at which the loaded sweep still counts
COUNTING_SLOPE = 0.5


class RateError(ValueError):
    pass


class TooShort(RateError):
    """The run holds too few events or bursts for its window; a longer run may serve."""


def seconds(value):
    return f"{value:.10g} s"


def checked(name, value, sign="positive", where="rate"):
    try:
        return laws.number(name, value, sign, where)
    except laws.LawError as failure:
        raise RateError(str(failure)) from None


def positive_rate(value, where):
    """Refuses a rate of zero or less, which a swapped sense would give, and a non-finite one."""
    value = checked("rate", value, "any", where)
    low = np.atleast_1d(value) <= 0
    if np.any(low):
        shown = laws.show(np.atleast_1d(value)[low][0], "Hz")
        raise RateError(f"{where}: rate = {shown} is not positive, as a swapped sense would read")
    return value


# files

def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as failure:
        raise RateError(f"{path}: can't be read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise RateError(f"{path}: garbled, not UTF-8 text") from None


def read_events(path, node="go"):
    """The times at which an XSPICE digital node goes to level 1, from the output of eprint."""
    filled = [(number, line.strip()) for number, line in enumerate(read_lines(path), 1) if line.strip()]
    heads = [index for index in range(len(filled) - 1)
             if filled[index][1] == "Time or Step" and filled[index + 1][1] == node]
    if not heads:
        raise RateError(f"{path}: no 'Time or Step' line followed by the node {node}")

    starts, times, level = [], [], None
    for number, text in filled[heads[0] + 2:]:
        if text == "**** Messages ****":
            break
        fields = text.split()
        try:
            time = float(fields[0]) if len(fields) == 2 and STATE.fullmatch(fields[1]) else math.nan
        except ValueError:
            time = math.nan
        if not math.isfinite(time):
            raise RateError(f"{path}, line {number}: not a time and a state: {text}")
        if times and time <= times[-1]:
            raise RateError(f"{path}, line {number}: time {seconds(time)} does not rise after {seconds(times[-1])}")

        # the node starts unknown until the timing logic resets
        state = fields[1][0]
        if state == "U" and times:
            raise RateError(f"{path}, line {number}: {node} goes unknown at {seconds(time)}")
        if state == "1" and level != "1":
            starts.append(time)
        times.append(time)
        level = state

    if not times:
        raise RateError(f"{path}: no data lines under {node}")
    return np.array(starts)


def read_wave(path):
    """Time, v(in) and v(out) from the output of wrdata with a single time column and vector names."""
    filled = [(number, line.split()) for number, line in enumerate(read_lines(path), 1) if line.strip()]
    if not filled or filled[0][1] != WAVE_HEADER:
        found = " ".join(filled[0][1]) if filled else "missing"
        raise RateError(f"{path}: the header is {found}, not {' '.join(WAVE_HEADER)}")

    rows = []
    for number, fields in filled[1:]:
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise RateError(f"{path}, line {number}: not three finite numbers: {' '.join(fields)}")
        rows.append(row)
    if len(rows) < 2:
        raise RateError(f"{path}: {len(rows)} rows, and a waveform needs at least 2")

    time, v_in, v_out = np.array(rows).T
    still = np.flatnonzero(np.diff(time) <= 0)
    if still.size:
        index = still[0]
        raise RateError(f"{path}, line {filled[index + 2][0]}: time {seconds(time[index + 1])} "
                        f"does not rise after {seconds(time[index])}")
    return time, v_in, v_out


# the train

def rising_crossings(time, v_in, v_out, level):
    """Every instant at which v_out rises through level, and v_in there, interpolated linearly."""
    index = np.flatnonzero((v_out[:-1] < level) & (v_out[1:] >= level))
    fraction = (level - v_out[index]) / (v_out[index + 1] - v_out[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    value = v_in[index] + fraction * (v_in[index + 1] - v_in[index])
    return at, value


class Train:
    """The event starts of one run, which of them start a burst, and the comparator crossing of each burst start.

    A burst start has no crossing (NaN) when v_out does not rise through level between the event
    before it and its own start less the comparator delay; a window that ends there is refused.
    """

    def __init__(self, starts, time, v_in, v_out, spacing, level, delay, name="run"):
        self.name = name
        self.spacing = checked("spacing", spacing, "positive", name)
        self.level = checked("level", level, "any", name)
        self.delay = checked("delay", delay, "nonnegative", name)
        self.starts = np.atleast_1d(checked("starts", starts, "any", name))
        time, v_in, v_out = (np.atleast_1d(checked(label, values, "any", name))
                             for label, values in (("time", time), ("v_in", v_in), ("v_out", v_out)))
        if self.starts.ndim != 1:
            raise RateError(f"{name}: the event starts must be one row, not of shape {self.starts.shape}")
        if time.ndim != 1 or time.size < 2 or not time.shape == v_in.shape == v_out.shape:
            raise RateError(f"{name}: time, v_in and v_out must be rows of one length of at least 2, "
                            f"not {time.shape}, {v_in.shape} and {v_out.shape}")

        # order and spacing
        gaps = np.diff(self.starts)
        early = np.flatnonzero(gaps <= 0)
        if early.size:
            index = early[0] + 1
            raise RateError(f"{name}: events out of order: event {index} at {seconds(self.starts[index])} "
                            f"does not follow event {index - 1} at {seconds(self.starts[index - 1])}")
        short = np.flatnonzero(gaps < self.spacing * (1 - BURST_TOLERANCE))
        if short.size:
            index = short[0] + 1
            raise RateError(f"{name}: event {index} at {seconds(self.starts[index])} follows the one before "
                            f"by {seconds(gaps[index - 1])}, less than the spacing {seconds(self.spacing)}")
        self.time, self.v_out = time, v_out
        self.burst = np.ones(self.starts.size, dtype=bool)
        self.burst[1:] = gaps > self.spacing * (1 + BURST_TOLERANCE)

        # crossings of the burst starts
        at, value = rising_crossings(time, v_in, v_out, self.level)
        self.crossings = np.full(self.starts.size, np.nan)
        self.v_in = np.full(self.starts.size, np.nan)
        for index in np.flatnonzero(self.burst):
            limit = self.starts[index] - (1 - CROSSING_MARGIN) * self.delay
            found = np.searchsorted(at, limit, side="right") - 1
            if found >= 0 and (index == 0 or at[found] > self.starts[index - 1]):
                self.crossings[index] = at[found]
                self.v_in[index] = value[found]

    def __len__(self):
        return self.starts.size

    def out_at(self, first, last=None):
        """v_out at the starts of events first up to last."""
        return np.interp(self.starts[first:last], self.time, self.v_out)

    def crossing(self, index):
        """The crossing time and v_in there of one burst start."""
        if not self.burst[index]:
            gap = self.starts[index] - self.starts[index - 1]
            raise RateError(f"{self.name}: a window cut inside a burst: event {index} at {seconds(self.starts[index])} "
                            f"follows the one before by {seconds(gap)}, the spacing")
        if np.isnan(self.crossings[index]):
            raise RateError(f"{self.name}: event {index} at {seconds(self.starts[index])} has no crossing: "
                            f"v_out does not rise through {laws.show(self.level, 'V')} after the event before "
                            f"and {seconds(self.delay)} ahead of it")
        return self.crossings[index], self.v_in[index]


def read_train(events, wave, spacing, level, delay, node="go"):
    """The train of one run from its event file and its waveform file."""
    starts = read_events(events, node)
    time, v_in, v_out = read_wave(wave)
    return Train(starts, time, v_in, v_out, spacing, level, delay, name=events)


# windows

def window_rate(train, first, last):
    """The events from burst start first up to burst start last, over the time between their crossings."""
    count = len(train)
    for index in (first, last):
        if not 0 <= index < count:
            raise RateError(f"{train.name}: event {index} is not among the run's {count} events")
    if last <= first:
        raise RateError(f"{train.name}: a window from event {first} to event {last} does not run forward")
    start, _ = train.crossing(first)
    end, _ = train.crossing(last)
    return positive_rate((last - first) / (end - start), f"{train.name}, events {first} to {last}")


def unloaded_window(train, begin, intervals):
    """Events over crossings after one event of lead-in.

    Without the load the loop settles within each event, so every event starts a burst of its own.
    A block that bursts all the same (a slow recharge leaves too little charge per event) is still
    measured: a train that ends held at the spacing reads its held rate, and any other runs between
    burst starts over BURSTS bursts at least, because the loop is back at the same state at each.
    """
    count = len(train) - begin
    if count < 2 + intervals:
        raise TooShort(f"{train.name}: too few events: {count}, and an unloaded window needs "
                        f"{2 + intervals}, a lead-in and {1 + intervals} for {intervals} intervals")
    heads = begin + 1 + np.flatnonzero(train.burst[begin + 1:])
    if heads.size == count - 1:
        return window_rate(train, begin + 1, len(train) - 1)

    held = held_from(train, begin, intervals)
    if held is not None:
        return held
    if heads.size < 1 + BURSTS or heads[-1] - heads[0] < intervals:
        raise TooShort(f"{train.name}: it bursts without the load, and after the lead-in {heads.size} burst starts "
                        f"hold fewer than {BURSTS} bursts or {intervals} intervals")
    return window_rate(train, heads[0], heads[-1])


def loaded_window(train, begin, current, tau_load, cf, cload, bursts, taus, match):
    """(rate, first, last) of the loaded rule on the events from begin on."""
    current = checked("I", current, "positive", train.name)
    tau_load = checked("tau_load", tau_load, "positive", train.name)
    charge = checked("Cf", cf, "positive", train.name) + checked("Cload", cload, "nonnegative", train.name)
    match = checked("match", match, "positive", train.name)

    # the burst at begin is the lead-in, whether or not it started there
    heads = np.concatenate([[begin], begin + 1 + np.flatnonzero(train.burst[begin + 1:])])
    if heads.size < 2 + bursts:
        raise TooShort(f"{train.name}: too few events: {len(train) - begin} events in {heads.size} bursts, and "
                        f"a loaded window needs {2 + bursts}, a lead-in, {bursts} inside and one to end on")

    # the earliest end that some start after the lead-in matches, with the earliest such start
    least = taus * tau_load
    best, longest = math.inf, 0.0
    for position in range(1 + bursts, heads.size):
        last = heads[position]
        end, v_end = train.crossing(last)
        for first in heads[1:position + 1 - bursts]:
            start, v_start = train.crossing(first)
            length = end - start
            longest = max(longest, length)
            if length < least:
                break
            held = charge * (v_end - v_start)
            apart = abs(held) / (current * length)
            if apart <= match:
                # the little charge that the two states still hold apart is credited to the window
                count = last - first
                found = positive_rate(count / (length + held / current), f"{train.name}, events {first} to {last}")
                return found, first, last
            best = min(best, apart)

    if math.isinf(best):
        raise TooShort(f"{train.name}: too short: the {heads.size} bursts span {seconds(longest)} after the lead-in, "
                        f"less than {taus:g}·tau_load = {seconds(least)}")
    raise TooShort(f"{train.name}: no window returns to its starting state over {heads.size} bursts: the nearest "
                    f"holds {100 * best:.3g} % of I·T apart, and the match is {100 * match:.3g} %")


def unloaded_rate(train, intervals=INTERVALS):
    """Events over crossings after one event of lead-in, every event a burst start of its own."""
    return unloaded_window(train, 0, intervals)


def held_from(train, begin, intervals):
    """The held rate of a train that ends held at the ceiling from event begin on, or None."""
    _, head = held_tail(train, train.starts[begin])
    return held_rate(train, train.starts[begin], intervals) if held_at(train, head, intervals) else None


def loaded_rate(train, current, tau_load, cf, cload, bursts=BURSTS, taus=TAUS, match=MATCH):
    """Events over the window of whole bursts, after one burst of lead-in, that ends first and is long enough and matched.

    Both ends sit on crossings, where OUT is at UTP, so the two states differ only by v_in, and
    the window counts when the charge ΔS = (Cf + Cload)·Δv_in is within match of I·T (give Cin
    with Cload). That
    charge is then credited, N/(T + ΔS/I), as the balance I·T + ΔS = N·Q asks. The loop takes
    some bursts to settle from the ramp into its bursts, so the start is free too, and for the
    earliest end the earliest start that matches is taken. A train that ends held at the ceiling
    (a block whose injector falls behind) reads its held rate.
    """
    held = held_from(train, 0, INTERVALS)
    if held is not None:
        return held
    return loaded_window(train, 0, current, tau_load, cf, cload, bursts, taus, match)[0]


def held_tail(train, after):
    """The first event at or after `after`, and the first from which every later gap is the spacing."""
    begin = int(np.searchsorted(train.starts, after, side="left"))
    loose = np.flatnonzero(train.burst[begin + 1:])
    head = begin + 1 + loose[-1] if loose.size else begin
    return begin, head


def held_at(train, head, intervals):
    """Whether the tail of spacing gaps from event head on is held at the ceiling.

    It needs a lead-in and the intervals of a held rate from head on, and OUT must end higher at the
    last event start than at the first counted one, because OUT runs away only while the injector
    falls behind, and every burst of a balanced loop ends with OUT below where it began. The held
    run itself starts at the burst start at or before head (a train held before a switch stays held
    after it), and must hold more than HELD_BURSTS times the events of the longest burst before it.
    """
    last = len(train) - 1
    heads = np.flatnonzero(train.burst[:head + 1])
    sizes = np.diff(heads)
    if last - head < 1 + intervals:
        return False
    if sizes.size and last - heads[-1] + 1 <= HELD_BURSTS * sizes.max():
        return False
    out = train.out_at(head + 1)
    return bool(out[-1] > out[0])


def held_rate(train, after, intervals=INTERVALS):
    """The rate of a train held at the ceiling, on the digital starts of its tail after one event of lead-in."""
    begin, head = held_tail(train, after)
    last = len(train) - 1
    where = f"{train.name}, after {seconds(after)}"
    if begin > last:
        raise RateError(f"{where}: no events")
    if head == last:
        gap = train.starts[last] - train.starts[last - 1] if last > 0 else math.nan
        raise RateError(f"{where}: the events do not end in a held tail, the last gap is {seconds(gap)} "
                        f"against the spacing {seconds(train.spacing)}")
    first = head + 1
    if last - first < intervals:
        raise TooShort(f"{where}: the held tail has {last - head} gaps, and a held rate needs "
                        f"{1 + intervals}, one of lead-in and {intervals} to count")
    return positive_rate((last - first) / (train.starts[last] - train.starts[first]), where)


def segment_rate(train, after, current=None, tau_load=None, cf=None, cload=None, loaded=True,
                 bursts=BURSTS, taus=TAUS, match=MATCH, intervals=INTERVALS):
    """The rate of the events from `after` on, with whether the timing held it at the ceiling.

    A tail of spacing gaps that held_at takes reads the held rate. Otherwise the loaded or unloaded
    rule runs on the events from `after` on.
    """
    begin, head = held_tail(train, after)
    last = len(train) - 1
    if held_at(train, head, intervals):
        return held_rate(train, after, intervals), True
    if begin > last:
        raise RateError(f"{train.name}, after {seconds(after)}: no events")
    if loaded:
        return loaded_window(train, begin, current, tau_load, cf, cload, bursts, taus, match)[0], False
    return unloaded_window(train, begin, intervals), False


def least_spacing(trains):
    """The least gap between two event starts over every train."""
    trains = list(trains)
    gaps = [np.min(np.diff(train.starts)) for train in trains if len(train) >= 2]
    if not gaps:
        raise RateError(f"none of the {len(trains)} runs has two events, so no spacing can be read")
    return float(min(gaps))


def first_event(train, join):
    """The time from the join to the first event start at or after it."""
    later = train.starts[train.starts >= join]
    if not later.size:
        raise RateError(f"{train.name}: no event at or after the join at {seconds(join)}")
    return float(later[0] - join)


# figures

def fit(currents, rates, where):
    try:
        return laws.line_fit(currents, rates)
    except laws.LawError as failure:
        raise RateError(f"{where}: {failure}") from None


def figures(currents, unloaded, loaded, stretch_unloaded, stretch_loaded, stretch_current):
    """Linearity of both sweeps, with and without the stretch point, and Qref with and without the load."""
    where = "figures"
    currents = np.atleast_1d(checked("I", currents, "positive", where))
    unloaded = np.atleast_1d(positive_rate(unloaded, f"{where}, unloaded sweep"))
    loaded = np.atleast_1d(positive_rate(loaded, f"{where}, loaded sweep"))
    stretch_unloaded = positive_rate(stretch_unloaded, f"{where}, unloaded stretch")
    stretch_loaded = positive_rate(stretch_loaded, f"{where}, loaded stretch")
    stretch_current = checked("I", stretch_current, "positive", f"{where}, stretch")
    if not currents.shape == unloaded.shape == loaded.shape or currents.ndim != 1:
        raise RateError(f"{where}: {currents.size} currents, {unloaded.size} unloaded and {loaded.size} loaded rates")
    falling = np.flatnonzero(np.diff(currents) <= 0)
    if falling.size:
        index = falling[0] + 1
        raise RateError(f"{where}: current {index} = {laws.show(currents[index], 'A')} does not ascend "
                        f"from {laws.show(currents[index - 1], 'A')}")

    plain = fit(currents, unloaded, f"{where}, unloaded sweep")
    load = fit(currents, loaded, f"{where}, loaded sweep")
    stretched = np.append(currents, stretch_current)
    plain_stretched = fit(stretched, np.append(unloaded, stretch_unloaded), f"{where}, unloaded sweep with the stretch")
    load_stretched = fit(stretched, np.append(loaded, stretch_loaded), f"{where}, loaded sweep with the stretch")
    if plain.slope <= 0:
        raise RateError(f"{where}: the unloaded sweep's slope is {laws.show(plain.slope, 'Hz/A')}, not positive")

    # A loaded sweep held at the ceiling at every current fits a flat line with no deviation. A loaded
    # line less than half as steep as the unloaded one no longer counts the current, so the loaded
    # sweep is held to the unloaded sweep's line instead, which it misses by as much as the load has
    # broken the count. The clean blocks' two slopes agree within 1 %.
    load_pct, qref = load.worst_pct, 1 / load.slope if load.slope >= COUNTING_SLOPE * plain.slope else None
    if qref is None:
        line = plain.intercept + plain.slope * currents
        load_pct, qref = float(np.max(np.abs(100 * (loaded - line) / line))), 1 / plain.slope

    return {
        "linearity_pct": max(plain.worst_pct, load_pct),
        "linearity_load_pct": load_pct,
        "linearity_2u6_pct": max(plain_stretched.worst_pct, load_stretched.worst_pct),
        "qref": qref,
        "qref_noload": float(currents[-1] / unloaded[-1]),
    }
