"""Spine and replica testbench"""

import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench.common import Context, SimulationError
else:
    from .common import Context, SimulationError

SUPPLIES = {"v095": 0.95, "v100": 1.00, "v105": 1.05}
GRID_TAPS = (0, 7, 15)
GRID_TRIMS = (0, 32, 63)
TAPS = range(16)
TRIMS = range(64)

# The launch flop toggles on two clock edges this far apart, so each run
# times one rising and one falling launch.
PERIOD = 150e-12
EDGE = 10e-12
START = 10e-12

# longest stage delay over the corners, for the end of each run
STAGE_MAX = 16e-12
MAX_STEP = "1p"
JOBS = 2
RUNS_A_DECK = 8

# setup search: flops a run for each data edge, runs, and the first bracket
SETUP_FLOPS = 8
SETUP_RUNS = 3
SETUP_BRACKET = (-40e-12, 20e-12)
SETUP_TOLERANCE = 0.25e-12

SPINE_DRIVE = ["xsource vss vdd source source_b INVx1_ASAP7_75t_L",
               "cw_source_b source_b vss 0.15f",
               "xswitch vss vdd source_b vdd in NAND2x1_ASAP7_75t_L",
               "cw_in in vss 0.15f",
               "xspine in clk vdd vss spine"]


# measurement arithmetic

def edge_delay(start, end):
    """end - start for one pair of crossing times; both must be finite and end later"""
    if start is None or end is None or not (math.isfinite(start) and math.isfinite(end)):
        raise SimulationError(f"edge times {start} and {end} are not both finite")
    if end <= start:
        raise SimulationError(f"edge at {end:.4g} s is not after its cause at {start:.4g} s")
    return end - start


def worst_delay(rising, falling):
    """The larger of two edge delays, each a (start, end) pair"""
    return max(edge_delay(*rising), edge_delay(*falling))


def largest_step(delays):
    """Largest rise of delay between adjacent codes; the delays must rise with the code"""
    values = [float(value) for value in delays]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise SimulationError("a step needs two or more finite delays")
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    if min(steps) <= 0:
        code = steps.index(min(steps))
        raise SimulationError(f"delay falls from code {code} to {code + 1}, so the codes are not monotonic")
    return max(steps)


def span(delays):
    """Last delay minus the first, which must be positive"""
    values = [float(value) for value in delays]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise SimulationError("a span needs two or more finite delays")
    if values[-1] <= values[0]:
        raise SimulationError("the last code is not slower than the first")
    return values[-1] - values[0]


def setup_bracket(lead_times, captured):
    """The bracket (fails, passes) of data-before-clock times around the setup time.

    lead_times are how long data settled before the clock, captured says whether
    each capture was right. Every failing lead must lie below every passing one."""
    pairs = sorted(zip((float(lead) for lead in lead_times), captured))
    if not pairs or not all(math.isfinite(lead) for lead, _ in pairs):
        raise SimulationError("no finite lead times to judge")
    fails = [lead for lead, good in pairs if not good]
    passes = [lead for lead, good in pairs if good]
    if not fails or not passes:
        raise SimulationError("the leads do not bracket the setup time: " +
                              ("every capture failed" if not passes else "every capture passed"))
    if max(fails) > min(passes):
        raise SimulationError(f"a capture fails at {max(fails):.4g} s lead after one passes at {min(passes):.4g} s")
    return max(fails), min(passes)


# decks

def _volts(ctx, scale):
    return ctx.vdd * scale


def _stop(tap, trim_code):
    stages = 12 + 2 * tap
    return START + 0.15e-9 + PERIOD + (stages + 4) * STAGE_MAX + 3e-12 * trim_code / 4


