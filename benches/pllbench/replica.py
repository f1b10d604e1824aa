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
TAP_NODES = tuple(12 + 2 * tap for tap in TAPS)
TRIM_BITS = 6

# Every run selects tap 15 and times every tap node on the way to it.
SELECTED_TAP = 15

# The launch flop toggles on two clock edges this far apart, so a full run
# times one rising and one falling launch.
PERIOD = 100e-12
EDGE = 10e-12
START = 0.0
MAX_STEP = "1p"

# Each run ends at a breakpoint on its last edge. This end is reached only
# when that edge never comes, and the run then fails on its missing measures.
LIMIT = 3e-9
JOBS = 2

# setup search: the lead range of the coarse run at the sources and the
# copies a data edge in each run. The clock buffer is 20 to 37 ps slower than
# the data inverter (ff to ss), so the range is about -20 to 32 ps at the
# flop's pins. The fine run spreads as many copies over one coarse interval
# widened by a margin each side, 0.22 ps apart. The flops' states move the
# clock edge by up to 0.25 ps between the runs, which the margin covers.
SETUP_RANGE = (-40e-12, -5e-12)
SETUP_COPIES = 16
SETUP_MARGIN = 0.5e-12
SETUP_TOLERANCE = 0.25e-12
SETUP_CLOCK = 10e-12
SETUP_SETTLE = 45e-12

# The spine and its driver put the clock at the flops 60 to 100 ps after its source, so a deck
# clocked from the spine starts its leads that much earlier over a wider range, and refines twice.
SPINE_SETUP_RANGE = (-125e-12, -30e-12)
SETUP_REFINES = 2
SPINE_STATE = {"source_b": 1, "in": 0, "xspine.n1": 1, "xspine.n2": 0, "xspine.n3": 1, "xspine.n4": 0,
               "xspine.n5": 1, "clk": 0}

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


def tap_path(launch, tap_node, last_node, tapped):
    """Path delay through one tap: launch to the tap node, then one tap driver.

    The tap drivers are identical circuits on one output node, so the driver
    delay of the selected last tap (last_node to tapped) stands for every tap's."""
    return edge_delay(launch, tap_node) + edge_delay(last_node, tapped)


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


def carry_codes(bits=TRIM_BITS):
    """Codes that hold the first step and every carry (2^k - 1 to 2^k), and the last code"""
    codes = {0, 1, 2 ** bits - 1}
    for bit in range(1, bits):
        codes |= {2 ** bit - 1, 2 ** bit}
    return tuple(sorted(codes))


def largest_code_step(delays):
    """Largest step between adjacent codes among those measured, from a {code: delay} map.

    Delays must rise with the code over every measured code, adjacent or not."""
    if not delays or not all(math.isfinite(float(value)) for value in delays.values()):
        raise SimulationError("a step needs finite delays")
    codes = sorted(delays)
    for earlier, later in zip(codes, codes[1:]):
        if delays[later] <= delays[earlier]:
            raise SimulationError(f"delay falls from code {earlier} to {later}, so the codes are not monotonic")
    steps = [delays[code + 1] - delays[code] for code in codes if code + 1 in delays]
    if not steps:
        raise SimulationError("no two adjacent codes were measured")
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


def spread(low, high, count):
    """count points from low to high, both ends included"""
    if count < 2 or not high > low:
        raise SimulationError(f"cannot spread {count} points over {low:.4g} to {high:.4g}")
    return [low + (high - low) * index / (count - 1) for index in range(count)]


# decks

def _volts(ctx, scale):
    return ctx.vdd * scale


def _flop_state(volts, data, q):
    """Nodes of a replica_flop with clk low, data at the open master and q held by the slave.

    The master's feedback node on the off side floats and is left to the
    operating point, because a held value there is dumped onto the master as
    clk rises and moved the setup time by 1.4 ps."""
    slave = volts - q
    state = {"clock_b": volts, "master": data, "master_b": volts - data, "master_n": 0,
             "slave": slave, "slave_p": slave, "slave_k": slave, "q_p": volts if q else 0}
    state.update({"master_p": volts} if data else {"master_k": 0})
    return state


