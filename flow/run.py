#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402

WORK = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "arnica_cal"
THREADS = 2

READ_BENCH = ROOT / "rtl/tests/arnica_cal_read.sv"
READ_CYCLES = 200


class ReadPhaseError(Exception):
    pass


def step(name, command, log, environment=None):
    """Run one tool with its output in a log, and stop on a failure."""
    print(f"  {name}, log in {log}", flush=True)
    with open(log, "w") as channel:
        try:
            status = subprocess.run(command, stdout=channel, stderr=subprocess.STDOUT,
                                    env=environment).returncode
        except OSError as error:
            raise ReadPhaseError(f"{name} could not start: {error}") from error
    if status != 0:
        raise ReadPhaseError(f"{name} stopped with status {status}, see {log}")
    return log.read_text()


def read_phase(flow_home, reports):
    """Simulate the routed netlist through a read phase and report its power at three corners."""
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    folder = WORK / "read"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    platform_lib = flow_home / "platforms" / PLATFORM / "lib"
    vcd = folder / "read.vcd"
    report = reports / "6_read_power.rpt"
    print(f"simulating {READ_CYCLES} read cycles of the routed netlist", flush=True)

    # Compile the routed netlist with the kit's cell models
    step("iverilog", ["iverilog", "-g2012", "-o", str(folder / "read.vvp"), str(READ_BENCH),
                      str(results / "6_final.v"), str(kit / "verilog/sg13g2_stdcell.v"),
                      str(kit / "verilog/sg13g2_udp.v")], folder / "iverilog.log")

    # Run to READY, then dump the read phase
    log = step("vvp", ["vvp", "-n", str(folder / "read.vvp"), f"+vcd={vcd}"], folder / "vvp.log")
    if f"read_cycles = {READ_CYCLES}" not in log.splitlines() or not vcd.exists():
        raise ReadPhaseError(f"the simulation did not finish its read phase, see {folder / 'vvp.log'}")

    # Annotate the activity and report power at typ, slow and fast
    environment = dict(os.environ,
                       READ_POWER_TYP_LIB=str(kit / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
                       READ_POWER_SLOW_LIB=str(platform_lib / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                       READ_POWER_FAST_LIB=str(platform_lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
                       READ_POWER_NETLIST=str(results / "6_final.v"),
                       READ_POWER_SDC=str(results / "6_1_fill.sdc"),
                       READ_POWER_SPEF=str(results / "6_final.spef"),
                       READ_POWER_VCD=str(vcd),
                       READ_POWER_REPORT=str(report))
    report.unlink(missing_ok=True)
    step("sta", ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/read_power.tcl")],
         folder / "sta.log", environment)
    return report


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").exists():
        print("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
        return 1

    # Start from an empty work folder, so that no report of an earlier run is read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", str(logs / "6_report.log")]

    # Run every step up to the final report, naming each as it starts
    print(f"running the flow for {DESIGN} on {PLATFORM}, log in {WORK / 'flow.log'}", flush=True)
    with open(WORK / "flow.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if "scripts/flow.sh " in line:
                print(f"  step {line.split('scripts/flow.sh ')[1].split()[0]}", flush=True)
        status = process.wait()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {usage.ru_utime:.0f} s user, {usage.ru_stime:.0f} s system", flush=True)
    if status != 0:
        print(f"the flow stopped with status {status}, see {WORK / 'flow.log'}")
        return 1

    # Read the figures from the flow's own reports
    try:
        texts = [path.read_text() for path in (reports / "6_corners.rpt", reports / "6_finish.rpt",
                                               logs / "5_2_route.json", reports / "5_route_drc.rpt")]
        figures = flow_reports.figures(*texts)
    except (OSError, flow_reports.ReportError) as error:
        print(f"flow reports unreadable: {error}")
        return 1

    # Add the power of a read phase, with activity from the routed netlist's simulation
    try:
        report = read_phase(pathlib.Path(flow_home), reports)
        figures.update(flow_reports.read_figures(report.read_text()))
    except (OSError, ReadPhaseError, flow_reports.ReportError) as error:
        print(f"read-phase power failed: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time with the read phase: {usage.ru_utime:.0f} s user, {usage.ru_stime:.0f} s system",
          flush=True)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
