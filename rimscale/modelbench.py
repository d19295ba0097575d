"""Model bench at one corner"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, stage, trim
from .measure import GAIN, RANGE_NAME, VREF, MeasureError, at, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent

# The model and its transistor run take the mid trim code, the nominal currents at which the ramp, ac
# and noise benches also run. A trim search would cost three more MDAC transients, beyond this bench's
# CPU budget.
CODE = trim.MID_CODE

# clock of the step run: the trim sequence with its judged conversions' amplify phase 20 ns longer
HIGH_NS = 24.9
EDGE_NS = 0.1
FAST_LOW_NS = 24.9
SLOW_LOW_NS = 44.9
FIRST_RISE_NS = 5.0
DECISION_NS = 2.0
RELEASE_NS = 1.0

# step fit: the exponential tail between these errors
TAIL_TOP = 0.05
TAIL_FLOOR = 0.1e-3
SLOPE_GRID = 0.1e-9

# flash run: a warm-up, then two inputs in each range
FLASH_INPUTS = ((0.0, 0), (-0.25, 0), (0.25, 0), (-0.5, 1), (0.5, 1))
STROBE_LEVEL = 0.1

LATCHES = 8
LATCH_SEED = 11
MODEL_SEED = 1

# SNDR record: coherent, 2 Vpp range, -1 dBFS near 9 MHz
RECORD = 8192
SIGNAL_BIN = 3687
AMPLITUDE = 10 ** (-1 / 20)
PHASE = 0.3


# Simulation

def simulate(folder, name, lines):
    """Write a deck, run ngspice on it, and return its log; any error line or exit code fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode or bad:
        raise stage.SimulationError(f"ngspice failed in {deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return text


def printed(text, names, source):
    """Values that a deck printed as 'name = number'; a missing or garbled one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{source} printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{source} printed {name} = {found[0]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{source} printed {name} = {found[0]}")
    return values


def child_cpu():
    """CPU seconds, user and system, of the simulations run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def opening(title, header_text, netlist):
    return [f"* {title}", header_text, f'.include "{netlist}"']


# Amplify configuration: DC gain, summing node, sub-unit

def amplify_deck(header_text, netlist, vdd, size):
    """The ac bench's held amplify configuration at CODE in the 2 Vpp range, its control replaced."""
    text = (ROOT / "benches/ac.sp").read_text()
    if "\n.control" not in text:
        raise stage.SimulationError("benches/ac.sp has no .control section to replace")
    circuit = [line for line in text.split("\n.control")[0].split("\n")[1:] if not line.lower().startswith(".include")]
    bits = [(CODE >> shift) & 1 for shift in (2, 1, 0)]
    width, length = size
    probes = [
        "* summing-node capacitance: current into each summing node, OTA dead, outputs shorted",
        "cdeadp xota.foldp 0 1e-18",
        "cdeadn xota.foldn 0 1e-18",
        "icp 0 xp dc 0 ac 0",
        "icn 0 xn dc 0 ac 0",
        "cshort vresp vresn 1e-18",
        "",
        "* one sub-unit of the array at the corner",
        "vprobe_unit probe_unit 0 dc 0 ac 0",
        f"xprobe_unit probe_unit 0 {model.MIM} W={width} L={length}",
    ]
    control = [
        ".control",
        f"alter vtrim2 dc = {bits[0] * vdd}",
        f"alter vtrim1 dc = {bits[1] * vdd}",
        f"alter vtrim0 dc = {bits[2] * vdd}",
        f"alter vrange_source dc = {vdd}",
        "",
        "* solve the switched-capacitor steady state in DC",
        "* The ac bench refines this state with a clocked transient. Two cycles of it moved the output common",
        "* mode by 15 mV and the gain by 0.14 dB at tt for 40 s of CPU, so the model leaves it out.",
        "alter vhold_cm_set dc = 0", "alter vhold_cm_gain dc = 1", "alter vhold_cm_ref dc = 0", "alter vhold_cm_sc dc = 1",
        "alter vhold_x_cm dc = 0", "alter vhold_x_follow dc = 1", "alter vhold_x_dm dc = 0", "alter vhold_x_gain dc = 1",
        "alter vhold_dm_ref dc = 0",
        "alter rhold_cm resistance = 1m", "alter rhold_xp resistance = 1m", "alter rhold_xn resistance = 1m",
        "op",
        "",
        "* hold that state for .op and .ac",
        "alter vhold_cm_set dc = v(cmfb)", "alter vhold_x_cm dc = v(vcmi)", "alter vhold_x_follow dc = 0",
        "alter vhold_x_dm dc = v(xp) - v(xn)", "alter vhold_cm_gain dc = 0", "alter vhold_x_gain dc = 0",
        "op",
        "let output_cm_v = (v(vresp) + v(vresn)) / 2",
        "let vcmi_v = v(vcmi)",
        'echo "output_cm_v = $&output_cm_v"',
        'echo "vcmi_v = $&vcmi_v"',
        "",
        "* OTA gain at 1 Hz, where no capacitor loads it",
        "alter vinjp acmag = 0.5", "alter vinjn acmag = 0.5", "alter vinjn acphase = 180",
        "ac lin 1 1 1",
        "let dc_gain_db = db(mag((v(vresp) - v(vresn)) / (v(gp) - v(gn))))",
        'echo "dc_gain_db = $&dc_gain_db"',
        "",
        "* summing node and sub-unit at 1 MHz",
        "alter vinjp acmag = 0", "alter vinjn acmag = 0",
        "alter cdeadp capacitance = 1", "alter cdeadn capacitance = 1", "alter cshort capacitance = 1",
        "alter icp acmag = 0.5", "alter icn acmag = 0.5", "alter icn acphase = 180", "alter vprobe_unit acmag = 1",
        "ac lin 1 1meg 1meg",
        "let omega = 2 * pi * real(frequency)",
        "let summing_node_ff = imag(1 / (v(xp) - v(xn))) / omega * 1e15",
        "let unit_ff = abs(imag(i(vprobe_unit))) / omega * 1e15",
        'echo "summing_node_ff = $&summing_node_ff"',
        'echo "unit_ff = $&unit_ff"',
        "rusage time",
        ".endc",
    ]
    return opening("model amplify configuration", header_text, netlist) + circuit + probes + control


def amplify(folder, header_text, netlist, vdd, size):
    text = simulate(folder, "model_amplify", amplify_deck(header_text, netlist, vdd, size))
    return printed(text, ["dc_gain_db", "output_cm_v", "vcmi_v", "summing_node_ff", "unit_ff"], "model_amplify")


# Step run: the trim sequence with long amplify phases

def clock_plan(lows):
    """CLK as PWL points in ns with the given low times, and the fall that starts each sampling phase."""
    points, falls = ["0 0", f"{FIRST_RISE_NS}n 0"], []
    now = FIRST_RISE_NS
    for low in lows:
        points += [f"{now + EDGE_NS:.3f}n {{vdd}}", f"{now + EDGE_NS + HIGH_NS:.3f}n {{vdd}}"]
        now += EDGE_NS + HIGH_NS
        falls.append(now)
        points += [f"{now + EDGE_NS:.3f}n 0", f"{now + EDGE_NS + low:.3f}n 0"]
        now += EDGE_NS + low
    points.append(f"{now + EDGE_NS:.3f}n {{vdd}}")
    return points, falls


def step_stimulus(values, ranges, lows):
    """Clock, input, range and latch decisions for conversions with the given amplify times."""
    points, falls = clock_plan(lows)
    lines = [f"vclock clk_s 0 pwl({' '.join(points)})"]

    # hold each input over its sampling instant, changing it in the amplify phase before
    positive, negative = [], []
    for number, value in enumerate(values):
        start = 0.0 if number == 0 else falls[number - 1] + 12
        for when in (start, falls[number] + 11.5):
            positive.append(f"{when:.3f}n {0.9 + value / 2:.6f}")
            negative.append(f"{when:.3f}n {0.9 - value / 2:.6f}")
    lines += [f"vinp_source vinp_s 0 pwl({' '.join(positive)})", f"vinn_source vinn_s 0 pwl({' '.join(negative)})"]

    # toggle RANGE inside ph1 of the conversion ahead of the one that must use it
    level, range_points = ranges[0], [f"0 {{{ranges[0]} * vdd}}"]
    for number, wanted in enumerate(ranges):
        if wanted != level and number >= 1:
            toggle = falls[number - 1] - 12
            range_points += [f"{toggle:.3f}n {{{level} * vdd}}", f"{toggle + 0.2:.3f}n {{{wanted} * vdd}}"]
            level = wanted
    lines.append(f"vrange_source range_s 0 pwl({' '.join(range_points)})")

    # decide at the ideal thresholds, release after the next stage has sampled
    for index in range(6):
        for name, wanted in ((f"t{index + 1}", True), (f"qb{index + 1}", False)):
            latch = ["0 0"]
            for number, (value, used) in enumerate(zip(values, ranges)):
                if (value > model.THRESHOLDS[used][index]) != wanted:
                    continue
                rise = falls[number] + DECISION_NS
                fall = falls[number] + EDGE_NS + lows[number] + RELEASE_NS
                latch += [f"{rise:.3f}n 0", f"{rise + 0.1:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}", f"{fall + 0.1:.3f}n 0"]
            lines += [f"v{name}_source {name}_s 0 pwl({' '.join(latch)})", f"r{name}_source {name}_s {name} 100"]
    stop = falls[-1] + EDGE_NS + lows[-1] + 3
    return lines, stop


def step_deck(header_text, netlist, values, ranges, lows):
    fixture = (ROOT / "benches/fixture.spice").read_text()
    clock = "vclock clk_s 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)"
    if clock not in fixture or "* encoder by cosimulation" not in fixture:
        raise stage.SimulationError("benches/fixture.spice has changed its clock or encoder lines, which the step run replaces")

    # The encoder only feeds the bench, so the step run leaves it out with the fixture's clock.
    fixture = fixture.split("* encoder by cosimulation")[0].replace(clock, "")
    stimulus, stop = step_stimulus(values, ranges, lows)
    return opening("model step run", header_text, netlist) + [
        fixture, f'.include "{ROOT / "spice/mdac.spice"}"', (ROOT / "benches/mdac_stage.spice").read_text(),
        stage.trim_parameters(CODE), *stimulus,
        # The settled tails are slow and smooth, so the time step may grow to 0.5 ns there.
        f".tran 0.2n {stop:.1f}n 0 0.5n",
        ".control",
        "save v(vinp_s) v(vinn_s) v(ph1e) v(ph2e) v(vresp) v(vresn)",
        "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
        "let vin = v(vinp_s) - v(vinn_s)", "let ph1e = v(ph1e)", "let ph2e = v(ph2e)", "let out = v(vresp) - v(vresn)",
        "wrdata model_step.txt vin ph1e ph2e out",
        ".endc"]


def step_conversions(table, vdd, count):
    """Sampling instant, end, input, residue and output waveform of each conversion.

    The residue is the output at the fall of ph2e through half the supply, where the next stage takes it.
    """
    time = table["time"]
    samples = crossings(time, table["ph1e"], vdd / 2, "fall")
    ends = crossings(time, table["ph2e"], vdd / 2, "fall")
    found = []
    for sample in samples:
        later = ends[ends > sample]
        if not later.size:
            break
        end = later[0]
        span = (time >= sample) & (time <= end)
        found.append({"sample": sample, "end": end, "vin": float(at(time, table["vin"], sample)[0]),
                      "residue": float(at(time, table["out"], end)[0]),
                      "time": time[span] - sample, "out": table["out"][span]})
    if len(found) != count:
        raise MeasureError(f"the step run holds {len(found)} conversions, not {count}")
    return found


class ClippedStep(MeasureError):
    """A step that reaches its final value without an exponential tail, as at an output limit."""


def fit_step(record):
    """Time constant, slew rate and the intercept of the exponential tail of one closed-loop step.

    The error is the distance to the value at the end of the long amplify phase. Its log is fitted over
    the tail, from TAIL_TOP of the step down to TAIL_FLOOR. The slew rate is the fastest rise towards
    the final value, which is a lower bound where the step does not slew.
    """
    time, out = record["time"], record["out"]
    final = float(at(time, out, time[-1] - 0.5e-9)[0])
    if abs(final) < 20 * TAIL_FLOOR / TAIL_TOP:
        raise MeasureError(f"a step of {final * 1e3:.1f} mV is too small to fit")
    error = (final - out) * np.sign(final)
    above = np.nonzero(error > TAIL_TOP * abs(final))[0]
    if not above.size:
        raise MeasureError("the step never leaves the tail, so it has no start")
    tail = np.arange(above[-1] + 1, time.size)
    tail = tail[(error[tail] >= TAIL_FLOOR) & (time[tail] < time[-1] - 1e-9)]
    if tail.size < 5 or np.any(error[tail] <= 0):
        raise ClippedStep(f"the step's tail holds {tail.size} usable points")
    slope, intercept = np.polyfit(time[tail], np.log(error[tail]), 1)
    if slope >= 0:
        raise MeasureError("the step's error does not decay")
    grid = np.arange(time[0], time[-1] - 1e-9, SLOPE_GRID)
    rise = np.diff(np.interp(grid, time, out)) * np.sign(final) / SLOPE_GRID
    return {"final": final, "tau": -1 / slope, "intercept": math.exp(intercept), "slew": float(rise.max()),
            "tail_time": time[tail], "tail_error": error[tail]}


def settle_delay(size, intercept, tau, slew):
    """Start of the step after the sampling instant that puts the model's tail on the measured one."""
    linear = slew * tau
    if size <= linear:
        return tau * math.log(intercept / size)
    return tau * math.log(intercept / linear) - (size - linear) / slew


def tail_fits(records):
    """Fits of the steps that have an exponential tail, and how many were left out as clipped.

    Each range must keep one fitted step at least.
    """
    fits, clipped, fitted_ranges = [], 0, set()
    for record in records:
        try:
            fits.append(fit_step(record))
        except ClippedStep:
            clipped += 1
            continue
        fitted_ranges.add(record["range"])
    missing = {record["range"] for record in records} - fitted_ranges
    if missing:
        names = ", ".join(RANGE_NAME[used] for used in sorted(missing))
        raise MeasureError(f"no step of the {names} range has an exponential tail")
    return fits, clipped


def settling(fits):
    """tau, slew rate and delay from the fits of several steps; each delay uses the common tau."""
    tau = float(np.mean([fit["tau"] for fit in fits]))
    slew = float(np.mean([fit["slew"] for fit in fits]))
    delays = []
    for fit in fits:
        intercept = math.exp(float(np.mean(np.log(fit["tail_error"]) + fit["tail_time"] / tau)))
        delays.append(settle_delay(abs(fit["final"]), intercept, tau, slew))
    return tau, slew, float(np.mean(delays))


def static_fit(settled, held):
    """Offset and gain error such that held = settled (1 + gain error) + offset, by least squares."""
    settled, held = np.asarray(settled, dtype=float), np.asarray(held, dtype=float)
    if settled.size < 2 or np.ptp(settled) < 0.1:
        raise MeasureError("the static fit needs two residues at least 0.1 V apart")
    gain, offset = np.polyfit(settled, held - settled, 1)
    return float(offset), float(gain)


def step_run(folder, header_text, netlist, vdd):
    values, ranges = trim.sequence()
    lows = [FAST_LOW_NS if number < trim.WARM_UP else SLOW_LOW_NS for number in range(len(values))]
    simulate(folder, "model_step", step_deck(header_text, netlist, values, ranges, lows))
    table = read_table(Path(folder) / "model_step.txt", ["time", "vin", "ph1e", "ph2e", "out"])
    records = step_conversions(table, vdd, len(values))
    for record, used in zip(records, ranges):
        record["range"] = used
    window = float(np.mean([record["end"] - record["sample"] for record in records[:trim.WARM_UP]]))
    slow = records[trim.WARM_UP:]
    fits, clipped = tail_fits(slow)
    tau, slew, delay = settling(fits)
    return slow, {"window_ns": window * 1e9, "tau_ns": tau * 1e9, "slew_v_per_ns": slew * 1e-9, "settle_delay_ns": delay * 1e9,
                  "clipped_steps": clipped}


# Flash thresholds

def flash_deck(header_text, netlist):
    strobes = [30.0 + stage.PERIOD * 1e9 * number for number in range(len(FLASH_INPUTS))]
    positive = [f"0 {0.9 + FLASH_INPUTS[0][0] / 2:.5f}"]
    negative = [f"0 {0.9 - FLASH_INPUTS[0][0] / 2:.5f}"]
    for number in range(1, len(FLASH_INPUTS)):
        step = strobes[number - 1] + 20
        before, after = FLASH_INPUTS[number - 1][0] / 2, FLASH_INPUTS[number][0] / 2
        positive.append(f"{step:.1f}n {0.9 + before:.5f} {step + 0.1:.1f}n {0.9 + after:.5f}")
        negative.append(f"{step:.1f}n {0.9 - before:.5f} {step + 0.1:.1f}n {0.9 - after:.5f}")

    # toggle RANGE inside ph1 of the conversion ahead of the first 2 Vpp one
    first = [used for _, used in FLASH_INPUTS].index(1)
    toggle = strobes[first - 1] - 10
    generators = " ".join(f"v(xflash.gp{latch}) v(xflash.gn{latch})" for latch in range(1, 7))
    return opening("model flash run", header_text, netlist) + [
        f'.include "{ROOT / "spice/flash.spice"}"', (ROOT / "benches/model_flash.sp").read_text(),
        f"vrange range_s 0 pwl(0 0 {toggle:.1f}n 0 {toggle + 0.1:.1f}n {{vdd}})",
        f"vinp_source vinp_s 0 pwl({' '.join(positive)})", f"vinn_source vinn_s 0 pwl({' '.join(negative)})",
        f".tran 1n {strobes[-1] + 3:.1f}n",
        ".control", f"save v(strobe) v(vinp) v(vinn) {generators}", "run", "rusage time",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata model_flash.txt v(strobe) v(vinp) v(vinn) {generators}", ".endc"]


def thresholds(table, vdd):
    """Threshold error and gain of each generator, from a straight line through its two inputs in each range.

    Each generator output is read as the strobe starts to rise; a threshold is the input at which it
    crosses zero, where the latch without mismatch turns.
    """
    time = table["time"]
    strobes = crossings(time, table["strobe"], STROBE_LEVEL * vdd, "rise")
    if strobes.size != len(FLASH_INPUTS):
        raise MeasureError(f"the flash run holds {strobes.size} strobes, not {len(FLASH_INPUTS)}")
    vin = at(time, table["vinp"] - table["vinn"], strobes)
    figures = {}
    for used, name in RANGE_NAME.items():
        pair = [number for number, (_, wanted) in enumerate(FLASH_INPUTS) if wanted == used and number > 0]
        if len(pair) != 2:
            raise MeasureError(f"the flash run has {len(pair)} conversions in the {name} range, not 2")
        for latch in range(1, 7):
            latch_input = at(time, table[f"xflash.gp{latch}"] - table[f"xflash.gn{latch}"], strobes[pair])
            gain = (latch_input[1] - latch_input[0]) / (vin[pair[1]] - vin[pair[0]])
            if gain <= 0:
                raise MeasureError(f"generator {latch} has no positive gain in the {name} range")
            threshold = vin[pair[0]] - latch_input[0] / gain
            figures[f"threshold{latch}_error_{name}_mv"] = (threshold - model.THRESHOLDS[used][latch - 1]) * 1e3
            figures[f"generator{latch}_gain_{name}"] = gain
    return figures


def flash_run(folder, header_text, netlist, vdd):
    simulate(folder, "model_flash", flash_deck(header_text, netlist))
    columns = ["time", "strobe", "vinp", "vinn"] + [f"xflash.g{side}{latch}" for latch in range(1, 7) for side in "pn"]
    return thresholds(read_table(Path(folder) / "model_flash.txt", columns), vdd)


# Latch offsets under mismatch

def latch_header(header_path):
    """The corner's header with the kit's mismatch switched on and the latch run's own seed."""
    text = stage.header(header_path)
    changes = [(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1"), (r"(?m)^(\.option seed=)\d+", rf"\g<1>{LATCH_SEED}")]
    for pattern, line in changes:
        if not re.search(pattern, text):
            raise stage.SimulationError(f"{header_path} has no line {pattern!r} to replace")
        text = re.sub(pattern, line, text)
    return text


def latch_offsets(table, vdd, count):
    """Input of each latch at which its decision turns, from one rising sweep.

    The decision of each strobe is read just before it falls; the offset lies between the last input
    decided low and the first decided high. A latch may dither over a step or two there, not more.
    """
    time = table["time"]
    rises = crossings(time, table["strobe"], vdd / 2, "rise")
    falls = crossings(time, table["strobe"], vdd / 2, "fall")
    rises = rises[rises < falls[-1]]
    if rises.size < 3:
        raise MeasureError(f"the latch run holds {rises.size} strobes")
    reads = np.array([falls[falls > rise][0] - 0.05e-9 for rise in rises])
    inputs = at(time, table["rampp"] - table["rampn"], rises)
    step = float(np.median(np.diff(inputs)))
    offsets = []
    for latch in range(1, count + 1):
        decision = at(time, table[f"q{latch}"] - table[f"qb{latch}"], reads)
        low, high = np.nonzero(decision < -vdd / 2)[0], np.nonzero(decision > vdd / 2)[0]
        if not low.size or not high.size or low[0] > high[0] or high[-1] < low[-1]:
            raise MeasureError(f"latch {latch} does not turn inside the sweep")
        last_low, first_high = inputs[low[-1]], inputs[high[0]]
        if last_low - first_high > 2.5 * step:
            raise MeasureError(f"latch {latch} dithers from {first_high * 1e3:.1f} mV to {last_low * 1e3:.1f} mV")
        offsets.append(float(last_low + first_high) / 2)
    return np.array(offsets)


def latch_run(folder, header_path, netlist, vdd):
    lines = opening("model latch run", latch_header(header_path), netlist) + [
        (ROOT / "benches/model_latch.sp").read_text(), ".tran 0.2n 90n",
        ".control", "save v(strobe) v(rampp) v(rampn) " + " ".join(f"v(q{latch}) v(qb{latch})" for latch in range(1, LATCHES + 1)),
        "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
        "wrdata model_latch.txt v(strobe) v(rampp) v(rampn) " + " ".join(f"v(q{latch}) v(qb{latch})" for latch in range(1, LATCHES + 1)),
        ".endc"]
    simulate(folder, "model_latch", lines)
    columns = ["time", "strobe", "rampp", "rampn"] + [f"{name}{latch}" for latch in range(1, LATCHES + 1) for name in ("q", "qb")]
    offsets = latch_offsets(read_table(Path(folder) / "model_latch.txt", columns), vdd, LATCHES)
    figures = {f"latch{latch}_offset_mv": value * 1e3 for latch, value in enumerate(offsets, start=1)}
    figures["latch_offset_mean_mv"] = float(np.mean(offsets)) * 1e3
    figures["latch_offset_sigma_mv"] = float(np.std(offsets, ddof=1)) * 1e3
    return figures


# Model against the transistors

def transistor_run(folder, header_text, netlist, vdd):
    """One MDAC run of the trim sequence at CODE, as the trim bench runs it; its judged conversions."""
    values, ranges = trim.sequence()
    stimulus = stage.input_source(values) + [stage.range_source(ranges)] + stage.decision_sources(values, ranges)
    records, _ = stage.run(folder, "model_trim", header_text, netlist, stimulus, len(values), CODE, vdd, flash=False)
    return records[trim.WARM_UP:]


def agreement(stage_model, records):
    """Largest difference between model and transistors in residue error, in volts, and the errors of each."""
    worst, errors = 0.0, {used: [] for used in RANGE_NAME}
    for record in records:
        residue, k = stage_model.residue(record.vin, record.range_used)
        if int(k[0]) != record.k:
            raise model.ModelError(f"the model decides k = {int(k[0])} at {record.vin:.3f} V, the transistor run {record.k}")
        error = float(residue[0]) - (GAIN[record.range_used] * record.vin - record.k * VREF)
        errors[record.range_used].append((error, record.error))
        worst = max(worst, abs(error - record.error))
    return worst, errors


def tone(amplitude=AMPLITUDE):
    """The coherent input record, differential volts peak."""
    number = np.arange(RECORD)
    return amplitude * np.sin(2 * math.pi * SIGNAL_BIN * number / RECORD + PHASE)


def sndr(stage_model, amplitude=AMPLITUDE, range_used=1):
    return model.sndr_db(stage_model.convert(tone(amplitude), range_used), SIGNAL_BIN)


def drawn_model(figures, array):
    """The stage with the model's mismatch and noise draw, from figures as the bench prints them."""
    return model.Stage(model.StageParameters.from_figures(figures), array, seed=MODEL_SEED)


def capacitor_figures(array, unit):
    """Each capacitor of the drawn array, bottom plate to summing node, mean of the two sides."""
    capacitance = array.summing_capacitance(unit)
    figures = {}
    for name, plate in model.PLATES.items():
        figures[f"{name}_ff"] = float(np.mean([capacitance[side][plate + side] for side in model.SIDES])) * 1e15
    plates = {plate + side for plate in model.PLATES.values() for side in model.SIDES}
    other = [sum(farad for node, farad in capacitance[side].items() if node not in plates) for side in model.SIDES]
    figures["array_parasitic_ff"] = float(np.mean(other)) * 1e15
    return figures


def main():
    try:
        folder, header_path, netlist = stage.environment()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        header_text = stage.header(header_path)
        array = model.read_array(Path(netlist).read_text())
        figures = {"temp_c": temp}

        # Run the blocks, timing each
        runs = [("amplify", lambda: amplify(folder, header_text, netlist, vdd, array.size)),
                ("step", lambda: step_run(folder, header_text, netlist, vdd)),
                ("flash", lambda: flash_run(folder, header_text, netlist, vdd)),
                ("latch", lambda: latch_run(folder, header_path, netlist, vdd)),
                ("trim", lambda: transistor_run(folder, header_text, netlist, vdd))]
        results, cpu = {}, {}
        for name, run in runs:
            print(f"model: {name} run", flush=True)
            start = child_cpu()
            results[name] = run()
            cpu[f"cpu_{name}_s"] = child_cpu() - start
        slow, step_figures = results["step"]
        records = results["trim"]
        for name in ("amplify", "flash", "latch"):
            figures.update(results[name])
        figures.update(step_figures)

        # Fit the static terms to the long amplify phases
        provisional = dict(figures, **{f"{kind}_{name}{unit}": 0.0 for name in RANGE_NAME.values()
                                       for kind, unit in (("offset", "_mv"), ("gain_error", ""))})
        bare = model.Stage(model.StageParameters.from_figures(provisional), array)
        for used, name in RANGE_NAME.items():
            chosen = [record for record in slow if record["range"] == used]
            settled = []
            for record in chosen:
                _, k = bare.decide(record["vin"], used)
                settled.append(float(bare.settled(record["vin"], used, k)[0]))
            offset, gain = static_fit(settled, [record["residue"] for record in chosen])
            figures[f"offset_{name}_mv"] = offset * 1e3
            figures[f"gain_error_{name}"] = gain

        # Compare with the transistors, then convert the long record
        parameters = model.StageParameters.from_figures(figures)
        worst, errors = agreement(model.Stage(parameters, array), records)
        worst_bare, _ = agreement(model.Stage(parameters, array, static=False), records)
        drawn = drawn_model(figures, array)
        figures["sndr_db"] = sndr(drawn)
    except (stage.SimulationError, MeasureError, model.ModelError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # Print the parameters and the figures
    figures.update(capacitor_figures(array, parameters.unit))
    sampled = (figures["c1_ff"] + figures["c2_ff"]) * 1e-15
    figures["kt_c_input_2vpp_uv"] = math.sqrt(2 * model.BOLTZMANN * parameters.temperature * parameters.summing_node) / sampled * 1e6
    figures["quantisation_limit_db"] = model.quantisation_limit_db(AMPLITUDE, 1)
    for used, name in RANGE_NAME.items():
        figures[f"model_error_{name}_mv"] = max(abs(pair[0]) for pair in errors[used]) * 1e3
        figures[f"transistor_error_{name}_mv"] = max(abs(pair[1]) for pair in errors[used]) * 1e3
    figures["code"] = CODE
    figures.update(cpu, cpu_total_s=sum(cpu.values()))
    figures["agreement_no_static_mv"] = worst_bare * 1e3
    figures["agreement_mv"] = worst * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
