#!/usr/bin/env python3
"""Crossed-corner table"""

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CROSSINGS = ["ss_1v7_m40", "ff_1v7_85", "sf_1v7_m40", "sf_1v9_85", "fs_1v7_m40", "fs_1v9_85", "ff_rc_high", "ss_rc_low"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")


@dataclass(frozen=True)
class Check:
    block: str
    bench: str
    figure: str
    relation: str
    limit: object
    reason: str

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"

    @property
    def benches(self):
        extra = [] if isinstance(self.limit, (int, float)) else [name.split(".")[0] for name in self.limit]
        return "+".join(dict.fromkeys([self.bench] + extra))

    def bound(self, figures):
        """The limit, or for a limit given as figures (bench.name), their sum from the same crossing."""
        if isinstance(self.limit, (int, float)):
            return float(self.limit)
        return sum(single(figures, name) for name in self.limit)

    def limit_text(self):
        if isinstance(self.limit, (int, float)):
            return f"{self.relation} {self.limit:g}"
        return f"{self.relation} {' + '.join(self.limit)}"


# Limits of the plan, and of the locked rows where the figure has one
CHECKS = [
    Check("clock", "clock", "nonoverlap_12_ns", ">=", 0.3, "ph1 to ph2 non-overlap"),
    Check("clock", "clock", "nonoverlap_21_ns", ">=", 0.3, "ph2 to ph1 non-overlap"),
    Check("clock", "clock", "strobe_after_ph2e_ns", ">", 0.0, "DAC held until the next stage has sampled"),
    Check("clock", "clock", "ph2d_after_strobe_ns", ">", 0.0, "generator reset takes the latch kick"),
    Check("clock", "clock", "ph1_fall_ns", ">=", ("clock.strobe_ns", "flash.decision_max_ns"),
          "bootstraps open after the latest decision"),
    Check("switches", "switches", "ron_sample_max", "<=", 50, "sampling path, ohm"),
    Check("switches", "switches", "ron_sample_var", "<=", 10, "sampling path over the input range, ohm"),
    Check("switches", "switches", "ron_reset", "<=", 200, "summing-node reset, ohm"),
    Check("switches", "switches", "ron_dac_vrefp", "<=", 200, "DAC switch, ohm"),
    Check("switches", "switches", "ron_dac_vrefn", "<=", 200, "DAC switch, ohm"),
    Check("switches", "switches", "ron_dac_vcm", "<=", 200, "DAC switch, ohm"),
    Check("flash", "flash", "error_1vpp_mv", "<=", 40, "threshold_1vpp row"),
    Check("flash", "flash", "error_2vpp_mv", "<=", 60, "threshold_2vpp row"),
    Check("flash", "flash", "decision_max_ns", "<", ("flash.ph2d_rise_ns",),
          "generators keep the input until the latest decision"),
    Check("ac", "ac", "pm_1vpp_deg", ">=", 60, "phase_margin_1vpp row"),
    Check("ac", "ac", "pm_2vpp_deg", ">=", 60, "phase_margin_2vpp row"),
    Check("ac", "ac", "cm_pm_deg", ">=", 60, "cm_phase_margin row"),
    Check("startup", "startup", "cycles", "<=", 40, "startup row"),
    Check("stress", "stress", "worst_v", "<=", 1.95, "device voltage limit"),
]

RELATIONS = {
    "<=": lambda value, bound: value <= bound,
    "<": lambda value, bound: value < bound,
    ">=": lambda value, bound: value >= bound,
    ">": lambda value, bound: value > bound,
}


class TableError(Exception):
    """A run folder or log that cannot be read."""


def read_figures(path):
    """Every value printed as name = number in one log, by name."""
    figures = {}
    for line in Path(path).read_text(errors="replace").split("\n"):
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1].lower(), set()).add(float(match[2]))
    return figures


def single(figures, name):
    """The one value of a judged figure; a loop that printed it with two values fails."""
    values = figures[name]
    if len(values) > 1:
        raise TableError(f"{name} was printed with {len(values)} values")
    return next(iter(values))


