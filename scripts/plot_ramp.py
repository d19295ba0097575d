"""Plot code and residue of a ramp run against the input."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rimscale.measure import MeasureError, conversions, read_table  # noqa: E402
from rimscale.ramp import COLUMNS, WARM_UP  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="ramp.txt of a ramp run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="rimscale ramp, tt, extracted array and OTA")
    args = parser.parse_args()
    try:
        records = conversions(read_table(args.record, COLUMNS), args.vdd, skip=WARM_UP)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Split by range
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for used, label, marker in ((0, "1 Vpp range (gain 4)", "o"), (1, "2 Vpp range (gain 2)", "s")):
        chosen = [record for record in records if record.range_used == used]
        vins = [record.vin for record in chosen]
        top.plot(vins, [record.code for record in chosen], marker, label=label, markersize=5)
        bottom.plot(vins, [record.residue for record in chosen], marker, label=label, markersize=5)

    # Draw the residue limits
    for level in (-0.5, 0.5):
        bottom.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("code")
    bottom.set_ylabel("residue (V, differential)")
    bottom.set_xlabel("input (V, differential)")
    top.set_title(args.title)
    top.legend(loc="upper left", fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output} from {len(records)} conversions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
