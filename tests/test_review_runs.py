"""Tests of the mismatch and tones review runs"""

import math

import numpy as np
import pytest

from rimscale import mismatch, stage, tones, trim
from rimscale.measure import GAIN, VREF, Conversion, MeasureError
from rimscale.ramp import COLUMNS

VDD = 1.8
PERIOD = 50e-9
STEP = 0.05e-9
FIRST = 30e-9


def conversion(vin, code, error, range_used, number):
    residue = GAIN[range_used] * vin - (code - 3) * VREF + error
    return Conversion(FIRST + PERIOD * number, vin, range_used, code, code, range_used, residue, FIRST + 25e-9 + PERIOD * number)


def trim_records(errors_1vpp, errors_2vpp, warm_up_error=0.02):
    """The trim sequence, two warm-up conversions with a large error, then the given signed errors."""
    values = list(zip(*trim.sequence()))
    errors = [warm_up_error, -warm_up_error] + list(errors_1vpp) + list(errors_2vpp)
    assert len(errors) == len(values)
    return [conversion(vin, 6 if vin > 0 else 0, error, used, number)
            for number, ((vin, used), error) in enumerate(zip(values, errors))]


def tone_table(vin, used, codes, ones, delay, count):
    """Stage record of count conversions of the input vin(t), sampled delay after each fall of ph1e."""
    time = np.arange(0, FIRST + count * PERIOD + 10e-9, STEP)
    table = {name: np.zeros_like(time) for name in COLUMNS}
    table["time"] = time
    table["ph1e"] = np.where(np.mod(time - 5e-9, PERIOD) < 25e-9, VDD, 0.0)
    table["ph2e"] = np.where((np.mod(time - 30.8e-9, PERIOD) < 24e-9) & (time > FIRST), VDD, 0.0)
    table["vinp"], table["vinn"] = 0.9 + vin(time) / 2, 0.9 - vin(time) / 2
    table["range_q"][:] = VDD * used
    table["resp"][:], table["resn"][:] = 0.9, 0.9
    for number in range(count):
        sample = FIRST + PERIOD * number
        window = (time >= sample) & (time < sample + PERIOD)
        for index in range(6):
            table[f"t{index + 1}"][window & (time > sample + 2e-9)] = VDD * (index < ones[number])
        later = (time > sample + 25e-9) & (time < sample + PERIOD + 25e-9)
        for bit, name in enumerate(("code0", "code1", "code2")):
            table[name][later] = VDD * ((codes[number] >> bit) & 1)
        table["flag"][later] = VDD * used
        residue = GAIN[used] * vin(sample + delay) - (codes[number] - 3) * VREF
        amplified = (time > sample + 20e-9) & (time < sample + 26e-9)
        table["resp"][amplified] = 0.9 + residue / 2
        table["resn"][amplified] = 0.9 - residue / 2
    return table


def write(path, table):
    lines = [" ".join(name if name == "time" else f"v({name})" for name in COLUMNS)]
    lines += [" ".join(f"{table[name][row]:.9e}" for name in COLUMNS) for row in range(table["time"].size)]
    path.write_text("\n".join(lines) + "\n")


def fitting_codes(values, used):
    """Codes whose residue lies inside +-0.25 V for each input, as an ideal flash would choose."""
    return [int(np.clip(np.round(GAIN[used] * value / VREF), -3, 3)) + 3 for value in values]


def sine(amplitude, frequency):
    return lambda time: amplitude * np.sin(2 * math.pi * frequency * np.asarray(time))


def test_offset_split_of_known_errors():
    print("errors averaging +3 mV and -1 mV in the 1 Vpp range, +1 mV and +5 mV in the 2 Vpp range")
    parts, worst = mismatch.split(trim_records((0.004, -0.001, 0.002, -0.001), (0.001, 0.005, 0.001, 0.005)))
    assert parts[0] == pytest.approx((0.001, 0.002), abs=1e-9)
    assert parts[1] == pytest.approx((0.003, -0.002), abs=1e-9)
    assert worst == pytest.approx(0.005, abs=1e-9)
    lines = dict(line.split(" = ") for line in mismatch.figures(parts, worst))
    assert float(lines["input_offset_1vpp_mv"]) == pytest.approx(0.25)
    assert float(lines["input_offset_2vpp_mv"]) == pytest.approx(1.5)
    assert float(lines["gain_error_2vpp_mv"]) == pytest.approx(-2.0)


