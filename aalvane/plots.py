"""Plots for the documents, made from the committed tables."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aalvane import rate_figures, tswitch  # noqa: E402

NMOS = "sg13_hv_nmos"

# the T-switch of today's cell, marked on the plot
DESIGN = (4e-6, 0.5e-6)


def tswitch_trade(fit, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    device = fit["devices"][NMOS]
    panels = (("inner", "T-switch inner device, drain and source at VCM"), ("paper", "off at |Vds| = 0.1 V"))

    for axis, (kind, title) in zip(axes, panels):
        for index, length in enumerate(fit["lengths"]):
            ron = np.array(tswitch.length_entry(device["ron"], NMOS, length)["points"])
            grid = np.geomspace(ron.min(), ron.max(), 60)
            for temp, style in ((27, "-"), (85, "--")):
                block = device["leakage"][kind][temp]
                points = np.array(tswitch.length_entry(block, NMOS, length)["points"])
                fitted = [tswitch.predict_leakage(fit, NMOS, kind, temp, r, length) for r in grid]
                label = f"L = {length * 1e6:g} µm" if temp == 27 else None
                axis.plot(grid, np.array(fitted) * 1e15, style, color=colours[index], label=label)
                axis.plot(ron, points * 1e15, "o", color=colours[index], markersize=3)

        # today's switch device
        width, length = DESIGN
        ron = tswitch.predict_ron(fit, NMOS, width, length)
        for temp in (27, 85):
            leak = tswitch.predict_leakage(fit, NMOS, kind, temp, ron, length)
            axis.plot(ron, leak * 1e15, "k*", markersize=9)

        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Ron at ss, 85 °C (Ω)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("leakage, worst process corner (fA)")
    axes[0].legend(fontsize=7, title="solid 27 °C, dashed 85 °C", title_fontsize=7)
    figure.suptitle("sg13_hv_nmos leakage against on-resistance (★ 4 µm/0.5 µm)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})


def rate_error(csv_path, png_path):
    collected = rate_figures.read_figures(csv_path)
    limit_pct = rate_figures.linearity_limit()
    variants = collected.variants()
    currents = rate_figures.CURRENTS_NA
    figure, axes = plt.subplots(len(variants), 2, figsize=(9, 6), sharex=True, sharey=True, squeeze=False)

    for row, variant in zip(axes, variants):
        for axis, sweep in zip(row, rate_figures.SWEEPS):
            for corner in collected.corners(variant):
                error = [collected.value(variant, corner, rate_figures.deviation(current, sweep)) for current in currents]
                axis.plot(currents, error, "o-", markersize=3, label=corner)
            for limit in (-limit_pct, limit_pct):
                axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
            axis.set_xscale("log")
            axis.set_xticks(currents, [rate_figures.current_text(current) for current in currents])
            axis.minorticks_off()
            axis.set_title(f"{rate_figures.name_of(variant)}, {rate_figures.SWEEP_NAMES[sweep]}", fontsize=9)
            axis.grid(True, alpha=0.3)

    for axis in axes[-1]:
        axis.set_xlabel("input current")
    for axis in axes[:, 0]:
        axis.set_ylabel("deviation from the line (%)")
    axes[0][0].legend(fontsize=7, ncol=4, loc="upper center", title=f"dashed: ±{limit_pct:g} % limit", title_fontsize=7)
    figure.suptitle(f"Count-rate deviation from each sweep's line, per corner ({csv_path})", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Plot the T-switch leakage-versus-Ron trade from the fit file (.yaml), "
                    "or the count-rate deviation from the rate figures (.csv).")
    parser.add_argument("source", help="tables/tswitch_fit.yaml or doc/rate_figures.csv")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.source.endswith(".csv"):
            rate_error(args.source, args.output)
        else:
            tswitch_trade(tswitch.read_fit(args.source), args.output)
    except (tswitch.FitError, rate_figures.RateError) as error:
        print(f"aalvane.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
