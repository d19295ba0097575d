#!/usr/bin/env python3
"""Noise contributors of a noise run"""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rimscale.measure import GAIN  # noqa: E402

TWO_VPP = 1
SHOWN = 10
TOLERANCE = 2e-3
LOG_FIGURES = ("input_uv", "sampled_uv", "amplify_uv", "next_stage_uv")
DRAWN_NAMES = {"mdac_caps": "array", "ota": "OTA"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\S+)\s*=\s*({NUMBER})$")
KIT_DEVICE = re.compile(r"^[a-z]sky130_fd_pr__")
RESISTOR_PARTS = ("thermal", "1overf")


class RunError(Exception):
    """A run folder lacks a file, or holds one that cannot be read."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str


@dataclass
class Cell:
    extracted: bool
    elements: dict = field(default_factory=dict)


def need(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} does not exist")
    return path


def read_values(path):
    """Every line of a file as name = number; any other line fails."""
    values = {}
    for number, line in enumerate(need(path).read_text(errors="replace").split("\n"), start=1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line.strip())
        if not match:
            raise RunError(f"{path}:{number} is not name = number: {line.strip()[:60]}")
        if match[1] in values:
            raise RunError(f"{path}:{number} repeats {match[1]}")
        values[match[1]] = float(match[2])
    if not values:
        raise RunError(f"{path} is empty")
    return values


def read_log(path, names=LOG_FIGURES):
    """The figures that a deck echoes as name = number; an error line or a missing figure fails."""
    found = {}
    for line in need(path).read_text(errors="replace").split("\n"):
        if re.match(r"(?i)^\s*error\b", line):
            raise RunError(f"{path} reports an error: {line.strip()[:80]}")
        match = VALUE_LINE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise RunError(f"{path} holds a figure that is not a positive number")
    return found


def device_totals(values):
    """Integrated output noise of each device (V rms) and the total, from the values that print all writes."""
    if "onoise_total" not in values:
        raise RunError("the contributions lack onoise_total")
    total = values["onoise_total"]
    names = {}
    for key, value in values.items():
        if key.startswith("onoise_total") and key != "onoise_total":
            if key[len("onoise_total")] not in "._":
                raise RunError(f"unknown entry {key}")
            names[key[len("onoise_total") + 1:]] = value

    # drop the parts of each device: noise sources of a MOSFET, thermal and flicker parts of a resistor
    devices = {}
    for name, value in names.items():
        parent, dot, _ = name.rpartition(".")
        if dot and parent.startswith("m.") and parent in names:
            continue
        parent, underscore, part = name.rpartition("_")
        if underscore and part in RESISTOR_PARTS and parent in names:
            continue
        devices[name] = value

    if not devices:
        raise RunError("the contributions name no device")
    bad = [name for name, value in devices.items() if not math.isfinite(value) or value < 0]
    if bad or not total > 0:
        raise RunError(f"negative or unknown noise in {(bad or ['onoise_total'])[0]}")
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(added - total) > TOLERANCE * total:
        raise RunError(f"the devices add up to {added:.4g} V rms, but onoise_total is {total:.4g} V rms")
    return devices, total


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and inline comments cut."""
    lines = []
    for line in need(path).read_text(errors="replace").split("\n"):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def element(words):
    """Name, nodes and model or subcircuit of an instance line; parameters follow the model."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word.lower())
    if not plain:
        raise RunError(f"instance {words[0]} has no nodes")
    return Element(words[0].lower(), plain[:-1], plain[-1])


def read_cells(path, headed=True):
    """Subcircuits of a netlist. With headed, each must follow the comment line that signoff writes above it in cells.spice
    ("ota, extracted by Magic" or "bias"), which tells a drawn block from a schematic."""
    cells, current, heading = {}, None, None
    for line in logical_lines(path):
        if line.startswith("*"):
            heading = line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            if headed and (heading is None or heading.split(",")[0].strip().lower() != name):
                raise RunError(f"{path}: subcircuit {name} has no heading that says how it was made")
            current = cells[name] = Cell(extracted=bool(heading and "extracted" in heading.lower()))
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            item = element(words)
            current.elements[item.name] = item
        heading = None
    if not cells:
        raise RunError(f"{path} holds no subcircuit")
    return cells


def read_top(path):
    """Subcircuit instances at the top level of a deck, outside its control section."""
    top, depth, control = {}, 0, False
    for line in logical_lines(path):
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not control and depth == 0 and keyword.startswith("x"):
            item = element(line.split())
            top[item.name] = item
    return top


def fet_key(item):
    return item.model, item.nodes[1], frozenset((item.nodes[0], item.nodes[2]))


def schematic_devices(cell, folder):
    """Each MOSFET of a block's schematic by model, gate and drain-source pair."""
    path = Path(folder) / f"{cell}.spice"
    devices = {}
    for item in read_cells(path, headed=False).get(cell, Cell(False)).elements.values():
        if "fet" in item.model:
            key = fet_key(item)
            if key in devices:
                raise RunError(f"{path}: {devices[key]} and {item.name} share their nets, so their fingers cannot be told apart")
            devices[key] = item.name
    if not devices:
        raise RunError(f"{path} has no MOSFET of {cell}")
    return devices