def _replica_deck(points):
    """One run per (supply scale, tap, trim) point, looped in one deck"""
    lines = ["vsupply vdd 0 {vdd}", "vss vss 0 0",
             f"vclock source vss pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    lines += SPINE_DRIVE
    lines += [f"vtap{bit} tap{bit} vss 0" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} vss 0" for bit in range(6)]
    lines += ["vclear clear vss 0",
              "xreplica clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 clear err vdd vss replica",
              "",
              "* the controller's synchroniser as the error output's load",
              "xsync vss vdd err sync INVx1_ASAP7_75t_R",
              "cw_sync sync vss 0.15f",
              "",
              "* start with the launch flop low, the chain settled behind it",
              ".ic v(xreplica.launch)=0",
              ".options method=trap klu",
              ".control"]
    for index, (supply, tap, trim, volts) in enumerate(points):
        half = volts / 2
        lines += [f"alter vsupply dc={volts}",
                  f"alter @vclock[pulse] = [ 0 {volts} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD} ]"]
        lines += [f"alter vtap{bit} dc={volts if (tap >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"alter vtrim{bit} dc={volts if (trim >> bit) & 1 else 0}" for bit in range(6)]
        lines += [f"tran {MAX_STEP} {_stop(tap, trim)} 0 {MAX_STEP}"]
        probes = [("in_rise", "in", "rise", 1), ("in_fall", "in", "fall", 1),
                  ("clk_rise", "clk", "rise", 1), ("clk_fall", "clk", "fall", 1), ("clk_next", "clk", "rise", 2),
                  ("q_rise", "xreplica.launch", "rise", 1), ("q_fall", "xreplica.launch", "fall", 1),
                  ("d_fall", "xreplica.tapped", "fall", 1), ("d_rise", "xreplica.tapped", "rise", 1)]
        lines += [f"meas tran {name}_{index} when v({node})={half} {edge}={count}" for name, node, edge, count in probes]
    lines.append(".endc")
    return "\n".join(lines)


def _replica_points(ctx, points, stage):
    """Edge times of each point, several decks at once"""
    groups = [points[start:start + RUNS_A_DECK] for start in range(0, len(points), RUNS_A_DECK)]
    names = ["in_rise", "in_fall", "clk_rise", "clk_fall", "clk_next", "q_rise", "q_fall", "d_fall", "d_rise"]

    def one(item):
        number, group = item
        tag = f"replica_{stage}{number}"
        text = ctx.simulate(tag, _replica_deck(group))
        wanted = [f"{name}_{index}" for index in range(len(group)) for name in names]
        values = ctx.measures(text, wanted)
        return [{name: values[f"{name}_{index}"] for name in names} for index in range(len(group))]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, enumerate(groups)))
    return {point[:3]: times for group, found in zip(groups, results) for point, times in zip(group, found)}


def _figures_of(times):
    """Spine delay, clock-to-q and path delay of one run, in ps"""
    return {
        "spine": 1e12 * worst_delay((times["in_rise"], times["clk_rise"]), (times["in_fall"], times["clk_fall"])),
        "clk_q": 1e12 * worst_delay((times["clk_rise"], times["q_rise"]), (times["clk_next"], times["q_fall"])),
        "path": 1e12 * worst_delay((times["q_rise"], times["d_fall"]), (times["q_fall"], times["d_rise"])),
    }


