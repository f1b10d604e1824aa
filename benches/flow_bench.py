#!/usr/bin/env python3
"""Flow command bench"""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]

from flowbench.reports import FlowReportError, crossings, figures, route_violations, timing_results  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
WORK = ["logs", "objects", "reports", "results"]
STAGE = Path("asap7") / "pll_ctrl" / "base"
# The detailed router is most of the run and the planted flow fault reruns it after every other
# check, so it gets four threads; the other steps are serial.
CORES = 4
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# the register port is read on ref_clk, so nothing of fb_clk may reach it unsynchronised
CLOCKED_OUTPUTS = {"reg_rdata_o"}


class BenchError(RuntimeError):
    pass


def flow_environment():
    """The caller's environment without a parent make's flags, which would override the flow's variables"""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # Yosys's ABC hangs with a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    return environment


def run(command, folder, log, seconds, environment=None):
    """One tool run, its output written to its log as it goes, stopped by a time-out"""
    started = time.time()
    path = folder / log
    with path.open("w") as output:
        # own process group, so that a time-out also stops the flow's tools under make
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise BenchError(f"{command[0]} timed out after {seconds} s, log in {log}") from error
    text = path.read_text()
    print(f"# {command[0]} took {time.time() - started:.0f} s of wall time, log in {log}", flush=True)
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {code}:\n{tail}")
    return text


def make(folder, targets, log, seconds):
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BenchError("FLOW_HOME is not set, so the stock flow cannot be found")
    command = ["make", "-f", str(Path(flow) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={CORES}"] + targets
    return run(command, folder, log, seconds, flow_environment())


def libraries(folder):
    """Each corner's Liberty files as the flow's own configuration lists them"""
    text = make(folder, ["-s"] + [f"print-{name}" for name in CORNERS.values()], "libraries.log", 120)
    found = {}
    for line in text.splitlines():
        name, _, files = line.partition(": ")
        if name in CORNERS.values():
            found[name] = files.split()
    lists = {}
    for corner, name in CORNERS.items():
        files = found.get(name)
        if not files:
            raise BenchError(f"the flow gives no {name}")
        missing = [path for path in files if not Path(path).is_file()]
        if missing:
            raise BenchError(f"{name} names missing files: {', '.join(missing)}")
        lists[corner] = files
    return lists


def read(path):
    return path.read_text() if path.is_file() else None


def timing(folder, corner, files, netlist="6_final.v", parasitics="6_final.spef", log=None):
    """OpenSTA on a netlist of the flow, with its extracted parasitics where given, and one corner's libraries"""
    results = folder / "results" / STAGE
    for name in filter(None, (netlist, parasitics)):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")
    environment = os.environ | {"TIMING_CORNER": corner, "TIMING_LIBRARIES": " ".join(files),
                                "TIMING_NETLIST": str(results / netlist),
                                "TIMING_SPEF": str(results / parasitics) if parasitics else "",
                                "TIMING_SDC": str(SDC)}
    return run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING)], folder, log or f"timing_{corner}.log", 900,
               environment)


def synthesis_constrained(folder):
    """Endpoints of the synthesised netlist that the committed constraints leave untimed, at the slow corner"""
    text = timing(folder, "slow", libraries(folder)["slow"], netlist="1_2_yosys.v", parasitics=None,
                  log="timing_synthesis.log")
    return timing_results(text, "slow")["unconstrained"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/flow/bench)")
    parser.add_argument("--reuse", action="store_true", help="time the flow results already in the run folder")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"tools missing: {', '.join(missing)}")

        # start from source unless told otherwise
        if args.reuse:
            print(f"# flow results of {folder} reused", flush=True)
        else:
            for name in WORK:
                shutil.rmtree(folder / name, ignore_errors=True)
            print(f"# stock flow on {CORES} cores, synthesis to routing and extraction", flush=True)
            make(folder, ["synth"], "synthesis.log", 1800)

            # A layout placed and repaired against constraints that leave registers untimed is of no
            # use, so the flow stops here and the routing and slack figures are left unprinted.
            untimed = synthesis_constrained(folder)
            if untimed:
                for name in untimed:
                    print(f"# unconstrained after synthesis: {name}")
                print(f"# flow stopped after synthesis: {len(untimed)} endpoints that no clock reaches, "
                      f"so unconstrained_endpoints is the synthesised netlist's and no routed figure follows",
                      flush=True)
                print(f"unconstrained_endpoints = {len(untimed)}", flush=True)
                return 0
            make(folder, [], "flow.log", 5400)
        violations = route_violations(read(folder / "reports" / STAGE / "5_route_drc.rpt"),
                                      read(folder / "logs" / STAGE / "5_2_route.log"))
        print(f"# detailed router: {violations} violations", flush=True)

        corners = {}
        for corner, files in libraries(folder).items():
            text = timing(folder, corner, files)
            timed, crossed = timing_results(text, corner), crossings(text, CLOCKED_OUTPUTS)
            for name in timed["unconstrained"]:
                print(f"# unconstrained at {corner}: {name}")
            for name in crossed["unsynchronised"]:
                print(f"# crossing without a named synchroniser at {corner}: {name}")
            print(f"# {corner}: setup {timed['setup_slack_ps']:.1f} ps, hold {timed['hold_slack_ps']:.1f} ps, "
                  f"{crossed['crossing_endpoints']} crossing endpoints", flush=True)
            corners[corner] = (timed, crossed)
        found = figures(violations, corners)
    except (BenchError, FlowReportError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr, flush=True)
        return 1

    children = os.times()
    print(f"# wall {time.time() - started:.0f} s, CPU {children.children_user + children.children_system:.0f} s")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
