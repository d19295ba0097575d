"""Tests of the device stress run"""

import re

import numpy as np
import pytest

from rimscale import stress
from rimscale.measure import MeasureError
from rimscale.stress import Device, Stress

NETLIST = """* two levels and a kit device at the top of each
.subckt inner a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reason
xp a
+ b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc a mid sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends inner
.subckt outer in out vdd vss
x1 in out vdd vss inner
x2 out local vdd vss inner
mbare local in 0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends outer
xdut vin vout vdd 0 outer
"""

EXTRACTED = """* drawn cell with extracted names
.subckt outer in out vdd vss
X0 out in a_12_n34# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 a_12_n34# in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 out vss 1.2f
.ends
xdut vin vout vdd 0 outer
"""


def raw_file(path, names, columns, points=None, flags="real"):
    count = len(names)
    points = len(columns[0]) if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def test_devices_carry_hierarchical_names_and_flat_nets():
    print("two instances of a cell inside the stage, ports mapped to the nets above")
    devices = {device.name: device for device in stress.transistors(NETLIST)}
    assert set(devices) == {"xdut.x1.xn", "xdut.x1.xp", "xdut.x2.xn", "xdut.x2.xp", "xdut.mbare"}
    assert devices["xdut.x1.xn"].nets == ("vin", "vout", "0")
    assert devices["xdut.x2.xp"].nets == ("vout", "xdut.local", "vdd")
    assert devices["xdut.x2.xp"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["xdut.mbare"].nets == ("xdut.local", "vin", "0")


def test_extracted_names_are_read_as_they_are():
    print("an extracted cell with renumbered devices and a generated net name")
    devices = {device.name: device for device in stress.transistors(EXTRACTED)}
    assert set(devices) == {"xdut.x0", "xdut.x1"}
    assert devices["xdut.x0"].nets == ("vout", "vin", "xdut.a_12_n34#")


def test_an_undefined_cell_fails():
    print("a cell that the netlist lacks must not drop its transistors silently")
    with pytest.raises(MeasureError, match="does not define"):
        stress.transistors(NETLIST.replace(".subckt inner", ".subckt other"))


def test_a_missing_stage_or_port_count_fails():
    print("no stage instance, then a wrong port count")
    with pytest.raises(MeasureError, match="no instance"):
        stress.transistors(NETLIST, instance="xmissing")
    with pytest.raises(MeasureError, match="ports"):
        stress.transistors(NETLIST.replace("x2 out local vdd vss inner", "x2 out local vdd inner"))
    with pytest.raises(MeasureError, match="no .ends"):
        stress.transistors(NETLIST.replace(".ends outer", ""))


def test_stresses_have_known_peaks_and_signs():
    print("an nfet with 1.9 V gate-source peak and a pfet with -1.8 V, the pfet's drain 1.2 V from its gate")
    time = np.linspace(0, 100e-9, 1001)
    gate = 0.95 + 0.95 * np.sin(2 * np.pi * time / 50e-9)
    vectors = {"time": time, "g": gate, "d": np.full_like(time, 0.3), "vdd": np.full_like(time, 1.8),
               "pd": np.full_like(time, 1.2)}
    devices = [Device("n", "nfet", "d", "g", "0"), Device("p", "pfet", "pd", "0", "vdd")]
    found = {item.name: item for item in stress.stresses(vectors, devices)}
    assert found["n"].gate_source == pytest.approx(1.9, abs=1e-3)
    assert found["n"].gate_drain == pytest.approx(1.6, abs=1e-3)
    assert found["n"].drain_source == pytest.approx(0.3, abs=1e-9)
    assert found["p"].gate_source == pytest.approx(1.8)
    assert found["p"].gate_drain == pytest.approx(1.2)
    assert found["p"].drain_source == pytest.approx(0.6)
    assert found["n"].worst_pair == "gs"


def test_worst_device_comes_first_in_both_orders():
    print("devices of 1.96 V and 1.93 V listed either way round")
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "a": np.full_like(time, 1.96), "b": np.full_like(time, 1.93)}
    first, second = Device("high", "nfet", "0", "a", "0"), Device("low", "nfet", "0", "b", "0")
    for devices in ([first, second], [second, first]):
        found = stress.stresses(vectors, devices)
        assert [item.name for item in found] == ["high", "low"]
        assert found[0].over and not found[1].over


def test_worst_pair_in_both_orders():
    print("the largest of the three voltages, wherever it stands")
    assert Stress("a", "nfet", 1.0, 1.9, 1.2).worst_pair == "gd"
    assert Stress("a", "nfet", 1.9, 1.0, 1.2).worst_pair == "gs"
    assert Stress("a", "nfet", 1.0, 1.2, 1.9).worst_pair == "ds"
    assert Stress("a", "nfet", 1.0, 1.2, 1.9).worst == pytest.approx(1.9)


def test_a_net_missing_from_the_record_fails():
    print("a device whose gate was not recorded")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="not recorded"):
        stress.stresses({"time": time, "d": time}, [Device("n", "nfet", "d", "g", "0")])


