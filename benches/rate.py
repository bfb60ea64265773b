"""Count rate of the integrator from 10 nA to 1 uA, with and without the input load, and on to 2.6 uA."""

import os
import re
import resource
import subprocess
import sys

import numpy as np

from aalvane import rate
from aalvane.devices import DeviceListError
from aalvane.netlist import merged_copy
from aalvane.spice import FAILURE, SpiceError, command_bench

# reset falls, then the detector joins
RESET_FALL = 100e-9
JOIN = 300e-9

# ngspice's step is capped at tstep, so tstep is a twentieth of the ramp between two events
RAMP_STEPS = 20

# With the load every burst held two events or more at both variants' 10 nA, so a burst is
# planned as two. A burst and its gap took 1.1 and 2.2 tau_load at 1 uA (beam-loss, area
# monitor) and three events at 300 nA in the area monitor, so the lead-in burst and the burst
# that ends the window are planned as 4 tau_load or six events, whichever is longer.
BURST_EVENTS = 2
SPARE_EVENTS = 1
END_TAUS = 4
END_EVENTS = 6

# A block that falls behind below the ceiling runs OUT away, and its run is stopped once OUT passes
# UTP by this much before the switch: the clean block stayed within 0.17 V of UTP over every corner.
# The train is then held at the ceiling, and so is the continuation that was not run.
RUNAWAY = 0.5

# a run that proves too short for its window is run again, this many times, each half as long again
RETRIES = 2
LONGER = 1.5

# The train held at the ceiling at 2.6 uA, counted in spacings from the switch. Under the load a
# switch that lands in a gap starts the held train some spacings late, and the held tail must
# then outgrow twice the longest burst (six or seven events at 1 uA).
HOLD_SPACINGS = {False: 10, True: 24}

# beyond aalvane.spice's patterns, lines that mean a deck was not read as written
NOT_READ = re.compile(r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
MINUTES = 30


class BenchError(RuntimeError):
    pass


def parameters(template):
    """The numbers of the filled template's .param lines."""
    found = {}
    for line in template.splitlines():
        match = PARAMETER.match(line.strip())
        if not match:
            continue
        for word in match[1].split():
            name, _, value = word.partition("=")
            try:
                found[name.lower()] = float(value)
            except ValueError:
                raise BenchError(f"the template's parameter '{word}' is not a number") from None
    needed = ("utp", "ltp", "td", "spacing", "step", "t_dump", "qref", "cf", "cin", "tau_load", "input_load", "vcm")
    if missing := [name for name in needed if name not in found]:
        raise BenchError(f"the template sets no {', '.join(missing)}")
    return found


# runs

def plan(values, current, loaded, stretch=None, longer=1, finer=1):
    """(tstep, tstop, tswitch) of one transient, long enough for its window by count of events.

    longer stretches what follows the first crossing, and finer divides tstep.
    """
    period = values["qref"] / current
    first = values["cf"] * (values["utp"] - values["vcm"]) / current
    if loaded:
        first += values["tau_load"]
        bursts = (rate.BURSTS + 2) * BURST_EVENTS * period
        ends = max(END_TAUS * values["tau_load"], END_EVENTS * period)
        needed = max(rate.TAUS * values["tau_load"] + ends, bursts)
    else:
        needed = (rate.INTERVALS + 2 + SPARE_EVENTS) * period
    tswitch = JOIN + first + longer * needed
    tstep = period / (RAMP_STEPS * finer)
    if stretch is None:
        return tstep, tswitch, tswitch
    return tstep, tswitch + HOLD_SPACINGS[bool(loaded)] * values["spacing"], tswitch


def deck(template, header, cells, current, loaded, tstep, tstop, tswitch, stretch, runaway_level, runs=None):
    """The filled template with its models and cells, run at current; `runs` names further runs of the same
    deck, (current, stretch, tstep, tstop, tswitch) each, that the control block makes after the first."""
    title, _, body = template.partition("\n")
    if not body.strip():
        raise BenchError("the rate template has no circuit")
    after = stretch if stretch is not None else current
    here = "" if runs is None else f"{tag(current)}/"
    lines = [
        title, f'.include "{header}"', f'.include "{cells}"',
        f".param iin={current:.6g} istep={after:.6g} tswitch={tswitch:.9g} trst={RESET_FALL:g} tjoin={JOIN:g} loaded={int(loaded)}",
        body.rstrip(), "",
        ".control",
        "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
        *run_lines(here, tstep, tstop, tswitch, runaway_level),
    ]
    # Each further run takes its parameters by alterparam, and reset builds the circuit again from the
    # deck with them, so the run is the one that a deck of its own would give.
    for further, further_stretch, further_tstep, further_tstop, further_tswitch in runs or ():
        further_after = further_stretch if further_stretch is not None else further
        lines += ["destroy all", f"alterparam iin={further:.6g}", f"alterparam istep={further_after:.6g}",
                  f"alterparam tswitch={further_tswitch:.9g}", "reset", "delete all",
                  *run_lines(f"{tag(further)}/", further_tstep, further_tstop, further_tswitch, runaway_level)]
    return "\n".join(lines + [".endc", ".end", ""])


def run_lines(here, tstep, tstop, tswitch, runaway_level):
    return [
        f"stop when v(out) > {runaway_level:.6g} when time < {tswitch:.9g}",
        f"tran {tstep:.6g} {tstop:.9g}",
        f"eprint start > {here}events.txt",
        f"wrdata {here}wave.txt v(in) v(out)",
    ]


def check_log(text, where):
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line) or NOT_READ.search(line):
            raise BenchError(f"ngspice failed, {where} line {number}: {line.strip()}")


