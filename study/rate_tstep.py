"""The loaded 1 uA rate of the count-rate bench at its own tstep and at a fifth of it, on the extracted block."""

import os
import sys

from rate_setup import BENCH, prepare, runs_folder
from rate_setup import parser as study_parser

CURRENT = 1e-6
FINER = 5


def main(argv=None):
    parser = study_parser(__doc__, "rate_tstep")
    args = parser.parse_args(argv)
    folder = runs_folder(args, "rate_tstep")

    template, values, _, cells, header = prepare(args.variant, folder, "rate_tstep")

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