def test_offset_split_in_both_orders():
    print("the negative residue first, and the larger error on either sign")
    for first, second in ((0.004, -0.002), (-0.002, 0.004)):
        records = trim_records((first, second, first, second), (0.0,) * 4)
        records[2:6] = [records[3], records[2], records[5], records[4]]
        parts, worst = mismatch.split(records)
        plus, minus = (first, second)
        assert parts[0] == pytest.approx(((plus + minus) / 2, (plus - minus) / 2), abs=1e-9)
        assert worst == pytest.approx(0.004, abs=1e-9)


def test_offset_split_skips_the_warm_up_and_needs_both_signs():
    print("a 20 mV warm-up error stays out; a range with residues of one sign fails")
    parts, worst = mismatch.split(trim_records((0.001,) * 4, (0.001,) * 4))
    assert worst == pytest.approx(0.001, abs=1e-9)
    records = trim_records((0.001,) * 4, (0.001,) * 4)
    del records[9], records[7]
    with pytest.raises(MeasureError):
        mismatch.split(records)


def test_mismatch_report_shows_a_sample_over_the_limit(tmp_path):
    print("three samples, one over 4 mV; a folder without figures fails")
    folders = []
    for seed, offset, worst in ((1, 0.4, 2.0), (2, -0.8, 4.6), (3, 1.0, 3.0)):
        folder = tmp_path / f"tt_sample_{seed}"
        folder.mkdir()
        names = {"seed": seed, "worst_error_mv": worst}
        for name in ("1vpp", "2vpp"):
            names.update({f"offset_{name}_mv": offset * GAIN[0 if name == "1vpp" else 1], f"gain_error_{name}_mv": 0.1,
                          f"input_offset_{name}_mv": offset, f"input_gain_error_{name}_mv": 0.02})
        (folder / "command.log").write_text("judged  1vpp\n" + "".join(f"{key} = {value}\n" for key, value in names.items()))
        folders.append(folder)
    lines, status = mismatch.report(folders, 3)
    assert status == 0
    assert sum("over 4 mV" in line for line in lines) == 1
    assert [line for line in lines if "over 4 mV" in line][0].startswith("tt_sample_2")
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["input_offset_1vpp_mean_mv"]) == pytest.approx(0.2)
    assert float(figures["input_offset_1vpp_sigma_mv"]) == pytest.approx(np.std([0.4, -0.8, 1.0], ddof=1), abs=1e-4)
    assert float(figures["input_offset_2vpp_largest_mv"]) == pytest.approx(1.0)
    assert figures["samples_over_4mv"] == "1"

    empty = tmp_path / "tt_sample_4"
    empty.mkdir()
    (empty / "command.log").write_text("error: mismatch: ngspice failed\n")
    lines, status = mismatch.report(folders + [empty], 4)
    assert status == 1 and any("tt_sample_4" in line for line in lines)
    assert mismatch.report(folders, 10)[1] == 1


def test_tone_outside_count_of_a_known_record():
    print("a 9.69 MHz tone in the 1 Vpp range, MDAC 0.3 ns ahead of ph1e, two codes one step off")
    count, delay = 12, -0.3e-9
    vin = sine(0.4, 31 / 64 / PERIOD)
    values = vin(FIRST + PERIOD * np.arange(count) + delay)
    codes = fitting_codes(values, 0)
    stepped = [number for number in range(2, count) if abs(4 * values[number] - (codes[number] - 3) * VREF) > 0.05][:2]
    for number in stepped:
        codes[number] += -1 if 4 * values[number] - (codes[number] - 3) * VREF > 0 else 1
    ones = list(codes)
    ones[7] = codes[7] + 1 if codes[7] < 6 else codes[7] - 1
    aperture, records = tones.judge(tone_table(vin, 0, codes, ones, delay, count), VDD, 0, count=count - 2, warm_up=2)
    assert aperture == pytest.approx(delay, abs=0.05e-9)
    assert [record.vin for record in records] == pytest.approx(values[2:], abs=2e-3)
    ideal = [abs(4 * value - (code - 3) * VREF) for value, code in zip(values[2:], codes[2:])]
    outside, largest, wrong = tones.margins(records)
    assert len(stepped) == 2 and 7 not in stepped
    assert outside == 2
    assert largest == pytest.approx(max(ideal), abs=2e-3)
    assert largest > 0.5
    assert wrong == 1


