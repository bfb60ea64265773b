"""Leakage that each clamp candidate draws from PROT, at the five process corners, 27 C and 85 C."""

import argparse
import datetime
import math
import os
import resource
import shlex
import subprocess
import sys

from aalvane import spice

FOLDER = "/tmp/study_clamps"
TEMPERATURES = (27.0, 85.0)
VCM = 1.2
OFFSET = 2e-3


# name, label, circuit on its own PROT source vprot_<name>
CANDIDATES = (
    ("dpantenna_forward", "dpantenna 0.78 × 0.78 µm, PROT 2 mV above GUARD",
     f"vguard_dpantenna_forward guard_dpantenna_forward 0 {VCM - OFFSET:.4f}\n"
     "xdpantenna_forward prot_dpantenna_forward guard_dpantenna_forward dpantenna w=0.78u l=0.78u"),
    ("dpantenna_reverse", "dpantenna 0.78 × 0.78 µm, PROT 2 mV below GUARD",
     f"vguard_dpantenna_reverse guard_dpantenna_reverse 0 {VCM + OFFSET:.4f}\n"
     "xdpantenna_reverse prot_dpantenna_reverse guard_dpantenna_reverse dpantenna w=0.78u l=0.78u"),
    ("dantenna", "dantenna 0.78 × 0.78 µm, 1.2 V reverse",
     "xdantenna 0 prot_dantenna dantenna w=0.78u l=0.78u"),
    ("pmos_diode", "HV PMOS 2/0.45 diode in the guard well, PROT 2 mV below GUARD",
     f"vguard_pmos_diode guard_pmos_diode 0 {VCM + OFFSET:.4f}\n"
     "xpmos_diode prot_pmos_diode prot_pmos_diode guard_pmos_diode guard_pmos_diode sg13_hv_pmos w=2u l=0.45u ng=1"),
    ("nmos_grounded", "HV NMOS 1/0.45, gate grounded, drain on PROT",
     "xnmos_grounded prot_nmos_grounded 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1"),
    ("nmos_prot", "HV NMOS 1/0.45, drain and source on PROT",
     "xnmos_prot prot_nmos_prot 0 prot_nmos_prot 0 sg13_hv_nmos w=1u l=0.45u ng=1"),
)

# drain alone on PROT, source held apart at VCM
DRAIN_ALONE = ("nmos_prot_drain",
               f"vsource_nmos_prot_drain source_nmos_prot_drain 0 {VCM:g}\n"
               "xnmos_prot_drain prot_nmos_prot_drain 0 source_nmos_prot_drain 0 sg13_hv_nmos w=1u l=0.45u ng=1")

# the plan's Clamps table: name, corner, temperature, figure in fA
PLAN = (
    ("dpantenna_forward", "tt", 27.0, 0.0009),
    ("dpantenna_reverse", "tt", 27.0, 0.0009),
    ("dpantenna_forward", "tt", 85.0, 0.05),
    ("dpantenna_reverse", "tt", 85.0, 0.05),
    ("dantenna", "tt", 27.0, 90e3),
    ("pmos_diode", "tt", 27.0, 6.6),
    ("nmos_grounded", "tt", 27.0, 44.0),
    ("nmos_grounded", "ff", 27.0, 304.0),
    ("nmos_prot", "tt", 27.0, 0.50),
)
AGREEMENT = 0.20

SHORT = {
    "dpantenna_forward": "dpantenna with PROT above GUARD",
    "dpantenna_reverse": "dpantenna with PROT below GUARD",
    "dantenna": "dantenna",
    "pmos_diode": "diode-connected PMOS",
    "nmos_grounded": "gate-grounded NMOS",
    "nmos_prot": "NMOS with drain and source on PROT",
}


def key(name):
    return f"{name}_fa"