def first_error(paths):
    """The first line of the logs that reports an error, shortened."""
    for path in paths:
        for line in Path(path).read_text(errors="replace").split("\n"):
            if re.match(r"(?i)\s*error\b", line):
                return line.strip()[:100]
    return ""


def crossing_figures(folder, crossing):
    """Figures of every bench run at one crossing, as bench.name, its first error by bench, and the benches
    that left no log."""
    figures, errors, missing = {}, {}, []
    benches = sorted({part for check in CHECKS for part in check.benches.split("+")})
    for bench in benches:
        logs = [Path(folder) / "spec" / bench / crossing / name for name in LOGS]
        found = [log for log in logs if log.is_file()]
        if not found:
            missing.append(bench)
            continue
        for log in found:
            for name, values in read_figures(log).items():
                figures.setdefault(f"{bench}.{name}", set()).update(values)
        errors[bench] = first_error(found)
    return figures, errors, missing


def worst_device(folder, crossing):
    table = Path(folder) / "spec" / "stress" / crossing / "stress.csv"
    if not table.is_file():
        return ""
    with open(table, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        return ""
    pairs = ("gate_source_v", "gate_drain_v", "drain_source_v")
    row = max(rows, key=lambda item: max(float(item[pair]) for pair in pairs))
    pair = max(pairs, key=lambda name: float(row[name]))
    return f"{row['device']} ({pair[:-2].replace('_', '-')})"


def judge(check, figures):
    """Value, limit and verdict of one check; a missing figure fails."""
    needed = [check.key] + ([] if isinstance(check.limit, (int, float)) else list(check.limit))
    absent = [name for name in needed if name not in figures]
    if absent:
        return None, None, f"no figure {', '.join(absent)}"
    try:
        value, bound = single(figures, check.key), check.bound(figures)
    except TableError as error:
        return None, None, f"no: {error}"
    return value, bound, "yes" if RELATIONS[check.relation](value, bound) else "no"


def table(folder, crossings):
    rows, failed = [], 0
    for crossing in crossings:
        figures, errors, missing = crossing_figures(folder, crossing)
        for check in CHECKS:
            value, bound, works = judge(check, figures)
            note = check.reason
            if value is None:
                note = errors.get(check.bench) or ("no log" if check.bench in missing else note)
            elif check.bench == "stress":
                note = worst_device(folder, crossing) or note
            if works != "yes":
                failed += 1
            limit = check.limit_text() if bound is None or isinstance(check.limit, (int, float)) \
                else f"{check.limit_text()} = {bound:.4g}"
            rows.append([check.block, crossing, check.benches, check.figure,
                         "-" if value is None else f"{value:.4g}", limit, works, note])
        if missing:
            print(f"{crossing}: no log from {', '.join(missing)}", file=sys.stderr)
    return rows, failed


def render(rows):
    head = ["block", "crossing", "bench", "figure", "value", "limit", "works", "note"]
    widths = [max(len(str(row[index])) for row in rows + [head]) for index in range(len(head))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(head, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def matrix(rows, crossings):
    """Block against crossing, yes where every check of the block works."""
    blocks = list(dict.fromkeys(row[0] for row in rows))
    verdict = {(block, crossing): all(row[6] == "yes" for row in rows if row[0] == block and row[1] == crossing)
               for block in blocks for crossing in crossings}
    width = max(len(crossing) for crossing in crossings)
    lines = ["block".ljust(10) + "  ".join(crossing.ljust(width) for crossing in crossings)]
    for block in blocks:
        lines.append(block.ljust(10) + "  ".join(("yes" if verdict[block, crossing] else "NO").ljust(width)
                                                 for crossing in crossings))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossed-corner runs")
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    args = parser.parse_args(argv)
    crossings = args.crossings.split(",")
    try:
        rows, failed = table(args.folder, crossings)
    except (TableError, OSError, ValueError, KeyError) as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1
    text = render(rows) + "\n\n" + matrix(rows, crossings) + "\n"
    print(text)
    (Path(args.folder) / "crossings.txt").write_text(text)
    print(f"{failed} of {len(rows)} checks do not work; table in {Path(args.folder) / 'crossings.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
