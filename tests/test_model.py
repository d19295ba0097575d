"""Tests of the stage model and of the model bench's measurements, on cases with known answers."""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rimscale import model, modelbench
from rimscale.measure import MeasureError, crossings
from rimscale.model import ModelError

CASES = Path(__file__).parent / "cases"
UNIT_FF = 500.0
VDD = 1.8


def ideal_figures(**changes):
    """Parameters of a stage with an endless gain, no static error, instant settling and no latch offset."""
    figures = {"dc_gain_db": 400.0, "tau_ns": 1e-3, "slew_v_per_ns": 1e6, "settle_delay_ns": 0.0, "window_ns": 25.0,
               "unit_ff": UNIT_FF, "summing_node_ff": 5 * 2 * UNIT_FF, "vcmi_v": 0.5, "output_cm_v": 0.9,
               "latch_offset_sigma_mv": 0.0, "temp_c": 27.0}
    for name in ("1vpp", "2vpp"):
        figures[f"offset_{name}_mv"] = 0.0
        figures[f"gain_error_{name}"] = 0.0
        for latch in range(1, 7):
            figures[f"threshold{latch}_error_{name}_mv"] = 0.0
            figures[f"generator{latch}_gain_{name}"] = 1.0 if name == "1vpp" else 0.75
    figures.update(changes)
    return figures


def ideal_stage(seed=None, **changes):
    array = model.read_array((CASES / "model_array_ideal.spice").read_text())
    return model.Stage(model.StageParameters.from_figures(ideal_figures(**changes)), array, seed=seed)


def ideal_residue(vin, range_used, k):
    return model.GAIN[range_used] * np.asarray(vin) - np.asarray(k) * model.VREF


# Stage equations

@pytest.mark.parametrize("range_used, amplitude", [(1, 10 ** (-1 / 20)), (0, 0.5 * 10 ** (-1 / 20))])
def test_ideal_stage_reaches_the_quantisation_limit(range_used, amplitude):
    print(f"ideal stage, range {range_used}, coherent tone of {amplitude:.3f} V")
    stage = ideal_stage()
    number = np.arange(modelbench.RECORD)
    vin = amplitude * np.sin(2 * math.pi * modelbench.SIGNAL_BIN * number / modelbench.RECORD + modelbench.PHASE)
    sndr = model.sndr_db(stage.convert(vin, range_used), modelbench.SIGNAL_BIN)
    limit = model.quantisation_limit_db(amplitude, range_used)
    print(f"SNDR {sndr:.2f} dB against the limit of {limit:.2f} dB")
    assert abs(sndr - limit) < 0.5


def test_ideal_stage_gives_the_ideal_residue():
    print("residues of the ideal stage over both ranges")
    stage = ideal_stage()
    for range_used, full_scale in ((0, 0.5), (1, 1.0)):
        vin = np.linspace(-0.97, 0.97, 41) * full_scale
        residue, k = stage.residue(vin, range_used)
        assert np.allclose(residue, ideal_residue(vin, range_used, k), atol=1e-9)
        inner = np.abs(vin) < model.THRESHOLDS[range_used][-1]
        assert np.all(np.abs(residue[inner]) <= 0.25 + 1e-9)
        assert np.abs(residue).max() == pytest.approx(model.GAIN[range_used] * 0.97 * full_scale - 3 * model.VREF)


def test_known_gain_error_and_offset_give_their_residue_error():
    print("gain error of 1 % and offset of 2 mV in the 2 Vpp range only")
    stage = ideal_stage(gain_error_2vpp=0.01, offset_2vpp_mv=2.0)
    vin = np.array([0.9, -0.9, 0.3, -0.05])
    residue, k = stage.residue(vin, 1)
    expected = ideal_residue(vin, 1, k)
    assert np.allclose(residue - expected, 0.01 * expected + 2e-3, atol=1e-9)
    residue, k = stage.residue(vin / 2, 0)
    assert np.allclose(residue, ideal_residue(vin / 2, 0, k), atol=1e-9)


def test_finite_gain_reduces_the_residue_by_its_loop_gain():
    print("gain of 1000 with five equal capacitors on each summing node")
    stage = ideal_stage(dc_gain_db=60.0)
    for range_used, vin in ((1, 0.9), (0, -0.45)):
        residue, k = stage.residue(vin, range_used)
        assert residue[0] == pytest.approx(ideal_residue(vin, range_used, k)[0] / (1 + 5 / 1000), rel=1e-9)


