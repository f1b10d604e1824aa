"""Readers of the logic bench's simulator and synthesis logs"""

import re

CASE = re.compile(r"^case (\w+): (pass|FAIL|running)(?: \((\d+)(?: of (\d+))? checks\))?")
SUMMARY = re.compile(r"^summary: cases = (\d+), checks = (\d+), failures = (\d+)\s*$", re.M)
RESET = re.compile(r"^reset test: (\d+) outputs unknown after reset", re.M)
UNKNOWN = re.compile(r"^unknown output (\w+) at", re.M)
TABLE = re.compile(r"^table test: (\d+) of (\d+) table reads not zero after reset\s*$", re.M)
CELL = re.compile(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\S+)\s*$")
LATCH = re.compile(r"(\$_?DLATCH|\$dlatch|\$adlatch|^DHLx|^DLLx)", re.I)
MULTIPLE = re.compile(r"multiple conflicting drivers|driver-driver conflict", re.I)

# Cases that fail for a known fault of the design. They still run and print their failed checks, and
# a listed case that passes counts as a failure, so that the list is cut once the design is mended.
LISTED_MISSES = {}


class LogicBenchError(ValueError):
    pass


def bench_results(text, listed=()):
    """Cases, checks and failures of the Verilator bench, with the names of failed cases; the failures of
    listed cases are given apart as misses"""
    if not text:
        raise LogicBenchError("the Verilator bench printed nothing")
    started, finished, failed = [], {}, []
    failures_listed = 0
    failures_of = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.match(line)
        if not match:
            raise LogicBenchError(f"unreadable case line '{line}'")
        name, verdict, first, second = match.groups()
        if verdict == "running":
            started.append(name)
            continue
        if first is None:
            raise LogicBenchError(f"case line without its checks '{line}'")
        finished[name] = verdict
        if verdict == "FAIL":
            if second is None:
                raise LogicBenchError(f"failed case without its count '{line}'")
            failed.append(name)
            failures_listed += int(first)
            failures_of[name] = int(first)
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicBenchError("the Verilator bench printed no summary (crash or time-out)")
    cases, checks, failures = (int(value) for value in summaries[0])
    unfinished = [name for name in started if name not in finished]
    if unfinished:
        raise LogicBenchError(f"cases started and never finished: {', '.join(unfinished)}")
    if cases != len(finished) or failures != failures_listed:
        raise LogicBenchError(f"summary ({cases} cases, {failures} failures) disagrees with the case lines "
                              f"({len(finished)} cases, {failures_listed} failures)")
    if cases == 0 or checks == 0:
        raise LogicBenchError("the Verilator bench ran no check")

    # set the listed misses apart
    absent = [name for name in listed if name not in finished]
    if absent:
        raise LogicBenchError(f"listed misses that never ran: {', '.join(absent)}")
    misses = [name for name in failed if name in listed]
    mended = [name for name in listed if finished[name] == "pass"]
    failures += len(mended) - sum(failures_of[name] for name in misses)
    failed = [name for name in failed if name not in listed] + mended
    return {"cases": cases, "checks": checks, "failures": failures, "failed": failed, "misses": misses,
            "mended": mended}


def reset_unknowns(text):
    """Outputs that the Icarus reset test found unknown after reset"""
    found = RESET.findall(text or "")
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no result (crash or time-out)")
    count = int(found[0])
    named = set(UNKNOWN.findall(text))
    if len(named) != count:
        raise LogicBenchError(f"reset test counts {count} unknown outputs but names {len(named)}")
    return count


def reset_table(text):
    """Table reads that the Icarus reset test found not zero between reset and the first stored band"""
    found = TABLE.findall(text or "")
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no table result (crash or time-out)")
    nonzero, reads = (int(value) for value in found[0])
    if reads == 0:
        raise LogicBenchError("the reset test read no table entry before the first stored band")
    if nonzero > reads:
        raise LogicBenchError(f"the reset test counts {nonzero} table reads not zero of {reads}")
    return nonzero


def synthesis_faults(text):
    """Latches in the mapped netlist and multiple-driver warnings in a Yosys log"""
    if not text or "Printing statistics" not in text:
        raise LogicBenchError("Yosys printed no statistics (synthesis did not finish)")
    last = text.rsplit("Printing statistics", 1)[1]
    if "ASAP7" not in last:
        raise LogicBenchError("the last statistics hold no ASAP7 cell (netlist not mapped)")
    latches = 0
    for line in last.splitlines():
        match = CELL.match(line)
        if match and LATCH.search(match.group(2)):
            latches += int(match.group(1))
    # every net once, though each check pass repeats the warning
    multiple = {line.strip() for line in text.splitlines() if MULTIPLE.search(line)}
    return {"latches": latches, "multiple_drivers": len(multiple)}
