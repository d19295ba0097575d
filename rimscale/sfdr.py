"""SFDR and power of the trimmed stage in the 2 Vpp range (command bench sfdr)."""

import math
import os
import sys

import numpy as np

from . import stage, trim
from .measure import GAIN, VREF, MeasureError, sfdr_db

SAMPLES = 64
SIGNAL_BIN = 29
WARM_UP = 8
AMPLITUDE = 10 ** (-1 / 20)
SAMPLING_LAG = 0.2e-9
POWER_CONVERSIONS = 5


def tone_source(count):
    """The -1 dBFS tone, the 2 Vpp range, and latch decisions from the tone at each sampling instant."""
    frequency = SIGNAL_BIN / SAMPLES / stage.PERIOD
    values = [AMPLITUDE * math.sin(2 * math.pi * frequency * (stage.sample_time(number) + SAMPLING_LAG)) for number in range(count)]
    return stage.decision_sources(values, [1] * count) + [f"vinp_source vinp_s 0 sin(0.9 {AMPLITUDE / 2:.6f} {frequency:.6e} 0 0 0)",
            f"vinn_source vinn_s 0 sin(0.9 {-AMPLITUDE / 2:.6f} {frequency:.6e} 0 0 0)",
            "vrange_source range_s 0 {vdd}"]


def reconstruct(records):
    """Stage output referred to the input: (k Vref + Vres) / G."""
    return np.array([(record.k * VREF + record.residue) / GAIN[record.range_used] for record in records])


def main():
    try:
        folder, header_path, netlist = stage.environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        code, _ = trim.search(folder, header_path, netlist)
        count = WARM_UP + SAMPLES
        records, _ = stage.run(folder, "tone", stage.header(header_path), netlist, tone_source(count), count, code, vdd, flash=False)
        records = records[WARM_UP:]
        if len(records) != SAMPLES or any(record.range_used != 1 for record in records):
            raise stage.SimulationError(f"expected {SAMPLES} conversions in the 2 Vpp range, found {len(records)}")
        output = reconstruct(records)

        # Measure power on the whole stage, flash included, over a few conversions of the tone
        frequency = SIGNAL_BIN / SAMPLES / stage.PERIOD
        whole = [f"vinp_source vinp_s 0 sin(0.9 {AMPLITUDE / 2:.6f} {frequency:.6e} 0 0 0)",
                 f"vinn_source vinn_s 0 sin(0.9 {-AMPLITUDE / 2:.6f} {frequency:.6e} 0 0 0)",
                 "vrange_source range_s 0 {vdd}"]
        _, current = stage.run(folder, "power", stage.header(header_path), netlist, whole, POWER_CONVERSIONS, code, vdd)
        sfdr = sfdr_db(output, SIGNAL_BIN)
    except (stage.SimulationError, MeasureError, KeyError) as error:
        print(f"error: sfdr: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(sfdr):
        print("error: sfdr: the spectrum has no spur at all, so the record is suspect", file=sys.stderr)
        return 1
    spectrum = np.abs(np.fft.rfft(output - output.mean())) ** 2
    spectrum[SIGNAL_BIN] = 0
    print(f"code = {code}")
    print(f"largest_spur_bin = {int(np.argmax(spectrum[1:]) + 1)}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"power_mw = {current * vdd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
