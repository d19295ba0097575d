"""Cycles from power-up to the first of a run of correct conversions (deck startup)."""

import argparse
import math
import os
import sys
from pathlib import Path

from .measure import GROSS_ERROR, MeasureError, conversions, crossings, read_table
from .ramp import COLUMNS

PERIOD = 50e-9
SETTLED_MV = 2.0


def first_good(records, settled=SETTLED_MV * 1e-3):
    """Index of the first conversion from which every later one has the last code, flag and residue."""
    last = records[-1]
    if abs(last.error) > GROSS_ERROR:
        raise MeasureError(f"the last conversion is still wrong by {last.error * 1e3:.1f} mV")
    good = [record.code == last.code and record.flag == last.flag and abs(record.residue - last.residue) <= settled
            for record in records]
    index = len(good)
    while index > 0 and good[index - 1]:
        index -= 1
    if index > len(records) - 3:
        raise MeasureError("fewer than three settled conversions at the end of the record, so start-up is undecided")
    return index


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        table = read_table(Path(args.folder) / "startup.txt", COLUMNS + ["vdd"])
        rises = crossings(table["time"], table["vdd"], 0.9 * args.vdd, "rise")
        if not rises.size:
            raise MeasureError("the supply never reaches 90%")
        ready = rises[0]
        records = [record for record in conversions(table, args.vdd) if record.sample_time > ready]
        index = first_good(records)
    except MeasureError as error:
        print(f"error: startup: {error}", file=sys.stderr)
        return 1
    record = records[index]
    print(f"supply_ready_ns = {ready * 1e9:.2f}")
    print(f"settled_residue_mv = {records[-1].residue * 1e3:.2f}")
    print(f"cycles = {math.ceil((record.end_time - ready) / PERIOD)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