def test_tones_keep_their_own_amplitudes():
    print("the 1 Vpp tone near Nyquist at 0.485 V, whatever the trim sequence's full scale")
    amplitudes = {tone.range_used: tone.amplitude for tone in tones.TONES}
    assert amplitudes == pytest.approx({0: 0.485, 1: 10 ** (-1 / 20)})


def test_tone_margins_take_the_largest_in_both_orders():
    print("ideal residues of 0.30 V and -0.45 V, either way round")
    for pair in ((0.30, -0.45), (-0.45, 0.30)):
        records = [conversion(value / 2, 3, 0.0, 1, number) for number, value in enumerate(pair)]
        outside, largest, wrong = tones.margins(records)
        assert (outside, wrong) == (0, 0)
        assert largest == pytest.approx(0.45)


def test_tone_record_missing_garbled_or_short_fails(tmp_path):
    print("no record, a record with a text field, and one with too few conversions")
    vin = sine(0.8, 29 / 64 / PERIOD)
    values = vin(FIRST + PERIOD * np.arange(8))
    table = tone_table(vin, 1, fitting_codes(values, 1), fitting_codes(values, 1), 0.0, 8)
    with pytest.raises(MeasureError):
        tones.measure_tone(tmp_path / "tone_2vpp.txt", VDD, 1, count=4, warm_up=2)
    write(tmp_path / "tone_2vpp.txt", table)
    assert len(tones.measure_tone(tmp_path / "tone_2vpp.txt", VDD, 1, count=4, warm_up=2)[1]) == 4
    with pytest.raises(MeasureError):
        tones.measure_tone(tmp_path / "tone_2vpp.txt", VDD, 1, count=9, warm_up=2)
    with pytest.raises(MeasureError):
        tones.measure_tone(tmp_path / "tone_2vpp.txt", VDD, 0, count=4, warm_up=2)
    lines = (tmp_path / "tone_2vpp.txt").read_text().split("\n")
    lines[40] = lines[40].replace(lines[40].split()[3], "nan(ind)")
    (tmp_path / "tone_2vpp.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        tones.measure_tone(tmp_path / "tone_2vpp.txt", VDD, 1, count=4, warm_up=2)


def test_tones_exits_non_zero_without_a_record(tmp_path, monkeypatch, capsys):
    print("a run that writes no record, then one that writes half a line")
    monkeypatch.setattr(stage, "environment", lambda: (tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice"))
    monkeypatch.setattr(stage, "header", lambda path, temp=None, vdd=None: "")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(stage, "run", lambda *args, **kwargs: ([], 1e-3))
    assert tones.main() == 1
    assert "error: tones" in capsys.readouterr().err

    def half(folder, name, *args, **kwargs):
        (folder / f"{name}.txt").write_text(" ".join(COLUMNS) + "\n0 0.9 0.9\n")
        return [], 1e-3

    monkeypatch.setattr(stage, "run", half)
    assert tones.main() == 1


def test_mismatch_refuses_a_nominal_run(tmp_path, monkeypatch):
    print("a header with mismatch switched off, and one without a seed")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    monkeypatch.setattr(stage, "environment", lambda: (tmp_path, header, tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    ran = []
    monkeypatch.setattr(stage, "run", lambda *args, **kwargs: ran.append(args) or (trim_records((0,) * 4, (0,) * 4), 1e-3))
    assert mismatch.main([]) == 1 and not ran
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.temp 27\n")
    assert mismatch.main([]) == 0 and len(ran) == 1
    monkeypatch.delenv("SIGNOFF_SEED")
    assert mismatch.main([]) == 1
