"""ngspice runs for the tool's own sweeps, one folder and one thread each."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

KIT = "ihp-sg13g2"
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")

# ngspice's own gmin puts 1 pA across a junction at 1 V, so leakage runs go far below it
LEAKAGE_GMIN = 1e-18
LEAKAGE_OPTIONS = f".option gmin={LEAKAGE_GMIN:g} abstol=1e-20"

# The rf model cards of the kit need the nqs model, or every run warns about them. The rppd is an r3_cmc.
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

VALUE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]:]*)\s*=\s*(\S.*?)\s*$")
# The transient fallback after failed source stepping reads nanoamperes of junction leakage, so it fails the run.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"could not find a valid modelname|unknown subckt|no such vector|not found|"
    r"source stepping failed|transient op started",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def diode_section(process):
    """The kit's diode corner for a process corner: it has no sf or fs, and signoff loads dio_tt at both."""
    return f"dio_{process if process in ('ss', 'ff') else 'tt'}"


def kit_models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = os.path.join(root, KIT, "libs.tech", "ngspice")
    if not os.path.isdir(os.path.join(folder, "models")):
        raise SpiceError(f"the kit's ngspice models are missing under {folder}")
    return folder


@dataclass
class Deck:
    """One ngspice run: a circuit, its analysis and the names it must print."""

    name: str
    title: str
    circuit: str
    control: str
    corner: str = "tt"
    temp: float = 27.0
    leakage: bool = False
    expect: tuple = ()
    tables: dict = field(default_factory=dict)

    def text(self):
        if self.corner not in PROCESS_CORNERS:
            raise SpiceError(f"{self.name}: unknown process corner {self.corner!r}")
        models = kit_models()
        lines = [self.title, f".lib {models}/models/cornerMOShv.lib mos_{self.corner}", f".temp {self.temp:g}"]
        if self.leakage:
            lines.append(LEAKAGE_OPTIONS)
        lines += [self.circuit.strip(), "", ".control", "set num_threads=1"]
        lines += [f"pre_osdi {models}/osdi/{name}" for name in OSDI]
        lines += [self.control.strip(), ".endc", ".end", ""]
        return "\n".join(lines)


@dataclass
class Result:
    name: str
    values: dict
    tables: dict
    log: str


def parse_values(name, text):
    """Reads every 'name = number' line; a garbled value or an ngspice failure raises."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise SpiceError(f"{name}: ngspice failed, line {number}: {line.strip()}")
        match = VALUE.match(line)
        if not match:
            continue
        key, raw = match.group(1).lower(), match.group(2)
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{name}: can't parse line {number}: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name}: not a finite value on line {number}: {line.strip()}")
        values[key] = value
    return values


def parse_table(name, path, columns):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError:
        raise SpiceError(f"{name}: the table {os.path.basename(path)} was not written") from None
    if not lines:
        raise SpiceError(f"{name}: the table {os.path.basename(path)} is empty")
    header = [word.lower() for word in lines[0]]
    missing = [column for column in columns if column.lower() not in header]
    if missing:
        raise SpiceError(f"{name}: the table {os.path.basename(path)} has no column {missing[0]}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{name}: can't parse line {number} of {os.path.basename(path)}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{name}: garbled line {number} of {os.path.basename(path)}")
        rows.append(row)
    if not rows:
        raise SpiceError(f"{name}: the table {os.path.basename(path)} has no rows")
    return {column: [row[header.index(column.lower())] for row in rows] for column in columns}


def run_one(deck, folder):
    place = os.path.join(folder, deck.name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "deck.sp"), "w") as out:
        out.write(deck.text())

    # HOME points into the run folder, so no .spiceinit of the user's is read
    environment = dict(os.environ, PDK=KIT, HOME=place, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=place, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    log = done.stdout
    with open(os.path.join(place, "run.log"), "w") as out:
        out.write(log)

    values = parse_values(deck.name, log)
    if done.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with {done.returncode}, see {place}/run.log")
    for key in deck.expect:
        if key.lower() not in values:
            raise SpiceError(f"{deck.name}: ngspice printed no value for {key}, see {place}/run.log")
    tables = {file: parse_table(deck.name, os.path.join(place, file), columns) for file, columns in deck.tables.items()}
    return Result(deck.name, {key.lower(): values[key.lower()] for key in deck.expect} or values, tables, log)


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run(decks, folder, jobs=None):
    """Runs every deck in its own folder, as many at once as there are cores, and returns results by name."""
    names = [deck.name for deck in decks]
    for name in names:
        if names.count(name) > 1:
            raise SpiceError(f"two runs are named {name}")
        if not re.fullmatch(r"[\w.-]+", name):
            raise SpiceError(f"a run name must be a plain folder name, not {name!r}")
    jobs = max(1, min(jobs or cores(), len(decks) or 1))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda deck: run_one(deck, folder), decks))
    return {result.name: result for result in results}


def command_bench(argv, script):
    """(filled template, netlist, header, folder) of a command bench that signoff runs: the one argument
    and signoff's $SIGNOFF_NETLIST, $SIGNOFF_HEADER and $SIGNOFF_DIR."""
    if len(argv) != 1:
        raise SpiceError(f"usage: {script} FILLED_TEMPLATE (with $SIGNOFF_NETLIST, $SIGNOFF_HEADER and $SIGNOFF_DIR set)")
    places = []
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(name, ""):
            raise SpiceError(f"${name} is not set")
        places.append(os.environ[name])
    try:
        with open(argv[0]) as handle:
            template = handle.read()
    except OSError as error:
        raise SpiceError(f"can't read {error.filename}") from None
    if re.search(r"@[a-z][a-z0-9_]*@", template):
        raise SpiceError(f"{argv[0]} still holds template fields; give the filled copy")
    return (template, *places)


# the extracted block and a start-up file, for the studies and tests that run a bench outside signoff

def extract(variant, folder, root, cell="integrator"):
    """signoff's extraction of a variant's cell into folder, away from build/extracted, which both variants share."""
    gds = os.path.join(root, "build", variant, "gds", f"{cell}.gds")
    if not os.path.exists(gds):
        raise SpiceError(f"{os.path.relpath(gds, root)} is missing: run make first")
    done = subprocess.run(
        ["signoff", "extract", "signoff/frontend.toml", cell, "-D", f"variant={variant}", "-j", "1",
         "--out", os.path.join(folder, "extract"), "--to", os.path.join(folder, "extracted")],
        cwd=root, env=dict(os.environ, PDK=KIT), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    path = os.path.join(folder, "extracted", f"{cell}.spice")
    if done.returncode != 0 or not os.path.exists(path):
        raise SpiceError(f"signoff extract failed for {variant}:\n{done.stdout[-2000:]}")
    return path


def start_up(folder, corner="tt", temp=27.0):
    """A models header at a process corner and a .spiceinit that loads the OSDI models; returns the header's path."""
    if corner not in PROCESS_CORNERS:
        raise SpiceError(f"unknown process corner {corner!r}")
    models = kit_models()
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as out:
        out.write("\n".join([
            f".lib {models}/models/cornerMOShv.lib mos_{corner}",
            f".lib {models}/models/cornerMOSlv.lib mos_{corner}",
            f".lib {models}/models/cornerRES.lib res_typ",
            f".lib {models}/models/cornerCAP.lib cap_typ",
            f".lib {models}/models/cornerDIO.lib {diode_section(corner)}",
            f".temp {temp:g}", ".param vdd=3.3", ""]))
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(["set num_threads=1"] + [f"osdi {models}/osdi/{name}" for name in OSDI]) + "\n")
    return header

