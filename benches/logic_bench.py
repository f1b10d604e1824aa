#!/usr/bin/env python3
"""Logic command bench"""

import argparse
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]

from nowdroop.controller import ConstantsError, constants  # noqa: E402
from plant import parameters  # noqa: E402
from results import (LISTED_MISSES, LogicBenchError, bench_results, reset_table, reset_unknowns,  # noqa: E402
                     synthesis_faults)

RTL = ROOT / "rtl"
PACKAGE = RTL / "pll_ctrl_pkg.sv"
HERE = ROOT / "benches" / "logic"
KEYS = {"ref_hz", "gain_per_v", "icp_unit_a", "r_ohm", "c1_f", "c2_f", "cs_f", "vmid_v", "band_centre_hz"}
TABLE = re.compile(r"\blocalparam\s+(logic\s*\[\d+:0\]\s*\w+\s*\[\d+\]\s*=)")
TOOLS = ["verilator", "iverilog", "vvp", "yosys"]

# the stock ABC scripts end in buffering and sizing steps that abort on these libraries
ABC_SCRIPT = "strash\ndch\nmap -B 0.9\ntopo\n"


class BenchError(RuntimeError):
    pass


def sources():
    """The package first, then every module"""
    return [PACKAGE] + sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)


def run(command, folder, log, seconds):
    """One tool run with its log, stopped by a time-out"""
    started = time.time()
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {seconds} s") from error
    (folder / log).write_text(result.stdout)
    print(f"# {command[0]} took {time.time() - started:.1f} s of wall time, log in {log}", flush=True)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def write_parameters(folder):
    """Plant parameters and controller constants into the run folder, as the harness reads them"""
    values = parameters()
    if set(values) != KEYS:
        raise BenchError(f"plant parameters have keys {sorted(values)}, not {sorted(KEYS)}")
    if len(values["band_centre_hz"]) != 8:
        raise BenchError("band_centre_hz must hold 8 bands")
    (folder / "parameters.json").write_text(json.dumps(values, indent=2) + "\n")
    lines = []
    for name, value in values.items():
        if name == "band_centre_hz":
            lines += [f"{name}_{band} = {float(centre)!r}" for band, centre in enumerate(value)]
        else:
            lines.append(f"{name} = {float(value)!r}")
    (folder / "plant_parameters.txt").write_text("\n".join(lines) + "\n")
    lines = []
    for name, value in constants(PACKAGE).items():
        entries = value if isinstance(value, list) else [value]
        names = [f"{name}_{index}" for index in range(len(entries))] if isinstance(value, list) else [name]
        lines += [f"{key} = {entry}" for key, entry in zip(names, entries)]
    (folder / "controller_constants.txt").write_text("\n".join(lines) + "\n")
    print("# plant: " + ", ".join(f"{name} {values[name]:.4g}" for name in sorted(KEYS - {"band_centre_hz"})),
          flush=True)


def verilator_bench(folder):
    print("# Verilator closed-loop bench", flush=True)
    build = folder / "verilator"
    command = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-O2", "-Wall", "-Wno-UNUSEDPARAM",
               "--top-module", "pll_ctrl", "--Mdir", str(build), "-CFLAGS", "-O2 -std=c++17",
               "-o", "logic_bench"] + [str(path) for path in sources()] + [str(HERE / "bench.cpp")]
    run(command, folder, "verilator_build.log", 600)
    text = run([str(build / "logic_bench"), str(folder / "plant_parameters.txt"), str(folder / "controller_constants.txt")],
               folder, "verilator_run.log", 600)
    for line in text.splitlines():
        if line.startswith("case ") and not line.endswith("running") or line.startswith("  check failed"):
            print(line, flush=True)
    return bench_results(text, LISTED_MISSES)