def device_path(name):
    """Instance path of a device, without the type prefix and the kit's inner element."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and KIT_DEVICE.match(parts[-1]):
        parts = parts[:-1]
    return parts


def grouping(top, cells, schematic_folder=ROOT / "spice"):
    """A function that names the device of an instance path, joining the fingers of an extracted block."""
    schematics = {}

    def group(parts):
        if len(parts) == 1:
            return parts[0]
        elements, cell = top, None
        for part in parts[:-1]:
            item = elements.get(part)
            if item is None or item.model not in cells:
                raise RunError(f"{'.'.join(parts)}: no subcircuit instance {part} in the run's netlist")
            cell = item.model
            elements = cells[cell].elements
        finger = elements.get(parts[-1])
        if finger is None:
            raise RunError(f"{'.'.join(parts)}: no instance {parts[-1]} in {cell}")
        if not cells[cell].extracted or "fet" not in finger.model:
            return ".".join(parts)

        # Magic numbers the fingers X0, X1 and so on, so the noise names carry no device. The fingers
        # are joined through the schematic device with the same model, gate and drain-source pair.
        prefix = ".".join(parts[:-1])
        if finger.nodes[0] == finger.nodes[2]:
            return f"{prefix} dummies"
        if cell not in schematics:
            schematics[cell] = schematic_devices(cell, schematic_folder)
        name = schematics[cell].get(fet_key(finger))
        if name is None:
            raise RunError(f"finger {finger.name} of {cell} ({', '.join(finger.nodes[:3])}) matches no device of its schematic")
        return f"{prefix}.{name.upper()}"

    return group


def group_devices(devices, group):
    """Output noise of each device group in V rms, and its finger count; fingers add in power."""
    power, count = defaultdict(float), defaultdict(int)
    for name, value in devices.items():
        key = group(device_path(name))
        power[key] += value ** 2
        count[key] += 1
    return {key: math.sqrt(value) for key, value in power.items()}, dict(count)


def chart_rows(groups, counts, figures, shown=SHOWN):
    """Bars in uV rms at the output: the largest groups, the rest, the amplify phase, sampled kT/C, total, next stage."""
    gain = GAIN[TWO_VPP]
    ordered = sorted(groups, key=lambda key: -groups[key])
    rows = []
    for key in ordered[:shown]:
        fingers = f" ({counts[key]} fingers)" if counts[key] > 1 else ""
        rows.append((f"{key}{fingers}", groups[key] * 1e6, "device"))
    rest = ordered[shown:]
    if rest:
        rows.append((f"{len(rest)} other devices", math.sqrt(sum(groups[key] ** 2 for key in rest)) * 1e6, "device"))
    rows.append(("amplify phase, every device", figures["amplify_uv"] * gain, "part"))
    rows.append(("sampled kT/C", figures["sampled_uv"] * gain, "part"))
    rows.append((f"total, {figures['input_uv']:.0f} uV at the input", figures["input_uv"] * gain, "total"))
    rows.append(("next stage kT/C, not in the total", figures["next_stage_uv"] * gain, "aside"))
    return rows


def check_figures(figures, total):
    """The log's figures must be those of the contributions file: amplify = onoise_total / G, input = RSS of its parts."""
    amplify = total / GAIN[TWO_VPP] * 1e6
    if abs(figures["amplify_uv"] - amplify) > TOLERANCE * amplify:
        raise RunError(f"the log's amplify_uv {figures['amplify_uv']:.4g} is not onoise_total / {GAIN[TWO_VPP]:g} = {amplify:.4g} uV")
    added = math.hypot(figures["sampled_uv"], figures["amplify_uv"])
    if abs(figures["input_uv"] - added) > TOLERANCE * added:
        raise RunError(f"the log's input_uv {figures['input_uv']:.4g} is not the RSS of sampled_uv and amplify_uv, {added:.4g} uV")


