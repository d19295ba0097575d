"""Tests of the command benches' own logic: trim search, reconstruction, start-up and stimulus."""

import re

import numpy as np
import pytest

from rimscale import measure, sfdr, stage, startup, trim
from rimscale.measure import Conversion, MeasureError


def conversion(vin, code, residue, range_used=0, flag=None, number=0):
    flag = range_used if flag is None else flag
    return Conversion(30e-9 + 50e-9 * number, vin, range_used, code, code, flag, residue, 55e-9 + 50e-9 * number)


def test_search_finds_the_lowest_passing_code(monkeypatch):
    print("errors falling with the code, limit 4 mV less a 1 mV guard band")
    monkeypatch.setattr(trim, "GUARD_BAND_MV", (1.0,) * 8)
    errors = {0: 30.0, 1: 12.0, 2: 5.0, 3: 2.9, 4: 2.0, 5: 1.5, 6: 1.2, 7: 1.1}
    asked = []

    def fake(folder, header_text, netlist, code, vdd, name):
        asked.append(code)
        return {0: errors[code] - 0.5, 1: errors[code]}, 1e-3

    monkeypatch.setattr(trim, "residue_errors", fake)
    monkeypatch.setattr(stage, "header", lambda path, temp=None, vdd=None: "")
    code, tried = trim.search("folder", "header", "netlist")
    assert code == 3
    assert len(asked) <= 4
    assert tried[3] == pytest.approx(2.9)


def test_search_takes_the_worse_range_in_both_orders(monkeypatch):
    print("one range fails at code 3 while the other passes, either way round")
    monkeypatch.setattr(trim, "GUARD_BAND_MV", (1.0,) * 8)
    for first, second in ((3.5, 1.0), (1.0, 3.5)):
        def fake(folder, header_text, netlist, code, vdd, name, first=first, second=second):
            return ({0: first, 1: second} if code == 3 else {0: 0.5, 1: 0.5} if code > 3 else {0: 9.0, 1: 9.0}), 1e-3

        monkeypatch.setattr(trim, "residue_errors", fake)
        monkeypatch.setattr(stage, "header", lambda path, temp=None, vdd=None: "")
        assert trim.search("folder", "header", "netlist")[0] == 4


def test_search_uses_each_code_own_guard_band(monkeypatch):
    print("code 2 meets 4 mV less its own 2.5 mV band only if the band is per code")
    monkeypatch.setattr(trim, "GUARD_BAND_MV", (3.0, 3.0, 2.5, 0.5, 0.5, 0.5, 0.5, 0.5))
    errors = {0: 9.0, 1: 6.0, 2: 1.2, 3: 1.4, 4: 1.3, 5: 1.3, 6: 1.3, 7: 1.3}
    monkeypatch.setattr(trim, "residue_errors", lambda *args: ({0: errors[args[3]], 1: 0.1}, 1e-3))
    monkeypatch.setattr(stage, "header", lambda path, temp=None, vdd=None: "")
    assert trim.search("folder", "header", "netlist")[0] == 2
    monkeypatch.setattr(trim, "GUARD_BAND_MV", (3.0, 3.0, 3.0, 0.5, 0.5, 0.5, 0.5, 0.5))
    assert trim.search("folder", "header", "netlist")[0] == 3


def test_search_reaches_both_ends_of_the_codes(monkeypatch):
    print("every code passes, then none does, then the first guess is right")
    monkeypatch.setattr(trim, "GUARD_BAND_MV", (1.0,) * 8)
    monkeypatch.setattr(stage, "header", lambda path, temp=None, vdd=None: "")
    for errors, wanted, runs in ((0.5, 0, 3), (9.0, 7, 5), (None, trim.FIRST_GUESS, 2)):
        asked = []

        def fake(folder, header_text, netlist, code, vdd, name, errors=errors):
            asked.append(code)
            value = errors if errors is not None else (2.0 if code >= trim.FIRST_GUESS else 6.0)
            return {0: value, 1: value}, 1e-3

        monkeypatch.setattr(trim, "residue_errors", fake)
        assert trim.search("folder", "header", "netlist")[0] == wanted
        assert len(asked) == runs