def run_deck(name, text, folder, runs=()):
    """Runs one deck in batch mode in its own folder, with a folder inside it for each of its further
    runs, and returns the folder and the CPU seconds."""
    place = os.path.join(folder, name)
    for inside in ("", *runs):
        os.makedirs(os.path.join(place, inside), exist_ok=True)
        for old in ("events.txt", "wave.txt", "run.log"):
            if os.path.exists(os.path.join(place, inside, old)):
                os.remove(os.path.join(place, inside, old))
    with open(os.path.join(place, "deck.sp"), "w") as out:
        out.write(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * MINUTES)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {MINUTES} minutes in {place}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    log = os.path.join(place, "run.log")
    with open(log, "w") as out:
        out.write(done.stdout)
    check_log(done.stdout, log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")
    return place, cpu


def simulate(name, text, folder):
    """Runs one deck in its own folder and returns (events, waveform, CPU seconds)."""
    place, cpu = run_deck(name, text, folder)
    return os.path.join(place, "events.txt"), os.path.join(place, "wave.txt"), cpu


def tag(current):
    return f"{round(current * 1e9)}na"


def judge(values, name, events, wave, current, loaded, stretch, tstop, tswitch):
    """The rate at current, the train, and the rate after the switch to stretch with whether it held, of one
    run; rate.TooShort where the run is too short for its window."""
    timing = dict(spacing=values["spacing"], level=values["utp"], delay=values["td"])
    load = dict(tau_load=values["tau_load"], cf=values["cf"], cload=values["input_load"] + values["cin"])
    starts = rate.read_events(events, "start")
    time, v_in, v_out = rate.read_wave(wave)
    whole = rate.Train(starts, time, v_in, v_out, name=name, **timing)

    # the current's own window ends where the continuation begins
    own = rate.Train(starts[starts < tswitch], time, v_in, v_out, name=name, **timing)
    # stopped short of the stop time that the deck prints, so before the switch
    if time[-1] < float(f"{tstop:.9g}") * (1 - 1e-7):
        value = rate.held_from(own, 0, rate.INTERVALS)
        if value is None:
            raise BenchError(f"{name}: OUT ran {RUNAWAY:g} V past UTP at {time[-1]:.6g} s, "
                             f"but the train is not held at the ceiling")
        return value, whole, (value, True) if stretch is not None else None
    value = rate.loaded_rate(own, current, **load) if loaded else rate.unloaded_rate(own)
    after = None
    if stretch is not None:
        after = rate.segment_rate(whole, tswitch, current=stretch, loaded=loaded, **load)
    return value, whole, after


def point(template, values, header, cells, folder, current, loaded, stretch=None, finer=1, first=0):
    """One transient: the rate at current, the train, the rate after the switch to stretch and whether it held,
    CPU seconds and the retries. A run too short for its window is run again longer, up to RETRIES times;
    `first` is the attempt to start from.
    """
    name = f"{'load' if loaded else 'noload'}_{tag(current)}"
    cpu = 0.0
    for attempt in range(first, RETRIES + 1):
        tstep, tstop, tswitch = plan(values, current, loaded, stretch, LONGER ** attempt, finer)
        text = deck(template, header, cells, current, loaded, tstep, tstop, tswitch, stretch, values["utp"] + RUNAWAY)
        events, wave, seconds = simulate(name if attempt == first else f"{name}_retry{attempt}", text, folder)
        cpu += seconds
        try:
            return (*judge(values, name, events, wave, current, loaded, stretch, tstop, tswitch), cpu, attempt)
        except rate.TooShort:
            if attempt == RETRIES:
                raise


def sweep(template, values, header, cells, folder, loaded):
    """The first runs of all currents of one sweep in one ngspice, which reads the models and the cells once,
    and the retries of a run too short for its window on their own. Returns (value, train, after, retries)
    for each current, and the CPU seconds of the sweep."""
    name = "load" if loaded else "noload"
    runs = []
    for current in rate.CURRENTS:
        stretch = rate.STRETCH_CURRENT if current == rate.CURRENTS[-1] else None
        runs.append((current, stretch, *plan(values, current, loaded, stretch)))
    level = values["utp"] + RUNAWAY
    current, stretch, tstep, tstop, tswitch = runs[0]
    text = deck(template, header, cells, current, loaded, tstep, tstop, tswitch, stretch, level, runs=runs[1:])
    place, cpu = run_deck(name, text, folder, [tag(current) for current, *_ in runs])

    found = []
    for current, stretch, tstep, tstop, tswitch in runs:
        here = os.path.join(place, tag(current))
        try:
            value, whole, after = judge(values, f"{name}_{tag(current)}", os.path.join(here, "events.txt"),
                                        os.path.join(here, "wave.txt"), current, loaded, stretch, tstop, tswitch)
            retries = 0
        except rate.TooShort:
            value, whole, after, seconds, retries = point(template, values, header, cells, folder, current, loaded,
                                                          stretch, first=1)
            cpu += seconds
        found.append((value, whole, after, retries))
    return found, cpu


def inside_bursts(values, train, current, loaded, stretch, retries):
    """The events of the current's own window that follow the one before by the spacing; none without the load."""
    _, _, tswitch = plan(values, current, loaded, stretch, LONGER ** retries)
    return int(np.count_nonzero(~train.burst[train.starts < tswitch]))


def measure(template, header, cells, folder):
    values = parameters(template)
    sweeps = {False: [], True: []}
    stretch = {}
    trains, printed = [], []

    for loaded in (False, True):
        name = "load" if loaded else "noload"
        found, cpu = sweep(template, values, header, cells, folder, loaded)
        for current, (value, whole, after, retries) in zip(rate.CURRENTS, found):
            extra = rate.STRETCH_CURRENT if current == rate.CURRENTS[-1] else None
            sweeps[loaded].append(value)
            trains.append(whole)
            printed += [f"rate_{tag(current)}_{name}_khz = {value / 1e3:.9g}",
                        f"events_{tag(current)}_{name} = {len(whole)}",
                        f"bursting_{tag(current)}_{name} = {inside_bursts(values, whole, current, loaded, extra, retries)}",
                        f"retries_{tag(current)}_{name} = {retries}"]
            if loaded and current == rate.CURRENTS[0]:
                printed.append(f"first_event_us = {rate.first_event(whole, JOIN) * 1e6:.9g}")
            if after is not None:
                stretch[loaded] = after[0]
                printed += [f"rate_{tag(extra)}_{name}_khz = {after[0] / 1e3:.9g}",
                            f"held_{tag(extra)}_{name} = {int(after[1])}"]
        printed.append(f"cpu_{name}_s = {cpu:.2f}")

        fit = rate.fit(rate.CURRENTS, sweeps[loaded], name)
        printed += [f"deviation_{tag(current)}_{name}_pct = {deviation:.6g}"
                    for current, deviation in zip(rate.CURRENTS, fit.deviation_pct)]

    figures = rate.figures(rate.CURRENTS, sweeps[False], sweeps[True], stretch[False], stretch[True], rate.STRETCH_CURRENT)
    printed += [
        f"linearity_load_pct = {figures['linearity_load_pct']:.6g}",
        f"linearity_2u6_pct = {figures['linearity_2u6_pct']:.6g}",
        f"qref_fc = {figures['qref'] * 1e15:.9g}",
        f"qref_noload_fc = {figures['qref_noload'] * 1e15:.9g}",
        f"least_spacing_ns = {rate.least_spacing(trains) * 1e9:.9g}",
        f"linearity_pct = {figures['linearity_pct']:.6g}",
    ]
    return printed


def main(argv=None):
    try:
        template, netlist, header, folder = command_bench(sys.argv[1:] if argv is None else argv, "rate.py")
    except SpiceError as error:
        raise BenchError(str(error)) from None
    cells = merged_cells(netlist, header, folder)
    for line in measure(template, os.path.abspath(header), cells, folder):
        print(line)


def merged_cells(netlist, header, folder):
    """The extracted netlist with its fingers and capacitor units merged, which halves the transistors
    that ngspice evaluates at each time point."""
    try:
        return merged_copy(netlist, header, folder)
    except DeviceListError as error:
        raise BenchError(str(error)) from None


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rate.RateError) as error:
        sys.exit(f"rate: {error}")