def test_settling_follows_the_slew_and_the_pole():
    print("linear and slewing steps of both signs")
    assert model.settling_error(0.4, 4e-9, 1e-9, 1e9, 1e-9) == pytest.approx(0.4 * math.exp(-3))
    assert model.settling_error(-0.4, 4e-9, 1e-9, 1e9, 1e-9) == pytest.approx(-0.4 * math.exp(-3))
    assert model.settling_error(0.4, 3e-9, 1e-9, 0.1e9, 1e-9) == pytest.approx(0.2)
    assert model.settling_error(-0.4, 4e-9, 1e-9, 0.1e9, 1e-9) == pytest.approx(-0.1)
    assert model.settling_error(0.4, 5e-9, 1e-9, 0.1e9, 1e-9) == pytest.approx(0.1 * math.exp(-1))
    assert model.settling_error(0.4, 0.5e-9, 1e-9, 0.1e9, 1e-9) == pytest.approx(0.4)


def test_settling_is_subtracted_from_the_residue():
    print("tau 5 ns, 25 ns window, 2 ns delay")
    stage = ideal_stage(tau_ns=5.0, settle_delay_ns=2.0)
    residue, k = stage.residue(0.9, 1)
    ideal = ideal_residue(0.9, 1, k)[0]
    assert residue[0] == pytest.approx(ideal * (1 - math.exp(-23 / 5)), rel=1e-9)


def test_kt_c_noise_has_its_sampled_size():
    print("residue spread at a constant input, 27 C, 5 pF on each summing node, Cf 1 pF")
    stage = ideal_stage(seed=3)
    residue, _ = stage.residue(np.full(20000, 0.3), 1)
    expected = math.sqrt(2 * model.BOLTZMANN * 300.15 * 5e-12) / 1e-12
    print(f"spread {residue.std() * 1e6:.1f} uV against {expected * 1e6:.1f} uV")
    assert residue.std() == pytest.approx(expected, rel=0.05)


def test_threshold_error_moves_the_decision():
    print("threshold 4 of the 1 Vpp range 10 mV high")
    stage = ideal_stage(threshold4_error_1vpp_mv=10.0)
    _, k = stage.decide(np.array([0.07, 0.075]), 0)
    assert list(k) == [0, 1]
    _, k = ideal_stage().decide(np.array([0.07, 0.06]), 0)
    assert list(k) == [1, 0]


def test_latch_offset_is_referred_through_the_generator_gain():
    print("latch draws of 10 mV sigma, generator gain 0.75 in the 2 Vpp range")
    stage = ideal_stage(seed=5, latch_offset_sigma_mv=10.0)
    shift = {used: stage.thresholds[used] - np.array(model.THRESHOLDS[used]) for used in (0, 1)}
    assert np.allclose(shift[1] * 0.75, shift[0])
    assert 1e-3 < np.abs(shift[0]).max() < 40e-3


def test_dac_levels_sum_to_the_ones_count_less_three():
    print("DAC decode of each thermometer word")
    for ones in range(7):
        levels = model.dac_levels(ones)
        assert sum(levels.values()) == ones - 3
        assert set(levels.values()) <= {-1, 0, 1}
    assert model.dac_levels(0) == {"c1": -1, "c2": -1, "c3": -1, "c4": 0}
    assert model.coarse_code(0b000111) == 3


def test_back_end_quantises_and_clips():
    print("9-bit back end over +-0.5 V")
    step = 1 / 512
    assert model.quantise(0.0) == pytest.approx(step / 2)
    assert model.quantise(-1e-6) == pytest.approx(-step / 2)
    assert model.quantise(0.9) == pytest.approx(0.5 - step / 2)
    assert model.quantise(-0.9) == pytest.approx(-0.5 + step / 2)


def test_sndr_of_a_tone_with_known_noise():
    print("tone of 1 V with white noise of 1 mV rms")
    random = np.random.default_rng(7)
    number = np.arange(4096)
    tone = np.sin(2 * math.pi * 1001 * number / 4096) + random.standard_normal(4096) * 1e-3
    assert model.sndr_db(tone, 1001) == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.3)
    with pytest.raises(ModelError):
        model.sndr_db(tone, 3000)
    with pytest.raises(ModelError):
        model.sndr_db(tone[:4], 1)


# Capacitors from the netlist