def _initial_state(volts, trim):
    """Node voltages of the bench before the first clock edge: launch low, the chain settled behind it.

    The operating point holds these, which cut it from 500 or more iterations of
    gmin stepping over the flops' stored states to about 140."""
    high = volts
    tap = [(SELECTED_TAP >> bit) & 1 for bit in range(4)]
    state = {"source_b": high, "in": 0, "clk": 0, "err": 0, "sync": high,
             "xspine.n1": high, "xspine.n2": 0, "xspine.n3": high, "xspine.n4": 0, "xspine.n5": high}
    replica = {"launch": 0, "launch_b": high, "tapped": high,
               "capture": 0, "capture_b": high, "miss_b": high, "sticky": 0, "err_b": high, "clear_b": high,
               "xmiss.upper_ab": high, "xmiss.lower": 0}

    # chain, odd stages high
    replica.update({f"s{stage}": high if stage % 2 else 0 for stage in range(1, 43)})
    replica.update({f"xs{stage}.stack": 0 for stage in range(1, 43)})

    # flops, each holding q low
    for flop, data in {"xlaunch": high, "xcapture": high, "xerror": 0}.items():
        replica.update({f"{flop}.{node}": value for node, value in _flop_state(high, data, 0).items()})

    # tap drivers, every tap node low
    replica.update({f"xtap{index}.top": high for index in range(16)})
    replica[f"xtap{SELECTED_TAP}.bottom"] = high

    # tap decode, one enable high
    replica.update({f"tap_b{bit}": high * (1 - tap[bit]) for bit in range(4)})
    for index in range(4):
        pattern = [index & 1, index >> 1]
        replica[f"low{index}"] = high * (tap[0:2] == pattern)
        replica[f"high{index}"] = high * (tap[2:4] == pattern)
    for index in range(16):
        replica[f"enable{index}"] = high * (index == SELECTED_TAP)
        replica[f"enable_b{index}"] = high * (index != SELECTED_TAP)

    # trim buffers
    for bit in range(TRIM_BITS):
        on = (trim >> bit) & 1
        replica[f"trim_b{bit}"] = high * (1 - on)
        replica[f"trim_on{bit}"] = high * on

    state.update({f"xreplica.{node}": value for node, value in replica.items()})
    return [f".ic v({node})={value}" for node, value in state.items()]


