#!/usr/bin/env python3
"""SFDR spectrum of an sfdr run"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from plot_noise import NUMBER, RunError, deck_conditions, describe, need  # noqa: E402
from rimscale import stage  # noqa: E402
from rimscale.measure import MeasureError, conversions, read_table, sfdr_db  # noqa: E402
from rimscale.ramp import COLUMNS  # noqa: E402
from rimscale.sfdr import SAMPLES, SIGNAL_BIN, WARM_UP, reconstruct  # noqa: E402

FULL_SCALE = 1.0  # V peak, differential, 2 Vpp range
FLOOR_DBFS = -160.0

# The bench prints sfdr_db with two decimals, so a record that gives it agrees within half a step.
PRINTED_DIGITS = 0.006


def spectrum_dbfs(output, full_scale=FULL_SCALE):
    """Each bin of a coherent record, DC to Nyquist, in dB against a full-scale sine; the mean is removed as the bench does."""
    output = np.asarray(output, dtype=float)
    magnitude = np.abs(np.fft.rfft(output - output.mean())) / (output.size / 2 * full_scale)
    return 20 * np.log10(np.maximum(magnitude, 10 ** (FLOOR_DBFS / 20)))


def largest_spur(levels, signal_bin):
    """Bin of the largest level other than DC and the tone."""
    others = np.array(levels, dtype=float)
    others[[0, signal_bin]] = -np.inf
    return int(np.argmax(others))


def read_printed(path):
    """The figures that the bench printed as name = number."""
    printed = {}
    for line in need(path).read_text(errors="replace").split("\n"):
        match = re.match(rf"^(\w+)\s*=\s*({NUMBER})\s*$", line.strip())
        if match:
            printed[match[1]] = float(match[2])
    missing = [name for name in ("code", "sfdr_db") if name not in printed]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return printed


def read_run(folder):
    """Reconstructed output of the 64 judged conversions, exactly as the bench forms it, and the printed figures."""
    folder = Path(folder)
    printed = read_printed(folder / "command.log")
    _, vdd = deck_conditions(folder / "header.spice")
    try:
        records = conversions(read_table(need(folder / "tone.txt"), COLUMNS), vdd)[WARM_UP:]
    except MeasureError as error:
        raise RunError(str(error)) from None
    if len(records) != SAMPLES or any(record.range_used != 1 for record in records):
        raise RunError(f"{folder / 'tone.txt'}: expected {SAMPLES} conversions in the 2 Vpp range after {WARM_UP}, found {len(records)}")
    output = reconstruct(records)

    # refuse a record that does not give the bench's own figure
    try:
        sfdr = sfdr_db(output, SIGNAL_BIN)
    except MeasureError as error:
        raise RunError(str(error)) from None
    if not abs(sfdr - printed["sfdr_db"]) < PRINTED_DIGITS:
        raise RunError(f"the record gives {sfdr:.2f} dB, but the bench printed sfdr_db = {printed['sfdr_db']:.2f}")
    return output, sfdr, printed


def draw(output, sfdr, code, subtitle, path, source):
    levels = spectrum_dbfs(output)
    spur = largest_spur(levels, SIGNAL_BIN)
    megahertz = np.arange(levels.size) / (output.size * stage.PERIOD) / 1e6
    bottom = max(FLOOR_DBFS, 10 * math.floor(levels[1:].min() / 10) - 10)

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.vlines(megahertz[1:], bottom, levels[1:], color="#4c72b0", linewidth=1.2)
    axes.plot(megahertz[1:], levels[1:], "o", color="#4c72b0", markersize=2.5)
    axes.plot(megahertz[SIGNAL_BIN], levels[SIGNAL_BIN], "o", color="#c44e52", markersize=5)
    axes.plot(megahertz[spur], levels[spur], "o", color="#dd8452", markersize=5)

    # mark the SFDR between the tone and the largest spur
    axes.axhline(levels[spur], color="#dd8452", linestyle="--", linewidth=0.8)
    axes.axhline(levels[SIGNAL_BIN], color="#c44e52", linestyle="--", linewidth=0.8)
    arrow_at = megahertz[-1] * 0.05 if spur > levels.size / 2 else megahertz[-1] * 0.82
    axes.annotate("", xy=(arrow_at, levels[spur]), xytext=(arrow_at, levels[SIGNAL_BIN]),
                  arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    axes.text(arrow_at, (levels[spur] + levels[SIGNAL_BIN]) / 2, f"  SFDR {sfdr:.1f} dB\n  trim code {code}", fontsize=7, va="center")
    axes.text(megahertz[SIGNAL_BIN], levels[SIGNAL_BIN] + 3, f"{levels[SIGNAL_BIN]:.1f} dBFS", fontsize=7, ha="center")
    axes.text(megahertz[spur], levels[spur] + 3, f"spur {megahertz[spur]:.4f} MHz", fontsize=7, ha="center")

    axes.set_xlim(0, megahertz[-1] * 1.02)
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("frequency (MHz)", fontsize=8)
    axes.set_ylabel("dBFS", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    title = "Spectrum of (k Vref + Vres) / G, 2 Vpp range, 9.0625 MHz at -1 dBFS, 64 coherent samples"
    figure.suptitle(f"{title}\n{subtitle}", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(path, dpi=100, metadata={"Title": title, "Description": f"{subtitle}. Made by {Path(__file__).name} from {source}"})
    plt.close(figure)
    return spur


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the sfdr bench (spec/sfdr/CORNER)")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()
    folder = Path(args.run)
    try:
        print(f"reading {folder}")
        output, sfdr, printed = read_run(folder)
        subtitle = describe(folder, "sfdr", "header.spice", "tone.txt")
    except RunError as error:
        print(f"error: plot_spectrum: {error}", file=sys.stderr)
        return 1
    print(f"{output.size} conversions, SFDR {sfdr:.2f} dB as printed, trim code {printed['code']:g}")

    # draw the spectrum
    spur = draw(output, sfdr, int(printed["code"]), subtitle, args.output, folder)
    print(f"largest spur in bin {spur}")
    print(f"wrote {args.output} ({Path(args.output).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
