"""Plots for the documents, made from the committed tables."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aalvane import tswitch  # noqa: E402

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the T-switch leakage-versus-Ron trade from the fit file.")
    parser.add_argument("fit")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        fit = tswitch.read_fit(args.fit)
    except tswitch.FitError as error:
        print(f"aalvane.plots: {error}", file=sys.stderr)
        return 1
    tswitch_trade(fit, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