def test_array_is_read_with_its_parasitics():
    print("extracted-style array: sub-units, a doubled Cf, parasitics to the summing nodes")
    array = model.read_array((CASES / "model_array_extracted.spice").read_text())
    assert array.size == (15.65, 15.65)
    capacitance = array.summing_capacitance(UNIT_FF * 1e-15)
    unit = UNIT_FF * 1e-15
    assert capacitance["p"]["b1p"] == pytest.approx(unit + 42.8058e-15)
    assert capacitance["p"]["b3p"] == pytest.approx(unit)
    assert capacitance["p"]["outp"] == pytest.approx(2 * unit + 42.8058e-15)
    assert capacitance["n"]["outn"] == pytest.approx(unit + 42.8058e-15)
    assert capacitance["n"]["vss"] == pytest.approx(30.0078e-15)
    assert capacitance["n"]["untied_substrate"] == pytest.approx(9.0041e-15)
    assert "b2n" not in capacitance["n"] or capacitance["n"]["b2n"] == pytest.approx(unit)


def test_mismatch_draws_follow_the_kit_matching():
    print("sub-unit mismatch of 0.47 %um over the square root of the area")
    array = model.read_array((CASES / "model_array_ideal.spice").read_text())
    draws = np.zeros(len(array.units))
    draws[0] = 1.0
    capacitance = array.summing_capacitance(UNIT_FF * 1e-15, draws)
    first = array.units[0]
    sigma = 0.47e-2 / 15.65
    assert capacitance["p"][first.bottom] == pytest.approx(UNIT_FF * 1e-15 * (2 + sigma))


def test_capacitor_values_move_the_residue():
    print("Cf of one sub-unit doubles the residue")
    text = (CASES / "model_array_ideal.spice").read_text()
    short = "\n".join(line for line in text.split("\n") if not line.startswith(("xoutpb", "xoutnb")))
    stage = model.Stage(model.StageParameters.from_figures(ideal_figures(summing_node_ff=4.5 * 2 * UNIT_FF)),
                        model.read_array(short))
    residue, k = stage.residue(0.3, 1)
    assert residue[0] == pytest.approx(2 * ideal_residue(0.3, 1, k)[0], rel=1e-9)


@pytest.mark.parametrize("text, words", [
    ((CASES / "model_array_garbled.spice").read_text(), "not a SPICE number"),
    ("* nothing\n.subckt other a b\n.ends\n", "0 definitions"),
    ((CASES / "model_array_ideal.spice").read_text().replace(".ends mdac_caps", ""), "no .ends"),
    ((CASES / "model_array_ideal.spice").read_text().replace("xdummy vss vss sky130_fd_pr__cap_mim_m3_1",
                                                               "xdummy vss vss sky130_fd_pr__nfet_01v8"), "cannot read"),
    ((CASES / "model_array_ideal.spice").read_text().replace("xb1pa xp b1p sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65",
                                                               "xb1pa xp b1p sky130_fd_pr__cap_mim_m3_1 W=15.65"), "plain w and l"),
    ((CASES / "model_array_ideal.spice").read_text().replace(" xp xn outp", " xp xn outq"), "lacks the ports"),
])
def test_array_that_cannot_be_read_fails(text, words):
    print(f"unreadable array: {words}")
    with pytest.raises(ModelError, match=words):
        model.read_array(text)


def test_array_without_a_plate_fails():
    text = (CASES / "model_array_ideal.spice").read_text()
    array = model.read_array("\n".join(line for line in text.split("\n") if not line.startswith(("xb4na", "xb4nb"))))
    with pytest.raises(ModelError, match="no c4 on the n side"):
        array.summing_capacitance(UNIT_FF * 1e-15)


def test_spice_numbers():
    assert model.spice_number("499f") == pytest.approx(499e-15)
    assert model.spice_number("1.3e-15") == pytest.approx(1.3e-15)
    assert model.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert model.spice_number("15.65") == pytest.approx(15.65)
    for text in ("abc", "1.3x", "", "e5"):
        with pytest.raises(ModelError):
            model.spice_number(text)


# Parameters

def test_missing_parameter_fails_by_name():
    figures = ideal_figures()
    del figures["tau_ns"]
    with pytest.raises(ModelError, match="missing parameters: tau_ns"):
        model.StageParameters.from_figures(figures)


