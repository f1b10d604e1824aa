"""Closed loop from preset codes"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parents[1])]

from nowdroop import measure  # noqa: E402
from pllbench.common import Context, SimulationError  # noqa: E402

BLOCKS = ["ref_buffer", "pfd", "ref_guard", "bias", "pump", "filter", "modulator", "vco_bias", "ring", "divider", "clock_switch"]
BEHAVIOURAL = Path(__file__).resolve().parents[1] / "behavioural" / "models.sp"
REFERENCE_PERIOD = 4e-9
SETTLED_CYCLES = 20

# The oscillator and divider of the settling run are behavioural, fitted to the ring
# bench at the corner; everything else is transistors.
SETTLING = {"oscillator": "model"}

# The loop starts from uic, because its flops and latches leave the DC operating point
# without a unique answer. The supplies ramp up over 1 ns, and 30 ns lets the bias and the pump's buffer settle first.
RESET_RELEASE = 30e-9
POWER_UP = 1e-9

# The pump's replica amplifier charges Cvbp (1 pF, to the supply) from a 7.5 uA tail, so vbp started
# from 0 V reaches its operating point only about 50 ns after power-up, and the first up pulses after
# the reset release carried almost no current. Cvbp therefore starts charged to 0.25 V (vbp sits 0.215
# to 0.276 V below the supply at ss, tt and ff). The preset applies at t = 0, before the supply ramps,
# so vbp is given as -0.25 V.
PUMP_SOURCE_BIAS = 0.25

# Every corner of the reference's pulse lies on a 10 ps grid, because ngspice stopped
# with "timestep too small" at corners that fell between its steps.
EDGE = 20e-12
GRID = 10e-12

# pulse to PFD input through the kit inverter and ref_buffer, roughly; the probe's lead absorbs the rest
REFERENCE_DELAY = 25e-12
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEPS = ("2p", "1p")

# The settling run's probe keeps a 5 ps maximum step; the settling run itself is paced: about
# 1.6 ps through a window from 50 ps before each reference edge (rising and falling) to 530 ps
# after it, which holds the fb edge over the whole run, and up to 20 ps between windows. A run
# that still stops is repeated once with a finer burst (about 1.1 ps steps in the windows).
SETTLING_STEP = "5p"
PACED_STEP = "20p"
WINDOW_LEAD = 50e-12
WINDOW = 580e-12
PACE_PERIODS = (12e-12, 8e-12)
PACE_POWER = 1.5e-9


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def logic_sources(band, icode, ratio):
    """Static codes from the controller, and the divider's reset release"""
    logic = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
    logic |= {f"icode{index}": bit for index, bit in enumerate(bits(icode, 3))}
    logic |= {f"n{index}": bit for index, bit in enumerate(bits(ratio, 5))}
    logic |= {f"code{index}": 0 for index in range(15)}
    logic |= {"en": 1, "arm": 0, "precharge": 0, "slew": 0, "mod_hold": 0, "sel0": 0, "sel1": 1, "force_pll": 0}
    lines = [f"vl_{net} {net} vss {{{level}*vdd}}" for net, level in logic.items()]
    lines.append(f"vl_rst rst vss pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 20e-12} 0)")
    return lines


def top(choice, band, icode, ratio, fit=None):
    """The PLL netlist with each block as transistors or as its behavioural stand-in"""
    name = {block: block + ("_model" if choice.get(block) == "model" else "") for block in BLOCKS}
    codes = " ".join(f"code{index}" for index in range(15))
    divider = name["divider"] + (f" params: ratio={ratio}" if choice.get("divider") == "model" else "")
    oscillator = [
        f"xvbias vctrl vbn vbp vdd vss {name['vco_bias']}",
        f"xring vbn vbp band0 band1 band2 vco vdd vss {name['ring']}",
        f"xdiv vco n0 n1 n2 n3 n4 rst fb vdd vss {divider}",
    ]
    output = [
        f"xswitch ref vco sel0 sel1 force_pll rst out vdd vss {name['clock_switch']}",
        "",
        "* spine input, on its own supply so that PLL power excludes it",
        "xspine vss vdd_spine out spine_in INVx4_ASAP7_75t_R",
        "cspine spine_in vss 2f",
    ]
    if choice.get("oscillator") == "model":
        frequency, gain, lock = fit
        oscillator = [f"xosc vctrl rst fb vdd vss oscillator_model params: frequency={frequency:.6g} "
                      f"gain={gain:.6g} lock={lock:.6g} ratio={ratio}"]

        # the switch and spine sit outside the loop, and the stand-in has no vco edge for them
        output = ["cref_switch ref vss 0.5f"]
    lines = [
        "* static codes from the controller, as logic levels",
        *logic_sources(band, icode, ratio),
        "",
        "* blocks",
        f"xref ref_source ref vdd vss {name['ref_buffer']}",
        f"xpfd ref fb up upb dn dnb vdd vss {name['pfd']}",
        f"xguard up dn ref arm hold ret vdd vss {name['ref_guard']}",
        f"xbias en iref vdd vss {name['bias']}",
        f"xpump up upb dn dnb hold ret icode0 icode1 icode2 iref vctrl vdd vss {name['pump']}",
        f"xfilter vctrl precharge vdd vss {name['filter']}",
        f"xmod vctrl {codes} slew mod_hold vdd vss {name['modulator']}",
        *oscillator,
        *output,
    ]
    if "model" in choice.values():
        lines.insert(0, f".include {BEHAVIOURAL}")
    return "\n".join(lines)