def icarus_reset(folder):
    """Reset test in Icarus, which takes no unpacked array parameter, so its copy of the package
    holds the band table as a package variable with the same values"""
    print("# Icarus reset test", flush=True)
    text, count = TABLE.subn(r"\1", PACKAGE.read_text())
    if count == 0:
        raise BenchError(f"no table found in {PACKAGE.name}")
    package = folder / "pll_ctrl_pkg_icarus.sv"
    package.write_text(text)
    modules = [str(path) for path in sources()[1:]]
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(package)] + modules + [str(HERE / "reset_tb.sv")], folder,
        "icarus_build.log", 300)
    text = run(["vvp", "-n", "reset.vvp"], folder, "icarus_run.log", 300)
    for line in text.splitlines():
        if line.startswith(("unknown output", "reset test", "table read", "table test")):
            print(line, flush=True)
    return reset_unknowns(text), reset_table(text)


def yosys_synthesis(folder):
    print("# Yosys synthesis to ASAP7 cells (RVT, TT)", flush=True)
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BenchError("FLOW_HOME is not set, so the ASAP7 libraries cannot be found")
    library = Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"
    sequential = sorted(library.glob("asap7sc7p5t_SEQ_RVT_TT_nldm_*.lib"))
    combinational = sorted(path for path in library.glob("asap7sc7p5t_*_RVT_TT_nldm_*.lib.gz")
                           if "_SEQ_" not in path.name)
    if len(sequential) != 1 or len(combinational) != 4:
        raise BenchError(f"ASAP7 RVT TT libraries not found in {library}")

    # ABC reads plain Liberty only
    unpacked = []
    for path in combinational:
        target = folder / path.name.removesuffix(".gz")
        target.write_bytes(gzip.decompress(path.read_bytes()))
        unpacked.append(target)
    (folder / "abc.script").write_text(ABC_SCRIPT)

    files = " ".join(str(path) for path in sources())
    liberty = " ".join(f"-liberty {path}" for path in [sequential[0]] + unpacked)
    cells = "\n".join(f"read_liberty -lib {path}" for path in [sequential[0]] + unpacked)
    script = f"""{cells}
read_slang {files} --top pll_ctrl
hierarchy -check -top pll_ctrl
synth -top pll_ctrl -flatten
check
dfflibmap -liberty {sequential[0]}
abc -script abc.script {" ".join(f"-liberty {path}" for path in unpacked)} -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*
opt_clean
check
stat {liberty}
write_verilog -noattr pll_ctrl_asap7.v
"""
    (folder / "synth.ys").write_text(script)
    text = run(["yosys", "-l", "yosys.log", "-q", "synth.ys"], folder, "yosys_stdout.log", 600)
    text = (folder / "yosys.log").read_text()
    faults = synthesis_faults(text)
    area = re.findall(r"Chip area for module '\\pll_ctrl': ([\d.]+)", text)
    warnings = len(re.findall(r"(?m)^Warning:", text))
    print(f"# {faults['latches']} latches, {faults['multiple_drivers']} multiple-driver warnings, "
          f"{warnings} warnings in all"
          + (f", {float(area[-1]):.1f} um2 of cells" if area else ""), flush=True)
    return faults


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"tools missing: {', '.join(missing)}")
        write_parameters(folder)
        bench = verilator_bench(folder)
        unknowns, table_nonzero = icarus_reset(folder)
        synthesis = yosys_synthesis(folder)
    except (BenchError, LogicBenchError, ConstantsError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr, flush=True)
        return 1

    for name in bench["misses"]:
        print(f"# listed miss {name}: {LISTED_MISSES[name]}")
    for name in bench["mended"]:
        print(f"# listed miss {name} passes: take it off the list of misses")
    if bench["failed"]:
        print(f"# failed cases: {', '.join(bench['failed'])}")
    print(f"# {bench['cases']} cases, {bench['checks']} checks, {bench['failures']} failed, "
          f"{len(bench['misses'])} listed misses")
    children = os.times()
    print(f"# CPU {time.process_time() - started + children.children_user + children.children_system:.0f} s")
    print(f"failures = {bench['failures'] + table_nonzero + synthesis['latches'] + synthesis['multiple_drivers']}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