def test_search_never_runs_a_code_whose_band_exceeds_the_limit(monkeypatch):
    print("bands of codes 0 and 1 above 4 mV: code 2 passes in one run; a band of exactly 4 mV is still run")
    monkeypatch.setattr(stage, "header", lambda path, temp=None, vdd=None: "")
    for table, wanted in (((60.0, 4.5, 2.0, 1.5, 1.0, 0.5, 0.5, 0.5), [2]),
                          ((60.0, 4.0, 2.0, 1.5, 1.0, 0.5, 0.5, 0.5), [2, 1])):
        monkeypatch.setattr(trim, "GUARD_BAND_MV", table)
        asked = []

        def fake(folder, header_text, netlist, code, vdd, name):
            asked.append(code)
            return {0: 1.0, 1: 0.5}, 1e-3

        monkeypatch.setattr(trim, "residue_errors", fake)
        assert trim.search("folder", "header", "netlist")[0] == 2
        assert asked == wanted
    print("a code above the band limit that would pass is not taken: the next one up is run")
    monkeypatch.setattr(trim, "GUARD_BAND_MV", (60.0, 60.0, 4.5, 1.0, 1.0, 1.0, 1.0, 1.0))
    asked = []
    monkeypatch.setattr(trim, "residue_errors", lambda *args: (asked.append(args[3]) or {0: 0.1, 1: 0.1}, 1e-3))
    assert trim.search("folder", "header", "netlist")[0] == 3
    assert asked == [3]


def test_search_fails_on_a_garbled_guard_band_table(monkeypatch):
    print("a table of seven bands, and one with a negative band")
    for table in ((1.0,) * 7, (1.0,) * 7 + (-0.5,)):
        monkeypatch.setattr(trim, "GUARD_BAND_MV", table)
        with pytest.raises(stage.SimulationError):
            trim.search("folder", "header", "netlist")


def sequence_records(errors):
    """Conversions of the trim sequence with the given signed residue errors."""
    values, ranges = trim.sequence()
    assert len(errors) == len(values)
    records = []
    for number, (vin, used, error) in enumerate(zip(values, ranges, errors)):
        code = 6 if vin > 0 else 0
        ideal = measure.GAIN[used] * vin - (code - 3) * measure.VREF
        records.append(conversion(vin, code, ideal + error, used, number=number))
    return records


def test_residue_errors_pick_the_worst_of_each_range(monkeypatch):
    print("errors of +2 mV and -5 mV, in both orders, skipping the warm-up; -3 mV at 2 Vpp full scale")
    for pair in ((0.002, -0.005), (-0.005, 0.002)):
        records = sequence_records([0.1, -0.1, *pair, 0.001, -0.001, 0.001, 0.001, 0.001, -0.003])
        monkeypatch.setattr(stage, "run", lambda *args, records=records, **kwargs: (records, 1e-3))
        errors, _ = trim.residue_errors("folder", "", "netlist", 4, 1.8, "name")
        assert errors[0] == pytest.approx(5.0, abs=1e-6)
        assert errors[1] == pytest.approx(3.0, abs=1e-6)


def test_residue_errors_judge_the_full_scale_inputs(monkeypatch):
    print("the worst error of each range on its full-scale pair, +6 mV and -4 mV")
    records = sequence_records([0.1, -0.1, 0.001, 0.001, 0.006, 0.001, 0.001, 0.001, 0.001, -0.004])
    monkeypatch.setattr(stage, "run", lambda *args, **kwargs: (records, 1e-3))
    errors, _ = trim.residue_errors("folder", "", "netlist", 4, 1.8, "name")
    assert errors[0] == pytest.approx(6.0, abs=1e-6)
    assert errors[1] == pytest.approx(4.0, abs=1e-6)


