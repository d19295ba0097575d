"""Tests of the waveform measurements on records with known answers."""

import math

import numpy as np
import pytest

from rimscale import measure, ramp
from rimscale.measure import MeasureError

VDD = 1.8
PERIOD = 50e-9
STEP = 0.1e-9
THRESHOLDS = {0: np.array([-312.5, -187.5, -62.5, 62.5, 187.5, 312.5]) * 1e-3,
              1: np.array([-625.0, -375.0, -125.0, 125.0, 375.0, 625.0]) * 1e-3}


def square(time, start, width):
    """Logic level that is high from start for width in every period."""
    phase = np.mod(time - start, PERIOD)
    return np.where(phase < width, VDD, 0.0)


def record(vins, ranges, residue_error=None, flags=None, codes=None):
    """A bench record with one conversion per entry of vins, sampled at 30 ns + n periods."""
    count = len(vins)
    residue_error = residue_error if residue_error is not None else [0.0] * count
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    samples = 30e-9 + PERIOD * np.arange(count)
    table = {name: np.zeros_like(time) for name in ramp.COLUMNS}
    table["time"] = time
    table["ph1e"] = np.where(np.mod(time - 5e-9, PERIOD) < 25e-9, VDD, 0.0)
    table["ph2e"] = np.where((np.mod(time - 30.8e-9, PERIOD) < 24e-9) & (time > 30e-9), VDD, 0.0)
    vin = np.full_like(time, vins[0])
    for number, sample in enumerate(samples):
        vin[time >= sample - PERIOD + 12e-9] = vins[number]
    table["vinp"], table["vinn"] = 0.9 + vin / 2, 0.9 - vin / 2
    table["resp"][:], table["resn"][:] = 0.9, 0.9
    for number, sample in enumerate(samples):
        window = (time >= sample) & (time < sample + PERIOD)
        used = ranges[number]
        ones = int(np.sum(vins[number] > THRESHOLDS[used]))
        for index in range(6):
            table[f"t{index + 1}"][window & (time > sample + 2e-9)] = VDD * (index < ones)
        table["range_q"][(time >= sample - PERIOD / 2) & (time < sample + PERIOD / 2)] = VDD * used
        code = ones if codes is None else codes[number]
        flag = used if flags is None else flags[number]
        later = (time > sample + 25e-9) & (time < sample + PERIOD + 25e-9)
        for bit, name in enumerate(("code0", "code1", "code2")):
            table[name][later] = VDD * ((code >> bit) & 1)
        table["flag"][later] = VDD * flag
        residue = measure.GAIN[used] * vins[number] - (code - 3) * measure.VREF + residue_error[number]
        amplified = (time > sample + 20e-9) & (time < sample + 26e-9)
        table["resp"][amplified] = 0.9 + residue / 2
        table["resn"][amplified] = 0.9 - residue / 2
    return table


def move_output(table, start, stop, change):
    """Add change to the differential output from start to stop after each fall of ph2e."""
    for end in measure.crossings(table["time"], table["ph2e"], VDD / 2, "fall"):
        span = (table["time"] >= end + start) & (table["time"] < end + stop)
        table["resp"][span] += change / 2
        table["resn"][span] -= change / 2


