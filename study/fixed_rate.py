"""Charge per event of the extracted integrator at fixed event rates, without comparator or input load."""

import argparse
import os
import sys

import numpy as np

from aalvane import devices, netlist, sizing, spice
from aalvane.request import read_request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CURRENTS = {"100na": 100e-9, "1ua": 1e-6}
EDGE = 1e-9
SLOW_EDGE = 10e-9
RESET_TIME = 100e-9

# events before the first measured period, and measured periods
SETTLE = 2
PERIODS = 3



class StudyError(RuntimeError):
    pass


# netlist

def injector_capacitance(text):
    """Cref of the cmim units from TOP to BOTTOM at cap_typ, and the wiring capacitance between the two nets."""
    try:
        cref, wiring, units = netlist.capacitance_between(text, "top", "bottom")
    except devices.DeviceListError as error:
        raise StudyError(str(error)) from None
    if not units:
        raise StudyError("the netlist has no cap_cmim unit between top and bottom")
    return cref, wiring, units


def without_top_wiring(text):
    """The netlist without any wiring capacitor on the TOP net."""
    kept = []
    for line in netlist.logical_lines(text):
        words = line.split()
        if line[:1] in "cC" and len(words) >= 4 and "top" in (words[1].lower(), words[2].lower()):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# deck

def event_steps(sized, edge):
    """Start of each step from the start of the event. A slower edge lengthens every step by the extra edge time."""
    short = sizing.STEP_TIME + edge - EDGE
    dump = sized.value("t_dump") + edge - EDGE
    steps = np.cumsum([0.0, short, short, dump, short, short])
    return dict(zip(("tie_low", "dump_on", "high_on", "dump_off", "idle", "end"), steps))


def pulse(low, high, start, stop, edge, period):
    return f"PULSE({low:g} {high:g} {start:.12g} {edge:g} {edge:g} {stop - start - edge:.12g} {period:.12g})"


def deck(name, cells, sized, current, period, edge):
    steps = event_steps(sized, edge)
    first = RESET_TIME + period
    stop = first + (SETTLE + PERIODS) * period
    vdd = sizing.VDD
    controls = {
        "inj_tie": pulse(vdd, 0, first, first + steps["idle"], edge, period),
        "inj_dump": pulse(0, vdd, first + steps["dump_on"], first + steps["dump_off"], edge, period),
        "inj_high": pulse(0, vdd, first + steps["high_on"], first + steps["idle"], edge, period),
    }
    circuit = f"""
.lib {spice.kit_models()}/models/cornerCAP.lib cap_typ
.include {cells}

* reltol is cut to 1e-5 because at the default 1e-3 single events came out up to 2.5 fC
* apart in the area monitor and 0.8 fC in the beam-loss channel; at 1e-5 within 0.05 fC.
.option reltol=1e-5

* supply and bias
Vdd vdd 0 {vdd:g}
Vbias bias_supply 0 {vdd:g}
Ibias bias_supply ibias {sizing.IBIAS:g}
Vcm vcm 0 {sizing.VCM:g}
Vrefl vrefl 0 {sizing.VREFL:g}
Vrefh vrefh 0 {sizing.VREFH:g}
Vcalout cal_out vcm 0

* reset, then events every period
Vrst rst 0 PWL(0 {vdd:g} {RESET_TIME:g} {vdd:g} {RESET_TIME + EDGE:g} 0)
Vcal inj_cal 0 0
Vtie inj_tie 0 {controls["inj_tie"]}
Vdump inj_dump 0 {controls["inj_dump"]}
Vhigh inj_high 0 {controls["inj_high"]}

* detector current out of IN from the fall of RST
Iin in 0 PWL(0 0 {RESET_TIME:g} 0 {RESET_TIME + EDGE:g} {current:g})

xdut vdd 0 ibias in out cal_out vcm vrefl vrefh rst inj_tie inj_dump inj_cal inj_high integrator
Cload out 0 {sizing.CL:g}
"""
    control = f"""
tran {period / 20:.6g} {stop:.12g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.dat v(out) v(in)
"""
    title = f"Fixed-rate events of the extracted integrator, {current:g} A every {period:g} s"
    return spice.Deck(name=name, title=title, circuit=circuit, control=control,
                      tables={"wave.dat": ["time", "v(out)", "v(in)"]}), first


# charge per event

