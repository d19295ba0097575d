"""Behavioural model of the rimscale stage"""

import math
import re
from dataclasses import dataclass

import numpy as np

from .measure import GAIN, RANGE_NAME, VREF

THERMOMETER_BITS = 6


def coarse_code(word):
    """Coarse code of a thermometer word T[6:1] (bit 0 is T1): its count of ones, the k + 3 that the DAC subtracts."""
    if not 0 <= word < 1 << THERMOMETER_BITS:
        raise ValueError(f"thermometer word {word} is outside 0..{(1 << THERMOMETER_BITS) - 1}")
    return bin(word).count("1")


VREFP = 1.15
VREFN = 0.65
VCM = 0.9
THRESHOLDS = {0: (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125),
              1: (-0.625, -0.375, -0.125, 0.125, 0.375, 0.625)}
SIDES = ("p", "n")
CAPACITORS = ("c1", "c2", "c3", "c4")
SAMPLED = {0: CAPACITORS, 1: ("c1", "c2")}
PLATES = {"c1": "b1", "c2": "b2", "c3": "b3", "c4": "b4", "cf": "out"}
ARRAY = "mdac_caps"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Kit matching of cap_mim_m3_1: relative sigma times the square root of the area in um^2
MIM_MATCHING = 0.47e-2
BACK_END_BITS = 9
BACK_END_RANGE = 0.5
BOLTZMANN = 1.380649e-23
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    """A parameter or netlist that the model cannot use."""


def spice_number(text):
    """A SPICE value such as 1.3e-15, 499f or 2.5meg."""
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?", text.strip().lower())
    if not found:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


# Capacitor array from the simulated netlist

@dataclass
class Unit:
    top: str
    bottom: str
    width: float
    length: float
    count: int


@dataclass
class ArrayNetlist:
    units: list
    parasitics: list

    @property
    def size(self):
        """Width and length of the sub-units, which must all be drawn alike."""
        sizes = {(unit.width, unit.length) for unit in self.units}
        if len(sizes) != 1:
            raise ModelError(f"the array holds sub-units of {len(sizes)} sizes, the model takes one")
        return sizes.pop()

    def summing_capacitance(self, unit_farad, draws=None):
        """Capacitance from each summing node to every other node, in farad, by side.

        draws holds one standard normal number per sub-unit for a mismatch sample.
        """
        nodes = {side: {} for side in SIDES}
        for number, unit in enumerate(self.units):
            value = unit_farad * unit.count
            if draws is not None:
                value *= 1 + draws[number] * MIM_MATCHING / math.sqrt(unit.width * unit.length * unit.count)
            add(nodes, unit.top, unit.bottom, value)
        for first, second, farad in self.parasitics:
            add(nodes, first, second, farad)
        for side in SIDES:
            missing = [name for name, plate in PLATES.items() if plate + side not in nodes[side]]
            if missing:
                raise ModelError(f"the array has no {', '.join(missing)} on the {side} side")
        return nodes


def add(nodes, first, second, farad):
    for here, there in ((first, second), (second, first)):
        for side in SIDES:
            if here == "x" + side:
                nodes[side][there] = nodes[side].get(there, 0.0) + farad