@pytest.mark.parametrize("name, value, words", [
    ("dc_gain_db", "sixty", "not a number"), ("slew_v_per_ns", float("nan"), "not finite"),
    ("tau_ns", -1.0, "must be positive"), ("settle_delay_ns", 30.0, "not inside window_ns"),
    ("generator3_gain_2vpp", 0.0, "generator gain"), ("unit_ff", None, "not a number"),
])
def test_garbled_parameter_fails(name, value, words):
    print(f"{name} = {value!r}")
    with pytest.raises(ModelError, match=words):
        model.StageParameters.from_figures(ideal_figures(**{name: value}))


def test_summing_node_below_the_array_fails():
    with pytest.raises(ModelError, match="less than the array"):
        ideal_stage(summing_node_ff=4000.0)


# Measurements of the model bench

def test_printed_values_are_read_once():
    text = "dc_gain_db = 67.2\nunit_ff = 499.3\nnoise = 1\nnoise = 2\nbad = nan\nworse = 1.2.3\n"
    assert modelbench.printed(text, ["dc_gain_db", "unit_ff"], "deck") == {"dc_gain_db": 67.2, "unit_ff": 499.3}
    for name in ("missing", "noise", "bad", "worse"):
        with pytest.raises(MeasureError):
            modelbench.printed(text, [name], "deck")


def step_record(final, tau, delay, slew=None):
    """A closed-loop step sampled like ngspice's output, from the model's own settling law."""
    time = np.concatenate([np.linspace(0, 5e-9, 200), np.linspace(5.05e-9, 40e-9, 300)])
    slew = slew or 1e12
    out = final - model.settling_error(final, time, tau, slew, delay)
    return {"time": time, "out": out}


@pytest.mark.parametrize("final", [0.44, -0.44])
def test_step_fit_recovers_tau_and_delay(final):
    print(f"step to {final} V, tau 2.5 ns, delay 2 ns")
    fit = modelbench.fit_step(step_record(final, 2.5e-9, 2e-9))
    assert fit["tau"] == pytest.approx(2.5e-9, rel=1e-3)
    tau, slew, delay = modelbench.settling([fit])
    assert delay == pytest.approx(2e-9, abs=0.02e-9)


def test_step_fit_recovers_the_slew_rate():
    print("step of 0.44 V slewing at 0.1 V/ns, tau 1 ns")
    fits = [modelbench.fit_step(step_record(value, 1e-9, 2e-9, 0.1e9)) for value in (0.44, -0.44)]
    tau, slew, delay = modelbench.settling(fits)
    assert slew == pytest.approx(0.1e9, rel=0.02)
    assert tau == pytest.approx(1e-9, rel=1e-3)
    assert delay == pytest.approx(2e-9, abs=0.05e-9)


