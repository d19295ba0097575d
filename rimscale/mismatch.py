"""Offset and gain error of the stage under mismatch (command bench mismatch)."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import stage, trim
from .measure import GAIN, RANGE_NAME, MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MISMATCH_ON = re.compile(r"(?m)^\.param MC_MM_SWITCH=1\s*$")
RECORD = "mismatch"


def split(records, warm_up=trim.WARM_UP):
    """Offset and gain-like part of each range in volts, from the signed errors of the judged conversions.

    Conversions of one sign in a range are averaged before the split.
    """
    judged = records[warm_up:]
    parts = {}
    for used in (0, 1):
        plus = [record.error for record in judged if record.range_used == used and record.ideal_residue > 0]
        minus = [record.error for record in judged if record.range_used == used and record.ideal_residue < 0]
        if not plus or not minus:
            raise MeasureError(f"the {RANGE_NAME[used]} range needs residues of both signs, "
                               f"found {len(plus)} positive and {len(minus)} negative")
        error_plus, error_minus = sum(plus) / len(plus), sum(minus) / len(minus)
        parts[used] = ((error_plus + error_minus) / 2, (error_plus - error_minus) / 2)
    worst = max(abs(record.error) for record in judged)
    return parts, worst


def figures(parts, worst):
    """Printed figures in mV: each range at the residue and referred to the input."""
    lines = []
    for used in (0, 1):
        offset, gain_error = parts[used]
        name = RANGE_NAME[used]
        lines += [f"offset_{name}_mv = {offset * 1e3:.4f}",
                  f"gain_error_{name}_mv = {gain_error * 1e3:.4f}",
                  f"input_offset_{name}_mv = {offset / GAIN[used] * 1e3:.4f}",
                  f"input_gain_error_{name}_mv = {gain_error / GAIN[used] * 1e3:.4f}"]
    lines.append(f"worst_error_mv = {worst * 1e3:.4f}")
    return lines


def run():
    """Signed residue errors of the trim sequence at the mid code, on this run's sample."""
    folder, header_path, netlist = stage.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = stage.header(header_path)

    # Refuse a nominal run, whose figures would pass for a sample's
    if not MISMATCH_ON.search(header_text):
        raise MeasureError(f"{header_path} leaves mismatch off: run this bench with --samples")

    values, ranges = trim.sequence()
    stimulus = stage.input_source(values) + [stage.range_source(ranges)] + stage.decision_sources(values, ranges)
    records, _ = stage.run(folder, RECORD, header_text, netlist, stimulus, len(values),
                           trim.MID_CODE, vdd, flash=False)
    if len(records) != len(values):
        raise MeasureError(f"expected {len(values)} conversions, found {len(records)}")
    return records


def read_figures(path):
    """Figures that one sample's run printed, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()} is not a number") from None
    return found


def spread(values):
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, deviation


def report(folders, expected, limit_mv=trim.LIMIT_MV):
    """Table of every sample and the spread of the input-referred offset; a sample without figures fails."""
    names = ["seed"] + [f"{kind}_{RANGE_NAME[used]}_mv" for used in (0, 1)
                        for kind in ("offset", "gain_error", "input_offset", "input_gain_error")] + ["worst_error_mv"]
    rows, broken = [], []
    for folder in folders:
        try:
            found = read_figures(Path(folder) / "command.log")
            missing = [name for name in names if name not in found]
            if missing:
                raise MeasureError(f"{folder} lacks {', '.join(missing)}")
            rows.append((Path(folder).name, found))
        except MeasureError as error:
            broken.append(str(error))
    if len(rows) + len(broken) < expected:
        broken.append(f"{expected} samples expected, {len(rows) + len(broken)} folders found")
    rows.sort(key=lambda row: row[1]["seed"])

    # Print every sample, marking those over the limit
    lines = ["sample            seed  off_1vpp  gain_1vpp  in_off_1vpp  off_2vpp  gain_2vpp  in_off_2vpp  worst_mV"]
    for name, found in rows:
        mark = f"  over {limit_mv:g} mV" if found["worst_error_mv"] > limit_mv else ""
        lines.append(f"{name:16s}  {found['seed']:4.0f}  {found['offset_1vpp_mv']:8.3f}  {found['gain_error_1vpp_mv']:9.3f}"
                     f"  {found['input_offset_1vpp_mv']:11.3f}  {found['offset_2vpp_mv']:8.3f}  {found['gain_error_2vpp_mv']:9.3f}"
                     f"  {found['input_offset_2vpp_mv']:11.3f}  {found['worst_error_mv']:8.3f}{mark}")

    # Print the spread of the input-referred offset
    if rows:
        for used in (0, 1):
            name = RANGE_NAME[used]
            values = [found[f"input_offset_{name}_mv"] for _, found in rows]
            mean, deviation = spread(values)
            lines += [f"input_offset_{name}_mean_mv = {mean:.4f}", f"input_offset_{name}_sigma_mv = {deviation:.4f}",
                      f"input_offset_{name}_largest_mv = {max(values, key=abs):.4f}"]
        lines.append(f"worst_error_largest_mv = {max(found['worst_error_mv'] for _, found in rows):.4f}")
        lines.append(f"samples = {len(rows)}")
        lines.append(f"samples_over_{limit_mv:g}mv = {sum(found['worst_error_mv'] > limit_mv for _, found in rows)}")
    lines += [f"error: mismatch: {problem}" for problem in broken]
    return lines, 1 if broken else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and gain error of the stage on one mismatch sample")
    parser.add_argument("--report", nargs="+", metavar="FOLDER", help="tabulate the run folders of finished samples")
    parser.add_argument("--expect", type=int, default=1, help="number of samples that the report must find")
    args = parser.parse_args(argv)
    if args.report:
        lines, status = report(args.report, args.expect)
        print("\n".join(lines))
        return status
    try:
        seed = int(os.environ["SIGNOFF_SEED"])
        records = run()
        parts, worst = split(records)
    except (stage.SimulationError, MeasureError, KeyError, ValueError) as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1

    # Print each conversion, then the figures
    for number, record in enumerate(records):
        state = "warm-up" if number < trim.WARM_UP else "judged"
        print(f"{state:7s}  {RANGE_NAME[record.range_used]}  vin {record.vin:+.3f} V  k {record.k:+d}"
              f"  residue {record.residue * 1e3:8.2f} mV  error {record.error * 1e3:7.3f} mV")
    print(f"seed = {seed}")
    print("\n".join(figures(parts, worst)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
