"""Residue error at every trim code over temperature and supply, for the trim guard band (command bench guardband)."""

import sys

from . import stage, trim
from .measure import RANGE_NAME

CONDITIONS = [(27, 1.8), (-40, 1.7), (-40, 1.9), (85, 1.7), (85, 1.9)]


def main():
    try:
        folder, header_path, netlist = stage.environment()
        table = {}
        for code in range(8):
            for temp, vdd in CONDITIONS:
                header_text = stage.header(header_path, temp=temp, vdd=vdd)
                name = f"code{code}_{'m' if temp < 0 else ''}{abs(temp)}c_{int(vdd * 10)}"
                errors, _ = trim.residue_errors(folder, header_text, netlist, code, vdd, name)
                table[code, temp, vdd] = max(errors.values())
                print(f"code {code} at {temp} C, {vdd} V: " + ", ".join(
                    f"{RANGE_NAME[used]} {errors[used]:.3f} mV" for used in (0, 1)), flush=True)
    except stage.SimulationError as error:
        print(f"error: guardband: {error}", file=sys.stderr)
        return 1

    # Drift of each code from the search conditions
    for code in range(8):
        base = table[code, 27, 1.8]
        worst = max(table[code, temp, vdd] for temp, vdd in CONDITIONS)
        print(f"code {code}: {base:.3f} mV at 27 C, 1.8 V; worst {worst:.3f} mV; drift {worst - base:.3f} mV")
        print(f"drift_code{code}_mv = {max(0.0, worst - base):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