def test_step_fit_fails_on_a_flat_or_short_record():
    record = step_record(0.44, 2.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        modelbench.fit_step({"time": record["time"], "out": np.zeros_like(record["time"])})
    with pytest.raises(MeasureError):
        modelbench.fit_step({"time": record["time"][:150], "out": record["out"][:150]})


def clipped_record(final):
    """A step that slews straight onto its final value, as at an output limit, with no tail."""
    time = np.arange(0, 40e-9, 0.1e-9)
    out = np.clip(final * (time - 2e-9) / 3e-9, min(0.0, final), max(0.0, final))
    return {"time": time, "out": out}


def test_clipped_steps_are_left_out_of_the_settling_fit():
    print("two ranges, one clipped step of each sign among fitted ones")
    records = [dict(step_record(0.44, 2.5e-9, 2e-9), range=0), dict(clipped_record(0.9), range=0),
               dict(step_record(-0.44, 2.5e-9, 2e-9), range=1), dict(clipped_record(-0.9), range=1)]
    fits, clipped = modelbench.tail_fits(records)
    assert clipped == 2
    assert [fit["final"] for fit in fits] == pytest.approx([0.44, -0.44], abs=1e-4)
    tau, _, _ = modelbench.settling(fits)
    assert tau == pytest.approx(2.5e-9, rel=1e-3)


def test_settling_fit_fails_when_a_range_has_only_clipped_steps():
    print("the 2 Vpp range clipped in both steps")
    records = [dict(step_record(0.44, 2.5e-9, 2e-9), range=0),
               dict(clipped_record(0.9), range=1), dict(clipped_record(-0.9), range=1)]
    with pytest.raises(MeasureError, match="2vpp"):
        modelbench.tail_fits(records)


def test_static_fit_finds_offset_and_gain_error():
    settled = [0.44, -0.44]
    held = [0.44 * 1.004 + 1e-4, -0.44 * 1.004 + 1e-4]
    offset, gain = modelbench.static_fit(settled, held)
    assert offset == pytest.approx(1e-4, abs=1e-9)
    assert gain == pytest.approx(0.004, rel=1e-6)
    with pytest.raises(MeasureError):
        modelbench.static_fit([0.44], [0.44])


def step_table(residues, jump=0.0, lead=0.0):
    """Step run record: the output holds each residue from lead before the fall of ph2e and moves by jump 0.3 ns after it."""
    time = np.arange(0, 30e-9 + 50e-9 * len(residues), 0.1e-9)
    table = {"time": time, "vin": np.zeros_like(time), "out": np.zeros_like(time),
             "ph1e": np.where(np.mod(time - 5e-9, 50e-9) < 25e-9, VDD, 0.0),
             "ph2e": np.where((np.mod(time - 30.8e-9, 50e-9) < 24e-9) & (time > 30e-9), VDD, 0.0)}
    ends = crossings(time, table["ph2e"], VDD / 2, "fall")
    for end, residue in zip(ends, residues):
        table["out"][(time > end - 10e-9) & (time < end - lead - 0.1e-9)] = residue - 0.05
        table["out"][(time >= end - lead - 0.1e-9) & (time < end + 0.3e-9)] = residue
        table["out"][(time >= end + 0.3e-9) & (time < end + 2e-9)] = residue + jump
    return table


def test_step_residue_is_read_at_the_fall_of_ph2e():
    print("outputs that jump by 0.4 V 0.3 ns after the fall of ph2e, and residues that settle 1 ns before it")
    residues = [0.44, -0.3, 0.2]
    found = modelbench.step_conversions(step_table(residues, jump=0.4), VDD, 3)
    assert [record["residue"] for record in found] == pytest.approx(residues, abs=1e-9)
    found = modelbench.step_conversions(step_table(residues, lead=1e-9), VDD, 3)
    assert [record["residue"] for record in found] == pytest.approx(residues, abs=1e-9)
    with pytest.raises(MeasureError):
        modelbench.step_conversions(step_table(residues), VDD, 4)


def flash_table(errors, gains):
    """Strobes and generator outputs of the flash run for known threshold errors and gains."""
    time = np.arange(0, 240e-9, 0.1e-9)
    table = {"time": time, "strobe": np.zeros_like(time), "vinp": np.full_like(time, 0.9), "vinn": np.full_like(time, 0.9)}
    for latch in range(1, 7):
        table[f"xflash.gp{latch}"] = np.full_like(time, 0.65)
        table[f"xflash.gn{latch}"] = np.full_like(time, 0.65)
    for number, (vin, used) in enumerate(modelbench.FLASH_INPUTS):
        window = (time >= 5e-9 + 50e-9 * number) & (time < 55e-9 + 50e-9 * number)
        table["vinp"][window] = 0.9 + vin / 2
        table["vinn"][window] = 0.9 - vin / 2
        table["strobe"][(time >= 30.3e-9 + 50e-9 * number) & (time < 50e-9 + 50e-9 * number)] = VDD
        for latch in range(1, 7):
            threshold = model.THRESHOLDS[used][latch - 1] + errors[used][latch - 1]
            table[f"xflash.gp{latch}"][window] += gains[used] * (vin - threshold) / 2
            table[f"xflash.gn{latch}"][window] -= gains[used] * (vin - threshold) / 2
    return table


def test_flash_thresholds_from_two_inputs():
    print("threshold errors of +-1 to +-6 mV, generator gains 0.97 and 0.73")
    errors = {0: [1e-3, -2e-3, 3e-3, -4e-3, 5e-3, -6e-3], 1: [-6e-3, 5e-3, -4e-3, 3e-3, -2e-3, 1e-3]}
    figures = modelbench.thresholds(flash_table(errors, {0: 0.97, 1: 0.73}), VDD)
    for used, name in ((0, "1vpp"), (1, "2vpp")):
        for latch in range(1, 7):
            assert figures[f"threshold{latch}_error_{name}_mv"] == pytest.approx(errors[used][latch - 1] * 1e3, abs=1e-3)
            assert figures[f"generator{latch}_gain_{name}"] == pytest.approx(0.97 if used == 0 else 0.73, rel=1e-6)


def test_flash_run_with_a_missing_strobe_fails():
    table = flash_table({0: [0] * 6, 1: [0] * 6}, {0: 1.0, 1: 0.75})
    table["strobe"][table["time"] > 200e-9] = 0
    with pytest.raises(MeasureError, match="strobes"):
        modelbench.thresholds(table, VDD)


def latch_table(offsets):
    """Strobes every 4 ns over a rising sweep, with each latch turning at its offset."""
    time = np.arange(0, 170e-9, 0.05e-9)
    sweep = np.interp(time, [0, 10e-9, 170e-9], [-0.04, -0.04, 0.04])
    table = {"time": time, "rampp": 0.65 + sweep / 2, "rampn": 0.65 - sweep / 2}
    phase = np.mod(time - 10e-9, 4e-9)
    high = (time >= 10e-9) & (phase < 2e-9)
    table["strobe"] = np.where(high, VDD, 0.0)
    starts = 10e-9 + 4e-9 * np.floor((time - 10e-9) / 4e-9)
    held = np.interp(starts, time, sweep)
    for latch, offset in enumerate(offsets, start=1):
        table[f"q{latch}"] = np.where(high & (held > offset), VDD, 0.0)
        table[f"qb{latch}"] = np.where(high & (held <= offset), VDD, 0.0)
    return table


def test_latch_offsets_from_one_sweep():
    print("latches turning at -13, +7 and 0 mV")
    offsets = modelbench.latch_offsets(latch_table([-13e-3, 7e-3, 0.0]), VDD, 3)
    assert np.allclose(offsets, [-13e-3, 7e-3, 0.0], atol=1.1e-3)


def test_latch_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="does not turn"):
        modelbench.latch_offsets(latch_table([0.0, 0.06]), VDD, 2)


