"""Tests of the datasheet plot scripts on runs with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_noise  # noqa: E402
import plot_spectrum  # noqa: E402
from plot_noise import RunError  # noqa: E402
from rimscale import measure  # noqa: E402
from test_measure import record, write  # noqa: E402

AMPLITUDE = 10 ** (-1 / 20)
DAY = 1797768000  # 2026-12-20 12:00 UTC


def tone(bin_number, amplitude, count=64):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(count) / count + 0.3)


# spectrum

def test_full_scale_tone_reads_its_level():
    print("-1 dBFS tone in bin 29, 64 samples")
    levels = plot_spectrum.spectrum_dbfs(tone(29, AMPLITUDE) + 0.2)
    assert levels[29] == pytest.approx(-1.0, abs=0.01)
    assert levels[0] == plot_spectrum.FLOOR_DBFS


def test_spur_level_and_sfdr_agree_with_the_bench():
    print("tone with a 1 mV spur in bin 17")
    output = tone(29, AMPLITUDE) + tone(17, 1e-3)
    levels = plot_spectrum.spectrum_dbfs(output)
    spur = plot_spectrum.largest_spur(levels, 29)
    assert spur == 17
    assert levels[17] == pytest.approx(-60.0, abs=0.01)
    assert levels[29] - levels[spur] == pytest.approx(measure.sfdr_db(output, 29), abs=1e-9)


@pytest.mark.parametrize("larger, smaller", [(5, 20), (20, 5)])
def test_largest_spur_wins_in_either_order(larger, smaller):
    print(f"spurs in bins {larger} (2 mV) and {smaller} (1 mV)")
    levels = plot_spectrum.spectrum_dbfs(tone(29, AMPLITUDE) + tone(larger, 2e-3) + tone(smaller, 1e-3) + 0.1)
    assert plot_spectrum.largest_spur(levels, 29) == larger


@pytest.fixture(scope="module")
def tone_record(tmp_path_factory):
    """A tone record whose residues carry a 1 mV input-referred spur in bin 17, so its SFDR is 59 dB."""
    count = plot_spectrum.WARM_UP + plot_spectrum.SAMPLES
    number = np.arange(count)
    vins = AMPLITUDE * np.sin(2 * np.pi * 29 / 64 * number + 0.3)
    errors = measure.GAIN[1] * 1e-3 * np.sin(2 * np.pi * 17 / 64 * number)
    path = tmp_path_factory.mktemp("tone") / "tone.txt"
    write(path, record(vins, [1] * count, residue_error=errors))
    return path.read_text()


def sfdr_run(folder, tone_text, printed_sfdr):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tone.txt").write_text(tone_text)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* The cells of bench sfdr\n* ota, extracted by Magic\n.subckt ota a b\n.ends\n"
                                        "* bias\n.subckt bias a b\n.ends\n")
    (folder / "command.log").write_text(f"code = 2\nsfdr_db = {printed_sfdr:.2f}\npower_mw = 1.6\n")
    os.utime(folder / "tone.txt", (DAY, DAY))
    return folder


def test_run_reproduces_the_printed_sfdr(tmp_path, tone_record):
    expected = 20 * math.log10(AMPLITUDE / 1e-3)
    print(f"tone record with a known {expected:.2f} dB SFDR")
    folder = sfdr_run(tmp_path / "tt", tone_record, expected)
    output, sfdr, printed = plot_spectrum.read_run(folder)
    assert output.size == 64
    assert sfdr == pytest.approx(expected, abs=0.01)
    assert printed["code"] == 2
    assert plot_noise.describe(folder, "sfdr", "header.spice", "tone.txt") == \
        "sfdr bench, tt (27 C, 1.8 V), run of 2026-12-20, extracted OTA"


def test_run_with_another_printed_sfdr_fails(tmp_path, tone_record):
    print("printed SFDR 2 dB away from the record's")
    folder = sfdr_run(tmp_path / "tt", tone_record, 20 * math.log10(AMPLITUDE / 1e-3) + 2)
    with pytest.raises(RunError, match="printed"):
        plot_spectrum.read_run(folder)


def test_garbled_tone_record_fails(tmp_path, tone_record):
    print("tone record cut in the middle of a line")
    folder = sfdr_run(tmp_path / "tt", tone_record, 59.08)
    text = (folder / "tone.txt").read_text()
    (folder / "tone.txt").write_text(text[: len(text) // 2])
    with pytest.raises(RunError):
        plot_spectrum.read_run(folder)


def test_log_without_sfdr_fails(tmp_path, tone_record):
    print("command log without sfdr_db")
    folder = sfdr_run(tmp_path / "tt", tone_record, 59.08)
    (folder / "command.log").write_text("code = 2\n")
    with pytest.raises(RunError, match="sfdr_db"):
        plot_spectrum.read_run(folder)


# noise

CONTRIBUTIONS = """amplify_uv = 5.0e+00
inoise_total = 1.0e-05
onoise_total = 1.0e-05
onoise_total.m.xota.x1.msky130_fd_pr__nfet_01v8 = 6.0e-06
onoise_total.m.xota.x1.msky130_fd_pr__nfet_01v8.id = 6.0e-06
onoise_total.m.xota.x1.msky130_fd_pr__nfet_01v8.1overf = 0.0e+00
onoise_total.m.xota.x2.msky130_fd_pr__nfet_01v8 = 8.0e-06
onoise_total.m.xota.x2.msky130_fd_pr__nfet_01v8.id = 8.0e-06
onoise_total.m.xota.x3.msky130_fd_pr__nfet_01v8 = 0.0e+00
onoise_total_rvcm = 0.0e+00
onoise_total_rvcm_thermal = 0.0e+00
onoise_total_rvcm_1overf = 0.0e+00
"""

CELLS = """* The cells of bench noise
* ota, extracted by Magic
.subckt ota foldp vbn vss
X1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=3
X2 vss vbn foldp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=3
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=3
X4 foldp vcn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=3
.ends
* bias
.subckt bias a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=1 W=1 ad=1 as=1 pd=1 ps=1
.ends
"""

SCHEMATIC = """* OTA
.subckt ota foldp vbn vss
XM10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=2 ad=1 as=1 pd=1 ps=1   $ sink
.ends ota
"""

DECK = """* noise
.temp 85
.param vdd=1.9
.include cells.spice
rvcm vcm_s vcm 10
xota foldp vbn 0 ota
.control
noise v(a) vin dec 20 1k 10g 1
.endc
.end
"""

LOG = """input_uv = 13
sampled_uv = 12
amplify_uv = 5
next_stage_uv = 3
"""


def noise_run(folder, contributions=CONTRIBUTIONS, log=LOG):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_contributions.txt").write_text(contributions)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    (folder / "schematic").mkdir(exist_ok=True)
    (folder / "schematic" / "ota.spice").write_text(SCHEMATIC)
    os.utime(folder / "noise_contributions.txt", (DAY, DAY))
    return folder


def grouped(folder):
    devices, _ = plot_noise.device_totals(plot_noise.read_values(folder / "noise_contributions.txt"))
    group = plot_noise.grouping(plot_noise.read_top(folder / "run.sp"), plot_noise.read_cells(folder / "cells.spice"),
                                folder / "schematic")
    return plot_noise.group_devices(devices, group)


def test_fingers_of_one_device_add_in_power(tmp_path):
    print("fingers of 6 and 8 uV, drain and source swapped in one")
    groups, counts = grouped(noise_run(tmp_path / "ff_hot_temp_85"))
    assert groups["xota.XM10"] == pytest.approx(10e-6, rel=1e-9)
    assert counts["xota.XM10"] == 2
    assert groups["xota dummies"] == 0
    assert groups["rvcm"] == 0
    assert set(groups) == {"xota.XM10", "xota dummies", "rvcm"}


def test_finger_that_matches_no_device_fails(tmp_path):
    print("a finger whose gate is on a net that no schematic device has")
    text = CONTRIBUTIONS + "onoise_total.m.xota.x4.msky130_fd_pr__nfet_01v8 = 0.0e+00\n"
    with pytest.raises(RunError, match="matches no device"):
        grouped(noise_run(tmp_path / "ff_hot_temp_85", contributions=text))


def test_contributions_that_do_not_add_up_fail(tmp_path):
    print("total of 20 uV against fingers of 6 and 8 uV")
    folder = noise_run(tmp_path / "ff_hot_temp_85", contributions=CONTRIBUTIONS.replace("onoise_total = 1.0e-05", "onoise_total = 2.0e-05"))
    with pytest.raises(RunError, match="add up"):
        grouped(folder)


def test_garbled_contributions_fail(tmp_path):
    print("a contribution line without a number")
    folder = noise_run(tmp_path / "ff_hot_temp_85", contributions=CONTRIBUTIONS.replace("= 8.0e-06\n", "= 8.0e-0x\n", 1))
    with pytest.raises(RunError, match="name = number"):
        grouped(folder)


def test_missing_contributions_fail(tmp_path):
    print("run folder without noise_contributions.txt")
    with pytest.raises(RunError, match="does not exist"):
        plot_noise.read_values(tmp_path / "noise_contributions.txt")


def test_rows_refer_every_part_to_the_output():
    print("sampled 12 uV and amplify 5 uV at the input, gain 2")
    groups = {"a": 4e-6, "b": 3e-6, "c": 2e-6, "d": 1e-6}
    counts = {"a": 3, "b": 1, "c": 1, "d": 1}
    figures = {"input_uv": 13.0, "sampled_uv": 12.0, "amplify_uv": 5.0, "next_stage_uv": 3.0}
    rows = plot_noise.chart_rows(groups, counts, figures, shown=2)
    values = {label: value for label, value, _ in rows}
    assert [label for label, _, _ in rows[:3]] == ["a (3 fingers)", "b", "2 other devices"]
    assert values["2 other devices"] == pytest.approx(math.sqrt(5))
    assert values["amplify phase, every device"] == pytest.approx(10.0)
    assert values["sampled kT/C"] == pytest.approx(24.0)
    assert values["total, 13 uV at the input"] == pytest.approx(26.0)
    assert values["next stage kT/C, not in the total"] == pytest.approx(6.0)


def test_log_figures_must_match_the_contributions(tmp_path):
    print("amplify_uv of the log against onoise_total / 2")
    figures = plot_noise.read_log(noise_run(tmp_path / "run").joinpath("run.log"))
    plot_noise.check_figures(figures, 10e-6)
    with pytest.raises(RunError, match="amplify_uv"):
        plot_noise.check_figures(figures, 20e-6)
    with pytest.raises(RunError, match="input_uv"):
        plot_noise.check_figures(dict(figures, input_uv=17.0), 10e-6)


def test_log_with_an_error_or_a_missing_figure_fails(tmp_path):
    print("log with an error line, then without next_stage_uv")
    folder = noise_run(tmp_path / "run", log="Error: a step failed, so the noise figures are left out\n")
    with pytest.raises(RunError, match="error"):
        plot_noise.read_log(folder / "run.log")
    folder = noise_run(tmp_path / "run", log=LOG.replace("next_stage_uv = 3\n", ""))
    with pytest.raises(RunError, match="next_stage_uv"):
        plot_noise.read_log(folder / "run.log")


def test_description_names_the_run(tmp_path):
    print("corner, conditions, date and netlist from the run folder")
    folder = noise_run(tmp_path / "ff_hot_temp_85")
    assert plot_noise.describe(folder, "noise", "run.sp", "noise_contributions.txt") == \
        "noise bench, ff_hot (85 C, 1.9 V), run of 2026-12-20, extracted OTA"


def test_cells_without_headings_fail(tmp_path):
    print("cells.spice whose subcircuits do not say how they were made")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota a b\n.ends\n")
    with pytest.raises(RunError, match="heading"):
        plot_noise.read_cells(path)


@pytest.mark.parametrize("script", ["plot_noise.py", "plot_spectrum.py"])
def test_script_exits_non_zero_on_a_missing_run(tmp_path, script):
    print(f"{script} on an empty folder")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(tmp_path), str(tmp_path / "plot.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert not (tmp_path / "plot.png").exists()
