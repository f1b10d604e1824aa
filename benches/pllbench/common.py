"""Corner context and ngspice runs for the command benches"""

import fcntl
import os
import re
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "pll.limits.toml"

# ngspice prints these when a run is worthless, whatever its exit code
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|undefined parameter|unable to open")

# a measure that found no crossing, which a bench may judge itself
FAILED_MEASURE = re.compile(r"(?im)^\s*error: measure\b.*$")

VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


# Element letters by the number of nodes that lead their line. M, N, Q, J and X lines carry their
# nodes up to the model or subcircuit name, and E and G lines carry two more as control nodes
# unless an expression follows the first two.
NODE_COUNTS = {"R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "B": 2, "D": 2, "F": 2, "H": 2, "W": 2, "S": 4, "T": 4}
NAMED_MODEL = "MNQJX"
CONTROLLED = "EG"
SOURCE_FORMS = ("value", "vol", "cur", "poly", "table", "laplace", "freq")


def deck_fields(line):
    """Fields of one element line, a {...}, (...) or '...' group kept whole with any spaces inside"""
    fields, current, depth, quoted = [], "", 0, False
    for character in line:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "{(":
            depth += 1
        elif not quoted and character in "})":
            depth = max(0, depth - 1)
        if character.isspace() and depth == 0 and not quoted:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    return fields + [current] if current else fields


def node_fields(fields):
    """The fields of an element line that stand where ngspice reads a node"""
    kind = fields[0][0].upper()
    if kind in NODE_COUNTS:
        return fields[1:1 + NODE_COUNTS[kind]]
    if kind in CONTROLLED:
        third = fields[3].lower() if len(fields) > 3 else ""
        return fields[1:3] if third.startswith(SOURCE_FORMS) or "=" in third else fields[1:5]
    if kind in NAMED_MODEL:
        end = next((index for index, field in enumerate(fields) if index > 0 and
                    ("=" in field or field.lower() == "params:")), len(fields))
        if end < len(fields) and fields[end] == "=":
            end -= 1
        return fields[1:end - 1]
    return []


def check_nodes(name, body):
    """Refuse a deck with a {...} parameter where a node belongs.

    ngspice reads '{vdd}' in a node's place as a new net of that name and says nothing, so a source
    or gate written that way floats."""
    text = re.sub(r"\n\s*\+", " ", body)
    control = False
    for line in text.splitlines():
        line = re.split(r"(?:^|\s)[$;]", line, maxsplit=1)[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        if control or not line or line[0] in ".*":
            continue
        stray = [field for field in node_fields(deck_fields(line)) if "{" in field or "}" in field]
        if stray:
            raise SimulationError(f"{name}: '{stray[0]}' stands where a node belongs in '{line}'")


# Subcircuits generated from the cell netlist (the merged and split modulators), by name, each with
# the function that writes it and gives its .include line. tied.py fills the table when it is
# imported, which every bench module that names such a cell does.
GENERATED = {}


class Context:
    """One corner of one bench run: header, cell netlist, parameters and a run folder"""

    def __init__(self, corner, vdd, temp, params, header, netlist, folder):
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.params = {key: float(value) for key, value in params.items()}
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.dir = Path(folder).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.environment = dict(os.environ)
        self.cpu = []

        # the rank of the bench's runs in the queue for a free core
        self.rank = LAST_RANK

    @classmethod
    def from_signoff(cls):
        """The corner that signoff hands to a command bench"""
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        params = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("res_scale", "cap_scale", "wire_scale")}
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"], params,
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])

    @classmethod
    def by_hand(cls, corner, folder, temp=None, vdd=None, params=None):
        """A corner of the locked limits, with the project's own subcircuits, for work outside signoff.

        temp, vdd and params (any of res_scale, cap_scale and wire_scale) replace the corner's own."""
        table = tomllib.loads(LIMITS.read_text())
        entry = next((item for item in table["corner"] if item["name"] == corner), None)
        if entry is None:
            raise SimulationError(f"no corner {corner} in {LIMITS.name}")
        entry = dict(entry, params=_params_override(entry["params"], params or {}))
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        vdd = entry["vdd"] if vdd is None else vdd
        temp = entry["temp"] if temp is None else temp
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm", ".option seed=1",
                 f".temp {temp}", f".param vdd={vdd}"]
        lines += [f".param {key}={value}" for key, value in entry["params"].items()]
        (folder / "header.spice").write_text("\n".join(lines) + "\n")
        (folder / "cells.spice").write_text(_own_cells(pdk))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                           f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        context = cls(corner, vdd, temp, entry["params"], folder / "header.spice", folder / "cells.spice", folder)
        context.environment["SPICE_USERINIT_DIR"] = str(folder)
        return context

    def param(self, name):
        return self.params[name]

    def simulate(self, name, body, timeout=3600, measures_may_fail=False):
        """Run one deck; returns the log text. Any ngspice error raises SimulationError, but for a failed
        measure where measures_may_fail is set, which the caller must then judge"""
        deck = self.dir / f"{name}.sp"
        log = self.dir / f"{name}.log"
        check_nodes(name, body)
        kit = self._kit_loads(name, body) + self._merged_loads(body)
        deck.write_text(f"{name}\n.include {self.header}\n.include {self.netlist}\n{kit}{body.strip()}\n.end\n")
        with Slot(SLOT_FOLDER, slot_count(), rank=self.rank):
            returncode, cpu = _run_ngspice(deck.name, log, self.dir, self.environment, timeout, name)
        self.cpu.append((name, cpu))
        print(f"# ngspice {name}: {cpu:.1f} s CPU", flush=True)
        text = log.read_text(errors="replace")
        checked = FAILED_MEASURE.sub("", text) if measures_may_fail else text
        if returncode != 0 or FATAL.search(checked):
            found = FATAL.search(checked)
            reason = found.group(0).strip() if found else f"exit code {returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
        return text

    def cpu_since(self, mark, prefix=""):
        """CPU seconds of the runs recorded after mark whose deck names start with prefix"""
        return sum(cpu for name, cpu in self.cpu[mark:] if name.startswith(prefix))

    def cpu_lines(self, bench):
        """Comment lines for a bench's log: its whole ngspice CPU and run count, then each deck family's"""
        return cpu_lines(bench, self.corner, self.cpu)

    def _merged_loads(self, body):
        """An .include line for each generated subcircuit that the deck calls, written from this run's cell netlist"""
        lines = [include(self) + "\n" for name, include in GENERATED.items() if re.search(rf"(?m)\b{name}\s*$", body)]
        return "".join(lines)

    def _kit_loads(self, name, body):
        """Kit cells that the deck uses as sources or loads and the cell netlist lacks"""
        text = body + "".join(Path(path).read_text() for path in re.findall(r"(?im)^\.include\s+(\S+)", body))
        defined = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text())}
        wanted = sorted({cell for cell in KIT_NAME.findall(text) if cell.lower() not in defined})
        if not wanted:
            return ""
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        path = self.dir / f"{name}.kit.spice"
        path.write_text("\n".join(_kit_cell(pdk, cell) for cell in wanted) + "\n")
        return f".include {path}\n"

    def measures(self, text, names):
        """The values that .meas or print gave for each name; a missing or failed one raises"""
        found = {key.lower(): float(value) for key, value in VALUE.findall(text)}
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise SimulationError(f"no value printed for {', '.join(missing)}")
        return {name: found[name.lower()] for name in names}

    def table(self, file, names):
        """Columns written by wrdata: one time column, then a (time, value) pair per vector"""
        path = self.dir / file
        if not path.exists():
            raise SimulationError(f"{file} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * len(names) or len(data) < 2:
            raise SimulationError(f"{file} holds {data.shape[1]} columns, not {2 * len(names)}")
        # ngspice can write a breakpoint twice; keep the later point of a repeated time
        keep = np.append(np.diff(data[:, 0]) > 0, True)
        data = data[keep]
        columns = {"time": data[:, 0]}
        columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
        return columns


# a deck's family is its first word and a second word that is not a number or a label
FAMILY = re.compile(r"[A-Za-z]+(?:_[A-Za-z]{2,}(?![A-Za-z]))?")


def deck_family(name):
    """ring_tune3 and ring_tune4 are ring_tune, sensitivity_3p0_code0 is sensitivity"""
    found = FAMILY.match(name)
    if not found:
        raise SimulationError(f"deck name '{name}' does not start with a word")
    return found.group(0)


def cpu_lines(bench, corner, runs):
    """The whole ngspice CPU of a bench's runs, then each deck family's, largest first"""
    families = {}
    for name, cpu in runs:
        count, total = families.get(deck_family(name), (0, 0.0))
        families[deck_family(name)] = (count + 1, total + cpu)
    total = sum(cpu for _, cpu in runs)
    lines = [f"# bench {bench} at {corner}: {total:.0f} s of ngspice CPU in {len(runs)} runs"]
    for family, (count, cpu) in sorted(families.items(), key=lambda item: (-item[1][1], item[0])):
        lines.append(f"# bench {bench} at {corner}: {family} {cpu:.0f} s in {count} runs")
    return lines


def slew_cycles(package=None):
    """SlewCycles of the controller's package: reference cycles that slew is held after a code step"""
    from nowdroop.controller import PACKAGE, ConstantsError, constants
    try:
        value = constants(package or PACKAGE).get("SlewCycles")
    except ConstantsError as error:
        raise SimulationError(f"controller package: {error}") from None
    if not isinstance(value, int) or value < 1:
        raise SimulationError(f"the controller package gives SlewCycles as {value}, not a positive count")
    return value


# signoff starts every corner's benches together, and each bench starts several runs, so
# without a limit about three runs share each core. That stretched each run's own CPU by up
# to 1.7 times (settling run at tt: 682 s in CI against 411 s on a machine with 10 runs), so
# every bench of one project tree takes a slot, one a core, before it starts ngspice.
#
# Slots go to the runs that asked first, a bench of a lower rank before any other. With slots
# taken by whichever bench polled first, the loop bench's short lock-fit runs waited behind the
# block bench's many, so its two long runs started 20 minutes into a CI run and ended it.
SLOT_FOLDER = ROOT / "build" / "ngspice_slots"
SLOT_POLL = 0.25
RANKS = {"loop": 0, "blocks": 1}
LAST_RANK = 2


def slot_count():
    value = os.environ.get("NGSPICE_SLOTS") or str(os.cpu_count() or 1)
    if not value.isdigit() or int(value) < 1:
        raise SimulationError(f"NGSPICE_SLOTS is '{value}', not a positive count")
    return int(value)


def _params_override(params, override):
    """The corner's passive and wire scales with some replaced; an unknown name or a non-positive scale raises"""
    unknown = sorted(set(override) - set(params))
    if unknown:
        raise SimulationError(f"no corner parameter {', '.join(unknown)}")
    merged = dict(params)
    for name, value in override.items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise SimulationError(f"{name} is '{value}', not a number") from None
        if not (np.isfinite(value) and value > 0):
            raise SimulationError(f"{name} is {value}, not a positive scale")
        merged[name] = value
    return merged


class Slot:
    """One of count lock files in folder, held for one ngspice run; the kernel frees it if the bench dies.

    A run that asks for a slot leaves a ticket in the folder's queue, named by its rank and the time it
    asked, and only the count first tickets, by rank and then by time, may take a free slot."""

    def __init__(self, folder, count, poll=SLOT_POLL, rank=LAST_RANK):
        self.folder = Path(folder)
        self.count = count
        self.poll = poll
        self.rank = rank
        self.handle = None

    def __enter__(self):
        queue = self.folder / "queue"
        queue.mkdir(parents=True, exist_ok=True)
        ticket = f"{self.rank}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        (queue / ticket).touch()
        try:
            while True:
                if ticket in first_tickets(queue, self.count):
                    index = self._take()
                    if index is not None:
                        return index
                time.sleep(self.poll)
        finally:
            (queue / ticket).unlink(missing_ok=True)

    def _take(self):
        for index in range(self.count):
            handle = os.open(self.folder / f"slot{index}.lock", os.O_CREAT | os.O_RDWR)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            self.handle = handle
            return index
        return None

    def __exit__(self, *failure):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        os.close(self.handle)
        self.handle = None
        return False


def first_tickets(queue, count):
    """The count first tickets of live processes in queue, by rank and then by the time they were taken.

    A ticket whose process has died is removed, so that a killed bench holds no place."""
    tickets = []
    for name in os.listdir(queue):
        parts = name.split("-")
        if len(parts) != 4 or not all(part.isdigit() for part in parts):
            continue
        if not _alive(int(parts[2])):
            (Path(queue) / name).unlink(missing_ok=True)
            continue
        tickets.append((int(parts[0]), int(parts[1]), name))
    return [name for _, _, name in sorted(tickets)[:count]]


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _run_ngspice(deck, log, folder, environment, timeout, name):
    """ngspice in batch mode with its output in log; returns the exit code and the run's own CPU seconds"""
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise SimulationError(f"{name}: ngspice had not finished after {timeout} s")
            time.sleep(0.1)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


KIT_NAME = re.compile(r"(?i)\b(\w+_ASAP7_75t_(?:SL|L|R))\b")


def _kit_text(pdk, name):
    """The kit's schematic netlist of the cell's library. Its extracted netlist has 0.03 ohm
    resistors on femtofarad nodes, which stalled the loop decks with 'timestep too small'."""
    flavour = name.rsplit("_", 1)[1].upper()
    return Path(pdk, "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.cdl").read_text()


def _extracted_ports(pdk, name):
    """Port order of the kit's extracted netlist, which every bench here uses (VSS VDD A Y for an inverter)"""
    flavour = name.rsplit("_", 1)[1].upper()
    text = Path(pdk, "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.sp").read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)", text)
    if not found:
        raise SimulationError(f"the kit has no cell {name}")
    return found.group(1).split()


