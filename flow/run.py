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

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
