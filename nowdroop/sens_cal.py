"""sens_cal in Verilator against a replica error table"""

import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from .controller import PACKAGE, constants

ROOT = Path(__file__).resolve().parents[1]
MODULE = ROOT / "rtl" / "sens_cal.sv"
HARNESS = ROOT / "benches" / "spine" / "sens_cal_bench.cpp"
EXECUTABLE = "sens_cal_bench"
KEYS = ("code", "phase", "done", "fail", "bound", "moved", "cycles", "crossings")
WARM_KEYS = KEYS + ("placed", "restored")

# A walk from code 0 to code 15 ends after about 1.7 million cycles, and the phase mode's walk adds
# just under 2 million on its bound of rounds.
CYCLE_LIMIT = 4_000_000


class HarnessError(RuntimeError):
    pass


def run_tool(command, folder, log):
    started = time.time()
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise HarnessError(f"cannot run {command[0]}: {error}") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise HarnessError(f"{Path(command[0]).name} exited with {result.returncode}:\n{tail}")
    return result.stdout, time.time() - started


def write_constants(folder):
    """The package's constants as name = value lines, as the harness reads them"""
    lines = []
    for name, value in constants(PACKAGE).items():
        entries = value if isinstance(value, list) else [value]
        names = [f"{name}_{index}" for index in range(len(entries))] if isinstance(value, list) else [name]
        lines += [f"{key} = {entry}" for key, entry in zip(names, entries)]
    path = folder / "controller_constants.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def build(folder):
    """Build the harness into folder/verilator and return the executable"""
    if shutil.which("verilator") is None:
        raise HarnessError("verilator is not on the PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_constants(folder)

    # compile at -O1, which costs a quarter less CPU than -O2 and still runs a calibration in half a second
    command = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "-Wno-UNUSEDPARAM",
               "--top-module", "sens_cal", "--Mdir", str(folder / "verilator"), "-CFLAGS", "-O1 -std=c++17",
               "-o", EXECUTABLE, str(PACKAGE), str(MODULE), str(HARNESS)]
    _, seconds = run_tool(command, folder, "sens_cal_build.log")
    print(f"# sens_cal harness built in {seconds:.1f} s", flush=True)
    executable = folder / "verilator" / EXECUTABLE
    if not executable.exists():
        raise HarnessError(f"{executable} was not built")
    return executable


def parse(text, keys=KEYS):
    """The harness's result lines as integers"""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if not match or match.group(1) not in keys:
            raise HarnessError(f"unparsed harness line '{line}'")
        found[match.group(1)] = int(match.group(2))
    missing = [key for key in keys if key not in found]
    if missing:
        raise HarnessError(f"harness printed no {', '.join(missing)}")
    return found


def write_table(table, folder, name, phase_mode):
    """The error table as the harness reads it, after a check of its shape"""
    package = constants(PACKAGE)
    table = np.asarray(table, dtype=bool)
    shape = (package["SensCodes"] + 1, 2 ** package["TrimBits"])
    if phase_mode:
        shape = (2 ** package["PhaseBits"],) + shape
    if table.shape != shape:
        raise HarnessError(f"error table is {table.shape}, not {shape}")
    path = Path(folder) / f"{name}.table"
    rows = table.reshape(-1, shape[-1])
    path.write_text("\n".join("".join("1" if bit else "0" for bit in row) for row in rows) + "\n")
    return path


def run(executable, table, folder, name, limit=CYCLE_LIMIT, phase_mode=False):
    """Run sens_cal from code 0 and phase 0 on table, True where the replica errs: [code][trim] with the
    phase mode off, [phase][code][trim] with it on"""
    folder = Path(folder).resolve()
    path = write_table(table, folder, name, phase_mode)
    command = [str(Path(executable).resolve()), str(path), str(write_constants(folder)), str(int(limit)),
               "1" if phase_mode else "0"]
    text, _ = run_tool(command, folder, f"{name}.log")
    return parse(text)


def check_pair(pair, what):
    package = constants(PACKAGE)
    ranges = (2 ** package["PhaseBits"], package["SensCodes"] + 1)
    if (len(pair) != 2 or any(not isinstance(value, (int, np.integer)) for value in pair)
            or not all(0 <= value < top for value, top in zip(pair, ranges))):
        raise HarnessError(f"{what} pair {pair} is not (phase, code) within the controller's codes")
    return [str(int(value)) for value in pair]


def warm(executable, table, folder, name, earlier, stored, relock, limit=CYCLE_LIMIT):
    """A warm restart in the phase mode on a [phase][code][trim] table. sens_cal is first placed on
    the pair earlier by a restore with calibration disabled. Then a new N arrives with stored as its
    seed and calibration enabled, and active rises relock cycles later. Pairs are (phase, code), and
    cycles and restored count from the new N to cal_done and to the stored pair."""
    if isinstance(relock, bool) or not isinstance(relock, (int, np.integer)) or relock < 0:
        raise HarnessError(f"relock of {relock!r} cycles")
    pairs = check_pair(earlier, "earlier") + check_pair(stored, "stored")
    folder = Path(folder).resolve()
    path = write_table(table, folder, name, True)
    command = [str(Path(executable).resolve()), str(path), str(write_constants(folder)), str(int(limit)), "1",
               *pairs, str(int(relock))]
    text, _ = run_tool(command, folder, f"{name}.log")
    return parse(text, WARM_KEYS)