def write(path, table, columns=None):
    columns = columns or list(table)
    rows = np.column_stack([table[name] for name in columns])
    lines = [" ".join(f"v({name})" if name != "time" else name for name in columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp_values(count, full_scale):
    return np.linspace(-0.97 * full_scale, 0.97 * full_scale, count)


def test_clean_ramp_passes_in_both_ranges():
    print("clean ramp, 14 conversions a range")
    vins = np.concatenate([ramp_values(14, 0.5), ramp_values(14, 1.0)])
    ranges = [0] * 14 + [1] * 14
    records = measure.conversions(record(vins, ranges), VDD)
    tally, seen = measure.ramp_failures(records)
    assert len(records) == 28
    assert tally.total == 0, tally.counts
    assert seen[0] == seen[1] == set(range(7))


def test_known_residue_error_is_measured():
    print("residue error of +3 mV and -1.5 mV")
    vins = ramp_values(10, 0.5)
    errors = [0.003 if number == 4 else -0.0015 for number in range(10)]
    records = measure.conversions(record(vins, [0] * 10, residue_error=errors), VDD)
    assert records[4].error == pytest.approx(0.003, abs=2e-5)
    assert records[5].error == pytest.approx(-0.0015, abs=2e-5)
    assert measure.worst_error(records) == pytest.approx(0.003, abs=2e-5)


def test_worst_error_in_both_orders():
    print("worst of unequal errors, either order")
    vins = ramp_values(4, 0.5)
    first = measure.conversions(record(vins, [0] * 4, residue_error=[0.002, -0.005, 0, 0]), VDD)
    second = measure.conversions(record(vins, [0] * 4, residue_error=[-0.005, 0.002, 0, 0]), VDD)
    assert measure.worst_error(first) == pytest.approx(0.005, abs=2e-5)
    assert measure.worst_error(second) == pytest.approx(0.005, abs=2e-5)


def test_swapped_ranges_are_caught():
    print("residues made with the other range's gain")
    vins = ramp_values(14, 0.5)
    table = record(vins, [1] * 14)
    table["range_q"][:] = 0.0
    records = measure.conversions(table, VDD)
    tally, _ = measure.ramp_failures(records)
    assert tally.counts.get("wrong_1vpp", 0) > 0
    assert tally.counts.get("flag_1vpp", 0) == 14


def test_wrong_flag_is_counted_by_range():
    print("flag wrong on two conversions of the 2 Vpp range")
    vins = np.concatenate([ramp_values(14, 0.5), ramp_values(14, 1.0)])
    ranges = [0] * 14 + [1] * 14
    flags = list(ranges)
    flags[20] = flags[21] = 0
    tally, _ = measure.ramp_failures(measure.conversions(record(vins, ranges, flags=flags), VDD))
    assert tally.counts == {"flag_2vpp": 2}


def test_codes_not_seen_and_wrong_code():
    print("a ramp over half the range, and an encoder that is off by one")
    vins = np.linspace(0.1, 0.45, 6)
    codes = [int(np.sum(value > THRESHOLDS[0])) for value in vins]
    codes[2] += 1
    tally, seen = measure.ramp_failures(measure.conversions(record(vins, [0] * 6, codes=codes), VDD))
    assert tally.counts["missing_2vpp"] == 7
    assert tally.counts["missing_1vpp"] == 7 - len(seen[0])
    assert tally.counts["encoder_1vpp"] == 1


def test_residue_sign_is_kept():
    print("a residue with swapped sign")
    vins = ramp_values(6, 0.5)
    table = record(vins, [0] * 6)
    table["resp"], table["resn"] = table["resn"].copy(), table["resp"].copy()
    records = measure.conversions(table, VDD)
    nonzero = [record for record in records if abs(record.ideal_residue) > 0.1]
    assert nonzero and all(record.error == pytest.approx(-2 * record.ideal_residue, abs=1e-4) for record in nonzero)


def test_residue_is_read_at_the_fall_of_ph2e():
    print("outputs that jump by 0.4 V 0.3 ns after the fall of ph2e, and residues that settle 1 ns before it")
    vins = ramp_values(6, 0.5)
    table = record(vins, [0] * 6)
    move_output(table, 0.3e-9, 1e-9, 0.4)
    records = measure.conversions(table, VDD)
    assert len(records) == 6
    assert all(record.error == pytest.approx(0.0, abs=2e-5) for record in records)

    table = record(vins, [0] * 6, residue_error=[0.03] * 6)
    move_output(table, -1e-9, 1e-9, -0.03)
    records = measure.conversions(table, VDD)
    assert all(record.error == pytest.approx(0.0, abs=2e-5) for record in records)


def test_crossing_edges_differ():
    print("rising and falling crossings of a known square wave")
    time = np.arange(0, 100e-9, 0.1e-9)
    signal = square(time, 10e-9, 20e-9)
    rises = measure.crossings(time, signal, 0.9, "rise")
    falls = measure.crossings(time, signal, 0.9, "fall")
    assert rises[0] == pytest.approx(10e-9, abs=0.1e-9)
    assert falls[0] == pytest.approx(30e-9, abs=0.1e-9)
    with pytest.raises(ValueError):
        measure.crossings(time, signal, 0.9, "both")


def test_truncated_record_drops_the_open_conversion(tmp_path):
    print("record cut in the middle of the last amplify phase")
    vins = ramp_values(8, 0.5)
    table = record(vins, [0] * 8)
    keep = table["time"] < 30e-9 + 7 * PERIOD + 10e-9
    cut = {name: values[keep] for name, values in table.items()}
    assert len(measure.conversions(cut, VDD)) == 7


def test_truncated_file_fails(tmp_path):
    print("file cut in the middle of a line")
    path = tmp_path / "ramp.txt"
    write(path, record(ramp_values(4, 0.5), [0] * 4))
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 3)[0])
    with pytest.raises(MeasureError):
        measure.read_table(path, ramp.COLUMNS)


