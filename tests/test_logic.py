"""Tests of the encoder logic bench"""

import pytest

from rimscale import logic
from rimscale.logic import BenchError

SUMMARY = "checked = 128 failures = 0\n"
RESET = "4.0 ns, reset asserted, no clock edge yet: code 000, flag 0\n" + "reset checks = 8 unknowns = 0\n"


def read_back(path):
    rows = []
    for line in path.read_text().splitlines():
        word = int(line.split("//")[0], 16)
        rows.append(((word >> 8) & 0xFF, word >> 16, (word >> 4) & 0xF, word & 0xF))
    return rows


def test_vectors_cover_every_word_in_both_ranges(tmp_path):
    print("128 vectors, each word once in each range")
    path = tmp_path / "vectors.hex"
    assert logic.write_vectors(path, logic.vectors()) == 128
    rows = read_back(path)
    assert len(rows) == 128
    assert {(word, range_used) for word, range_used, _, _ in rows} == {(w, r) for w in range(64) for r in (0, 1)}


def test_vectors_carry_the_ones_count_and_the_range_used(tmp_path):
    print("known codes for chosen words, flag equal to the range")
    path = tmp_path / "vectors.hex"
    logic.write_vectors(path, logic.vectors())
    expected = {0b000000: 0, 0b001101: 3, 0b000111: 3, 0b100000: 1, 0b111111: 6}
    rows = read_back(path)
    for word, range_used, code, flag in rows:
        if word in expected:
            assert code == expected[word]
        assert flag == range_used


def test_range_changes_between_every_pair_of_conversions():
    print("the range toggles at every step, in both phases")
    rows = logic.vectors()
    ranges = [range_used for _, range_used, _, _ in rows]
    assert all(first != second for first, second in zip(ranges, ranges[1:]))
    first_pass = {word: range_used for word, range_used, _, _ in rows[:64]}
    second_pass = {word: range_used for word, range_used, _, _ in rows[64:]}
    assert first_pass[0b001101] == 1 and second_pass[0b001101] == 0
    assert first_pass[0b000110] == 0 and second_pass[0b000110] == 1


def test_vector_line_packs_each_field():
    print("range 1, word 001101, code 3, flag 1")
    assert logic.vector_line(0b001101, 1, 3, 1).split()[0] == "10d31"
    assert logic.vector_line(0b111111, 0, 6, 0).split()[0] == "03f60"


def test_bench_summary_is_read():
    print("a clean summary and one with two mismatches")
    assert logic.parse_bench(SUMMARY, 128) == 0
    text = ("mismatch at vector 5: therm 000101 range 1: code 011 (expected 2), flag 1 (expected 1)\n"
            "mismatch at vector 9: therm 001001 range 1: code xxx (expected 2), flag 1 (expected 1)\n"
            "checked = 128 failures = 2\n")
    assert logic.parse_bench(text, 128) == 2


@pytest.mark.parametrize("text", [
    "",
    "checked = 128 failures =\n",
    "checked = 128, failures = 0\n",
    SUMMARY + SUMMARY,
    "error: time limit reached before the last vector\n",
])
def test_garbled_or_missing_summary_raises(text):
    print("garbled, doubled or missing summary")
    with pytest.raises(BenchError):
        logic.parse_bench(text, 128)


def test_vector_count_that_differs_raises():
    print("the bench read fewer vectors than were written")
    with pytest.raises(BenchError):
        logic.parse_bench("checked = 127 failures = 0\n", 128)


def test_failures_without_their_mismatch_lines_raise():
    print("a failure count that the printed mismatches do not bear out")
    with pytest.raises(BenchError):
        logic.parse_bench("checked = 128 failures = 1\n", 128)


def test_reset_summary_is_read():
    print("reset test with none and with three unknown bits")
    assert logic.parse_reset(RESET) == 0
    assert logic.parse_reset("reset checks = 8 unknowns = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset checks = 8 unknowns = x\n", "reset checks = 5 unknowns = 0\n"])
def test_garbled_missing_or_short_reset_summary_raises(text):
    print("garbled, missing or short reset summary")
    with pytest.raises(BenchError):
        logic.parse_reset(text)


def test_missing_run_folder_fails(monkeypatch, capsys):
    print("no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    print("iverilog and vvp not on PATH")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0
    assert "not found" in capsys.readouterr().err


def test_failing_or_hanging_tool_raises(monkeypatch, tmp_path):
    print("a tool that exits non-zero, and one that outlives its time-out")
    with pytest.raises(BenchError):
        logic.run(["false"], tmp_path)
    monkeypatch.setattr(logic, "TIMEOUT_S", 0.2)
    with pytest.raises(BenchError):
        logic.run(["sleep", "5"], tmp_path)
