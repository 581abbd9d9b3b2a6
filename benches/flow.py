#!/usr/bin/env python3
"""OpenROAD flow of sar_control"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LOGIC = ROOT / "build" / "logic"
RTL = [ROOT / "design" / "rtl" / name for name in ("level_loop.sv", "sar_registers.sv", "sar_control.sv")]
SYNTHESIS_SCRIPT = ROOT / "scripts" / "synth_logic.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_control"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2
MEMORY_LIMIT = 8 << 30
TIMING_DONE = "timing done"
ROUTE_DONE = "Complete detail routing."

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|[\w$.\[\]]+)\s*\(", re.MULTILINE)


class FlowError(Exception):
    pass


def parse_route_log(text):
    """Return the violation count of the last detailed-routing iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed-routing log has no violation count")
    if ROUTE_DONE not in text[text.rfind("Number of violations"):]:
        raise FlowError("detailed routing did not complete after its last iteration")
    return int(counts[-1])


def count_drc_report(text):
    """Return the number of violations in a detailed-routing DRC report."""
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation record")
    return count


def route_violations(log_text, report_text):
    """Return the violations left after detailed routing, which the log and the report must agree on."""
    from_log = parse_route_log(log_text)
    from_report = count_drc_report(report_text)
    if from_log != from_report:
        raise FlowError(f"the routing log counts {from_log} violations and its DRC report {from_report}")
    return from_log


def parse_timing(text):
    """Return (setup, hold) worst slack in ns from one corner's timing log."""
    if TIMING_DONE not in text.splitlines():
        raise FlowError("the timing run did not finish")
    slacks = []
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {values[0]}, so no path is constrained")
        slacks.append(value)
    return tuple(slacks)


def worst_slacks(corners):
    """Return the worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def electrical_violators(text):
    """Return the violator lines of the slew, capacitance and fanout report."""
    return [line.strip() for line in text.splitlines() if line.rstrip().endswith("(VIOLATED)")]


def read_instances(verilog_text):
    """Return {instance: cell} of a flat Verilog netlist over the kit's cells."""
    instances = {}
    for cell, name in INSTANCE.findall(verilog_text):
        name = name.lstrip("\\")
        if name in instances:
            raise FlowError(f"instance {name} appears twice")
        instances[name] = cell
    if not instances:
        raise FlowError("the netlist has no cell instance")
    return instances


def read_spice_cells(spice_text):
    """Return the cell counts of a SPICE netlist over the kit's cells."""
    text = re.sub(r"\n\+", " ", spice_text)
    cells = Counter(line.split()[-1] for line in text.splitlines() if line[:1] in "xX" and len(line.split()) > 1)
    if not cells:
        raise FlowError("the SPICE netlist has no cell instance")
    return cells


def compare(before, after):
    """Return the cells added and removed as counts by cell, and the resized instances."""
    added = Counter(after[name] for name in after.keys() - before.keys())
    removed = Counter(before[name] for name in before.keys() - after.keys())
    resized = sorted((name, before[name], after[name]) for name in before.keys() & after.keys()
                     if before[name] != after[name])
    return added, removed, resized


def limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))


def run(command, log_path, cwd, env=None, echo=None):
    """Run a command with its output in a log, echoing the lines that echo() picks."""
    with open(log_path, "w") as log, subprocess.Popen(
            command, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            preexec_fn=limit_memory) as process:
        for line in process.stdout:
            log.write(line)
            if echo and echo(line):
                print(f"  {line.strip()}", flush=True)
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log_path}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def check_logic():
    """Return the synthesis netlist and the SPICE netlist that the adc bench simulates, both current."""
    netlist, spice = LOGIC / f"{DESIGN}.json", LOGIC / f"{DESIGN}.spice"
    for path in (netlist, spice):
        if not path.is_file():
            raise FlowError(f"missing {path}; run make logic")
    newest_source = max(path.stat().st_mtime for path in RTL + [SYNTHESIS_SCRIPT])
    if netlist.stat().st_mtime < newest_source or spice.stat().st_mtime < netlist.stat().st_mtime:
        raise FlowError("the logic netlists are older than the RTL; run make logic")
    return netlist, spice


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("flow bench error: FLOW_HOME does not point at OpenROAD-flow-scripts", file=sys.stderr)
        return 1
    flow_home = Path(flow_home)
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        # Start clean
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        print(f"flow: working in {work}", flush=True)

        # Write the synthesis netlist as Verilog and check it against the simulated one
        netlist, spice = check_logic()
        verilog = work / f"{DESIGN}.v"
        run(["yosys", "-q", "-p", f"read_json {netlist}; write_verilog -noattr {verilog}"],
            work / "yosys.log", work)
        before = read_instances(read(verilog))
        simulated = read_spice_cells(read(spice))
        if Counter(before.values()) != simulated:
            raise FlowError(f"the placed netlist differs from {spice}")
        print(f"flow: {len(before)} cells, the same as {spice.relative_to(ROOT)}", flush=True)

        # Run the stock flow to the final layout
        print(f"flow: running OpenROAD-flow-scripts on {THREADS} threads", flush=True)
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={THREADS}"],
            work / "flow.log", work, echo=lambda line: line.startswith("Running "))

        # Count the violations left after detailed routing
        violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

        # Time the routed design at each corner with its Liberty alone
        corners = {}
        for corner, liberty in CORNERS.items():
            print(f"flow: timing the routed design at the {corner} corner", flush=True)
            env = dict(os.environ, LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                       ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"))
            for name in ("ODB", "SPEF", "LIBERTY"):
                if not Path(env[name]).is_file():
                    raise FlowError(f"missing {env[name]}")
            log_path = work / f"timing_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                log_path, work, env=env)
            text = read(log_path)
            corners[corner] = parse_timing(text)
            for line in electrical_violators(text):
                print(f"  {corner} corner, electrical rule: {line}", flush=True)
        setup, hold = worst_slacks(corners)

        # Compare the routed netlist with the simulated one
        after = read_instances(read(results / "6_final.v"))
        added, removed, resized = compare(before, after)
    except (FlowError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime

    # Report the changes to the netlist
    for title, counts in (("added", added), ("removed", removed)):
        listing = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())) or "none"
        print(f"  cells {title}: {listing}")
    for name, old, new in resized:
        print(f"  resized: {name} from {old} to {new}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.3f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.3f}")
    print(f"cells_netlist = {len(before)}")
    print(f"cells = {len(after)}")
    print(f"cells_added = {sum(added.values())}")
    print(f"cells_removed = {sum(removed.values())}")
    print(f"cells_resized = {len(resized)}")
    print(f"flow_cpu_s = {cpu_s:.1f}")
    print(f"flow_wall_s = {time.monotonic() - start_wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