def test_missing_and_garbled_inputs_fail(tmp_path):
    print("missing file, missing column, text in a number")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", ramp.COLUMNS)
    table = record(ramp_values(4, 0.5), [0] * 4)
    path = tmp_path / "ramp.txt"
    write(path, table, [name for name in ramp.COLUMNS if name != "flag"])
    with pytest.raises(MeasureError, match="flag"):
        measure.read_table(path, ramp.COLUMNS)
    write(path, table)
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.read_table(path, ramp.COLUMNS)
    assert ramp.main([str(tmp_path / "nothing_here")]) == 1


def test_ramp_command_prints_figures(tmp_path, capsys):
    print("the ramp command on a clean record")
    vins = np.concatenate([[-0.485, -0.485], ramp_values(14, 0.5), ramp_values(14, 1.0)])
    ranges = [0, 0] + [0] * 14 + [1] * 14
    table = record(vins, ranges)

    # Tilt the input by 5 mV/ns around each sample, crossing its held level 0.3 ns early
    first = measure.crossings(table["time"], table["ph1e"], VDD / 2, "fall")[0]
    offset = np.mod(table["time"] - first + PERIOD / 2, PERIOD) - PERIOD / 2
    tilt = np.where(abs(offset) < 5e-9, 5e6 * (offset + 0.3e-9), 0.0)
    table["vinp"], table["vinn"] = table["vinp"] + tilt / 2, table["vinn"] - tilt / 2
    write(tmp_path / "ramp.txt", table)
    assert ramp.main([str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0" in printed
    assert "codes_seen_2vpp = 7" in printed
    assert "aperture_delay_1vpp_ns = -0.300" in printed
    assert "aperture_delay_2vpp_ns = -0.300" in printed
    assert "residue_error_1vpp_mv = 0.000" in printed


def test_sfdr_of_known_tone_and_spur():
    print("tone with a third harmonic 70 dB down, and at twice the amplitude")
    count, signal_bin = 64, 29
    phase = 2 * math.pi * np.arange(count) / count
    tone = np.sin(signal_bin * phase)
    spur = 10 ** (-70 / 20) * np.sin(((3 * signal_bin) % count) * phase)
    assert measure.sfdr_db(tone + spur, signal_bin) == pytest.approx(70, abs=0.05)
    assert measure.sfdr_db(2 * tone + spur, signal_bin) == pytest.approx(76.02, abs=0.05)
    with pytest.raises(MeasureError):
        measure.sfdr_db(tone[:4], 1)
    with pytest.raises(MeasureError):
        measure.sfdr_db(tone, 40)


def moving_input(slope, lead, ranges, static=0.0):
    """A ramp input and conversions whose residues hold the input lead seconds before each sampling instant."""
    time = np.arange(0, 6 * PERIOD, STEP / 4)
    vin = -0.2 + slope * time
    table = {"time": time, "vinp": 0.9 + vin / 2, "vinn": 0.9 - vin / 2}
    records = []
    for number, used in enumerate(ranges):
        sample = 30e-9 + PERIOD * number
        held = -0.2 + slope * (sample - lead)
        code = int(np.sum(held > THRESHOLDS[used]))
        residue = measure.GAIN[used] * held - (code - 3) * measure.VREF + static
        records.append(measure.Conversion(sample, held, used, code, code, used, residue, sample + 25e-9))
    return table, records


def test_aperture_delay_of_a_known_lead():
    print("residues that hold the input 0.5 ns before the fall of ph1e, rising and falling, both ranges")
    for slope in (2.4e6, -2.4e6):
        table, records = moving_input(slope, 0.5e-9, [0, 1, 0, 1])
        assert measure.aperture_delay(table, records) == pytest.approx(-0.5e-9, abs=0.01e-9)
    table, records = moving_input(5e6, -0.2e-9, [1, 1, 1])
    assert measure.aperture_delay(table, records) == pytest.approx(0.2e-9, abs=0.01e-9)


def test_aperture_delay_sees_a_static_error_with_the_slope_sign():
    print("a 0.5 mV static residue error in the 2 Vpp range moves the instant by +0.1 ns rising, -0.1 ns falling")
    rising = measure.aperture_delay(*moving_input(2.5e6, 0.0, [1, 1], static=0.5e-3))
    falling = measure.aperture_delay(*moving_input(-2.5e6, 0.0, [1, 1], static=0.5e-3))
    assert rising == pytest.approx(0.1e-9, abs=0.01e-9)
    assert falling == pytest.approx(-0.1e-9, abs=0.01e-9)


def test_aperture_delay_of_a_held_input_is_undecided():
    print("an input held flat around every sample gives no aperture delay")
    table, records = moving_input(0.0, 0.0, [0, 1])
    with pytest.raises(MeasureError):
        measure.aperture_delay(table, records)
    table, records = moving_input(2.4e6, 0.0, [0])
    table["time"] = table["time"][:100]
    with pytest.raises(MeasureError):
        measure.aperture_delay({name: values[:100] for name, values in table.items()}, records)


def test_aperture_delays_of_each_range():
    print("0.4 ns in the 1 Vpp range and 0.2 ns in the 2 Vpp range, in both orders")
    for first, second in ((0.4e-9, 0.2e-9), (0.2e-9, 0.4e-9)):
        table, records = moving_input(2.4e6, first, [0, 0, 0])
        _, others = moving_input(2.4e6, second, [1, 1, 1, 1, 1, 1])
        mixed = records + others[3:]
        delays = measure.aperture_delays(table, mixed)
        assert delays[0] == pytest.approx(-first, abs=0.01e-9)
        assert delays[1] == pytest.approx(-second, abs=0.01e-9)
    with pytest.raises(MeasureError):
        measure.aperture_delays(table, records)


def test_conversions_read_the_input_after_the_aperture():
    print("the input read 1 ns before each sample on a ramp of 10 mV/ns")
    vins = [0.1, 0.2]
    table = record(vins, [1, 1])
    table["vinp"] = table["vinp"] + 0.5 * 1e7 * (table["time"] - 30e-9)
    table["vinn"] = table["vinn"] - 0.5 * 1e7 * (table["time"] - 30e-9)
    plain = measure.conversions(table, VDD)
    early = measure.conversions(table, VDD, aperture=-1e-9)
    assert plain[0].vin - early[0].vin == pytest.approx(0.01, abs=1e-4)