def ring_start(choice, vdd):
    """A definite start state for the ring; the stand-in's phase integrator starts at zero"""
    if choice.get("oscillator") == "model":
        return "v(xosc.phase)=0"
    if choice.get("ring") == "model":
        return "v(xring.phase)=0"
    return f"v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd}"


def pacing(first_edge, period):
    """Sources that hold the time step near 1.6 ps at power-up and around every reference and fb edge.

    The pace node is connected to nothing in the PLL. Its sine burst limits ngspice's step through
    the truncation error of its own capacitor, so the step may grow to the deck's largest between
    edges, where nothing switches. A step of more than a few picoseconds landing on a switching
    gate stalled ngspice on these models.
    """
    start = first_edge - WINDOW_LEAD
    return "\n".join([
        "* time-step pacing (not part of the PLL): bursts at power-up and around each edge",
        f"vpace_power pace_power 0 pwl(0 1 {PACE_POWER * 1e9:.3f}n 1 {PACE_POWER * 1e9 + 0.01:.3f}n 0)",
        f"vpace_edges pace_edges 0 pulse(0 1 {start * 1e12:.0f}p 10p 10p {(WINDOW - 20e-12) * 1e12:.0f}p {REFERENCE_PERIOD / 2 * 1e12:.0f}p)",
        f"bpace pace 0 v = (v(pace_power) + v(pace_edges)) * sin(6.2831853 * time / {period * 1e12:.0f}p)",
        "cpace pace 0 1p",
    ])


def deck(choice, band, icode, ratio, vctrl, vdd, first_edge, stop, step, fit=None, largest="2p", data="loop.dat",
         pace=None):
    """Reference through a real edge into ref_buffer; vctrl and the top of C1 preset to the lock voltage"""
    pump_start = "" if choice.get("pump") == "model" else f" v(xpump.vbp)={-PUMP_SOURCE_BIAS}"
    return f"""
{pacing(first_edge, pace) if pace else ""}
vsupply vdd 0 pwl(0 0 {POWER_UP} {vdd})
vspine vdd_spine 0 pwl(0 0 {POWER_UP} {vdd})
vground vss 0 0
vreference ref_pulse vss pulse({vdd} 0 {first_edge * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {(REFERENCE_PERIOD / 2 - EDGE) * 1e12:.0f}p {REFERENCE_PERIOD * 1e12:.0f}p)
xreference vss vdd ref_pulse ref_source INVx2_ASAP7_75t_R
cw_ref_pulse ref_pulse vss 0.15f
cw_ref_source ref_source vss 0.15f
{top(choice, band, icode, ratio, fit)}
.ic v(vctrl)={vctrl} v(xfilter.top)={vctrl} {ring_start(choice, vdd)}{pump_start}
.option method=trap itl1=2000 itl6=500 klu
.control
tran {step} {stop} 0 {largest} uic
rusage time
wrdata {data} v(ref) v(fb) v(vctrl) i(vsupply) v({"fb" if choice.get("oscillator") == "model" else "vco"})
.endc
"""


def oscillator_deck(band, ratio, vctrl, vdd, stop, step, data="oscillator.dat"):
    """vco_bias, ring, divider and clock switch alone, with vctrl held, to time the first fb edge"""
    return f"""
vsupply vdd 0 pwl(0 0 {POWER_UP} {vdd})
vground vss 0 0
vcontrol vctrl vss {vctrl}
vreference ref vss 0
{chr(10).join(logic_sources(band, 4, ratio))}
xvbias vctrl vbn vbp vdd vss vco_bias
xring vbn vbp band0 band1 band2 vco vdd vss ring
xdiv vco n0 n1 n2 n3 n4 rst fb vdd vss divider
xswitch ref vco sel0 sel1 force_pll rst out vdd vss clock_switch
xspine vss vdd out spine_in INVx4_ASAP7_75t_R
cspine spine_in vss 2f
.ic {ring_start({}, vdd)}
.option method=trap itl1=2000 itl6=500 klu
.control
tran {step} {stop} 0 {step} uic
wrdata {data} v(ref) v(fb) v(vctrl) i(vsupply) v(vco)
.endc
"""


