"""Encoder through the stock OpenROAD flow"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "encoder"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TOOLS = ("make", "yosys", "openroad", "klayout", "sta")
MAX_CORES = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
KEPT_REPORTS = ("5_route_drc.rpt", "drt_antennas.log")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class FlowError(Exception):
    """The flow or STA failed, or a report is missing or garbled."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Violations of the final detailed route, from its report and its log, which must agree."""
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    logged = int(counts[-1])
    listed = len(DRC_ENTRY.findall(report))
    if report.strip() and not listed:
        raise FlowError("the detailed-route report holds text but no violation entry")
    if listed != logged:
        raise FlowError(f"the detailed-route report lists {listed} violations, its log {logged}")
    return listed


def antenna_violations(report, log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise FlowError("the detailed-route log gives no antenna net count")
    nets = int(counts[-1])
    if nets == 0 and report.strip():
        raise FlowError("the antenna report lists violations that the log does not count")
    return nets


def worst_slacks(text):
    """Setup and hold worst slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two {kind} slacks in one STA report")
        if not NUMBER.match(value):
            raise FlowError(f"unreadable {kind} slack {value!r}")
        found[kind] = float(value)
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no {' or '.join(sorted(missing))} slack in the STA report")
    return found["max"], found["min"]


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def sta_script(library, netlist, parasitics):
    return "\n".join([
        f"read_liberty {library}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {parasitics}",
        "report_checks -path_delay min_max -digits 3",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "exit",
        "",
    ])


def run(command, folder, log, timeout, environment=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not finish within {timeout} s (log {log})") from None
    except OSError as error:
        raise FlowError(f"{command[0]} could not start: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def run_flow(folder, flow_home):
    # Cap the threads, because the block has a few dozen cells and other benches share the machine
    cores = min(len(os.sched_getaffinity(0)), MAX_CORES)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}"]
    print(f"flow: running the stock flow on {PLATFORM} with {cores} cores in {folder}")
    run(command, folder, folder / "flow.log", FLOW_TIMEOUT_S, environment)


def corner_slack(folder, corner, library, results):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(library, results / "6_final.v", results / "6_final.spef"))
    log = folder / f"sta_{corner}.log"
    run(["sta", "-no_init", "-exit", str(script)], folder, log, STA_TIMEOUT_S)
    setup, hold = worst_slacks(read_report(log))
    print(f"flow: {corner} corner ({Path(library).name}), worst setup slack {setup:.3f} ns, hold {hold:.3f} ns")
    return worst((setup, hold))


def measure(folder, pdk_root):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Count routing and antenna violations
    route_log = read_report(logs / "5_2_route.log")
    routing = route_violations(read_report(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(read_report(reports / "drt_antennas.log"), route_log)
    print(f"flow: {routing} routing violations, {antennas} antenna violations")

    # Time the routed netlist at each corner
    slacks = {}
    for corner, name in CORNERS.items():
        slacks[corner] = corner_slack(folder, corner, Path(pdk_root) / LIBRARY / name, results)
    return routing + antennas, slacks


def keep_logs(folder):
    """Copy the flow's log and the reports read, where they exist, beside the bench's output."""
    record = os.environ.get("SIGNOFF_DIR")
    if not record:
        return
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    sources = [folder / "flow.log"] + [reports / name for name in KEPT_REPORTS]
    sources += [folder / f"sta_{corner}.log" for corner in CORNERS]
    for source in sources:
        if source.is_file():
            shutil.copy(source, Path(record) / source.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="run in this new folder and keep it")
    args = parser.parse_args(argv)

    try:
        # Check the tools and the kit
        flow_home = os.environ.get("FLOW_HOME")
        pdk_root = os.environ.get("PDK_ROOT")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the flow's Makefile")
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set")
        for name in CORNERS.values():
            if not (Path(pdk_root) / LIBRARY / name).is_file():
                raise FlowError(f"no Liberty file {name} in {Path(pdk_root) / LIBRARY}")
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"{', '.join(missing)} not found on PATH")

        # Run in a fresh folder outside the project
        base = args.keep.resolve() if args.keep else Path(os.environ.get("TMPDIR", "/tmp")).resolve()
        if base.is_relative_to(ROOT):
            raise FlowError(f"{base} lies inside the project")
        if args.keep:
            folder = base
            if folder.exists() and any(folder.iterdir()):
                raise FlowError(f"{folder} is not empty")
            folder.mkdir(parents=True, exist_ok=True)
        else:
            folder = Path(tempfile.mkdtemp(prefix="rimscale_flow_", dir=base))

        try:
            run_flow(folder, flow_home)
            violations, slacks = measure(folder, pdk_root)
        finally:
            keep_logs(folder)
            if args.keep:
                print(f"flow: kept {folder}")
            else:
                shutil.rmtree(folder, ignore_errors=True)
    except FlowError as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in the flow and STA")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
