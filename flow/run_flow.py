#!/usr/bin/env python3
"""Takes almond_cal through the stock OpenROAD flow and prints its violations and worst slack."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almond.flow_reports import CORNERS, FlowError, read_run  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "almond_cal.sdc"
READER = ROOT / "flow" / "read_routed.tcl"
SETTINGS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")


def run(command, log, cwd, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def flow_settings(make, work, env):
    """The flow's own folders and Liberty lists, as its Makefile works them out."""
    result = subprocess.run(
        make + [f"print-{name}" for name in SETTINGS], cwd=work, env=env, capture_output=True, text=True
    )
    if result.returncode != 0:
        raise FlowError(f"the flow's settings can't be read: {result.stderr.strip()}")
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS and value.strip():
            settings[name] = value.strip()
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return settings


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args(arguments)
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("run_flow: FLOW_HOME does not point at OpenROAD-flow-scripts", file=sys.stderr)
        return 1
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"run_flow: {tool} is not installed", file=sys.stderr)
            return 1

    # Start from an empty work folder, because the flow's make keeps results that look newer than the sources.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("NUM_CORES", "2")
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    try:
        run(make + ["finish"], folder / "flow.log", work, env)
        settings = flow_settings(make, work, env)
        results = Path(settings["RESULTS_DIR"])
        reports = folder / "reports"
        reports.mkdir(exist_ok=True)

        reader_env = dict(
            env,
            SLOW_LIB_FILES=settings["SLOW_LIB_FILES"],
            FAST_LIB_FILES=settings["FAST_LIB_FILES"],
            ALMOND_ODB=str(results / "6_final.odb"),
            ALMOND_SPEF=str(results / "6_final.spef"),
            ALMOND_SDC=str(SDC),
            ALMOND_REPORTS=str(reports),
        )
        for name in ("ALMOND_ODB", "ALMOND_SPEF"):
            if not Path(reader_env[name]).is_file():
                raise FlowError(f"the flow left no {reader_env[name]}")
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(READER)], folder / "read_routed.log", folder,
            reader_env)

        figures = read_run(
            route_report=Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt",
            route_log=Path(settings["LOG_DIR"]) / "5_2_route.log",
            final_report=reports / "final_drc.rpt",
            timing_log=folder / "read_routed.log",
            setup_report=reports / "check_setup.rpt",
        )
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_drc_markers = {figures.route_markers}")
    print(f"final_drc_markers = {figures.final_markers}")
    print(f"antenna_nets = {figures.counts['antenna_nets']}")
    for name in ("max_slew", "max_capacitance", "max_fanout"):
        print(f"{name}_violations = {figures.counts[name]}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures.setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {figures.hold[corner]:.4f}")
    print(f"violations = {figures.violations}")
    print(f"setup_slack_ns = {figures.setup_slack:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