def subcircuit_lines(text, name):
    """Lines of one subcircuit with continuations joined and comments removed."""
    joined = []
    for line in text.split("\n"):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    starts = [index for index, line in enumerate(joined) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise ModelError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    body = []
    for line in joined[starts[0]:]:
        body.append(line)
        if re.match(r"(?i)\.ends\b", line):
            return body
    raise ModelError(f"subcircuit {name} has no .ends")


def read_array(text):
    """Sub-units and parasitic capacitors of the MDAC array subcircuit in a netlist's text."""
    lines = subcircuit_lines(text, ARRAY)
    ports = lines[0].split()[2:]
    wanted = [plate + side for side in SIDES for plate in PLATES.values()] + ["x" + side for side in SIDES]
    missing = [port for port in wanted if port not in ports]
    if missing:
        raise ModelError(f"{ARRAY} lacks the ports {', '.join(missing)}")
    units, parasitics = [], []
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 4 and words[3].lower() == MIM:
            settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in settings or "l" not in settings or len(settings) != len(words[4:]):
                raise ModelError(f"{ARRAY}: {line[:60]} has no plain w and l")
            count = spice_number(settings.get("m", settings.get("mult", "1")))
            if count != int(count) or count < 1:
                raise ModelError(f"{ARRAY}: {line[:60]} has a multiplier that is not a whole number")
            units.append(Unit(words[1], words[2], spice_number(settings["w"]), spice_number(settings["l"]), int(count)))
        elif kind == "c" and len(words) == 4:
            parasitics.append((words[1], words[2], spice_number(words[3])))
        elif kind == "r" and len(words) == 4:
            spice_number(words[3])
        else:
            raise ModelError(f"{ARRAY}: cannot read {line[:60]!r}")
    if not units:
        raise ModelError(f"{ARRAY} holds no {MIM} sub-unit")
    return ArrayNetlist(units, parasitics)


# Parameters from the block runs

PARAMETERS = {
    "dc_gain_db": "OTA DC gain, amplify configuration",
    "tau_ns": "closed-loop time constant",
    "slew_v_per_ns": "closed-loop slew rate, differential",
    "settle_delay_ns": "start of the closed-loop step after the sampling instant",
    "window_ns": "sampling instant to the next stage's sample",
    "unit_ff": "one cap_mim_m3_1 sub-unit at the corner",
    "summing_node_ff": "summing node to AC ground, one side, amplify configuration",
    "vcmi_v": "summing-node reset level",
    "output_cm_v": "output common mode",
    "latch_offset_sigma_mv": "latch offset sigma at the latch",
    "temp_c": "temperature",
}
for _range in RANGE_NAME.values():
    PARAMETERS[f"offset_{_range}_mv"] = f"static residue offset, {_range} range"
    PARAMETERS[f"gain_error_{_range}"] = f"static residue gain error, {_range} range"
    for _latch in range(1, 7):
        PARAMETERS[f"threshold{_latch}_error_{_range}_mv"] = f"threshold {_latch} error, input-referred, {_range} range"
        PARAMETERS[f"generator{_latch}_gain_{_range}"] = f"generator {_latch} gain, {_range} range"


@dataclass
class StageParameters:
    dc_gain: float
    tau: float
    slew: float
    delay: float
    window: float
    unit: float
    summing_node: float
    vcmi: float
    output_cm: float
    latch_sigma: float
    temperature: float
    offset: dict
    gain_error: dict
    threshold_error: dict
    generator_gain: dict

    @classmethod
    def from_figures(cls, figures):
        """Parameters from the figures that the block runs print, with names and units as in PARAMETERS."""
        missing = [name for name in PARAMETERS if name not in figures]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        value = {}
        for name in PARAMETERS:
            try:
                value[name] = float(figures[name])
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} = {figures[name]!r} is not a number") from None
            if not math.isfinite(value[name]):
                raise ModelError(f"parameter {name} = {figures[name]!r} is not finite")
        for name in ("tau_ns", "slew_v_per_ns", "window_ns", "unit_ff", "summing_node_ff"):
            if value[name] <= 0:
                raise ModelError(f"parameter {name} = {value[name]} must be positive")
        if value["latch_offset_sigma_mv"] < 0 or value["temp_c"] < -273.15:
            raise ModelError("latch_offset_sigma_mv or temp_c is out of range")
        if value["settle_delay_ns"] >= value["window_ns"]:
            raise ModelError(f"settle_delay_ns = {value['settle_delay_ns']} is not inside window_ns = {value['window_ns']}")
        ranges = RANGE_NAME.items()
        gains = {used: tuple(value[f"generator{latch}_gain_{name}"] for latch in range(1, 7)) for used, name in ranges}
        if min(min(gain) for gain in gains.values()) <= 0:
            raise ModelError("every generator gain must be positive")
        return cls(
            dc_gain=10 ** (value["dc_gain_db"] / 20), tau=value["tau_ns"] * 1e-9, slew=value["slew_v_per_ns"] * 1e9,
            delay=value["settle_delay_ns"] * 1e-9, window=value["window_ns"] * 1e-9, unit=value["unit_ff"] * 1e-15,
            summing_node=value["summing_node_ff"] * 1e-15, vcmi=value["vcmi_v"], output_cm=value["output_cm_v"],
            latch_sigma=value["latch_offset_sigma_mv"] * 1e-3, temperature=value["temp_c"] + 273.15,
            offset={used: value[f"offset_{name}_mv"] * 1e-3 for used, name in ranges},
            gain_error={used: value[f"gain_error_{name}"] for used, name in ranges},
            threshold_error={used: tuple(value[f"threshold{latch}_error_{name}_mv"] * 1e-3 for latch in range(1, 7))
                             for used, name in ranges},
            generator_gain=gains)