def test_trim_sequence_alternates_sign_in_both_ranges():
    print("full-scale warm-up, then trim and full-scale inputs of both signs, each after one of the other sign")
    values, ranges = trim.sequence()
    assert ranges == [0] * 6 + [1] * 4
    assert values[:trim.WARM_UP] == pytest.approx([0.499, -0.499])
    assert values[trim.WARM_UP:] == pytest.approx([0.485, -0.485, 0.499, -0.499, 0.97, -0.97, 0.998, -0.998])
    assert all(a * b < 0 for a, b in zip(values, values[1:]))


def test_reconstruction_of_known_conversions():
    print("k Vref plus residue over the gain gives the input back")
    records = [conversion(0.30, 4, 2 * 0.30 - 1 * 0.5, 1), conversion(-0.72, 0, 2 * -0.72 + 3 * 0.5, 1),
               conversion(0.20, 5, 4 * 0.20 - 2 * 0.5, 0)]
    assert sfdr.reconstruct(records) == pytest.approx([0.30, -0.72, 0.20])


def test_startup_finds_the_first_settled_conversion():
    print("three wrong conversions, then settled ones")
    records = [conversion(0.15, 3, 0.0, number=0), conversion(0.15, 4, 0.2, number=1),
               conversion(0.15, 4, 0.095, number=2)]
    records += [conversion(0.15, 4, 0.1 + 0.0005 * (-1) ** number, number=number) for number in range(3, 9)]
    assert startup.first_good(records) == 3


def test_startup_undecided_and_wrong_records_fail():
    print("a record that never settles, and one that settles to a wrong residue")
    moving = [conversion(0.15, 4, 0.1 + 0.01 * number, number=number) for number in range(8)]
    with pytest.raises(MeasureError):
        startup.first_good(moving)
    wrong = [conversion(0.15, 4, 0.3, number=number) for number in range(8)]
    with pytest.raises(MeasureError):
        startup.first_good(wrong)


def test_header_replaces_temperature_and_supply(tmp_path):
    print("a corner header moved to 27 C and 1.8 V, and one without a .temp line")
    path = tmp_path / "header.spice"
    path.write_text(".lib x\n.temp -40\n.param vdd=1.7\n")
    text = stage.header(path, temp=27, vdd=1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and "-40" not in text
    assert stage.header(path) == path.read_text()
    path.write_text(".param vdd=1.7\n")
    with pytest.raises(stage.SimulationError):
        stage.header(path, temp=27)


def test_decision_sources_follow_the_thresholds():
    print("one conversion at +0.2 V in the 1 Vpp range: five latches high")
    lines = stage.decision_sources([0.2], [0])
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    highs = [index for index in range(1, 7) if "{vdd}" in sources[f"vt{index}_source"]]
    lows = [index for index in range(1, 7) if "{vdd}" in sources[f"vqb{index}_source"]]
    assert highs == [1, 2, 3, 4, 5]
    assert lows == [6]
    rise = float(sources["vt1_source"].split("pwl(")[1].split()[2].rstrip("n"))
    assert rise == pytest.approx((stage.sample_time(0) + stage.DECISION_DELAY) * 1e9, abs=1e-3)


def test_range_source_toggles_one_conversion_early():
    print("range 2 Vpp from conversion 3: RANGE must change inside ph1 of conversion 2")
    line = stage.range_source([0, 0, 0, 1, 1])
    toggle = float(re.findall(r"([0-9.]+)n ", line)[0])
    assert stage.sample_time(1) * 1e9 < toggle < stage.sample_time(2) * 1e9


def test_input_source_holds_each_value_over_its_sample():
    print("two values, each held across its sampling instant")
    plus, minus = stage.input_source([0.4, -0.2])
    points = plus.split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) * 1e-9 for word in points[0::2]]
    levels = [float(word) for word in points[1::2]]
    held = np.interp(stage.sample_time(1), times, levels)
    assert held == pytest.approx(0.9 - 0.1)
    assert np.interp(stage.sample_time(0), times, levels) == pytest.approx(0.9 + 0.2)
    points = minus.split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("n")) * 1e-9 for word in points[0::2]]
    levels = [float(word) for word in points[1::2]]
    assert np.interp(stage.sample_time(0), times, levels) == pytest.approx(0.9 - 0.2)