def deck(corner, temp):
    models = os.path.join(spice.kit_models(), "models")
    lines = [f".lib {models}/cornerDIO.lib {spice.diode_section(corner)}"]
    control = ["op"]
    measured = [(name, circuit) for name, _, circuit in CANDIDATES] + [DRAIN_ALONE]
    for name, circuit in measured:
        lines += [f"vprot_{name} prot_{name} 0 {VCM:g}", circuit]
        control += [f"let {key(name)} = abs(i(vprot_{name}))*1e15", f"print {key(name)}"]
    return spice.Deck(
        name=f"{corner}_{temp:g}c", title=f"Clamp candidates at {corner}, {temp:g} C",
        circuit="\n".join(lines), control="\n".join(control),
        corner=corner, temp=temp, leakage=True, expect=tuple(key(name) for name, _ in measured))


def figure(value):
    """Three significant figures without an exponent."""
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:,.{places}f}"


def percent(study, plan):
    change = round((study / plan - 1) * 100)
    return f"{change:+,d} %" if change else "0 %"


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise spice.SpiceError("ngspice -v printed no version")


def command_line(arguments):
    pinned = ""
    if hasattr(os, "sched_getaffinity") and len(os.sched_getaffinity(0)) < (os.cpu_count() or 1):
        pinned = "taskset -c " + ",".join(str(core) for core in sorted(os.sched_getaffinity(0))) + " "
    environment = " ".join(f"{name}={os.environ[name]}" for name in ("PYTHONPATH", "PDK_ROOT") if name in os.environ)
    return f"{environment} {pinned}python3 {shlex.join(arguments)}".strip()


def document(value, run):
    columns = [(corner, temp) for temp in TEMPERATURES for corner in spice.PROCESS_CORNERS]
    labels = {name: label for name, label, _ in CANDIDATES}

    lines = [
        "Written by study/clamp_candidates.py. Run it from the repository root with "
        "`PYTHONPATH=. PDK_ROOT=/opt/pdk python3 study/clamp_candidates.py [OUTPUT]`.",
        "",
        "# Clamp candidates on PROT",
        "",
        f"These figures come from `{run['command']}` on {run['started']}, with {run['version']} "
        f"and the kit's models. Its {run['count']} ngspice runs took {run['cpu_seconds']:.1f} s of CPU time.",
        "",
        "Each figure is the magnitude of the current in fA that the device draws from PROT, held at "
        "1.2 V above VSS, in an operating point with gmin at 1e-18 S and the default reltol. "
        "GUARD sits 2 mV above or below PROT as the row says. The diodes take the kit's ss and ff "
        "diode corners at ss and ff and the typical diodes at tt, sf and fs, because the kit has no "
        "sf or fs diode corner. The kit's diode corners change only its Schottky diode, so the two "
        "antenna diodes read the same at every corner.",
        "",
        "| Candidate | " + " | ".join(f"{corner} {temp:g} °C" for corner, temp in columns) + " |",
        "|---|" + "---:|" * len(columns),
    ]
    for name, label, _ in CANDIDATES:
        lines.append(f"| {label} | " + " | ".join(figure(value[name, corner, temp]) for corner, temp in columns) + " |")

    lines += [
        "",
        "## Against the plan",
        "",
        "The plan's Clamps table gives these figures. The plan gives the dpantenna's figure at ±2 mV, "
        "so it stands against both rows.",
        "",
        "| Candidate | Corner | Plan, fA | This study, fA | Departure | Within 20 % |",
        "|---|---|---:|---:|---:|---|",
    ]
    differing = []
    for name, corner, temp, plan in PLAN:
        study = value[name, corner, temp]
        within = abs(study / plan - 1) <= AGREEMENT
        if not within:
            differing.append((name, corner, temp, plan, study))
        lines.append(f"| {labels[name]} | {corner} {temp:g} °C | {plan:,g} | {figure(study)} | "
                     f"{percent(study, plan)} | {'yes' if within else 'no'} |")
    lines += ["", *difference(differing, value), "", "## For the choice of clamps", "", *conclusion(value, columns), ""]
    return "\n".join(lines)