def _replica_lines(volts, trim):
    lines = [f"vsupply vdd 0 {volts}", "vss vss 0 0",
             f"vclock source vss pulse(0 {volts} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    lines += SPINE_DRIVE
    lines += [f"vtap{bit} tap{bit} vss {volts if (SELECTED_TAP >> bit) & 1 else 0}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} vss {volts if (trim >> bit) & 1 else 0}" for bit in range(TRIM_BITS)]
    lines += ["vclear clear vss 0",
              "xreplica clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 clear err vdd vss replica",
              "",
              "* the controller's synchroniser as the error output's load",
              "xsync vss vdd err sync INVx1_ASAP7_75t_R",
              "cw_sync sync vss 0.15f",
              "",
              "* start from the settled state"]
    lines += _initial_state(volts, trim)

    # 1 Gohm on every node, because the nodes between two off devices left
    # the first Newton step singular
    lines += [".options method=trap klu rshunt=1e9", ".control"]
    return lines


GRID_PROBES = [("in_rise", "in", "rise"), ("in_fall", "in", "fall"),
               ("clk_rise", "clk", "rise"), ("clk_fall", "clk", "fall"),
               ("q_rise", "xreplica.launch", "rise"), ("q_fall", "xreplica.launch", "fall"),
               ("d_fall", "xreplica.tapped", "fall"), ("d_rise", "xreplica.tapped", "rise")]
GRID_PROBES += [(f"s{node}_{edge}", f"xreplica.s{node}", edge) for node in TAP_NODES for edge in ("rise", "fall")]
GRID_NAMES = [name for name, _, _ in GRID_PROBES] + ["clk_next"]


def _full_deck(volts, trim):
    """Both launch edges through to the tapped node"""
    lines = _replica_lines(volts, trim)

    # stop once the tapped node has fallen and risen again
    lines += [f"stop when v(xreplica.tapped) < {0.1 * volts}",
              f"tran {MAX_STEP} {LIMIT} 0 {MAX_STEP}",
              "delete all", f"stop when v(xreplica.tapped) > {0.6 * volts}", "resume"]
    lines += [f"meas tran {name} when v({node})={volts / 2} {edge}=1" for name, node, edge in GRID_PROBES]
    lines += [f"meas tran clk_next when v(clk)={volts / 2} rise=2", ".endc"]
    return "\n".join(lines)


SHORT_NAMES = ["clk_rise", "q_rise", "s12_rise"]


def _short_deck(volts, trim):
    """The rising launch up to the first tap node"""
    lines = _replica_lines(volts, trim)
    lines += [f"stop when v(xreplica.s12) > {0.6 * volts}",
              f"tran {MAX_STEP} {LIMIT} 0 {MAX_STEP}",
              f"meas tran clk_rise when v(clk)={volts / 2} rise=1",
              f"meas tran q_rise when v(xreplica.launch)={volts / 2} rise=1",
              f"meas tran s12_rise when v(xreplica.s12)={volts / 2} rise=1",
              ".endc"]
    return "\n".join(lines)


def _run_replica(ctx, tag, deck, names):
    return ctx.measures(ctx.simulate(tag, deck), names)


def _figures_of(times):
    """Spine delay, clock-to-q and the path at every tap of one full run, in ps"""
    figures = {
        "spine": 1e12 * worst_delay((times["in_rise"], times["clk_rise"]), (times["in_fall"], times["clk_fall"])),
        "clk_q": 1e12 * worst_delay((times["clk_rise"], times["q_rise"]), (times["clk_next"], times["q_fall"])),
    }
    last = TAP_NODES[SELECTED_TAP]
    for tap, node in zip(TAPS, TAP_NODES):
        rising = tap_path(times["q_rise"], times[f"s{node}_rise"], times[f"s{last}_rise"], times["d_fall"])
        falling = tap_path(times["q_fall"], times[f"s{node}_fall"], times[f"s{last}_fall"], times["d_rise"])
        figures[f"path{tap}"] = 1e12 * max(rising, falling)
    return figures


def _setup_deck(volts, points, spine=False):
    """Flop copies on one clock, each with its own data edge, and the state of each q after the clock.

    points holds (lead, rising) pairs, the lead taken between the sources' edges. The clock comes from
    a kit buffer, or with spine set from the spine as the replica's flops see it."""
    half = volts / 2
    lines = [f"vsupply vdd 0 {volts}", "vss vss 0 0"]
    if spine:
        lines += [f"vclock source vss pwl(0 0 {SETUP_CLOCK} 0 {SETUP_CLOCK + EDGE} {volts})"] + SPINE_DRIVE
        lines += [f".ic v({node})={volts * high}" for node, high in SPINE_STATE.items()]
        start = SPINE_SETUP_RANGE[0]
    else:
        lines += [f"vclock clock_source vss pwl(0 0 {SETUP_CLOCK} 0 {SETUP_CLOCK + EDGE} {volts})",
                  "xclock vss vdd clock_source clk BUFx4_ASAP7_75t_R",
                  "cw_clk clk vss 0.15f",
                  f".ic v(clk)=0 v(xclock.an)={volts}"]
        start = SETUP_RANGE[0]
    for index, (lead, rising) in enumerate(points):
        edge = SETUP_CLOCK - lead
        low, high = (0, volts) if rising else (volts, 0)

        # the kit inverter that gives the data its edge inverts the source
        lines += [f"vdata{index} data_source{index} vss pwl(0 {high} {edge} {high} {edge + EDGE} {low})",
                  f"xdata{index} vss vdd data_source{index} d{index} INVx1_ASAP7_75t_L",
                  f"cw_d{index} d{index} vss 0.15f",
                  f"xflop{index} d{index} clk vss vdd q{index} vdd vss replica_flop",
                  f"xload{index} q{index} vdd vss replica_load",
                  f".ic v(d{index})={low} v(q{index})={low} v(xload{index}.y)={high}"]
        lines += [f".ic v(xflop{index}.{node})={value}" for node, value in _flop_state(volts, low, low).items()]
    judge = SETUP_CLOCK - start + EDGE + SETUP_SETTLE
    lines += [".options method=trap klu rshunt=1e9", ".control",
              f"tran {MAX_STEP} {judge + 2e-12} 0 {MAX_STEP}",
              f"meas tran clock_edge when v(clk)={half} rise=1"]
    for index, (lead, rising) in enumerate(points):
        lines += [f"meas tran data_edge{index} when v(d{index})={half} {'rise' if rising else 'fall'}=1",
                  f"meas tran q_end{index} find v(q{index}) at={judge}"]
    lines.append(".endc")
    return "\n".join(lines)


def _setup_run(ctx, tag, volts, points, spine=False):
    """Brackets (fails, passes) of each data edge, in measured leads and in source leads"""
    text = ctx.simulate(tag, _setup_deck(volts, points, spine))
    names = ["clock_edge"] + [f"data_edge{index}" for index in range(len(points))] + \
            [f"q_end{index}" for index in range(len(points))]
    values = ctx.measures(text, names)
    brackets = {}
    for rising in (True, False):
        chosen = [index for index, (_, edge) in enumerate(points) if edge == rising]
        leads = [values["clock_edge"] - values[f"data_edge{index}"] for index in chosen]
        captured = [(values[f"q_end{index}"] > volts / 2) == rising for index in chosen]
        fails, passes = setup_bracket(leads, captured)
        source = dict(zip(leads, (points[index][0] for index in chosen)))
        brackets[rising] = (fails, passes, source[fails], source[passes])
    return brackets


def narrow(brackets):
    """Whether every edge's bracket, in measured leads, is within the setup tolerance"""
    return all(passes - fails <= SETUP_TOLERANCE for fails, passes, _, _ in brackets.values())


def measure_setup(ctx, scale, spine=False):
    """Setup time at one supply: the shortest passing lead within 0.25 ps of a failing one, larger of both edges.

    The bench clocks the flops from the spine. The kit buffer's clock remains for the setup_clock mode."""
    volts = _volts(ctx, scale)
    name = f"{int(round(scale * 100)):03d}" + ("_spine" if spine else "")

    # coarse run over the whole range, both data edges
    coarse = spread(*(SPINE_SETUP_RANGE if spine else SETUP_RANGE), SETUP_COPIES)
    points = [(lead, rising) for rising in (True, False) for lead in coarse]
    brackets = _setup_run(ctx, f"replica_setup_{name}_coarse", volts, points, spine)

    # fine runs inside each edge's bracket, until it is narrow enough
    for refine in range(SETUP_REFINES if spine else 1):
        points = []
        for rising, (_, _, source_fails, source_passes) in brackets.items():
            window = (source_fails - SETUP_MARGIN, source_passes + SETUP_MARGIN)
            points += [(lead, rising) for lead in spread(*window, SETUP_COPIES)]
        brackets = _setup_run(ctx, f"replica_setup_{name}_fine" + (f"{refine + 1}" if spine else ""), volts, points,
                              spine)
        if narrow(brackets):
            break

    for rising, (fails, passes, _, _) in brackets.items():
        if passes - fails > SETUP_TOLERANCE:
            raise SimulationError(f"setup search at {scale} x vdd ended with a bracket of {1e12 * (passes - fails):.2f} ps")
    return 1e12 * max(passes for _, passes, _, _ in brackets.values())


def setup_clock(ctx, scales=tuple(SUPPLIES.values())):
    """Setup with the flops clocked from the kit buffer, as the spine bench measures it, and from the spine"""
    figures = {}
    for scale in scales:
        suffix = f"v{int(round(scale * 100)):03d}"
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            buffer = pool.submit(measure_setup, ctx, scale)
            spine = pool.submit(measure_setup, ctx, scale, True)
            figures[f"setup_buffer_ps_{suffix}"] = buffer.result()
            figures[f"setup_spine_ps_{suffix}"] = spine.result()
        figures[f"setup_difference_ps_{suffix}"] = figures[f"setup_spine_ps_{suffix}"] - figures[f"setup_buffer_ps_{suffix}"]
    figures["buffer_cpu_s"] = sum(cpu for name, cpu in ctx.cpu if "_spine" not in name)
    figures["spine_cpu_s"] = sum(cpu for name, cpu in ctx.cpu if "_spine" in name)
    return figures


def measure(ctx):
    mark = len(ctx.cpu)
    figures = {}
    volts = _volts(ctx, 1.0)

    # A short run costs 6 to 10 s of CPU, far above the 1.5 s that would allow
    # all 64 codes, so the trim step is taken over the first step and every carry.
    short_codes = [code for code in carry_codes() if code not in GRID_TRIMS]
    print(f"replica {ctx.corner}: full runs at trims {GRID_TRIMS} and three supplies, tap {SELECTED_TAP} "
          f"selected, every tap node timed", flush=True)
    print(f"replica {ctx.corner}: short runs at trims {tuple(short_codes)}, nominal supply; "
          f"trim step over the first step and the carries, not all 64 codes", flush=True)
    print(f"replica {ctx.corner}: setup search at three supplies, flops clocked from the spine", flush=True)

    # full runs, short runs and setup searches side by side
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        full = {(name, trim): pool.submit(_run_replica, ctx, f"replica_full_{name}_trim{trim}",
                                          _full_deck(_volts(ctx, scale), trim), GRID_NAMES)
                for name, scale in SUPPLIES.items() for trim in GRID_TRIMS}
        short = {trim: pool.submit(_run_replica, ctx, f"replica_short_trim{trim}", _short_deck(volts, trim),
                                   SHORT_NAMES)
                 for trim in short_codes}
        setup = {name: pool.submit(measure_setup, ctx, scale, True) for name, scale in SUPPLIES.items()}
        full = {key: job.result() for key, job in full.items()}
        short = {trim: job.result() for trim, job in short.items()}
        setup = {name: job.result() for name, job in setup.items()}

    # spine, clock-to-q and path grid
    for name in SUPPLIES:
        runs = {trim: _figures_of(full[(name, trim)]) for trim in GRID_TRIMS}
        figures[f"spine_delay_ps_{name}"] = max(run["spine"] for run in runs.values())
        figures[f"clk_q_ps_{name}"] = max(run["clk_q"] for run in runs.values())
        figures[f"setup_ps_{name}"] = setup[name]
        for tap in GRID_TAPS:
            for trim in GRID_TRIMS:
                figures[f"path_ps_tap{tap}_trim{trim}_{name}"] = runs[trim][f"path{tap}"]

    # trim step and span at tap 0, tap step at trim 0, nominal supply
    nominal = {trim: _figures_of(full[("v100", trim)]) for trim in GRID_TRIMS}
    short.update({trim: full[("v100", trim)] for trim in GRID_TRIMS})
    first_tap = {code: 1e12 * edge_delay(times["q_rise"], times["s12_rise"]) for code, times in short.items()}
    taps = [nominal[0][f"path{tap}"] for tap in TAPS]
    figures["trim_step_max_ps"] = largest_code_step(first_tap)
    figures["trim_span_ps"] = span([nominal[0]["path0"], nominal[63]["path0"]])
    figures["tap_step_ps"] = largest_step(taps)
    figures["trim_span_over_tap_step"] = figures["trim_span_ps"] / figures["tap_step_ps"]
    print("# launch to first tap node by trim code (ps): " +
          " ".join(f"{code}:{first_tap[code]:.2f}" for code in sorted(first_tap)), flush=True)
    print(f"# path by tap at trim 0 (ps): {' '.join(f'{value:.2f}' for value in taps)}", flush=True)

    figures["replica_cpu_s"] = ctx.cpu_since(mark, "replica_")
    print(f"replica {ctx.corner}: {figures['replica_cpu_s']:.0f} s of ngspice CPU", flush=True)
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    mode = measure
    if arguments and arguments[0] == "setup_clock":
        mode = setup_clock
        arguments = arguments[1:]
    corner = arguments[0] if arguments else "tt"
    folder = Path(arguments[1]) if len(arguments) > 1 else Path(tempfile.gettempdir()) / "pllbench" / f"replica_{corner}"
    for key, value in mode(Context.by_hand(corner, folder)).items():
        print(f"{key} = {value:.6g}")
