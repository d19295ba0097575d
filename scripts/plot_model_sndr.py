#!/usr/bin/env python3
"""SNDR of the stage model against input level"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from plot_noise import RunError, describe, need  # noqa: E402
from rimscale import model, modelbench, stage  # noqa: E402
from rimscale.measure import RANGE_NAME, MeasureError  # noqa: E402

FULL_SCALE = {0: 0.5, 1: 1.0}  # V peak, differential
JUDGED_RANGE = 1
JUDGED_DBFS = -1.0
TOLERANCE_DB = 0.01
CAPACITORS = ("c1_ff", "c2_ff", "c3_ff", "c4_ff", "cf_ff", "array_parasitic_ff")

# The bench prints six significant digits, so the capacitors of the netlist agree with it to about 1e-6.
CAPACITOR_TOLERANCE = 1e-5

NEAR_FULL_SCALE_DBFS = -6.0

# Take 2 dB steps up to -6 dBFS, then quarter steps, which are exact in binary so that -1 dBFS is hit exactly.
LEVELS_DBFS = np.concatenate([np.arange(-60, -6, 2), np.arange(-24, 1) / 4]).astype(float)


def read_parameters(path, names=(*model.PARAMETERS, "sndr_db", *CAPACITORS)):
    """Figures that a model run printed in its command.log; each must appear once, as a finite number."""
    text = need(path).read_text(errors="replace")
    try:
        return modelbench.printed(text, list(names), str(path))
    except MeasureError as error:
        raise RunError(str(error)) from None


def read_run(folder):
    """Printed figures and the drawn array of a model run, checked against each other."""
    folder = Path(folder)
    figures = read_parameters(folder / "command.log")
    try:
        array = model.read_array(need(folder / "cells.spice").read_text(errors="replace"))
        drawn = modelbench.capacitor_figures(array, figures["unit_ff"] * 1e-15)
    except model.ModelError as error:
        raise RunError(f"{folder / 'cells.spice'}: {error}") from None

    # refuse a netlist that is not the one that the run measured
    for name in CAPACITORS:
        if abs(drawn[name] - figures[name]) > CAPACITOR_TOLERANCE * max(abs(figures[name]), 1.0):
            raise RunError(f"{folder / 'cells.spice'} gives {name} = {drawn[name]:.6g}, the run printed {figures[name]:.6g}")
    return figures, array


def model_sndr(figures, array, level_dbfs, range_used):
    """SNDR of the coherent record at one input level, with the model's own seeds."""
    amplitude = FULL_SCALE[range_used] * 10 ** (level_dbfs / 20)
    try:
        return modelbench.sndr(modelbench.drawn_model(figures, array), amplitude, range_used)
    except model.ModelError as error:
        raise RunError(f"the model fails at {level_dbfs:g} dBFS in the {RANGE_NAME[range_used]} range: {error}") from None


def check_judged(figures, array):
    """The rebuilt model's SNDR at the judged point, which must give the printed sndr_db."""
    rebuilt = model_sndr(figures, array, JUDGED_DBFS, JUDGED_RANGE)
    if not abs(rebuilt - figures["sndr_db"]) <= TOLERANCE_DB:
        raise RunError(f"the rebuilt model gives {rebuilt:.4f} dB at {JUDGED_DBFS:g} dBFS, "
                       f"but the run printed sndr_db = {figures['sndr_db']:.4f}")
    return rebuilt


def sweep(figures, array, levels=LEVELS_DBFS):
    return {used: np.array([model_sndr(figures, array, level, used) for level in levels]) for used in RANGE_NAME}


def ideal_line(levels):
    """The back end's quantisation alone, which is the same in dBFS for both ranges."""
    return np.array([model.quantisation_limit_db(FULL_SCALE[JUDGED_RANGE] * 10 ** (level / 20), JUDGED_RANGE)
                     for level in levels])