def test_latch_that_dithers_over_a_step_is_read_at_the_middle():
    print("latch dithering over one step around +5 mV")
    table = latch_table([5e-3])
    strobes = modelbench.crossings(table["time"], table["strobe"], VDD / 2, "rise")
    late = (table["time"] > strobes[24]) & (table["time"] < strobes[25])
    table["q1"][late], table["qb1"][late] = table["qb1"][late], table["q1"][late]
    offsets = modelbench.latch_offsets(table, VDD, 1)
    assert offsets[0] == pytest.approx(5e-3, abs=2.1e-3)


def test_latch_that_dithers_widely_fails():
    table = latch_table([0.0])
    late = table["time"] > 150e-9
    table["q1"][late], table["qb1"][late] = table["qb1"][late], table["q1"][late]
    with pytest.raises(MeasureError, match="dithers|does not turn"):
        modelbench.latch_offsets(table, VDD, 1)
    table = latch_table([0.0])
    middle = (table["time"] > 100e-9) & (table["time"] < 120e-9)
    table["q1"][middle], table["qb1"][middle] = table["qb1"][middle], table["q1"][middle]
    with pytest.raises(MeasureError, match="dithers"):
        modelbench.latch_offsets(table, VDD, 1)


class FixedModel:
    """A stand-in for the stage model with a given residue error at each input."""

    def __init__(self, errors):
        self.errors = errors

    def residue(self, vin, range_used):
        k = 3 if vin > 0 else -3
        return np.array([model.GAIN[range_used] * vin - k * model.VREF + self.errors[vin]]), np.array([k])


def transistor(vin, range_used, error):
    k = 3 if vin > 0 else -3
    return SimpleNamespace(vin=vin, range_used=range_used, k=k, error=error)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_is_the_largest_difference(order):
    print(f"differences of 0.2 and 0.7 mV, order {order}")
    records = [transistor(0.485, 0, 0.5e-3), transistor(-0.97, 1, -0.4e-3)][::order]
    stage = FixedModel({0.485: 0.7e-3, -0.97: -1.1e-3})
    worst, errors = modelbench.agreement(stage, records)
    assert worst == pytest.approx(0.7e-3)
    assert errors[1] == [(pytest.approx(-1.1e-3), -0.4e-3)]


def test_agreement_with_another_decision_fails():
    records = [transistor(0.485, 0, 0.5e-3)]
    records[0].k = 2
    with pytest.raises(ModelError, match="decides k"):
        modelbench.agreement(FixedModel({0.485: 0.0}), records)
