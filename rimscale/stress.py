"""Device voltage stress of the whole stage"""

import argparse
import csv
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import stage, trim
from .measure import MeasureError

LIMIT_V = 1.95
FULL_SCALE = {0: 0.5, 1: 1.0}
TOP_COUNT = 10
WARM_UP = 3
STAGE_INSTANCE = "xdut"
KIT_PREFIX = "sky130_fd_pr__"
TRANSISTOR = re.compile(r"(^|_)[np]fet")
PAIRS = (("gate_source", "gs"), ("gate_drain", "gd"), ("drain_source", "ds"))
TABLE = "stress.csv"
RECORD = "stress.raw"
SAVES_PER_LINE = 20
INTEGRATION = ".option method=gear"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclass(frozen=True)
class Stress:
    name: str
    model: str
    gate_source: float
    gate_drain: float
    drain_source: float

    @property
    def worst(self):
        return max(self.gate_source, self.gate_drain, self.drain_source)

    @property
    def worst_pair(self):
        values = {short: getattr(self, pair) for pair, short in PAIRS}
        return max(values, key=values.get)

    @property
    def over(self):
        return self.worst > LIMIT_V


def logical_lines(text):
    """Lines of a SPICE text in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[$;].*$", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw.strip()[:60]}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuits(text):
    """Every .subckt of the text as name: (ports, element lines), and the top-level lines."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise MeasureError(f"nested .subckt {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise MeasureError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
        else:
            top.append(words)
    if current:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return cells, top


def positional(words):
    return [word for word in words if "=" not in word]


def transistors(text, instance=STAGE_INSTANCE):
    """Every MOSFET under one top-level instance, with hierarchical names and flat net names."""
    cells, top = subcircuits(text)
    line = next((words for words in top if words[0] == instance), None)
    if line is None:
        raise MeasureError(f"the netlist has no instance {instance}")
    found = []

    def walk(words, path, net):
        tokens = positional(words)
        cell, nodes = tokens[-1], tokens[1:-1]
        ports, body = cells[cell]
        if len(nodes) != len(ports):
            raise MeasureError(f"{path} connects {len(nodes)} nodes to the {len(ports)} ports of {cell}")
        binding = dict(zip(ports, (net(node) for node in nodes)))

        def inner(node):
            return "0" if node == "0" else binding.get(node, f"{path}.{node}")

        for element in body:
            name = f"{path}.{element[0]}"
            tokens = positional(element)
            if element[0].startswith("m"):
                if len(tokens) < 6:
                    raise MeasureError(f"MOSFET {name} has fewer than four nodes and a model")
                found.append(Device(name, tokens[5], inner(tokens[1]), inner(tokens[2]), inner(tokens[3])))
            elif element[0].startswith("x"):
                model = tokens[-1]
                if model in cells:
                    walk(element, name, inner)
                elif not model.startswith(KIT_PREFIX):
                    raise MeasureError(f"{name} instantiates {model}, which the netlist does not define")
                elif TRANSISTOR.search(model[len(KIT_PREFIX):]):
                    if len(tokens) < 6:
                        raise MeasureError(f"MOSFET {name} has fewer than four nodes")
                    found.append(Device(name, model, inner(tokens[1]), inner(tokens[2]), inner(tokens[3])))

    if positional(line)[-1] not in cells:
        raise MeasureError(f"{instance} instantiates {positional(line)[-1]}, which the netlist does not define")
    walk(line, instance, lambda node: node)
    if not found:
        raise MeasureError(f"no MOSFET under {instance}")
    return found


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name without v(...), in lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:mark].decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    names = [line.split()[1] for line in header if line.startswith("\t") and len(line.split()) >= 3]
    if len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} variables, its header {count}")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path} is truncated: {len(body)} bytes for {points} points of {count} variables")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if points < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): values[:, index] for index, name in enumerate(names)}


def stresses(vectors, devices, start=0.0):
    """Largest gate-source, gate-drain and drain-source voltage of each device from start on, worst first."""
    if "time" not in vectors:
        raise MeasureError("the record has no time vector")
    judged = vectors["time"] >= start
    if np.count_nonzero(judged) < 2:
        raise MeasureError(f"the record holds fewer than two points after {start:.4g} s")
    length = np.count_nonzero(judged)

    def voltage(net, device):
        if net == "0":
            return np.zeros(length)
        if net not in vectors:
            raise MeasureError(f"{device.name}: net {net} was not recorded")
        return vectors[net][judged]

    found = []
    for device in devices:
        drain, gate, source = (voltage(net, device) for net in device.nets)
        found.append(Stress(device.name, device.model, float(np.max(np.abs(gate - source))),
                            float(np.max(np.abs(gate - drain))), float(np.max(np.abs(drain - source)))))
    return sorted(found, key=lambda stress: (-stress.worst, stress.name))


def sequence():
    """Full-scale inputs of both signs in both ranges, after the warm-up conversions."""
    values = [FULL_SCALE[0]] * WARM_UP + [FULL_SCALE[0], -FULL_SCALE[0], FULL_SCALE[1], -FULL_SCALE[1]]
    ranges = [0] * WARM_UP + [0, 0, 1, 1]
    return values, ranges


def common_mode(vectors, count):
    """Output common mode of the stage 1 ns before each sampling instant."""
    if not {"time", "vresp", "vresn"} <= set(vectors):
        raise MeasureError("the record lacks the stage outputs")
    when = [stage.sample_time(number) - 1e-9 for number in range(count)]
    level = (vectors["vresp"] + vectors["vresn"]) / 2
    return np.interp(when, vectors["time"], level)