def deck_conditions(path):
    """Temperature and supply of a run, from its deck or header."""
    text = need(path).read_text(errors="replace")
    temps = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", text)
    supplies = re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text)
    if not temps or not supplies:
        raise RunError(f"{path} sets no .temp or no vdd")
    return float(temps[-1]), float(supplies[-1])


def netlist_kind(cells):
    """How a run simulated its blocks, in the words of the datasheet."""
    drawn = [DRAWN_NAMES.get(name, name) for name, cell in cells.items() if cell.extracted]
    return f"extracted {' and '.join(drawn)}" if drawn else "schematic"


def describe(folder, bench, deck, record):
    """Bench, corner, date and netlist of a run, for a title."""
    folder = Path(folder)
    corner = re.sub(r"_(temp|vdd)_.*$", "", folder.name)
    temp, vdd = deck_conditions(folder / deck)
    date = datetime.fromtimestamp(need(folder / record).stat().st_mtime, timezone.utc).date()
    kind = netlist_kind(read_cells(folder / "cells.spice"))
    return f"{bench} bench, {corner} ({temp:g} C, {vdd:g} V), run of {date}, {kind}"


def draw(rows, title, subtitle, output, source):
    colours = {"device": "#4c72b0", "part": "#dd8452", "total": "#c44e52", "aside": "#bbbbbb"}
    figure, axes = plt.subplots(figsize=(6, 3.5))
    positions = range(len(rows))[::-1]
    axes.barh(list(positions), [row[1] for row in rows], color=[colours[row[2]] for row in rows], height=0.7)
    axes.set_yticks(list(positions))
    axes.set_yticklabels([row[0] for row in rows], fontsize=7)
    for position, row in zip(positions, rows):
        axes.text(row[1], position, f" {row[1]:.0f}", va="center", fontsize=7)
    axes.set_xlim(0, max(row[1] for row in rows) * 1.12)
    axes.set_xlabel("uV rms at the residue output (half that at the input)", fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    axes.grid(True, axis="x", linewidth=0.3)
    figure.suptitle(f"{title}\n{subtitle}", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(output, dpi=100, metadata={"Title": title, "Description": f"{subtitle}. Made by {Path(__file__).name} from {source}"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the noise bench (spec/noise/CORNER...)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--shown", type=int, default=SHOWN, help="device groups drawn one by one")
    args = parser.parse_args()
    folder = Path(args.run)
    try:
        # read the run
        print(f"reading {folder}")
        devices, total = device_totals(read_values(folder / "noise_contributions.txt"))
        figures = read_log(folder / "run.log")
        check_figures(figures, total)
        cells = read_cells(folder / "cells.spice")
        top = read_top(folder / "run.sp")

        # group the fingers of each device
        groups, counts = group_devices(devices, grouping(top, cells))
        subtitle = describe(folder, "noise", "run.sp", "noise_contributions.txt")
    except RunError as error:
        print(f"error: plot_noise: {error}", file=sys.stderr)
        return 1
    print(f"{len(devices)} devices in {len(groups)} groups, amplify phase {total * 1e6:.1f} uV rms at the output")

    # draw the bars
    rows = chart_rows(groups, counts, figures, args.shown)
    for label, value, _ in rows:
        print(f"  {label:<44} {value:8.1f} uV")
    draw(rows, "Noise estimate from .noise plus kT/C, 2 Vpp range", subtitle, args.output, folder)
    print(f"wrote {args.output} ({Path(args.output).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