def _setup_deck(ctx, volts, leads):
    """Flops clocked by the spine, each with its data edge a lead time before the clock edge.

    leads holds (lead, rising) pairs, with the lead taken at the data source from the
    clock's crossing found by the first run."""
    half = volts / 2
    lines = ["vsupply vdd 0 {vdd}", "vss vss 0 0",
             f"vclock source vss pulse(0 {volts} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    lines += SPINE_DRIVE
    clock_at = leads["clock_at"]
    for index, (lead, rising) in enumerate(leads["points"]):
        edge = clock_at - lead - 5e-12
        low, high = (0, volts) if rising else (volts, 0)
        # the source is inverted by the kit cell that gives the data its edge
        lines += [f"vdata{index} data_source{index} vss pwl(0 {high} {edge} {high} {edge + EDGE} {low})",
                  f"xdata{index} vss vdd data_source{index} d{index} INVx1_ASAP7_75t_L",
                  f"cw_d{index} d{index} vss 0.15f",
                  f"xflop{index} d{index} clk vss vdd q{index} vdd vss replica_flop",
                  f".ic v(q{index})={0 if rising else volts}"]
    lines += [".options method=trap klu", ".control",
              f"alter vsupply dc={volts}",
              f"tran {MAX_STEP} {clock_at + 80e-12} 0 {MAX_STEP}",
              f"meas tran clock_edge when v(clk)={half} rise=1"]
    for index, (lead, rising) in enumerate(leads["points"]):
        lines += [f"meas tran data_edge{index} when v(d{index})={half} {'rise' if rising else 'fall'}=1",
                  f"meas tran q_end{index} find v(q{index}) at={clock_at + 75e-12}"]
    lines.append(".endc")
    return "\n".join(lines)


def measure_setup(ctx, scale, clock_at):
    """Setup time at one supply: data-before-clock at which the capture just fails, the larger of both edges"""
    volts = _volts(ctx, scale)
    results = {}
    for rising in (True, False):
        low, high = SETUP_BRACKET
        for run in range(SETUP_RUNS):
            spread = [low + (high - low) * (index + 1) / (SETUP_FLOPS + 1) for index in range(SETUP_FLOPS)]
            if run == 0:
                spread = [low] + spread + [high]
            points = [(-lead, rising) for lead in spread]
            tag = f"replica_setup_{'rise' if rising else 'fall'}_{int(round(scale * 100)):03d}_{run}"
            text = ctx.simulate(tag, _setup_deck(ctx, volts, {"clock_at": clock_at, "points": points}))
            names = ["clock_edge"] + [f"data_edge{index}" for index in range(len(points))] + \
                    [f"q_end{index}" for index in range(len(points))]
            values = ctx.measures(text, names)
            leads = [values["clock_edge"] - values[f"data_edge{index}"] for index in range(len(points))]
            captured = [(values[f"q_end{index}"] > volts / 2) == rising for index in range(len(points))]
            fails, passes = setup_bracket(leads, captured)

            # move the next run's spread to the source times around the bracket
            source = dict(zip(leads, spread))
            low, high = sorted((source[fails], source[passes]))
            if passes - fails <= SETUP_TOLERANCE:
                break
        if passes - fails > SETUP_TOLERANCE:
            raise SimulationError(f"setup search ended with a bracket of {1e12 * (passes - fails):.2f} ps")
        results[rising] = passes
    return 1e12 * max(results.values())


def measure(ctx):
    mark = len(ctx.cpu)
    figures = {}

    # path grid at every supply, with the spine and the launch flop
    print(f"replica {ctx.corner}: path grid at taps {GRID_TAPS}, trims {GRID_TRIMS}, three supplies", flush=True)
    points = [(name, tap, trim, _volts(ctx, scale)) for name, scale in SUPPLIES.items()
              for tap in GRID_TAPS for trim in GRID_TRIMS]
    grid = _replica_points(ctx, points, "grid")
    for name in SUPPLIES:
        runs = [_figures_of(grid[(name, tap, trim)]) for tap in GRID_TAPS for trim in GRID_TRIMS]
        figures[f"spine_delay_ps_{name}"] = max(run["spine"] for run in runs)
        figures[f"clk_q_ps_{name}"] = max(run["clk_q"] for run in runs)
        for tap in GRID_TAPS:
            for trim in GRID_TRIMS:
                figures[f"path_ps_tap{tap}_trim{trim}_{name}"] = _figures_of(grid[(name, tap, trim)])["path"]

    # every trim code at tap 0 and every tap at trim 0, nominal supply
    print(f"replica {ctx.corner}: 64 trim codes at tap 0 and 16 taps at trim 0", flush=True)
    volts = _volts(ctx, 1.0)
    sweep = [("v100", 0, trim, volts) for trim in TRIMS if trim not in GRID_TRIMS]
    sweep += [("v100", tap, 0, volts) for tap in TAPS if tap not in GRID_TAPS]
    found = dict(grid)
    found.update(_replica_points(ctx, sweep, "sweep"))
    trims = [_figures_of(found[("v100", 0, trim)])["path"] for trim in TRIMS]
    taps = [_figures_of(found[("v100", tap, 0)])["path"] for tap in TAPS]
    figures["trim_step_max_ps"] = largest_step(trims)
    figures["trim_span_ps"] = span(trims)
    figures["tap_step_ps"] = largest_step(taps)
    figures["trim_span_over_tap_step"] = figures["trim_span_ps"] / figures["tap_step_ps"]
    print(f"# trim delays (ps): {' '.join(f'{value:.2f}' for value in trims)}", flush=True)
    print(f"# tap delays (ps): {' '.join(f'{value:.2f}' for value in taps)}", flush=True)

    # setup at every supply, the clock edge placed from the grid run
    print(f"replica {ctx.corner}: setup search at three supplies", flush=True)
    for name, scale in SUPPLIES.items():
        figures[f"setup_ps_{name}"] = measure_setup(ctx, scale, grid[(name, 0, 0)]["clk_rise"])

    figures["replica_cpu_s"] = ctx.cpu_since(mark, "replica_")
    print(f"replica {ctx.corner}: {figures['replica_cpu_s']:.0f} s of ngspice CPU", flush=True)
    return figures


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(tempfile.gettempdir()) / "pllbench" / f"replica_{corner}"
    for key, value in measure(Context.by_hand(corner, folder)).items():
        print(f"{key} = {value:.6g}")
