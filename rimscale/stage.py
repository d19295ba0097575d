"""Transient runs of the whole stage for the command benches (trim, sfdr)."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError, conversions, read_table
from .ramp import COLUMNS

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/rimscale.spice", "spice/mdac.spice", "spice/flash.spice"]
STAGE = ["xdut vdd 0 vinp vinn vrefp vrefn vcm ibias trim2 trim1 trim0 range clk vresp vresn",
         "+ t6 t5 t4 t3 t2 t1 range_q ph2e rimscale",
         "vpreset preset 0 pwl(0 1 3n 1 3.1n 0)",
         "bpreset_cm preset_cm 0 v = v(xdut.vbn) + (v(vresp) + v(vresn)) / 2 - v(vcm)",
         "spreset_cm xdut.xmdac.cmfb preset_cm preset 0 preset_switch",
         "spreset_xp xdut.xmdac.xp xdut.vcmi preset 0 preset_switch",
         "spreset_xn xdut.xmdac.xn xdut.vcmi preset 0 preset_switch",
         ".model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
THRESHOLDS = {0: (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125),
              1: (-0.625, -0.375, -0.125, 0.125, 0.375, 0.625)}
DECISION_DELAY = 2.0e-9
LATCH_RESET = 26e-9
PERIOD = 50e-9
FIRST_SAMPLE = 30e-9
TRIM_BITS = ("trim_bit2", "trim_bit1", "trim_bit0")


class SimulationError(Exception):
    """ngspice failed, or its record could not be read."""


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this under signoff")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def header(path, temp=None, vdd=None):
    """The corner's header, with its temperature or supply replaced for a run at other conditions."""
    text = Path(path).read_text()
    changes = [(r"(?m)^\.temp .*$", f".temp {temp}", temp), (r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", vdd)]
    for pattern, line, value in changes:
        if value is None:
            continue
        if not re.search(pattern, text):
            raise SimulationError(f"{path} has no line {pattern!r} to replace")
        text = re.sub(pattern, line, text)
    return text


def sample_time(number):
    return FIRST_SAMPLE + number * PERIOD


def input_source(values, settle=12e-9):
    """PWL lines for vinp_s and vinn_s holding values[n] over the sampling instant of conversion n."""
    points_p, points_n = [], []
    for number, value in enumerate(values):
        start = 0.0 if number == 0 else sample_time(number) - PERIOD + settle
        hold = sample_time(number) + settle
        for when in (start, hold - 0.5e-9):
            points_p.append(f"{when * 1e9:.3f}n {0.9 + value / 2:.6f}")
            points_n.append(f"{when * 1e9:.3f}n {0.9 - value / 2:.6f}")
    return [f"vinp_source vinp_s 0 pwl({' '.join(points_p)})", f"vinn_source vinn_s 0 pwl({' '.join(points_n)})"]


def range_source(ranges):
    """PWL for the RANGE pin: toggled in the middle of ph1 before the conversion ahead of the one that must use it."""
    points, level = ["0 {%d * vdd}" % ranges[0]], ranges[0]
    for number, wanted in enumerate(ranges):
        if wanted != level and number >= 1:
            toggle = sample_time(number - 1) - 12e-9
            points += [f"{toggle * 1e9:.3f}n {{{level} * vdd}}", f"{toggle * 1e9 + 0.2:.3f}n {{{wanted} * vdd}}"]
            level = wanted
    return f"vrange_source range_s 0 pwl({' '.join(points)})"


def decision_sources(values, ranges):
    """Latch outputs for an MDAC run without the flash: ideal thresholds, deciding DECISION_DELAY after each sample.

    Both outputs are low in reset, as the latch's are, and one rises on the decision.
    """
    lines = []
    for index in range(6):
        for name, wanted in ((f"t{index + 1}", True), (f"qb{index + 1}", False)):
            points = ["0 0"]
            for number, (value, used) in enumerate(zip(values, ranges)):
                if (value > THRESHOLDS[used][index]) != wanted:
                    continue
                rise = sample_time(number) + DECISION_DELAY
                fall = sample_time(number) + LATCH_RESET
                points += [f"{rise * 1e9:.3f}n 0", f"{rise * 1e9 + 0.1:.3f}n {{vdd}}",
                           f"{fall * 1e9:.3f}n {{vdd}}", f"{fall * 1e9 + 0.1:.3f}n 0"]
            lines += [f"v{name}_source {name}_s 0 pwl({' '.join(points)})", f"r{name}_source {name}_s {name} 100"]
    return lines


def trim_parameters(code):
    if not 0 <= code <= 7:
        raise ValueError(f"trim code {code} is outside 0..7")
    return ".param " + " ".join(f"{name}={(code >> (2 - index)) & 1}" for index, name in enumerate(TRIM_BITS))


def run(folder, name, header_text, netlist, stimulus, count, code, vdd, flash=True):
    """Simulate count conversions and return them, read from the record that the deck writes.

    With flash False the MDAC runs alone and the stimulus must hold its latch decisions.
    """
    folder = Path(folder)
    link = folder / "encoder.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/cosim/encoder.vvp")
    fixture = (ROOT / "benches/fixture.spice").read_text().replace("$ROOT/build/cosim/encoder.vvp", "./encoder.vvp")
    stop = sample_time(count - 1) + 29e-9
    sampling = "xdut.ph1e" if flash else "ph1e"
    lines = [f"* {name}", header_text, f'.include "{netlist}"', fixture]
    if flash:
        lines += [f'.include "{ROOT / level}"' for level in LEVELS] + STAGE
    else:
        lines += [f'.include "{ROOT / "spice/mdac.spice"}"', (ROOT / "benches/mdac_stage.spice").read_text()]
    # KLU and a 1 ns step ceiling cut the run's CPU time by 40%; the residues of the trim sequence moved
    # by less than 0.03 mV against Sparse with a 0.2 ns ceiling
    lines += [trim_parameters(code), *stimulus, ".options klu", f".tran 1n {stop * 1e9:.1f}n", ".control",
              f"save v(vinp_s) v(vinn_s) v({sampling}) v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)"
              " v(code2) v(code1) v(code0) v(flag) v(vresp) v(vresn) i(vsupply)",
              "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
              "let vinp = v(vinp_s)", "let vinn = v(vinn_s)", f"let ph1e = v({sampling})", "let resp = v(vresp)", "let resn = v(vresn)",
              f"wrdata {name}.txt vinp vinn ph1e v(ph2e) v(range_q) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)"
              " v(code2) v(code1) v(code0) v(flag) resp resn",
              f"meas tran supply_current avg i(vsupply) from={sample_time(2) * 1e9:.1f}n to={sample_time(count - 1) * 1e9:.1f}n",
              ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed in {deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    current = re.search(r"(?m)^supply_current\s*=\s*(\S+)", text)
    if not current:
        raise SimulationError(f"{log} has no supply current")
    try:
        records = conversions(read_table(folder / f"{name}.txt", COLUMNS), vdd)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    return records, -float(current[1])