def draw(levels, curves, judged, subtitle, path, source):
    figure, (whole, top) = plt.subplots(1, 2, figsize=(6, 3.5), gridspec_kw={"width_ratios": (3, 2)})
    near = levels >= NEAR_FULL_SCALE_DBFS
    bottom, ceiling = zoom_limits(levels[near], [curves[used][near] for used in curves])
    for axes, shown in ((whole, np.ones(levels.size, dtype=bool)), (top, near)):
        axes.plot(levels[shown], ideal_line(levels[shown]), color="#999999", linestyle="--", linewidth=0.9,
                  label="ideal 9-bit back end")
        axes.plot(levels[shown], curves[1][shown], color="#4c72b0", linewidth=1.2, marker="o", markersize=2, label="2 Vpp range")
        axes.plot(levels[shown], curves[0][shown], color="#dd8452", linewidth=1.2, marker="o", markersize=2, label="1 Vpp range")
        axes.set_xlabel("input level (dBFS)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    whole.set_xlim(levels[0] - 1, levels[-1] + 1)
    whole.set_ylim(0, 75)
    whole.set_ylabel("SNDR (dB)", fontsize=8)
    whole.legend(fontsize=7, loc="upper left")
    whole.add_patch(plt.Rectangle((NEAR_FULL_SCALE_DBFS, bottom), -NEAR_FULL_SCALE_DBFS, ceiling - bottom,
                                  fill=False, linewidth=0.6, edgecolor="black"))

    # mark the point that the bench printed
    top.plot(JUDGED_DBFS, judged, "o", color="#c44e52", markersize=5)
    top.annotate(f"{judged:.2f} dB,\nthe run's sndr_db", xy=(JUDGED_DBFS, judged), xytext=(-3.2, judged - 3.5),
                 fontsize=7, arrowprops={"arrowstyle": "-", "color": "#c44e52", "linewidth": 0.6})
    top.set_xlim(NEAR_FULL_SCALE_DBFS - 0.2, 0.2)
    top.set_ylim(bottom, ceiling)
    top.set_title("near full scale", fontsize=8)

    megahertz = modelbench.SIGNAL_BIN / (modelbench.RECORD * stage.PERIOD) / 1e6
    title = f"Model SNDR against input level, {megahertz:.2f} MHz, {modelbench.RECORD} coherent samples"
    figure.suptitle(f"{title}\n{subtitle}", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(path, dpi=100, metadata={"Title": title, "Description": f"{subtitle}. Made by {Path(__file__).name} from {source}"})
    plt.close(figure)


def zoom_limits(levels, curves):
    """Whole dB a little below and above every curve and the ideal line over the zoomed levels."""
    values = np.concatenate([ideal_line(levels), *curves])
    return float(np.floor(values.min()) - 1), float(np.ceil(values.max()) + 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench (spec/model/CORNER)")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()
    folder = Path(args.run)
    try:
        # rebuild the model that the run judged
        print(f"reading {folder}")
        figures, array = read_run(folder)
        judged = check_judged(figures, array)
        print(f"rebuilt model gives {judged:.4f} dB at {JUDGED_DBFS:g} dBFS in the 2 Vpp range, the run printed {figures['sndr_db']:.4f}")
        subtitle = f"{describe(folder, 'model', 'header.spice', 'command.log')}, curves from the model"

        # sweep the input level in both ranges
        print(f"sweeping {LEVELS_DBFS.size} levels from {LEVELS_DBFS[0]:g} to {LEVELS_DBFS[-1]:g} dBFS in both ranges")
        curves = sweep(figures, array)
    except RunError as error:
        print(f"error: plot_model_sndr: {error}", file=sys.stderr)
        return 1
    for used, name in RANGE_NAME.items():
        best = int(np.argmax(curves[used]))
        print(f"{name}: peak {curves[used][best]:.2f} dB at {LEVELS_DBFS[best]:g} dBFS, {curves[used][-1]:.2f} dB at 0 dBFS")

    draw(LEVELS_DBFS, curves, judged, subtitle, args.output, folder)
    print(f"wrote {args.output} ({Path(args.output).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