# Stage equations

def dac_levels(ones):
    """Level of each capacitor (+1 VREFP, -1 VREFN, 0 VCM on the P side) for a ones count, from the decode of its word."""
    bit = [0] + [int(index < ones) for index in range(THERMOMETER_BITS)]
    return {"c1": bit[1] + bit[4] - 1, "c2": bit[2] + bit[5] - 1, "c3": bit[3] - 1, "c4": bit[6]}


def settling_error(step, time, tau, slew, delay):
    """What a closed-loop step still lacks at time after the sampling instant: slewing, then one pole."""
    size = np.abs(step)
    elapsed = np.maximum(time - delay, 0.0)
    linear = slew * tau
    slewing = np.maximum(size - linear, 0.0) / slew
    remaining = np.where(elapsed < slewing, size - slew * elapsed, np.minimum(size, linear) * np.exp(-(elapsed - slewing) / tau))
    return np.sign(step) * remaining


class Stage:
    """The stage as equations: flash with threshold errors, sampled charge on the array, finite gain, settling.

    With a seed the capacitors and latches take one mismatch draw and every conversion its kT/C noise.
    """

    def __init__(self, parameters, array, seed=None, static=True):
        self.parameters = parameters
        self.static = static
        random = np.random.default_rng(seed) if seed is not None else None
        draws = random.standard_normal(len(array.units)) if random is not None else None
        self.capacitance = array.summing_capacitance(parameters.unit, draws)
        latch_draws = random.standard_normal(6) * parameters.latch_sigma if random is not None else np.zeros(6)
        self.thresholds = {used: np.array(THRESHOLDS[used]) + np.array(parameters.threshold_error[used])
                           + latch_draws / np.array(parameters.generator_gain[used]) for used in RANGE_NAME}
        self.random = random

        # Add the summing-node capacitance outside the array (OTA input, switches)
        array_share = [sum(self.capacitance[side].values()) + self.capacitance[side].get("x" + other, 0.0)
                       for side, other in zip(SIDES, reversed(SIDES))]
        self.extra = parameters.summing_node - float(np.mean(array_share))
        if self.extra < 0:
            raise ModelError(f"the summing node measures {parameters.summing_node * 1e15:.1f} fF, less than the array's "
                             f"{np.mean(array_share) * 1e15:.1f} fF")

    def decide(self, vin, range_used):
        """Thermometer word of the flash and the k that the DAC subtracts."""
        above = np.asarray(vin)[..., None] > self.thresholds[range_used]
        words = (above * (1 << np.arange(6))).sum(axis=-1)
        ones = np.vectorize(coarse_code)(words)
        return words, ones - 3

    def settled(self, vin, range_used, k, charge_noise=None):
        """Residue after an endless amplify phase, from charge conservation on both summing nodes."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        levels = [dac_levels(int(value) + 3) for value in np.atleast_1d(k)]
        p = self.parameters
        unknowns = ("xp", "xn", "outp", "outn")

        # sample: input or VCM on the plates, reset level on the summing nodes, outputs shorted
        sample = {"xp": p.vcmi, "xn": p.vcmi, "outp": p.output_cm, "outn": p.output_cm}
        amplify = {}
        for side, sign in zip(SIDES, (1, -1)):
            for name in CAPACITORS:
                node = PLATES[name] + side
                sample[node] = VCM + sign * vin / 2 if name in SAMPLED[range_used] else VCM
                amplify[node] = VCM + sign * np.array([level[name] for level in levels]) * (VREFP - VCM)

        # amplify: charge kept on each summing node, DAC levels on the plates
        matrix = np.zeros((4, 4))
        right = np.zeros((4, vin.size))
        for row, side in enumerate(SIDES):
            right[row] = self.extra * p.vcmi
            matrix[row, row] = self.extra
            for node, farad in self.capacitance[side].items():
                right[row] += farad * (p.vcmi - sample.get(node, 0.0))
                matrix[row, row] += farad
                if node in unknowns:
                    matrix[row, unknowns.index(node)] -= farad
                else:
                    right[row] += farad * amplify.get(node, 0.0)
            if charge_noise is not None:
                right[row] += charge_noise[row]

        # close the loop: outp - outn = A (xn - xp), common mode held by the CMFB
        matrix[2] = [1.0, -1.0, 1.0 / p.dc_gain, -1.0 / p.dc_gain]
        matrix[3] = [0.0, 0.0, 1.0, 1.0]
        right[3] = 2 * p.output_cm
        solved = np.linalg.solve(matrix, right)
        return solved[2] - solved[3]

    def residue(self, vin, range_used, k=None):
        """Residue at the next stage's sample, with static error, settling and, with a seed, kT/C noise."""
        p = self.parameters
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        if k is None:
            _, k = self.decide(vin, range_used)

        # sample kT/C as charge on each summing node
        noise = None
        if self.random is not None:
            sigma = math.sqrt(BOLTZMANN * p.temperature * p.summing_node)
            noise = self.random.standard_normal((2, vin.size)) * sigma
        value = self.settled(vin, range_used, k, noise)

        # add the static error, then take off what the amplify phase leaves unsettled
        if self.static:
            value = value * (1 + p.gain_error[range_used]) + p.offset[range_used]
        value = value - settling_error(value, p.window, p.tau, p.slew, p.delay)
        return value, k

    def convert(self, vin, range_used):
        """Stage output referred to the input, (k Vref + Vres) / G, with an ideal back end quantising Vres."""
        value, k = self.residue(vin, range_used)
        return (k * VREF + quantise(value)) / GAIN[range_used]


