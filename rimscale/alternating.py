"""Residue error of alternating +0.85 V and -0.74 V samples in the 2 Vpp range (command bench alternating)."""

import os
import sys

from . import stage, trim

VALUES = (0.85, -0.74)
PAIRS = 4
WARM_UP = 2


def main():
    try:
        folder, header_path, netlist = stage.environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = [VALUES[number % 2] for number in range(WARM_UP + 2 * PAIRS)]
        stimulus = stage.input_source(values) + ["vrange_source range_s 0 {vdd}"]
        records, _ = stage.run(folder, "alternating", stage.header(header_path), netlist, stimulus, len(values), trim.MID_CODE, vdd)
    except (stage.SimulationError, KeyError) as error:
        print(f"error: alternating: {error}", file=sys.stderr)
        return 1
    judged = records[WARM_UP:]
    for record in judged:
        print(f"vin {record.vin:+.3f} V  k {record.k:+d}  residue {record.residue * 1e3:8.2f} mV  error {record.error * 1e3:7.3f} mV")
    after_negative = [abs(record.error) for record in judged if record.vin > 0]
    after_positive = [abs(record.error) for record in judged if record.vin < 0]
    print(f"error_after_negative_mv = {1e3 * max(after_negative):.3f}")
    print(f"error_after_positive_mv = {1e3 * max(after_positive):.3f}")
    print(f"wrong_codes = {sum(record.code != record.ones for record in judged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
