"""Trim search and residue error of the stage at one corner (command bench trim)."""

import os
import sys

from . import stage
from .measure import RANGE_NAME

LIMIT_MV = 4.0
# Largest drift of the worst residue error from 27 C, 1.8 V to the ends of the supply and temperature
# ranges, for trim codes 0 to 7, over the tt, ss_cold and ff_hot processes, rounded up (make
# review-guardband of 2026-12-21, drawn capacitor array and OTA extracted). A tester cannot tell a part's
# process, so one table serves every part. The bands of codes 0 and 1 exceed the limit, because those codes
# settle too slowly at ss and -40 C, so the search never runs or takes them.
GUARD_BAND_MV = (63.38, 4.57, 2.08, 1.54, 0.93, 0.65, 0.41, 0.37)
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
MID_CODE = 4
# the code that the search takes on the tt, ss_cold and ff_hot processes with this table
FIRST_GUESS = 2
TRIM_INPUT = {0: 0.485, 1: 0.97}
FULL_SCALE = {0: 0.499, 1: 0.998}
WARM_UP = 2


def sequence():
    """Inputs of alternating sign in both ranges: each residue is measured just after one of the other sign.

    A full-scale pair in the 1 Vpp range is the warm-up. Each range then takes a pair at the trim input
    and a pair at full scale.
    """
    values, ranges = [FULL_SCALE[0], -FULL_SCALE[0]], [0] * WARM_UP
    for used in (0, 1):
        for swing in (TRIM_INPUT[used], FULL_SCALE[used]):
            values += [swing, -swing]
            ranges += [used, used]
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


def search(folder, header_path, netlist, results=None):
    """Lowest code whose error in both ranges meets the limit less its guard band, at 27 C and 1.8 V.

    The errors of each code tried go into results, where given.
    """
    bands = GUARD_BAND_MV
    if len(bands) != 8 or min(bands) < 0:
        raise stage.SimulationError(f"the guard-band table needs eight bands of at least 0 mV, not {bands}")
    header_text = stage.header(header_path, temp=SEARCH_TEMP, vdd=SEARCH_VDD)
    tried = {}

    def worst(code):
        if code not in tried:
            errors, _ = residue_errors(folder, header_text, netlist, code, SEARCH_VDD, f"search_code{code}")
            tried[code] = max(errors.values())
            if results is not None:
                results[code] = errors
            print(f"search: code {code}: {tried[code]:.3f} mV against {LIMIT_MV - bands[code]:.2f} mV", flush=True)
        return tried[code]

    def passes(code):
        # a code whose band exceeds the limit fails whatever its error, so it costs no run
        if bands[code] > LIMIT_MV:
            print(f"search: code {code}: its guard band of {bands[code]:.2f} mV exceeds the limit, not run", flush=True)
            return False
        return worst(code) <= LIMIT_MV - bands[code]

    # Step from the usual code, down while the next code passes, or up until one passes. The error
    # falls as the code rises, so this finds the lowest passing code, in two runs where the first guess
    # is right, or in one where the code below cannot pass. Code 7 is taken without a run when every lower
    # code fails, and the rows judge it.
    code = FIRST_GUESS
    if passes(code):
        while code > 0 and passes(code - 1):
            code -= 1
    else:
        code += 1
        while code < 7 and not passes(code):
            code += 1
    return code, tried


def main():
    try:
        folder, header_path, netlist = stage.environment()
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        searched = {}
        code, _ = search(folder, header_path, netlist, searched)

        # Reuse a search run where the row's conditions are the search's own
        if (temp, vdd) != (SEARCH_TEMP, SEARCH_VDD):
            searched = {}
        header_text = stage.header(header_path)
        for wanted, name in ((code, "row_trimmed"), (MID_CODE, "row_mid")):
            if wanted not in searched:
                searched[wanted] = residue_errors(folder, header_text, netlist, wanted, vdd, name)[0]
        trimmed, mid = searched[code], searched[MID_CODE]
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
