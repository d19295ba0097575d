"""Tests of the model SNDR plot on runs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_model_sndr  # noqa: E402
from plot_noise import RunError  # noqa: E402
from rimscale import model, modelbench  # noqa: E402
from test_model import ideal_figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "model_command.log").read_text()

# The seeded mismatch draw can lift the ideal array a little above 5000 fF, so its summing node gets room.
SUMMING_NODE_FF = 5100.0


def log_without(name):
    return "".join(line for line in LOG.splitlines(keepends=True) if not line.startswith(f"{name} ="))


def ideal_run(folder, offset_db=0.0, **changes):
    """A run folder of the ideal stage whose command.log holds its own SNDR, moved by offset_db."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((CASES / "model_array_ideal.spice").read_text())
    figures = ideal_figures(summing_node_ff=SUMMING_NODE_FF)
    array = model.read_array((folder / "cells.spice").read_text())
    figures.update(modelbench.capacitor_figures(array, figures["unit_ff"] * 1e-15))
    figures["sndr_db"] = modelbench.sndr(modelbench.drawn_model(figures, array)) + offset_db
    figures.update(changes)
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return folder


# parameter reader

def test_reader_gives_the_printed_values(tmp_path):
    print("command.log of the case, with progress lines and figures the model does not take")
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = plot_model_sndr.read_parameters(path)
    assert figures["dc_gain_db"] == 67.5
    assert figures["tau_ns"] == 2.8
    assert figures["threshold1_error_2vpp_mv"] == -2.0
    assert figures["threshold6_error_2vpp_mv"] == 2.0
    assert figures["generator4_gain_1vpp"] == 0.975
    assert figures["gain_error_2vpp"] == 0.0042
    assert figures["sndr_db"] == 65.85
    assert figures["cf_ff"] == 1041.5
    assert "code" not in figures and "agreement_mv" not in figures
    model.StageParameters.from_figures(figures)


@pytest.mark.parametrize("name", ["tau_ns", "generator6_gain_2vpp", "sndr_db", "cf_ff"])
def test_missing_parameter_fails_by_name(tmp_path, name):
    print(f"command.log without {name}")
    path = tmp_path / "command.log"
    path.write_text(log_without(name))
    with pytest.raises(RunError, match=f"{name} 0 times"):
        plot_model_sndr.read_parameters(path)


@pytest.mark.parametrize("line, words", [
    ("tau_ns = 2.8ns", "not a number"), ("tau_ns = nan", "tau_ns = nan"), ("tau_ns =", "tau_ns 0 times"),
    ("tau_ns = 2.8\ntau_ns = 2.9", "tau_ns 2 times"),
])
def test_garbled_parameter_fails(tmp_path, line, words):
    print(f"command.log with {line!r}")
    path = tmp_path / "command.log"
    path.write_text(log_without("tau_ns") + line + "\n")
    with pytest.raises(RunError, match=words):
        plot_model_sndr.read_parameters(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="does not exist"):
        plot_model_sndr.read_parameters(tmp_path / "command.log")


# rebuilt model

def test_rebuilt_model_reproduces_the_printed_sndr(tmp_path):
    folder = ideal_run(tmp_path / "tt")
    figures, array = plot_model_sndr.read_run(folder)
    rebuilt = plot_model_sndr.check_judged(figures, array)
    print(f"ideal stage: {rebuilt:.4f} dB rebuilt, {figures['sndr_db']:.4f} dB printed")
    assert rebuilt == pytest.approx(figures["sndr_db"], abs=1e-3)


@pytest.mark.parametrize("offset_db", [0.02, -0.02])
def test_sndr_that_differs_from_the_printed_one_fails(tmp_path, offset_db):
    print(f"printed sndr_db moved by {offset_db} dB")
    figures, array = plot_model_sndr.read_run(ideal_run(tmp_path / "tt", offset_db))
    with pytest.raises(RunError, match="but the run printed sndr_db"):
        plot_model_sndr.check_judged(figures, array)


def test_netlist_of_another_run_fails(tmp_path):
    print("printed c3_ff 1 fF above the netlist's")
    with pytest.raises(RunError, match="c3_ff"):
        plot_model_sndr.read_run(ideal_run(tmp_path / "tt", c3_ff=1001.0))


def test_ideal_stage_follows_the_back_end_limit_in_both_ranges(tmp_path):
    levels = np.array([-40.0, -10.0, -1.0])
    figures, array = plot_model_sndr.read_run(ideal_run(tmp_path / "tt"))
    curves = plot_model_sndr.sweep(figures, array, levels)
    limit = plot_model_sndr.ideal_line(levels)
    for used, curve in curves.items():
        print(f"range {used}: {np.round(curve, 2)} dB against {np.round(limit, 2)} dB")
        assert np.all(curve < limit + 0.2)
        assert np.all(curve > limit - 1.0)
    assert curves[1][-1] == pytest.approx(figures["sndr_db"], abs=1e-3)