def edges(ctx, vdd, file="loop.dat"):
    data = ctx.table(file, ["ref", "fb", "vctrl", "isupply", "vco"])
    level = vdd / 2

    # drop the edges of the power-up from uic, long before the reset is released
    reference, feedback = (measure.crossings(data["time"], data[name], level) for name in ("ref", "fb"))
    return data, reference[reference > RESET_RELEASE / 2], feedback[feedback > RESET_RELEASE / 2]


def on_grid(time):
    return round(time / GRID) * GRID


ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def analysis_seconds(text, name):
    """The run's own analysis time, as ngspice's rusage printed it"""
    found = ANALYSIS_TIME.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{name}: ngspice printed {len(found)} analysis times, not one")
    return float(found[0])


def first_fb_edge(ctx, name, file="loop.dat"):
    _, _, feedback = edges(ctx, ctx.vdd, file)
    feedback = feedback[feedback > RESET_RELEASE]
    if len(feedback) < 1:
        raise SimulationError(f"{name}: no fb edge after the reset")
    return feedback[0]


def run(ctx, band, vctrl, icode=4, ratio=16, choice=None, lead=230e-12, cycles=72, step="2p", fit=None, check=True,
        largest="2p", pace=None):
    """Closed loop from a phase error of lead (fb lagging); returns its figures and the traces"""
    choice = choice or {}

    # find the first fb edge with the reference parked beyond it
    probe = deck(choice, band, icode, ratio, vctrl, ctx.vdd, 1.0, RESET_RELEASE + 2.5 * REFERENCE_PERIOD, step, fit, largest)
    ctx.simulate("loop_probe", probe)

    # lead the first fb edge after the reset, so that no fb edge goes unanswered
    first_edge = on_grid(first_fb_edge(ctx, "loop_probe") - lead - REFERENCE_DELAY)

    # close the loop with the reference leading the first fb edge
    stop = first_edge + cycles * REFERENCE_PERIOD + 1e-9
    text = ctx.simulate("loop", deck(choice, band, icode, ratio, vctrl, ctx.vdd, first_edge, stop, step, fit,
                                     PACED_STEP if pace else largest, pace=pace))
    cpu = analysis_seconds(text, "loop")
    data, reference, feedback = edges(ctx, ctx.vdd)
    errors = measure.phase_errors(reference, feedback)
    if not check:
        return {}, {"reference": reference, "errors": errors, "data": data}
    if len(errors) < SETTLED_CYCLES + 5:
        raise SimulationError(f"only {len(errors)} reference cycles")
    figures = {
        "cpu_s": cpu,
        "start_error_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": measure.settled_error(errors, SETTLED_CYCLES) * 1e12,
        "vctrl_final_v": float(np.mean(data["vctrl"][-200:])),
        "cycles": len(errors),
    }
    return figures, {"reference": reference, "errors": errors, "data": data}


def settling(ctx, band, vctrl, gain, ratio=16, **options):
    """The settling run: ring, vco_bias and divider behavioural, fitted to the ring bench at this corner"""
    fit = (ratio * 1e9 / (REFERENCE_PERIOD * 1e9), gain, vctrl)
    for attempt, period in enumerate(PACE_PERIODS):
        try:
            return run(ctx, band, vctrl, ratio=ratio, choice=SETTLING, fit=fit, largest=SETTLING_STEP, pace=period,
                       **options)
        except SimulationError as failure:
            if attempt == len(PACE_PERIODS) - 1:
                raise
            print(f"# settling run stopped with a {period * 1e12:.0f} ps pace ({failure}); "
                  f"repeated with {PACE_PERIODS[attempt + 1] * 1e12:.0f} ps", flush=True)


def transistor_cycles(ctx, band, vctrl, ratio=16, lead=60e-12, cycles=TRANSISTOR_CYCLES, steps=TRANSISTOR_STEPS):
    """Ten reference cycles with every block on transistors, started at the lock voltage with fb lagging by lead.

    A run that ngspice stops is repeated once at the finer step; a wrong count or sign raises.
    """
    for attempt, step in enumerate(steps):
        try:
            ctx.simulate("cycles_oscillator",
                         oscillator_deck(band, ratio, vctrl, ctx.vdd, RESET_RELEASE + 2.5 * REFERENCE_PERIOD, step))
            first_edge = on_grid(first_fb_edge(ctx, "cycles_oscillator", "oscillator.dat") - lead - REFERENCE_DELAY)
            stop = first_edge + cycles * REFERENCE_PERIOD + 0.5e-9
            text = ctx.simulate("cycles_transistors",
                                deck({}, band, 4, ratio, vctrl, ctx.vdd, first_edge, stop, step, data="transistors.dat"))
            break
        except SimulationError as failure:
            if attempt == len(steps) - 1:
                raise
            print(f"# ten transistor cycles stopped at a {step} step ({failure}); repeated at {steps[attempt + 1]}",
                  flush=True)
    cpu = analysis_seconds(text, "cycles_transistors")
    data, reference, feedback = edges(ctx, ctx.vdd, "transistors.dat")
    return transistor_verdict(transistor_figures(data, reference, feedback, ratio, ctx.vdd, cpu))