def charge_per_event(result, sized, current, period, first, edge):
    """Q = I·T − C_eff·ΔOUT over whole periods, OUT taken at the start of each event."""
    table = result.tables["wave.dat"]
    time, out, summing = (np.array(table[key]) for key in ("time", "v(out)", "v(in)"))
    end = event_steps(sized, edge)["end"]
    starts = first + period * np.arange(SETTLE, SETTLE + PERIODS + 1)
    if starts[-1] > time[-1] * (1 + 1e-9):
        raise StudyError(f"{result.name}: the run ends before the last measured period")

    # C_eff from the ramp over the second half of each gap between events
    ramp_from = starts[:-1] + end + (period - end) / 2
    ramp_to = starts[1:]
    slope = (np.interp(ramp_to, time, out) - np.interp(ramp_from, time, out)) / (ramp_to - ramp_from)
    if np.any(slope <= 0):
        raise StudyError(f"{result.name}: OUT does not ramp up between events, so the current has the wrong sense")
    c_eff = current / slope

    at_start = np.interp(starts, time, out)
    charges = current * period - c_eff * np.diff(at_start)
    low, high = at_start.min(), at_start.max()
    if low < 0.5 or high > 2.8:
        raise StudyError(f"{result.name}: OUT left its swing ({low:.3f} V to {high:.3f} V)")
    below = sizing.VCM - np.mean(np.interp(ramp_to, time, summing))
    return {"q": charges.mean(), "spread": charges.max() - charges.min(), "c_eff": c_eff.mean(),
            "below": below}


def study(variant, folder, cells=None, split=False):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    sized = sizing.size(read_request(os.path.join(ROOT, "requests", f"{variant}.yaml")))
    cells = os.path.abspath(cells) if cells else spice.extract(variant, folder, ROOT)
    with open(cells) as handle:
        text = handle.read()
    cref, wiring, units = injector_capacitance(text)
    vref = sizing.VREF

    # period near Q/I, so OUT stays in its swing
    guess = (cref + wiring) * vref
    runs = [(label, text, current, guess / current, EDGE) for label, current in CURRENTS.items()]
    if split:
        bare = without_top_wiring(text)
        runs += [("100na_bare", bare, 100e-9, guess / 100e-9, EDGE),
                 ("100na_bare_slow", bare, 100e-9, guess / 100e-9, SLOW_EDGE)]

    decks, plans = [], {}
    for label, body, current, period, edge in runs:
        path = os.path.join(folder, f"{label}.spice")
        with open(path, "w") as out:
            out.write(body)
        one, first = deck(label, path, sized, current, period, edge)
        decks.append(one)
        plans[label] = (current, period, first, edge)
    results = spice.run(decks, folder)
    measured = {label: charge_per_event(results[label], sized, *plans[label]) for label in plans}

    values = {"cref_units": units, "cref_ff": cref * 1e15, "c_wiring_ff": wiring * 1e15}
    for label, current in CURRENTS.items():
        one = measured[label]
        values[f"period_{label}_us"] = plans[label][1] * 1e6
        values[f"q_{label}_fc"] = one["q"] * 1e15
        values[f"q_spread_{label}_fc"] = one["spread"] * 1e15
        values[f"c_eff_{label}_pf"] = one["c_eff"] * 1e12
        values[f"in_below_vcm_{label}_mv"] = one["below"] * 1e3
        values[f"q_over_cref_vref_{label}"] = one["q"] / (cref * vref)
        values[f"q_over_cref_wiring_vref_{label}"] = one["q"] / ((cref + wiring) * vref)
    values["ratio_1ua_100na"] = measured["1ua"]["q"] / measured["100na"]["q"]
    values["growth_pct"] = (values["ratio_1ua_100na"] - 1) * 100

    # the excess over Cref·Vref at 100 nA: the wiring on TOP, and what the switches release
    if split:
        excess = measured["100na"]["q"] - cref * vref
        bare = measured["100na_bare"]["q"]
        summing = cref * measured["100na_bare"]["below"]
        values["excess_100na_fc"] = excess * 1e15
        values["top_wiring_part_fc"] = (measured["100na"]["q"] - bare) * 1e15
        values["top_bottom_wiring_vref_fc"] = wiring * vref * 1e15
        values["summing_node_part_fc"] = summing * 1e15
        values["switch_part_fc"] = (bare - cref * vref - summing) * 1e15
        values["switch_part_slow_edges_fc"] = (measured["100na_bare_slow"]["q"] - cref * vref - summing) * 1e15
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", choices=("beam_loss", "area_monitor"))
    parser.add_argument("--runs", help="folder for the runs (build/runs/fixed_rate/VARIANT)")
    parser.add_argument("--netlist", help="an extracted integrator.spice to use instead of extracting one")
    parser.add_argument("--split", action="store_true",
                        help="also run 100 nA without the wiring on TOP, with 1 ns and 10 ns edges")
    args = parser.parse_args(argv)
    folder = args.runs or os.path.join(ROOT, "build", "runs", "fixed_rate", args.variant)
    try:
        values = study(args.variant, folder, args.netlist, args.split)
    except (StudyError, spice.SpiceError) as error:
        sys.exit(f"fixed_rate: {error}")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
