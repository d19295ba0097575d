"""Tests of the sampling-instant measurement on decisions and residues with known answers."""

import numpy as np
import pytest

from rimscale import skew, stage
from rimscale.measure import Conversion, MeasureError


def test_flip_of_a_rising_and_a_falling_ramp():
    print("a latch that sees the input 0.3 ns after ph1e, on rising and falling ramps, offsets in any order")
    offsets = [-0.5e-9, 0.5e-9, -0.25e-9, 0.0, 0.25e-9]
    rising = [int(offset < 0.3e-9) for offset in offsets]
    falling = [int(offset > 0.3e-9) for offset in offsets]
    assert skew.flip(offsets, rising, True) == pytest.approx(0.375e-9)
    assert skew.flip(offsets, falling, False) == pytest.approx(0.375e-9)


def test_flip_that_never_turns_or_turns_twice_fails():
    print("all high, and high-low-high")
    with pytest.raises(MeasureError):
        skew.flip([0.0, 1e-10, 2e-10], [1, 1, 1], True)
    with pytest.raises(MeasureError):
        skew.flip([0.0, 1e-10, 2e-10], [1, 0, 1], True)
    with pytest.raises(MeasureError):
        skew.flip([0.0, 1e-10, 2e-10], [0, 0, 1], True)


def fake_records(items, flash_instant, lag=0.29e-9):
    """Conversions whose latch 4 decides on the input flash_instant after a ph1e that falls lag after the clock."""
    records = []
    for number, (used, direction, offset) in enumerate(items):
        sample = stage.sample_time(number + skew.WARM_UP) + lag
        crossing = stage.sample_time(number + skew.WARM_UP) + offset
        above = (sample + flash_instant > crossing) if direction > 0 else (sample + flash_instant < crossing)
        ones = 3 + int(above)
        records.append(Conversion(sample, 0.0, used, ones, ones, used, 0.0, sample + 25e-9))
    return records


def test_instants_average_both_ramp_directions():
    print("a flash instant of +0.1 ns and MDAC instants of -0.2 ns (rising) and -0.3 ns (falling)")
    items = skew.plan()
    records = fake_records(items, 0.1e-9)
    offsets = [-0.2e-9 if direction > 0 else -0.3e-9 for _, direction, _ in items]
    result = skew.instants(records, offsets, items)
    for used in (0, 1):
        mdac, flash = result[used]
        assert mdac == pytest.approx(-0.25e-9)
        assert abs(flash - 0.1e-9) <= 0.07e-9


def test_instants_refuse_another_latch_and_missing_mdac_instants():
    print("a conversion whose ones count says another latch moved, and a record with no MDAC instants")
    items = skew.plan()
    records = fake_records(items, 0.1e-9)
    records[0].ones = 5
    with pytest.raises(MeasureError):
        skew.instants(records, [0.0] * len(items), items)
    records = fake_records(items, 0.1e-9)
    with pytest.raises(MeasureError):
        skew.instants(records, [None] * len(items), items)


def test_ramp_source_crosses_the_threshold_at_each_offset():
    print("the first judged conversion crosses threshold 4 of its range at its own offset")
    items = skew.plan()
    plus, minus = skew.ramp_source(items)
    points = plus.split("pwl(")[1].rstrip(")").split()
    times = np.array([float(word.rstrip("n")) * 1e-9 for word in points[0::2]])
    levels = np.array([float(word) for word in points[1::2]])
    used, direction, offset = items[0]
    crossing = stage.sample_time(skew.WARM_UP) + offset
    level = 2 * (np.interp(crossing, times, levels) - 0.9)
    assert level == pytest.approx(skew.THRESHOLD[used], abs=1e-5)
    later = 2 * (np.interp(crossing + 1e-9, times, levels) - 0.9)
    assert later - level == pytest.approx(direction * skew.SLOPE * 1e-9, rel=1e-3)
