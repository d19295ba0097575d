"""Sampling instants of the MDAC and the flash (command bench skew)."""

import os
import sys

import numpy as np

from . import stage, trim
from .measure import RANGE_NAME, MeasureError, conversions, effective_offsets, read_table
from .ramp import COLUMNS

SLOPE = 50e6
OFFSETS = np.arange(-0.5e-9, 0.76e-9, 0.125e-9)
THRESHOLD = {0: 0.0625, 1: 0.125}
LEAD = 12e-9
TAIL = 4e-9
WARM_UP = 2


def plan():
    """Range, ramp direction and crossing offset of each judged conversion."""
    return [(used, direction, offset) for used in (0, 1) for direction in (1, -1) for offset in OFFSETS]


def ramp_source(items):
    """Input lines: zero for the warm-up, then a ramp of SLOPE through threshold 4 crossing at its own offset."""
    points = [(0.0, 0.0), (stage.sample_time(WARM_UP) - 30e-9, 0.0)]
    for number, (used, direction, offset) in enumerate(items, start=WARM_UP):
        crossing = stage.sample_time(number) + offset
        for when in (stage.sample_time(number) - LEAD, stage.sample_time(number) + TAIL):
            points.append((when, THRESHOLD[used] + direction * SLOPE * (when - crossing)))
    lines = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        pairs = " ".join(f"{when * 1e9:.4f}n {0.9 + sign * level / 2:.6f}" for when, level in points)
        lines.append(f"{name}_source {name}_s 0 pwl({pairs})")
    return lines


def flip(offsets, decisions, rising):
    """Offset at which a latch turns from high to low as the crossing moves later (rising), or from low to high (falling)."""
    order = np.argsort(offsets)
    offsets, decisions = np.asarray(offsets)[order], np.asarray(decisions)[order]
    wanted = 1 if rising else 0
    first = np.nonzero(decisions != wanted)[0]
    if not first.size or first[0] == 0 or np.any(decisions[first[0]:] == wanted):
        raise MeasureError(f"the decisions {decisions.tolist()} do not turn once inside the offsets")
    return float((offsets[first[0] - 1] + offsets[first[0]]) / 2)


def instants(records, offsets_mdac, items):
    """MDAC and flash instants after the fall of ph1e, for each range; rising and falling ramps are averaged."""
    result = {}
    for used in (0, 1):
        mdac, flash = [], []
        for direction in (1, -1):
            chosen = [number for number, item in enumerate(items) if item[:2] == (used, direction)]
            crossing = [stage.sample_time(number + WARM_UP) + items[number][2] - records[number].sample_time for number in chosen]
            decisions = [records[number].ones - 3 for number in chosen]
            if any(decision not in (0, 1) for decision in decisions):
                raise MeasureError(f"{RANGE_NAME[used]}: a latch other than latch 4 changed its decision")
            flash.append(flip(crossing, decisions, direction > 0))
            moving = [offsets_mdac[number] for number in chosen if offsets_mdac[number] is not None]
            if len(moving) < len(chosen) // 2:
                raise MeasureError(f"{RANGE_NAME[used]}: too few conversions give an MDAC instant")
            mdac.append(float(np.median(moving)))
        result[used] = (float(np.mean(mdac)), float(np.mean(flash)))
    return result


def main():
    try:
        folder, header_path, netlist = stage.environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        items = plan()
        ranges = [items[0][0]] * WARM_UP + [item[0] for item in items]
        stimulus = ramp_source(items) + [stage.range_source(ranges)]
        stage.run(folder, "skew", stage.header(header_path), netlist, stimulus, len(ranges), trim.MID_CODE, vdd)
        table = read_table(folder / "skew.txt", COLUMNS)
        records = conversions(table, vdd, skip=WARM_UP)
        if len(records) != len(items):
            raise MeasureError(f"expected {len(items)} conversions, found {len(records)}")
        result = instants(records, effective_offsets(table, records), items)
    except (stage.SimulationError, MeasureError, KeyError) as error:
        print(f"error: skew: {error}", file=sys.stderr)
        return 1

    # Print the instants after the fall of ph1e through half the supply
    worst = 0.0
    for used in (0, 1):
        mdac, flash = result[used]
        name = RANGE_NAME[used]
        print(f"mdac_instant_{name}_ns = {mdac * 1e9:.3f}")
        print(f"flash_instant_{name}_ns = {flash * 1e9:.3f}")
        print(f"skew_{name}_ns = {(flash - mdac) * 1e9:.3f}")
        worst = max(worst, abs(flash - mdac))
    print(f"skew_ns = {worst * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
