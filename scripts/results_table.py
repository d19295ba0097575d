#!/usr/bin/env python3
"""Results table of the sign-off runs"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("rimscale", "mdac_caps", "ota")
EXTRACTED = "extracted array and OTA"
SOURCES = {
    "function_tt": EXTRACTED, "function": EXTRACTED,
    "residue_1vpp": EXTRACTED, "residue_2vpp": EXTRACTED,
    "residue_1vpp_stretch": EXTRACTED, "residue_2vpp_stretch": EXTRACTED,
    "residue_mid_1vpp": EXTRACTED, "residue_mid_2vpp": EXTRACTED,
    "threshold_1vpp": "schematic", "threshold_2vpp": "schematic",
    "threshold_1vpp_mismatch": "schematic", "threshold_2vpp_mismatch": "schematic",
    "phase_margin_1vpp": EXTRACTED, "phase_margin_2vpp": EXTRACTED, "cm_phase_margin": EXTRACTED,
    "startup": EXTRACTED, "sfdr_2vpp": EXTRACTED, "sfdr_2vpp_stretch": EXTRACTED,
    "noise_2vpp": EXTRACTED, "power": EXTRACTED,
    "model_sndr": "model", "model_agreement": "model and extracted array and OTA",
    "logic_bench": "RTL (Icarus)", "logic_reset": "RTL (Icarus)",
    "flow_violations": "routed encoder", "slack_slow": "routed encoder", "slack_fast": "routed encoder",
    "ratio_error": "extracted array", "phase_margin": "extracted OTA",
}


class TableError(Exception):
    """A sign-off record is missing or cannot be read."""


def read_values(path):
    """Measured values of each row, as (where, value) pairs."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist: run signoff first")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        for number, record in enumerate(reader, start=2):
            if record["value"] in ("", None):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number} has a value that is not a number: {record['value']!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_rows(path):
    """Rows of a limits file, followed through its includes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = read_rows(ROOT / data["include"]) + rows
    return rows


def judge(row, measured):
    """Worst value, where it was, the range, and the status of one row."""
    if not measured:
        return None, "", "", "not measured"
    low, high = row.get("min"), row.get("max")
    pick = min if low is not None and high is None else max
    where, worst = pick(measured, key=lambda pair: pair[1])
    least = min(value for _, value in measured)
    greatest = max(value for _, value in measured)
    if low is None and high is None:
        status = "reported"
    else:
        met = (low is None or worst >= low) and (high is None or worst <= high)
        status = "met" if met else "missed"
        if row.get("stretch"):
            status = f"stretch {status}"
    return worst, where, (least, greatest), status


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return "reported"


def number(value):
    return f"{value:.4g}"


def table(folder, configurations=CONFIGURATIONS):
    """One line a row: about, limit, worst (where), range, source and status."""
    lines = []
    for name in configurations:
        rows = read_rows(ROOT / "signoff" / f"{name}.toml")
        values = read_values(Path(folder) / name / "spec" / "values.csv")
        for row in rows:
            if row["name"] not in SOURCES:
                raise TableError(f"row {row['name']} of {name} has no source in this table")
            worst, where, spread, status = judge(row, values.get(row["name"], []))
            unit = f" {row['unit']}" if row.get("unit") else ""
            shown = "" if worst is None else f"{number(worst)}{unit} ({where})"
            span = "" if worst is None else f"{number(spread[0])} to {number(spread[1])}{unit}"
            lines.append((row.get("about", row["name"]), limit_text(row), shown, span, SOURCES[row["name"]], status))
    return lines


def markdown(lines):
    out = ["| Row | Limit | Worst (where) | Range over runs | Netlist | Status |", "|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def restructured(lines):
    out = [".. Written by scripts/results_table.py from the sign-off records; edit that script, not this table.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 34 12 18 16 12 8", "",
           "   * - Row", "     - Limit", "     - Worst (where)", "     - Range over runs", "     - Netlist", "     - Status"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/signoff", help="signoff output folder")
    parser.add_argument("--format", choices=("md", "rst"), default="rst")
    parser.add_argument("--output", help="file to write, else standard output")
    args = parser.parse_args()
    try:
        lines = table(args.folder)
    except (TableError, tomllib.TOMLDecodeError) as error:
        print(f"error: results table: {error}", file=sys.stderr)
        return 1
    text = markdown(lines) if args.format == "md" else restructured(lines)
    if args.output:
        Path(args.output).write_text(text)
        print(f"wrote {len(lines)} rows to {args.output}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