def _own_cells(pdk):
    """Every subcircuit of spice/, with any kit cell it calls copied in from the kit's schematic netlist"""
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")) if path.name != "pll.sp")
    for name in sorted(set(KIT_NAME.findall(text))):
        text += "\n" + _kit_cell(pdk, name)
    return text + "\n"


def _kit_cell(pdk, name):
    """One kit cell from its schematic netlist, with devices as ngspice reads them and the extracted port order"""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", _kit_text(pdk, name))
    if not found:
        raise SimulationError(f"the kit has no schematic of {name}")
    ports = found.group(1).split()
    body = re.sub(r"(?im)^M(\w+)", r"NM\1", found.group(2))
    body = re.sub(r"(?i)\s+w=\S+", "", body)
    order = _extracted_ports(pdk, name)
    if sorted(port.lower() for port in order) != sorted(port.lower() for port in ports):
        raise SimulationError(f"{name}: schematic ports {ports} differ from extracted ports {order}")
    return f".subckt {name} {' '.join(order)}\n{body}.ends {name}\n"


class LineOutput:
    """A stream that writes whole lines only, so that the steps running side by side cannot
    splice their lines together (print writes its text and its newline as two calls)"""

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.local = threading.local()

    def write(self, text):
        pending = getattr(self.local, "text", "") + text
        *lines, self.local.text = pending.split("\n")
        if lines:
            with self.lock:
                self.stream.write("".join(line + "\n" for line in lines))
        return len(text)

    def flush(self):
        with self.lock:
            self.stream.flush()