def test_raw_file_is_read(tmp_path):
    print("a small binary raw file with node names as ngspice writes them")
    time = np.linspace(0, 1e-9, 5)
    path = raw_file(tmp_path / "record.raw", ["time", "v(xdut.gate)", "v(vdd)"], [time, time * 1e9, time * 0 + 1.8])
    vectors = stress.read_raw(path)
    assert set(vectors) == {"time", "xdut.gate", "vdd"}
    assert vectors["xdut.gate"][-1] == pytest.approx(1.0)
    assert vectors["vdd"][0] == pytest.approx(1.8)


def test_truncated_or_garbled_raw_file_fails(tmp_path):
    print("points missing, no binary mark, complex data, no file")
    time = np.linspace(0, 1e-9, 5)
    path = raw_file(tmp_path / "short.raw", ["time", "v(a)"], [time, time], points=9)
    with pytest.raises(MeasureError, match="truncated"):
        stress.read_raw(path)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        stress.read_raw(garbled)
    path = raw_file(tmp_path / "complex.raw", ["frequency", "v(a)"], [time, time], flags="complex")
    with pytest.raises(MeasureError, match="complex"):
        stress.read_raw(path)
    with pytest.raises(MeasureError, match="does not exist"):
        stress.read_raw(tmp_path / "none.raw")


def test_table_round_trip_and_report(tmp_path, capsys):
    print("a table written by one run and reported with its flag")
    found = [Stress("xdut.low", "nfet", 1.0, 1.1, 1.2), Stress("xdut.high", "pfet", 1.97, 0.5, 1.0)]
    folder = tmp_path / "ff_hot"
    folder.mkdir()
    stress.write_table(folder / stress.TABLE, found)
    read = stress.read_table(folder / stress.TABLE)
    assert [item.name for item in read] == ["xdut.high", "xdut.low"]
    assert stress.report([folder]) == 1
    text = capsys.readouterr().out
    assert "ff_hot: worst_v = 1.970 at xdut.high (gs), 1 of 2 transistors over 1.95 V" in text


def test_garbled_table_fails(tmp_path):
    print("a stress table with a row that is not numeric")
    path = tmp_path / stress.TABLE
    path.write_text("device,model,gate_source_v,gate_drain_v,drain_source_v\nxdut.a,nfet,1.0,abc,1.0\n")
    with pytest.raises(MeasureError, match="not a stress row"):
        stress.read_table(path)


def test_sequence_has_full_scale_of_both_signs_in_both_ranges():
    print("each range converts +full scale and -full scale")
    values, ranges = stress.sequence()
    for used, swing in stress.FULL_SCALE.items():
        judged = [value for value, chosen in zip(values[stress.WARM_UP:], ranges[stress.WARM_UP:]) if chosen == used]
        assert sorted(judged) == [-swing, swing]


def test_judged_window_starts_with_the_first_judged_conversion():
    print("a 2.5 V spike in the warm-up is left out, a 2.0 V one after it counts")
    start = stress.judged_from()
    time = np.linspace(0, start + 100e-9, 4001)
    gate = np.zeros_like(time)
    gate[np.argmin(abs(time - (start - 5e-9)))] = 2.5
    gate[np.argmin(abs(time - (start + 20e-9)))] = 2.0
    assert start == pytest.approx(30e-9 + 50e-9 * stress.WARM_UP - 26e-9)
    found = stress.stresses({"time": time, "g": gate}, [Device("n", "nfet", "0", "g", "0")], start)
    assert found[0].gate_source == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="fewer than two points"):
        stress.stresses({"time": time, "g": gate}, [Device("n", "nfet", "0", "g", "0")], 1.0)


def test_common_mode_is_read_before_each_sample():
    print("outputs at 1.2 and 0.6 V give 0.9 V, then 1.0 and 0.2 V give 0.6 V")
    time = np.linspace(0, 200e-9, 2001)
    positive = np.where(time < 60e-9, 1.2, 1.0)
    negative = np.where(time < 60e-9, 0.6, 0.2)
    levels = stress.common_mode({"time": time, "vresp": positive, "vresn": negative}, 3)
    assert levels == pytest.approx([0.9, 0.6, 0.6])
    with pytest.raises(MeasureError, match="lacks"):
        stress.common_mode({"time": time, "vresp": positive}, 3)


def test_deck_integrates_with_gear():
    print("the stress deck sets gear after the corner header and ahead of the transient")
    values, ranges = stress.sequence()
    header = "* ff_hot\n.option seed=1 reltol=1e-3\n.temp 85"
    lines = stress.deck("stress", header, "cells.spice", {"vdd", "xdut.ph1"}, values, ranges).split("\n")
    gear = [number for number, line in enumerate(lines) if re.search(r"(?i)\bmethod\s*=", line)]
    assert [lines[number] for number in gear] == [".option method=gear"]
    analysis = next(number for number, line in enumerate(lines) if line.startswith(".tran"))
    assert lines.index(".option seed=1 reltol=1e-3") < gear[0] < analysis
    assert "save v(vdd) v(xdut.ph1)" in lines
