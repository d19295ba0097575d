"""Trim search and residue error of the stage at one corner (command bench trim)."""

import os
import sys

from . import stage
from .measure import RANGE_NAME

LIMIT_MV = 4.0
# Largest drift of the worst residue error from 27 C, 1.8 V to the ends of the supply and temperature
# ranges, for trim codes 0 to 7, over the tt, ss_cold and ff_hot processes (make review-guardband,
# drawn capacitor array extracted, OTA schematic). A tester cannot tell a part's process, so one table
# serves every part.
GUARD_BAND_MV = (7.40, 4.29, 2.69, 1.39, 0.87, 0.89, 0.98, 3.44)
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
MID_CODE = 4
FULL_SCALE = {0: 0.485, 1: 0.97}
WARM_UP = 2


def sequence():
    """Largest residues of alternating sign in both ranges: each is measured just after one of the other sign.

    The first pair, in the 1 Vpp range, is the warm-up.
    """
    values, ranges = [], []
    for used, pairs in ((0, 2), (1, 1)):
        swing = FULL_SCALE[used]
        values += [swing, -swing] * pairs
        ranges += [used] * 2 * pairs
    return values, ranges


def residue_errors(folder, header_text, netlist, code, vdd, name):
    """Largest residue error of each range in mV, and the supply current, at one trim code."""
    values, ranges = sequence()
    stimulus = stage.input_source(values) + [stage.range_source(ranges)] + stage.decision_sources(values, ranges)
    records, current = stage.run(folder, name, header_text, netlist, stimulus, len(values), code, vdd, flash=False)
    judged = [record for number, record in enumerate(records) if number >= WARM_UP]
    errors = {}
    for used in (0, 1):
        chosen = [abs(record.error) for record in judged if record.range_used == used]
        if not chosen:
            raise stage.SimulationError(f"{name}: no conversion in the {RANGE_NAME[used]} range")
        errors[used] = 1e3 * max(chosen)
    return errors, current


def search(folder, header_path, netlist):
    """Lowest code whose error in both ranges meets the limit less its guard band, at 27 C and 1.8 V."""
    bands = GUARD_BAND_MV
    if len(bands) != 8 or min(bands) < 0:
        raise stage.SimulationError(f"the guard-band table needs eight bands of at least 0 mV, not {bands}")
    header_text = stage.header(header_path, temp=SEARCH_TEMP, vdd=SEARCH_VDD)
    tried = {}

    def worst(code):
        if code not in tried:
            errors, _ = residue_errors(folder, header_text, netlist, code, SEARCH_VDD, f"search_code{code}")
            tried[code] = max(errors.values())
            print(f"search: code {code}: {tried[code]:.3f} mV against {LIMIT_MV - bands[code]:.2f} mV", flush=True)
        return tried[code]

    low, high = 0, 7
    while low < high:
        middle = (low + high) // 2
        if worst(middle) <= LIMIT_MV - bands[middle]:
            high = middle
        else:
            low = middle + 1
    return low, tried


def main():
    try:
        folder, header_path, netlist = stage.environment()
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        code, _ = search(folder, header_path, netlist)
        header_text = stage.header(header_path)
        trimmed, _ = residue_errors(folder, header_text, netlist, code, vdd, "row_trimmed")
        mid = trimmed if code == MID_CODE else residue_errors(folder, header_text, netlist, MID_CODE, vdd, "row_mid")[0]
    except (stage.SimulationError, KeyError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    print(f"guard_band_mv = {GUARD_BAND_MV[code]}")
    print(f"code = {code}")
    for used in (0, 1):
        print(f"error_{RANGE_NAME[used]}_mv = {trimmed[used]:.4f}")
        print(f"mid_error_{RANGE_NAME[used]}_mv = {mid[used]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