def difference(differing, value):
    if not differing:
        return ["Every figure is within 20 % of the plan's."]
    sentences = []
    for name, corner, temp, plan, study in differing:
        sentences.append(f"The {SHORT[name]} differs from the plan by more than 20 %. At {corner} and {temp:g} °C it "
                         f"reads {figure(study)} fA against the plan's {plan:g} fA, {percent(study, plan)} or "
                         f"{study / plan:.2f} times.")
        if name == "nmos_prot":
            drain = value[DRAIN_ALONE[0], corner, temp]
            sentences.append(f"The drain alone on PROT, with the source held apart at 1.2 V, reads {figure(drain)} fA "
                             f"in the same run.")
            if abs(drain / plan - 1) <= AGREEMENT and abs(study / drain - 2) <= 0.05:
                sentences.append("The plan's figure matches that one diffusion, and the source on PROT adds a "
                                 "second junction that leaks as much.")
    return [" ".join(sentences)]


def conclusion(value, columns):
    def worst(*names, temp=None):
        return max(value[name, corner, at] for name in names for corner, at in columns if temp in (None, at))

    def at(name, corner, temp):
        return figure(value[name, corner, temp])

    chosen = ("dpantenna_forward", "dpantenna_reverse", "nmos_prot")
    others = ("dantenna", "pmos_diode", "nmos_grounded")
    least = all(max(value[name, corner, temp] for name in chosen) < min(value[name, corner, temp] for name in others)
                for corner, temp in columns)
    opening = ("The plan's two clamps draw the least of the candidates at every corner and temperature. "
               if least else "The plan's two clamps do not draw the least of the candidates everywhere. ")
    dpantenna = worst("dpantenna_forward", "dpantenna_reverse")
    return [
        opening + f"The dpantenna into the guard well sees only the follower's offset and draws at most "
        f"{figure(dpantenna)} fA. The NMOS with drain and source on PROT leaks through its two junctions alone, "
        f"at most {figure(worst('nmos_prot', temp=27.0))} fA at 27 °C and "
        f"{figure(worst('nmos_prot', temp=85.0))} fA at 85 °C. "
        f"The diode-connected PMOS and the gate-grounded NMOS leave a channel on PROT and follow the corner, "
        f"reaching {at('pmos_diode', 'ff', 27.0)} fA and {at('nmos_grounded', 'ff', 27.0)} fA at ff and 27 °C "
        f"and {at('pmos_diode', 'ff', 85.0)} fA and {at('nmos_grounded', 'ff', 85.0)} fA at ff and 85 °C. "
        f"The dantenna draws {figure(value['dantenna', 'tt', 27.0] / 1e3)} pA at 27 °C and "
        f"{figure(value['dantenna', 'tt', 85.0] / 1e3)} pA at 85 °C from a node at 1.2 V, "
        "so it never touches a femtoampere node.",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="study/clamp_candidates.md")
    arguments = parser.parse_args()

    run = {"command": command_line(sys.argv),
           "started": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")}
    try:
        decks = [deck(corner, temp) for temp in TEMPERATURES for corner in spice.PROCESS_CORNERS]
        run["version"] = ngspice_version()
        results = spice.run(decks, FOLDER, jobs=2)
    except (spice.SpiceError, OSError) as error:
        sys.exit(f"clamp_candidates: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    run["count"] = len(decks)
    run["cpu_seconds"] = usage.ru_utime + usage.ru_stime

    # A zero means the device drew nothing from PROT, so the deck is wrong rather than the clamp perfect.
    value = {}
    for result in results.values():
        corner, temp = result.name.split("_")
        for name, figure_fa in result.values.items():
            if not figure_fa > 0:
                sys.exit(f"clamp_candidates: {result.name} reads {figure_fa} for {name}, see {FOLDER}/{result.name}")
            value[name.removesuffix("_fa"), corner, float(temp.removesuffix("c"))] = figure_fa

    text = document(value, run)
    with open(arguments.output, "w") as out:
        out.write(text)
    print(text)


if __name__ == "__main__":
    main()
