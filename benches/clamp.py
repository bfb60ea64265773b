"""The pad protection's clamp levels at 1 mA into and out of PAD, and its leakage at VCM."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aalvane.devices import DeviceListError  # noqa: E402
from aalvane.netlist import merged_copy  # noqa: E402
from aalvane.spice import SpiceError, command_bench  # noqa: E402

FIGURES = ("prot_high_v", "guard_high_v", "prot_low_v", "max_device_v", "max_device_parked_v", "guard_error_mv",
           "prot_leak_fa")
VALUE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|could not find a valid modelname|"
    r"unknown subckt|no such vector|not found|source stepping failed|is not available|invalid|no such variable",
    re.IGNORECASE,
)
MINUTES = 5


class BenchError(RuntimeError):
    pass


def deck(template, header, cells):
    """The filled template with the models and the merged cells included under its title line."""
    title, _, body = template.partition("\n")
    if not body.strip() or title.startswith("."):
        raise BenchError("the template needs a title line and a body")
    return "\n".join([title, f".include {header}", f".include {cells}", body])


def figures(log):
    """Each figure printed exactly once as a finite number; anything else fails."""
    found = {}
    for number, line in enumerate(log.splitlines(), 1):
        if FAILURE.search(line):
            raise BenchError(f"ngspice failed, line {number}: {line.strip()}")
        match = VALUE.match(line)
        if not match or match[1].lower() not in FIGURES:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"can't read line {number}: {line.strip()}") from None
        if value != value or abs(value) == float("inf"):
            raise BenchError(f"not a finite value on line {number}: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} is printed twice, again on line {number}")
        found[name] = value
    if missing := [name for name in FIGURES if name not in found]:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def merged_cells(netlist, header, folder):
    """The extracted cells with their fingers merged, which cuts the devices from 126 to 25 and an
    operating point from about 10 s to 2 s."""
    try:
        return merged_copy(netlist, header, folder)
    except DeviceListError as error:
        raise BenchError(str(error)) from None


def simulate(text, folder):
    path = os.path.join(folder, "clamp.sp")
    with open(path, "w") as out:
        out.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", "clamp.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60 * MINUTES)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {MINUTES} minutes in {folder}") from None
    with open(os.path.join(folder, "clamp.log"), "w") as out:
        out.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {folder}/clamp.log")
    return done.stdout


def main(argv=None):
    try:
        template, netlist, header, folder = command_bench(sys.argv[1:] if argv is None else argv, "clamp.py")
    except SpiceError as error:
        raise BenchError(str(error)) from None
    cells = merged_cells(netlist, header, folder)
    values = figures(simulate(deck(template, os.path.abspath(header), cells), folder))
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"clamp: {error}")
