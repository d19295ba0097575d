"""Encoder logic bench and reset test"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .model import THERMOMETER_BITS, coarse_code

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "encoder.sv"
BENCH = ROOT / "tb" / "encoder_tb.sv"
RESET_BENCH = ROOT / "tb" / "encoder_reset_tb.sv"
VECTOR_FILE = "encoder_vectors.hex"
TOOLS = ("iverilog", "vvp")
TIMEOUT_S = 120
RESET_CHECKS = 8
SUMMARY = re.compile(r"^checked = (\d+) failures = (\d+)$")
RESET_SUMMARY = re.compile(r"^reset checks = (\d+) unknowns = (\d+)$")
MISMATCH = re.compile(r"^mismatch at vector \d+:")


class BenchError(Exception):
    """A tool is missing or failed, or the bench printed nothing usable."""


def vectors():
    """Conversions as (word, range, code, flag): every word in both ranges, the range changing at every step."""
    words = range(1 << THERMOMETER_BITS)
    order = [(word, word % 2) for word in words] + [(word, 1 - word % 2) for word in reversed(words)]
    return [(word, range_used, coarse_code(word), range_used) for word, range_used in order]


def vector_line(word, range_used, code, flag):
    return f"{range_used:x}{word:02x}{code:x}{flag:x} // therm {word:06b} range {range_used}"


def write_vectors(path, rows):
    lines = [vector_line(*row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


def only_match(pattern, text, what):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{what} printed {len(found)} summary lines instead of one")
    return [int(value) for value in found[0].groups()]


def parse_bench(text, written):
    """Failures from the logic bench's output, after checking that it read every vector."""
    checked, failures = only_match(SUMMARY, text, "the logic bench")
    if checked != written:
        raise BenchError(f"the logic bench checked {checked} vectors, {written} were written")
    reported = sum(1 for line in text.splitlines() if MISMATCH.match(line))
    if reported != failures:
        raise BenchError(f"the logic bench counts {failures} failures but printed {reported} mismatches")
    return failures


def parse_reset(text):
    """Unknown output bits from the reset test's output."""
    checks, unknowns = only_match(RESET_SUMMARY, text, "the reset test")
    if checks != RESET_CHECKS:
        raise BenchError(f"the reset test made {checks} checks instead of {RESET_CHECKS}")
    return unknowns


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return result.stdout


def simulate(folder, bench, top, arguments=()):
    print(f"logic: compiling {bench.relative_to(ROOT)} with {DESIGN.relative_to(ROOT)}")
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, str(bench), str(DESIGN)], folder)
    print(f"logic: running {top}")
    output = run(["vvp", "-n", image, *arguments], folder)
    (Path(folder) / f"{top}.log").write_text(output)
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"{' and '.join(missing)} not found on PATH")
        folder.mkdir(parents=True, exist_ok=True)

        # Write the model's vectors
        written = write_vectors(folder / VECTOR_FILE, vectors())
        print(f"logic: wrote {written} vectors from the model's coarse code to {VECTOR_FILE}")

        # Run the self-checking bench
        output = simulate(folder, BENCH, "encoder_tb", [f"+vectors={VECTOR_FILE}", f"+count={written}"])
        for line in output.splitlines():
            if MISMATCH.match(line):
                print(f"logic: {line}")
        failures = parse_bench(output, written)

        # Run the reset test
        output = simulate(folder, RESET_BENCH, "encoder_reset_tb")
        for line in output.splitlines():
            if " ns, " in line:
                print(f"logic: reset test at {line}")
        unknowns = parse_reset(output)
    except BenchError as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
