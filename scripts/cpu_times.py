"""Simulation CPU time of every bench run of a signoff folder, read from the ngspice logs."""

import argparse
import re
import sys
from pathlib import Path

BUDGET_MINUTES = {"ramp": 6, "sfdr": 8, "trim": 5, "flash": 3, "ac": 2, "noise": 2, "startup": 2}
PATTERN = re.compile(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/rimscale", help="signoff output folder")
    args = parser.parse_args()
    spec = Path(args.folder) / "spec"
    if not spec.is_dir():
        print(f"error: {spec} does not exist", file=sys.stderr)
        return 1
    total, over, missing = 0.0, [], []
    print(f"{'bench':10s} {'run':28s} {'minutes':>8s} {'budget':>7s}")
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench = run.parent.name
        seconds = [float(value) for log in run.glob("*.log") for value in PATTERN.findall(log.read_text(errors="replace"))]
        if not seconds:
            missing.append(f"{bench}/{run.name}")
            continue
        minutes = sum(seconds) / 60
        total += minutes
        budget = BUDGET_MINUTES.get(bench)
        flag = " over" if budget is not None and minutes > budget else ""
        if flag:
            over.append(f"{bench}/{run.name}")
        print(f"{bench:10s} {run.name:28s} {minutes:8.2f} {budget if budget is not None else '-':>7}{flag}")
    print(f"total_cpu_min = {total:.1f}")
    print(f"runs_over_budget = {len(over)}")
    if missing:
        print(f"runs without a time in their log: {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
