"""The loaded 1 uA rate of the count-rate bench at its own tstep and at a fifth of it, on the extracted block."""

import argparse
import importlib.util
import os
import sys

from aalvane import sizing, spice
from aalvane.request import read_request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CURRENT = 1e-6
FINER = 5

# benches/rate.py runs as a script under signoff, so it is loaded from its file
SPEC = importlib.util.spec_from_file_location("rate_bench", os.path.join(ROOT, "benches", "rate.py"))
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", choices=("beam_loss", "area_monitor"))
    parser.add_argument("--runs", help="folder for the runs (build/runs/rate_tstep/VARIANT)")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.runs or os.path.join(ROOT, "build", "runs", "rate_tstep", args.variant))

    sized = sizing.size(read_request(os.path.join(ROOT, "requests", f"{args.variant}.yaml")))
    with open(os.path.join(ROOT, "benches", "rate.sp")) as handle:
        template = sizing.fill(handle.read(), sized.fields, "benches/rate.sp")
    values = BENCH.parameters(template)
    try:
        cells = spice.extract(args.variant, folder, ROOT)
    except spice.SpiceError as error:
        sys.exit(f"rate_tstep: {error}")
    header = spice.start_up(os.path.join(folder, "start"), "tt")
    os.environ.update(SPICE_USERINIT_DIR=os.path.join(folder, "start"), PDK=spice.KIT)

    found = {}
    for finer in (1, FINER):
        place = os.path.join(folder, f"tstep_over_{finer}")
        try:
            value, train, _, cpu, retries = BENCH.point(template, values, header, cells, place, CURRENT, True, finer=finer)
        except (BENCH.BenchError, BENCH.rate.RateError) as error:
            sys.exit(f"rate_tstep: {error}")
        found[finer] = value
        tstep, _, _ = BENCH.plan(values, CURRENT, True, longer=BENCH.LONGER ** retries, finer=finer)
        print(f"rate_tstep_over_{finer}_khz = {value / 1e3:.9g}")
        print(f"tstep_over_{finer}_ns = {tstep * 1e9:.6g}")
        print(f"events_over_{finer} = {len(train)}")
        print(f"cpu_over_{finer}_s = {cpu:.1f}")
    print(f"difference_pct = {100 * (found[FINER] / found[1] - 1):.4f}")


if __name__ == "__main__":
    main()
