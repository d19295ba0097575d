"""Fast tones through the whole stage, flash included (command bench tones)."""

import os
import sys
from dataclasses import dataclass

from . import sfdr, stage, trim
from .measure import RANGE_NAME, RESIDUE_LIMIT, MeasureError, aperture_delay, conversions, read_table
from .ramp import COLUMNS

WARM_UP = 3
JUDGED = 24
NYQUIST_AMPLITUDE = 0.485


@dataclass(frozen=True)
class Tone:
    range_used: int
    signal_bin: int
    amplitude: float

    @property
    def name(self):
        return f"tone_{RANGE_NAME[self.range_used]}"

    @property
    def frequency(self):
        return self.signal_bin / sfdr.SAMPLES / stage.PERIOD


# The 2 Vpp tone of the sfdr bench, and a tone near Nyquist at 0.97 of full scale in the 1 Vpp range
TONES = (Tone(1, sfdr.SIGNAL_BIN, sfdr.AMPLITUDE), Tone(0, 31, NYQUIST_AMPLITUDE))


def tone_source(tone):
    """Input and range lines for one tone."""
    return [f"vinp_source vinp_s 0 sin(0.9 {tone.amplitude / 2:.6f} {tone.frequency:.6e} 0 0 0)",
            f"vinn_source vinn_s 0 sin(0.9 {-tone.amplitude / 2:.6f} {tone.frequency:.6e} 0 0 0)",
            f"vrange_source range_s 0 {{{tone.range_used} * vdd}}"]


def judge(table, vdd, range_used, count=JUDGED, warm_up=WARM_UP):
    """Aperture delay and the judged conversions, with the input read at the MDAC's effective instant."""
    aperture = aperture_delay(table, conversions(table, vdd, skip=warm_up))
    records = conversions(table, vdd, skip=warm_up, aperture=aperture)
    if len(records) < count:
        raise MeasureError(f"expected {count} conversions after the warm-up, found {len(records)}")
    records = records[:count]
    strays = [number for number, record in enumerate(records) if record.range_used != range_used]
    if strays:
        raise MeasureError(f"conversions {strays} left the {RANGE_NAME[range_used]} range")
    return aperture, records


def margins(records):
    """Conversions outside the redundancy, the largest ideal residue in volts, and codes unlike the ones count."""
    if not records:
        raise MeasureError("no conversion to judge")
    ideal = [abs(record.ideal_residue) for record in records]
    outside = sum(value > RESIDUE_LIMIT for value in ideal)
    wrong = sum(record.code != record.ones for record in records)
    return outside, max(ideal), wrong


def measure_tone(path, vdd, range_used, count=JUDGED, warm_up=WARM_UP):
    """Aperture delay and judged conversions of one tone's record."""
    return judge(read_table(path, COLUMNS), vdd, range_used, count, warm_up)


def main():
    try:
        folder, header_path, netlist = stage.environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        header_text = stage.header(header_path)
        results = {}
        for tone in TONES:
            print(f"tones: {tone.name}: {tone.frequency / 1e6:.4f} MHz, {tone.amplitude:.3f} V peak, "
                  f"{WARM_UP + JUDGED} conversions", flush=True)
            stage.run(folder, tone.name, header_text, netlist, tone_source(tone), WARM_UP + JUDGED, trim.MID_CODE, vdd)
            results[tone] = measure_tone(folder / f"{tone.name}.txt", vdd, tone.range_used)
    except (stage.SimulationError, MeasureError, KeyError) as error:
        print(f"error: tones: {error}", file=sys.stderr)
        return 1

    # Print each conversion of each tone
    for tone in TONES:
        _, records = results[tone]
        print(f"{tone.name}\nconversion  t_us    vin_mV  T  code  ideal_mV  residue_mV  error_mV")
        for number, record in enumerate(records, start=WARM_UP):
            mark = "  outside" if abs(record.ideal_residue) > RESIDUE_LIMIT else ""
            print(f"{number:10d}  {record.sample_time * 1e6:6.3f}  {record.vin * 1e3:7.1f}  {record.ones}  {record.code:4d}"
                  f"  {record.ideal_residue * 1e3:8.1f}  {record.residue * 1e3:10.1f}  {record.error * 1e3:8.2f}{mark}")

    # Print the figures of each tone
    wrong_total = 0
    for tone in TONES:
        aperture, records = results[tone]
        outside, largest, wrong = margins(records)
        name = RANGE_NAME[tone.range_used]
        wrong_total += wrong
        print(f"outside_{name} = {outside}")
        print(f"largest_residue_{name}_v = {largest:.4f}")
        print(f"wrong_codes_{name} = {wrong}")
        print(f"aperture_delay_{name}_ns = {aperture * 1e9:.3f}")
        print(f"residue_error_{name}_mv = {max(abs(record.error) for record in records) * 1e3:.3f}")
    print(f"wrong_codes = {wrong_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