def transistor_verdict(figures):
    """The ten cycles must divide by the ratio every time and move vctrl the way that cuts the error"""
    if figures["transistor_count_errors"]:
        raise SimulationError(f"{figures['transistor_count_errors']} fb periods of the transistor run "
                              "did not hold the ratio's count of vco cycles")
    if figures["transistor_vctrl_step_mv"] * figures["transistor_start_error_ps"] <= 0:
        raise SimulationError(f"vctrl moved {figures['transistor_vctrl_step_mv']:.3f} mV after a start error of "
                              f"{figures['transistor_start_error_ps']:.1f} ps, which does not cut the error")
    return figures


def transistor_figures(data, reference, feedback, ratio, vdd, cpu):
    """Count of vco cycles in each fb period, and the sign of the correction"""
    reference = reference[reference > RESET_RELEASE]
    feedback = feedback[feedback > RESET_RELEASE]
    if len(reference) < 3 or len(feedback) < 3:
        raise SimulationError("too few reference or fb edges in the transistor run")
    errors = measure.phase_errors(reference, feedback)
    vco = measure.crossings(data["time"], data["vco"], vdd / 2)
    counts = [int(np.sum((vco > start) & (vco <= end))) for start, end in zip(feedback, feedback[1:])]
    start = np.interp(reference[0], data["time"], data["vctrl"])
    end = np.interp(reference[-1], data["time"], data["vctrl"])
    return {
        "transistor_cpu_s": cpu,
        "transistor_cycles": len(errors),
        "transistor_count_errors": sum(count != ratio for count in counts),
        "transistor_start_error_ps": errors[0] * 1e12,
        "transistor_end_error_ps": errors[-1] * 1e12,
        "transistor_vctrl_step_mv": (end - start) * 1e3,
    }


def power(ctx, band, vctrl, icode=4, ratio=16):
    """Supply power in lock on transistors, averaged over the last two reference periods of a short run"""
    ctx.simulate("power_oscillator", oscillator_deck(band, ratio, vctrl, ctx.vdd, RESET_RELEASE + 2.5 * REFERENCE_PERIOD, "2p"))
    first_edge = on_grid(first_fb_edge(ctx, "power_oscillator", "oscillator.dat") - REFERENCE_DELAY)
    stop = first_edge + 4 * REFERENCE_PERIOD
    ctx.simulate("power", deck({}, band, icode, ratio, vctrl, ctx.vdd, first_edge, stop, "2p", data="power.dat"))
    data = ctx.table("power.dat", ["ref", "fb", "vctrl", "isupply", "vco"])
    return measure.average_power(data["time"], data["isupply"], ctx.vdd, stop - 2 * REFERENCE_PERIOD, stop) * 1e3


# The swap sequence: the loop closed with the oscillator and divider stand-in fitted to the
# plan (4 GHz, K = 4 /V at the preset), and the other blocks swapped for transistors one at a time.
SWAPS = [[], ["pfd"], ["pfd", "pump", "bias"], ["pfd", "pump", "bias", "filter"],
         ["pfd", "pump", "bias", "filter", "ref_guard"], ["pfd", "pump", "bias", "filter", "ref_guard", "ref_buffer"],
         ["pfd", "pump", "bias", "filter", "ref_guard", "ref_buffer", "modulator"]]


def swap(ctx, real, vctrl):
    """One step of the swap sequence: the blocks in real on transistors, the rest behavioural"""
    chosen = SETTLING | {block: "model" for block in BLOCKS if block not in real}
    return run(ctx, 0, vctrl, choice=chosen, fit=(4e9, 4.0, vctrl), largest=SETTLING_STEP, pace=PACE_PERIODS[0])


if __name__ == "__main__":
    # corner, preset vctrl, and the number of the step in the swap sequence
    corner, vctrl, index = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
    real = SWAPS[index]
    context = Context.by_hand(corner, f"build/hand/swap/{corner}_{index}_{'_'.join(real) or 'model'}")
    print(f"swap {index} at {corner}: on transistors {', '.join(real) or 'none'}", flush=True)
    values, traces = swap(context, real, vctrl)
    print("errors (ps): " + " ".join(f"{error * 1e12:.1f}" for error in traces["errors"]))
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
