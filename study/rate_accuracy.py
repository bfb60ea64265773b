"""A rate sweep at tt on the merged and the whole extracted netlist, and with tighter tolerances."""

import os
import sys

from aalvane import rate
from rate_setup import BENCH, prepare, runs_folder
from rate_setup import parser as study_parser

TIGHT = ".options reltol=1e-4"
FINER = 5


def sweep(template, values, header, cells, folder, finer, loaded):
    found, seconds = [], 0.0
    for current in rate.CURRENTS:
        value, _, _, cpu, _ = BENCH.point(template, values, header, cells, folder, current, loaded, finer=finer)
        found.append(value)
        seconds += cpu
    return found, seconds


def main(argv=None):
    parser = study_parser(__doc__, "rate_accuracy")
    parser.add_argument("--loaded", action="store_true", help="the loaded sweep in place of the unloaded one")
    parser.add_argument("--case", action="append", choices=("merged", "whole", "merged_tight", "whole_tight",
                                                            "merged_reltol", "merged_finer"))
    args = parser.parse_args(argv)
    folder = runs_folder(args, "rate_accuracy")

    template, values, whole, merged, header = prepare(args.variant, folder, "rate_accuracy")
    title, _, body = template.partition("\n")
    tight = f"{title}\n{TIGHT}\n{body}"

    cases = {"merged": (template, merged, 1), "whole": (template, whole, 1),
             "merged_tight": (tight, merged, FINER), "whole_tight": (tight, whole, FINER),
             "merged_reltol": (tight, merged, 1), "merged_finer": (template, merged, FINER)}
    for name in args.case or ("merged", "whole", "merged_tight", "whole_tight"):
        text, cells, finer = cases[name]
        try:
            found, seconds = sweep(text, values, header, cells, os.path.join(folder, name), finer, args.loaded)
        except (BENCH.BenchError, rate.RateError) as error:
            sys.exit(f"rate_accuracy: {name}: {error}")
        line = rate.fit(rate.CURRENTS, found, name)
        rates = " ".join(f"{value / 1e3:.6g}" for value in found)
        print(f"{name}: rates_khz = {rates}  linearity_pct = {line.worst_pct:.4f}  cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
