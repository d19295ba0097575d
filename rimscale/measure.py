"""Waveform measurements of the rimscale stage: conversions, residues and codes."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VREF = 0.5
GAIN = {0: 4.0, 1: 2.0}
RANGE_NAME = {0: "1vpp", 1: "2vpp"}
RESIDUE_LIMIT = 0.5
GROSS_ERROR = 0.05


class MeasureError(Exception):
    """A waveform is missing, garbled or too short to measure."""


@dataclass
class Conversion:
    sample_time: float
    vin: float
    range_used: int
    ones: int
    code: int
    flag: int
    residue: float
    end_time: float

    @property
    def k(self):
        return self.code - 3

    @property
    def ideal_residue(self):
        return GAIN[self.range_used] * self.vin - self.k * VREF

    @property
    def error(self):
        return self.residue - self.ideal_residue


@dataclass
class Tally:
    counts: dict = field(default_factory=dict)

    def add(self, kind, range_used, number=1):
        key = f"{kind}_{RANGE_NAME[range_used]}"
        self.counts[key] = self.counts.get(key, 0) + number

    @property
    def total(self):
        return sum(self.counts.values())


def read_table(path, columns):
    """Columns of a whitespace table written by ngspice's wrdata with a header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in lines[0].split()]
    if not header:
        raise MeasureError(f"{path} has no header line")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number} has {len(words)} fields, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    table = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(table[columns[0]]) < 0):
        raise MeasureError(f"{path}: {columns[0]} is not monotonic")
    return table


def crossings(time, signal, level, edge):
    """Times where signal crosses level on a rising or falling edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def at(time, signal, when):
    """signal at the given times, linearly interpolated; a time outside the record fails."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError(f"a time of {when.max():.4g} s lies outside the record, which ends at {time[-1]:.4g} s")
    return np.interp(when, time, signal)


def bits(time, signals, when, threshold):
    """Logic levels of several nodes at the given times, as integers."""
    return [(at(time, signal, when) > threshold).astype(int) for signal in signals]


def conversions(table, vdd, skip=0, code_delay=3e-9, aperture=0.0):
    """One Conversion for each sampling instant whose residue and code lie inside the record.

    The sampling instant is the fall of ph1e, and the input is read aperture
    seconds after it (a number, or one for each range in a dict). The residue
    is VRESP - VRESN at the fall of ph2e through half the supply, the instant
    at which the next stage takes it. The code and flag of the encoder are read
    code_delay after that, once the encoder has registered them.
    """
    time = table["time"]
    half = vdd / 2
    samples = crossings(time, table["ph1e"], half, "fall")
    ends = crossings(time, table["ph2e"], half, "fall")
    found = []
    for sample_time in samples[skip:]:
        later = ends[ends > sample_time]
        if not later.size:
            break
        end_time = later[0]
        read_time = end_time + code_delay
        if read_time > time[-1]:
            break
        range_used = int(at(time, table["range_q"], sample_time)[0] > half)
        lag = aperture[range_used] if isinstance(aperture, dict) else aperture
        vin = float(at(time, table["vinp"] - table["vinn"], sample_time + lag)[0])
        therm = bits(time, [table[f"t{index}"] for index in range(1, 7)], end_time - 0.2e-9, half)
        code_bits = bits(time, [table["code2"], table["code1"], table["code0"]], read_time, half)
        code = int(4 * code_bits[0][0] + 2 * code_bits[1][0] + code_bits[2][0])
        flag = int(at(time, table["flag"], read_time)[0] > half)
        residue = float(at(time, table["resp"] - table["resn"], end_time)[0])
        found.append(Conversion(sample_time, vin, range_used, int(sum(bit[0] for bit in therm)), code, flag, residue, end_time))
    if not found:
        raise MeasureError("the record holds no whole conversion")
    return found


def effective_offsets(table, records, window=3e-9, least_slope=1e6):
    """For each conversion on a moving input, the time from its sampling instant to the instant whose input gives its residue.

    The input at that instant is (residue + k Vref) / G. Conversions whose input
    moves slower than least_slope (V/s) around the sample, or whose level is not
    crossed within the window, give None.
    """
    time = table["time"]
    differential = table["vinp"] - table["vinn"]
    offsets = []
    for record in records:
        start, stop = record.sample_time - window, record.sample_time + window
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the window around {record.sample_time:.4g} s lies outside the record")
        span = (time >= start) & (time <= stop)
        times = np.concatenate(([start], time[span], [stop]))
        levels = np.interp(times, time, differential)
        slope = (levels[-1] - levels[0]) / (stop - start)
        if abs(slope) < least_slope:
            offsets.append(None)
            continue
        wanted = (record.residue + record.k * VREF) / GAIN[record.range_used]
        edge = "rise" if slope > 0 else "fall"
        found = crossings(times, levels, wanted, edge)
        offsets.append(float(found[np.argmin(abs(found - record.sample_time))] - record.sample_time) if found.size else None)
    return offsets


def aperture_delay(table, records, **options):
    """Median time from the sampling instant to the effective one, over the conversions on a moving input."""
    offsets = [offset for offset in effective_offsets(table, records, **options) if offset is not None]
    if not offsets:
        raise MeasureError("no conversion on a moving input, so the aperture delay is undecided")
    return float(np.median(offsets))


def aperture_delays(table, records, **options):
    """Aperture delay of each range, which differ because the ranges load the input differently."""
    delays = {}
    for used in (0, 1):
        chosen = [record for record in records if record.range_used == used]
        if not chosen:
            raise MeasureError(f"no conversion in the {RANGE_NAME[used]} range")
        delays[used] = aperture_delay(table, chosen, **options)
    return delays


def ramp_failures(records):
    """Failures of a ramp, by kind and range, and the codes that each range showed."""
    tally = Tally()
    seen = {0: set(), 1: set()}
    for record in records:
        used = record.range_used
        seen[used].add(record.code)
        if record.code != record.ones:
            tally.add("encoder", used)
        if abs(record.ideal_residue) > RESIDUE_LIMIT:
            tally.add("outside", used)
        if abs(record.residue) > RESIDUE_LIMIT:
            tally.add("over", used)
        if abs(record.error) > GROSS_ERROR:
            tally.add("wrong", used)
        if record.flag != used:
            tally.add("flag", used)
    for used in (0, 1):
        missing = len(set(range(7)) - seen[used])
        if missing:
            tally.add("missing", used, missing)
    return tally, seen


def worst_error(records, range_used=None):
    """Largest residue error magnitude in volts, over one range or both."""
    chosen = [record for record in records if range_used is None or record.range_used == range_used]
    if not chosen:
        raise MeasureError(f"no conversion in the {RANGE_NAME.get(range_used, 'any')} range")
    return max(abs(record.error) for record in chosen)


def sfdr_db(samples, signal_bin):
    """SFDR of a coherently sampled record: the tone over the largest other bin, DC left out."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("an SFDR needs at least 8 finite samples")
    if not 0 < signal_bin < count // 2:
        raise MeasureError(f"signal bin {signal_bin} is outside 1..{count // 2 - 1}")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    tone = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if tone <= 0:
        raise MeasureError("the record holds no tone")
    spur = others.max()
    return math.inf if spur <= 0 else 10 * math.log10(tone / spur)