# A step of more than a few picoseconds that lands on a switching gate can stall ngspice on these
# models, so decks whose gates switch only near known edges hold the step fine in a window around
# each edge and let it grow between. A sine on an isolated capacitor sets the step there through
# its own truncation error: a 12 ps sine gives about 1.6 ps steps and an 8 ps sine about 1.1 ps.
PACE_RAMP = 10e-12


def pace_windows(edges, lead, length, spans=()):
    """Windows from lead before each edge to length after it, with any further (start, stop) spans,
    overlapping ones merged, in time order"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not len(edges) or not np.all(np.isfinite(edges)):
        raise SimulationError("pacing needs at least one finite edge time")
    if not (lead >= 0 and length > 0):
        raise SimulationError(f"a pace window of {lead:g} s lead and {length:g} s length is empty")
    if any(not (np.isfinite(start) and np.isfinite(stop) and stop > start) for start, stop in spans):
        raise SimulationError("a pace span does not end after it starts")
    windows = []
    for start, stop in sorted([(max(0.0, edge - lead), edge + length) for edge in edges] + list(spans)):
        if windows and start <= windows[-1][1] + 2 * PACE_RAMP:
            windows[-1][1] = max(windows[-1][1], stop)
        else:
            windows.append([max(0.0, start), stop])
    return [tuple(window) for window in windows]


def pacing(windows, period):
    """Deck lines of a sine burst of the given period inside each window, on a node of its own.

    The node is connected to nothing else, so it changes no figure of the deck."""
    if not windows or period <= 0:
        raise SimulationError("pacing needs at least one window and a positive period")
    if any(stop - start <= PACE_RAMP for start, stop in windows):
        raise SimulationError(f"a pace window is no longer than its {PACE_RAMP * 1e12:g} ps ramp")
    points = ["0 1" if windows[0][0] <= 0 else "0 0"]
    for start, stop in windows:
        if start > 0:
            points.append(f"{start * 1e12:.3f}p 0 {(start + PACE_RAMP) * 1e12:.3f}p 1")
        points.append(f"{stop * 1e12:.3f}p 1 {(stop + PACE_RAMP) * 1e12:.3f}p 0")
    return [
        "* time-step pacing (not part of the circuit): a sine burst around each edge",
        f"vpace_gate pace_gate 0 pwl({' '.join(points)})",
        f"bpace pace 0 v = v(pace_gate) * sin(6.2831853 * time / {period * 1e12:.3f}p)",
        "cpace pace 0 1p",
    ]



def run_identity():
    """Commit, tree state and date of this run, for the record of a run by hand"""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return {"commit": commit, "tree": "with uncommitted changes" if dirty else "clean",
            "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}

# The OpenROAD flow buffers every output port of the synthesised controller with the platform's
# smallest buffer, BUFx2 (the xp cells are on the ASAP7 dont-use list), so a bench drives each
# switching control input through one, from the bench supply.
CONTROL_DRIVER = "BUFx2_ASAP7_75t_R"


def control_input(net, wave):
    """Lines that drive net as the controller's port buffer does, with wave at the buffer's input"""
    return [
        f"v{net}_port {net}_port vss {wave}",
        f"x{net}_port vss vdd_drive {net}_port {net} {CONTROL_DRIVER}",
        f"cw_{net} {net} vss 0.15f",
    ]
