"""Figures of the ramp bench from its waveform record."""

import argparse
import os
import sys
from pathlib import Path

from .measure import RANGE_NAME, MeasureError, aperture_delays, conversions, ramp_failures, read_table, worst_error

COLUMNS = ["time", "vinp", "vinn", "ph1e", "ph2e", "range_q", "t1", "t2", "t3", "t4", "t5", "t6",
           "code2", "code1", "code0", "flag", "resp", "resn"]
WARM_UP = 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder holding ramp.txt")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        table = read_table(Path(args.folder) / "ramp.txt", COLUMNS)

        # Read the input at the effective sampling instant, which leads the fall of ph1e
        aperture = aperture_delays(table, conversions(table, args.vdd, skip=WARM_UP))
        records = conversions(table, args.vdd, skip=WARM_UP, aperture=aperture)
        tally, seen = ramp_failures(records)
    except MeasureError as error:
        print(f"error: ramp: {error}", file=sys.stderr)
        return 1

    # Print each conversion
    print("conversion  t_us    vin_mV  range  T  code  flag  residue_mV  error_mV")
    for number, record in enumerate(records, start=WARM_UP):
        print(f"{number:10d}  {record.sample_time * 1e6:6.3f}  {record.vin * 1e3:7.1f}  {RANGE_NAME[record.range_used]:5s}"
              f"  {record.ones}  {record.code:4d}  {record.flag:4d}  {record.residue * 1e3:10.1f}  {record.error * 1e3:8.2f}")

    # Print the figures
    for used in (0, 1):
        print(f"aperture_delay_{RANGE_NAME[used]}_ns = {aperture[used] * 1e9:.3f}")
    for used in (0, 1):
        name = RANGE_NAME[used]
        print(f"codes_seen_{name} = {len(seen[used])}")
        print(f"conversions_{name} = {sum(record.range_used == used for record in records)}")
        print(f"residue_error_{name}_mv = {worst_error(records, used) * 1e3:.3f}")
    for kind in ("encoder", "outside", "over", "wrong", "flag", "missing"):
        for used in (0, 1):
            key = f"{kind}_{RANGE_NAME[used]}"
            print(f"failures_{key} = {tally.counts.get(key, 0)}")
    print(f"failures = {tally.total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
