"""Tests of the results table written from the sign-off records."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_of_a_maximum_row_in_both_orders(tmp_path):
    print("the larger residue error is the worst, whichever comes first")
    row = {"name": "residue_1vpp", "max": 4, "unit": "mV"}
    for lines in (["residue_1vpp,tt,1.5,mV,s", "residue_1vpp,ss_cold,3.25,mV,s"],
                  ["residue_1vpp,ss_cold,3.25,mV,s", "residue_1vpp,tt,1.5,mV,s"]):
        values = results_table.read_values(write_values(tmp_path / "values.csv", lines))
        worst, where, spread, status = results_table.judge(row, values["residue_1vpp"])
        assert (worst, where, spread, status) == (3.25, "ss_cold", (1.5, 3.25), "met")


def test_worst_of_a_minimum_row_in_both_orders(tmp_path):
    print("the smaller phase margin is the worst, and a miss is reported")
    row = {"name": "phase_margin", "min": 60, "unit": "deg"}
    for measured in ([("tt", 82.0), ("ff_hot", 59.5)], [("ff_hot", 59.5), ("tt", 82.0)]):
        worst, where, _, status = results_table.judge(row, measured)
        assert (worst, where, status) == (59.5, "ff_hot", "missed")


def test_stretch_and_reported_rows():
    print("a stretch row says so, a row without a limit is only reported")
    assert results_table.judge({"max": 2, "stretch": True}, [("tt", 3.0)])[3] == "stretch missed"
    assert results_table.judge({}, [("tt", 1.2), ("ss_cold", 1.4)])[:2] == (1.4, "ss_cold")
    assert results_table.judge({}, [("tt", 1.2)])[3] == "reported"
    assert results_table.judge({"max": 1}, [])[3] == "not measured"


def test_missing_and_garbled_records_fail(tmp_path):
    print("no record, a record without its columns, and a value that is not a number")
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "absent.csv")
    (tmp_path / "columns.csv").write_text("name,figure\nresidue_1vpp,1.0\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "columns.csv")
    with pytest.raises(results_table.TableError):
        results_table.read_values(write_values(tmp_path / "garbled.csv", ["residue_1vpp,tt,1.5e,mV,s"]))


def test_every_locked_row_has_a_source():
    print("each row of every configuration names the netlist it was judged on")
    for name in results_table.CONFIGURATIONS:
        for row in results_table.read_rows(ROOT / "signoff" / f"{name}.toml"):
            assert row["name"] in results_table.SOURCES