def judged_from():
    """Just before the clock rise that starts the first judged conversion."""
    return stage.sample_time(WARM_UP) - stage.PERIOD / 2 - 1e-9


def deck(name, header_text, netlist, nets, values, ranges):
    """Deck of the whole stage converting values, saving the given nets into a raw record."""
    fixture = (stage.ROOT / "benches/fixture.spice").read_text()
    fixture = fixture.replace("$ROOT/build/cosim/encoder.vvp", "./encoder.vvp")
    stop = stage.sample_time(len(values) - 1) + 29e-9
    saves = sorted(nets)
    # Integrate with gear. The trapezoidal rule rings for a few points after the fast latch and decode edges
    # at the default step, by up to 0.1 V, and the limit would count that ringing as device voltage.
    lines = [f"* {name}", header_text, INTEGRATION, f'.include "{netlist}"', fixture]
    lines += [f'.include "{stage.ROOT / level}"' for level in stage.LEVELS] + stage.STAGE
    lines += [stage.trim_parameters(trim.MID_CODE), *stage.input_source(values), stage.range_source(ranges)]
    lines += [f".tran 0.2n {stop * 1e9:.1f}n", ".control"]
    for start in range(0, len(saves), SAVES_PER_LINE):
        lines.append("save " + " ".join(f"v({net})" for net in saves[start:start + SAVES_PER_LINE]))
    lines += ["run", "rusage time", f"write {RECORD}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    folder = Path(folder)
    link = folder / "encoder.vvp"
    if not link.exists():
        link.symlink_to(stage.ROOT / "build/cosim/encoder.vvp")
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text(errors="replace").split("\n")
           if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode or bad:
        raise stage.SimulationError(f"ngspice failed in {path}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")


def describe(stress):
    flag = f"  over {LIMIT_V} V" if stress.over else ""
    return (f"{stress.name:48s} {stress.model:28s} gs {stress.gate_source:.3f}  gd {stress.gate_drain:.3f}"
            f"  ds {stress.drain_source:.3f}  worst {stress.worst:.3f} ({stress.worst_pair}){flag}")


def write_table(path, found):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "model", "gate_source_v", "gate_drain_v", "drain_source_v"])
        for stress in found:
            writer.writerow([stress.name, stress.model, f"{stress.gate_source:.5f}", f"{stress.gate_drain:.5f}",
                             f"{stress.drain_source:.5f}"])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    found = []
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["device", "model", "gate_source_v", "gate_drain_v", "drain_source_v"]:
        raise MeasureError(f"{path} has no stress table header")
    for number, row in enumerate(rows[1:], start=2):
        try:
            found.append(Stress(row[0], row[1], float(row[2]), float(row[3]), float(row[4])))
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number} is not a stress row") from None
    if not found:
        raise MeasureError(f"{path} lists no device")
    return sorted(found, key=lambda stress: (-stress.worst, stress.name))


def summary(label, found):
    worst = found[0]
    over = [stress for stress in found if stress.over]
    lines = [f"{label}: worst_v = {worst.worst:.3f} at {worst.name} ({worst.worst_pair}), "
             f"{len(over)} of {len(found)} transistors over {LIMIT_V} V"]
    lines += [f"  {describe(stress)}" for stress in found[:TOP_COUNT]]
    return lines


def run():
    folder, header_path, netlist = stage.environment()

    # Read the transistors from the netlist and the levels above it
    print(f"stress: reading the transistors of {STAGE_INSTANCE} from {netlist} and the stage levels", flush=True)
    levels = "\n".join((stage.ROOT / level).read_text() for level in stage.LEVELS)
    devices = transistors("\n".join([Path(netlist).read_text(), levels, *stage.STAGE]))
    nets = {net for device in devices for net in device.nets if net != "0"}
    print(f"stress: {len(devices)} transistors on {len(nets)} nets", flush=True)

    # Convert full-scale inputs
    values, ranges = sequence()
    text = deck("stress", stage.header(header_path), netlist, nets, values, ranges)
    print(f"stress: simulating {len(values)} conversions", flush=True)
    simulate(folder, "stress", text)
    vectors = read_raw(Path(folder) / RECORD)
    print("stress: output common mode at the end of each ph1: " + ", ".join(
        f"{level:.3f} V" for level in common_mode(vectors, len(values))), flush=True)

    # Judge after the warm-up conversions, because the first edges start from the operating point at
    # time zero, which is not a state of the running stage, and the output common mode settles over a few cycles.
    found = stresses(vectors, devices, judged_from())
    write_table(Path(folder) / TABLE, found)
    return found


def report(folders):
    """Summary and top devices of each run folder; fails if any device is over the limit."""
    over = 0
    for folder in folders:
        found = read_table(Path(folder) / TABLE)
        print("\n".join(summary(Path(folder).name, found)))
        over += sum(stress.over for stress in found)
    return 1 if over else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device voltage stress of the whole stage")
    parser.add_argument("--report", nargs="+", metavar="FOLDER", help="print the tables of finished runs")
    args = parser.parse_args(argv)
    try:
        if args.report:
            return report(args.report)
        found = run()
    except (MeasureError, stage.SimulationError, OSError) as error:
        print(f"error: stress: {error}", file=sys.stderr)
        return 1

    # Print every transistor, then the figures
    for stress in found:
        print(describe(stress))
    print(f"worst transistor: {found[0].name} ({found[0].worst_pair})")
    print(f"worst_v = {found[0].worst:.4f}")
    print(f"over_limit = {sum(stress.over for stress in found)}")
    print(f"transistors = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
