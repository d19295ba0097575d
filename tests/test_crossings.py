"""Tests of the crossed-corner table"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings_table", Path(__file__).resolve().parent.parent / "review/table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def write_log(folder, bench, crossing, text, name="run.log"):
    path = Path(folder) / "spec" / bench / crossing
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_figures_are_read_from_a_log(tmp_path):
    print("figures among ngspice output, one printed twice with the same value")
    path = tmp_path / "run.log"
    path.write_text("Note: run\nstrobe_ns = 2.107100e-01\nph2d   1.69999\nlevel 0: vin 0.4 V\n"
                    "cycles = 12\ncycles = 12\nt_x = -3.5e-9 at= 1e-9\n")
    figures = table.read_figures(path)
    assert set(figures) == {"strobe_ns", "cycles"}
    assert table.single(figures, "strobe_ns") == pytest.approx(0.21071)
    assert table.single(figures, "cycles") == 12.0


def test_a_judged_figure_printed_with_two_values_fails(tmp_path):
    print("cycles printed as 12 and 14 does not work, a loop value printed twice is left alone")
    path = tmp_path / "run.log"
    path.write_text("cycles = 12\ncycles = 14\nvpin = 0.4\nvpin = 0.5\n")
    figures = table.read_figures(path)
    check = table.Check("startup", "startup", "cycles", "<=", 40, "")
    figures = {f"startup.{name}": values for name, values in figures.items()}
    assert table.judge(check, figures)[2] == "no: startup.cycles was printed with 2 values"
    with pytest.raises(table.TableError, match="vpin"):
        table.single(figures, "startup.vpin")


def test_limits_in_both_directions():
    print("a maximum and a minimum, each met and missed")
    most = table.Check("b", "bench", "value", "<=", 40, "")
    least = table.Check("b", "bench", "value", ">=", 60, "")
    assert table.judge(most, {"bench.value": {39.9}})[2] == "yes"
    assert table.judge(most, {"bench.value": {40.1}})[2] == "no"
    assert table.judge(least, {"bench.value": {60.0}})[2] == "yes"
    assert table.judge(least, {"bench.value": {59.0}})[2] == "no"


def test_a_limit_from_other_figures():
    print("ph1 must fall after the strobe plus the latest decision, in both orders of margin")
    check = next(check for check in table.CHECKS if check.figure == "ph1_fall_ns")
    assert check.benches == "clock+flash"
    figures = {"clock.ph1_fall_ns": {1.5}, "clock.strobe_ns": {0.2}, "flash.decision_max_ns": {1.1}}
    value, bound, works = table.judge(check, figures)
    assert (bound, works) == (pytest.approx(1.3), "yes")
    figures["clock.ph1_fall_ns"] = {1.2}
    assert table.judge(check, figures)[2] == "no"


def test_same_name_in_two_benches_is_kept_apart(tmp_path):
    print("ph2d_rise_ns of the clock bench, 4.5 ns, and of the flash bench, 3.8 ns")
    write_log(tmp_path, "clock", "tt_like", "ph2d_rise_ns = 4.5\n")
    write_log(tmp_path, "flash", "tt_like", "ph2d_rise_ns = 3.8\ndecision_max_ns = 0.6\n")
    rows, _ = table.table(tmp_path, ["tt_like"])
    row = next(row for row in rows if row[3] == "decision_max_ns")
    assert (row[5], row[6]) == ("< flash.ph2d_rise_ns = 3.8", "yes")


def test_a_missing_figure_or_log_does_not_work(tmp_path):
    print("one crossing with only the clock log, so every other check fails")
    write_log(tmp_path, "clock", "fs_1v9_85", "nonoverlap_12_ns = 0.5\nnonoverlap_21_ns = 0.6\n"
              "strobe_after_ph2e_ns = 0.3\nph2d_after_strobe_ns = 0.9\nph1_fall_ns = 1.6\nstrobe_ns = 0.2\n")
    rows, failed = table.table(tmp_path, ["fs_1v9_85"])
    works = {row[3]: row[6] for row in rows}
    assert works["nonoverlap_12_ns"] == "yes"
    assert works["ph1_fall_ns"] == "no figure flash.decision_max_ns"
    assert works["worst_v"] == "no figure stress.worst_v"
    assert failed == len(rows) - 4


def test_command_log_is_read_for_the_stress_run(tmp_path):
    print("worst_v from a command bench's log, 1.97 V over and 1.93 V under the limit")
    for crossing, worst in (("ff_rc_high", "1.97"), ("ss_rc_low", "1.93")):
        write_log(tmp_path, "stress", crossing, f"worst_v = {worst}\n", name="command.log")
    rows, _ = table.table(tmp_path, ["ff_rc_high", "ss_rc_low"])
    stress = {row[1]: row[6] for row in rows if row[3] == "worst_v"}
    assert stress == {"ff_rc_high": "no", "ss_rc_low": "yes"}


def test_post_log_is_read_beside_the_deck_log(tmp_path):
    print("cycles printed by the startup post script, 12 against the limit of 40")
    write_log(tmp_path, "startup", "sf_1v9_85", "Note: Simulation executed from .control section\n")
    write_log(tmp_path, "startup", "sf_1v9_85", "cycles = 12\n", name="post.log")
    rows, _ = table.table(tmp_path, ["sf_1v9_85"])
    assert [row[6] for row in rows if row[3] == "cycles"] == ["yes"]


def test_an_error_of_the_bench_is_noted(tmp_path):
    print("a post script that failed leaves its error beside the missing figure")
    write_log(tmp_path, "startup", "ss_rc_low", "Note: done\n")
    write_log(tmp_path, "startup", "ss_rc_low", "error: startup: start-up is undecided\n", name="post.log")
    rows, _ = table.table(tmp_path, ["ss_rc_low"])
    row = next(row for row in rows if row[3] == "cycles")
    assert row[6] == "no figure startup.cycles"
    assert row[7] == "error: startup: start-up is undecided"