def quantise(residue, bits=BACK_END_BITS, full_scale=BACK_END_RANGE):
    """An ideal back end: mid-rise levels over +-full_scale, clipped at its ends."""
    step = 2 * full_scale / 2 ** bits
    code = np.clip(np.floor(np.asarray(residue) / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return (code + 0.5) * step


def sndr_db(samples, signal_bin):
    """SNDR of a coherently sampled record: the tone over every other bin, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8 or not np.all(np.isfinite(samples)):
        raise ModelError("an SNDR needs at least 8 finite samples")
    if not 0 < signal_bin < samples.size // 2:
        raise ModelError(f"signal bin {signal_bin} is outside 1..{samples.size // 2 - 1}")
    power = np.abs(np.fft.fft(samples - samples.mean())) ** 2
    tone = power[signal_bin] + power[-signal_bin]
    rest = power[1:].sum() - tone
    if rest <= 0:
        raise ModelError("the record holds no noise or distortion at all")
    return 10 * math.log10(tone / rest)


def quantisation_limit_db(amplitude, range_used, bits=BACK_END_BITS, full_scale=BACK_END_RANGE):
    """SNDR of a sine of the given amplitude with only the back end's quantisation, referred to the input."""
    step = 2 * full_scale / 2 ** bits / GAIN[range_used]
    return 10 * math.log10((amplitude ** 2 / 2) / (step ** 2 / 12))
