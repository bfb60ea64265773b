"""The count-rate bench's template, a fresh extraction and a tt start-up, for the rate studies."""

import argparse
import importlib.util
import os
import sys

from aalvane import sizing, spice
from aalvane.request import read_request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# benches/rate.py runs as a script under signoff, so it is loaded from its file
SPEC = importlib.util.spec_from_file_location("rate_bench", os.path.join(ROOT, "benches", "rate.py"))
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def prepare(variant, folder, study):
    """(filled template, bench values, whole extracted netlist, merged netlist, models header) of a variant at tt."""
    sized = sizing.size(read_request(os.path.join(ROOT, "requests", f"{variant}.yaml")))
    with open(os.path.join(ROOT, "benches", "rate.sp")) as handle:
        template = sizing.fill(handle.read(), sized.fields, "benches/rate.sp")
    try:
        whole = spice.extract(variant, folder, ROOT)
    except spice.SpiceError as error:
        sys.exit(f"{study}: {error}")
    header = spice.start_up(os.path.join(folder, "start"), "tt")
    os.environ.update(SPICE_USERINIT_DIR=os.path.join(folder, "start"), PDK=spice.KIT)
    return template, BENCH.parameters(template), whole, BENCH.merged_cells(whole, header, folder), header


def parser(description, study):
    """The arguments that every rate study takes: the variant and its runs folder."""
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("variant", choices=("beam_loss", "area_monitor"))
    arguments.add_argument("--runs", help=f"folder for the runs (build/runs/{study}/VARIANT)")
    return arguments


def runs_folder(args, study):
    return os.path.abspath(args.runs or os.path.join(ROOT, "build", "runs", study, args.variant))
