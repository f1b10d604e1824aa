"""Closed loop from preset codes"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parents[1])]

from nowdroop import measure  # noqa: E402
from pllbench import analog_top, tied  # noqa: E402
from pllbench.common import CONTROL_DRIVER, Context, SimulationError, control_input  # noqa: E402
from pllbench.ring import COLD_C  # noqa: E402

BLOCKS = ["ref_buffer", "pfd", "ref_guard", "bias", "pump", "filter", "modulator", "vco_bias", "ring", "divider", "clock_switch"]
BEHAVIOURAL = Path(__file__).resolve().parents[1] / "behavioural" / "models.sp"
REFERENCE_PERIOD = 4e-9
SETTLED_CYCLES = 20

# The oscillator and divider of the settling run are behavioural, fitted to the ring
# bench at the corner; everything else is transistors.
SETTLING = {"oscillator": "model"}

# The loop starts from uic, because its flops and latches leave the DC operating point
# without a unique answer. The bias, pump, filter, guard and modulator do have one, so their
# nodes are preset from an op run at the lock voltage and the supplies stand at vdd from the
# start. A 1 ns supply ramp with a 30 ns reset left the pump's vbp 150 mV from its operating
# point at the first reference edge (parked settling deck at tt and ss), so the up current was
# still starting while dn already flowed.
RESET_RELEASE = 5e-9

# The first fb edge after the reset comes 16 vco cycles (about 4 ns) after it on transistors and
# a quarter of a division after it on the stand-in, so the probes stop 6 ns after the reset.
PROBE_STOP = RESET_RELEASE + 1.5 * REFERENCE_PERIOD

# The whole-PLL decks release the reset at 2 ns, a nanosecond after the start clamp lets go, because
# their port buffers cost about a tenth more CPU a step and the 3 ns saved pays for them. Every node
# of those decks but the ring's and the divider's is preset from an op run, and the ring runs from
# the first step, so nothing is left to settle by then.
WHOLE_RESET = 2e-9
WHOLE_PROBE_STOP = WHOLE_RESET + 1.5 * REFERENCE_PERIOD
PRESET_BLOCKS = {"bias": "xbias", "pump": "xpump", "filter": "xfilter", "modulator": "xmod", "ref_guard": "xguard"}

# Every corner of the reference's pulse lies on a 10 ps grid, because ngspice stopped
# with "timestep too small" at corners that fell between its steps.
EDGE = 20e-12
GRID = 10e-12

# pulse to PFD input through the kit inverter and ref_buffer, roughly; the probe's lead absorbs the rest
REFERENCE_DELAY = 25e-12
TRANSISTOR_CYCLES = 10

# The first step under uic kicks vctrl by about 48 mV through vco_bias's large input device, and
# the charge left on it relaxes into C1 through R with about 5.6 ns. Released at 5 ns with nothing
# more, the ten cycles started 0.22% fast and pumped down against a reference that led. A clamp of
# 1 ohm to the preset over the first nanosecond takes the kick, and leaves vctrl within 2 uV of C1
# (hand run at tt), where a reset released at 20 ns had left 15 uV.
START_CLAMP = 1e-9
# Linear solvers of the ten transistor cycles, in the order tried. At ff and 0 C the KLU run
# stalled on a reference edge 29.55 ns in, at any print step, while ngspice's own sparse solver ran
# through with the same edges to the femtosecond, so a cold corner starts with the sparse solver
# (design failure note "Loop: ten cycles at ff stalled under KLU").
TRANSISTOR_SOLVERS = ("klu", "sparse")
COLD_SOLVERS = ("sparse", "klu")
POWER_CYCLES = 2

# static phase offset and ripple from the last half of the ten transistor cycles
LAST_CYCLES = 5

# The settling run's probe keeps a 5 ps maximum step; the settling run itself is paced: about
# 1.6 ps through a window from 50 ps before each reference edge (rising and falling) to 250 ps
# after it, and through a window that follows the stand-in's fb edges from 50 ps before to
# 250 ps after, and up to 20 ps between windows. Windows of 580 ps after each reference edge
# alone had to reach the latest fb edge of the run; once the loop settles, the fb window lies
# inside the reference window and the step is fine for about 300 ps an edge. A run that still
# stops is repeated once with a finer burst (about 1.1 ps steps in the windows).
SETTLING_STEP = "5p"
PACED_STEP = "20p"
WINDOW_LEAD = 50e-12
WINDOW = 300e-12
FB_WINDOW = (-0.2, 1.0)
PACE_PERIODS = (8e-12, 6e-12)

# At ff and 0 C the settling run of the first cut stopped at the 12 ps pace in three runs out of
# three, each at a different reference edge and with or without the fb window, and ran through at
# 8 ps. In the second cut it stopped at 12 ps at tt (at 10 ns) and at 8 ps at ff (at 114 ns), both
# on the stand-in's phase node, and ran through at 8 and 6 ps. signoff voids a bench whose output
# reports an ngspice error, even one that a repeat recovers, so each corner starts at the pace that
# ran through, and the repeat serves runs by hand.
FAST_PACE_PERIODS = (6e-12, 4e-12)
PACE_POWER = 1.5e-9


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def cells(choice, blocks):
    """Each block's subcircuit: its stand-in where chosen, and the merged modulator on transistors.

    Every unit of the modulator holds code 0 in the loop decks, on one code net, so one unit of
    fifteen times the fins and capacitance stands for the fifteen (pllbench/tied.py), at about a
    third of their CPU. A code net of its own for each unit would meet no device in the merged
    modulator, and KLU cannot hold the .ic of a node that only a source drives.
    """
    name = {block: block + ("_model" if choice.get(block) == "model" else "") for block in blocks}
    if "modulator" in name and choice.get("modulator") != "model":
        name["modulator"] = tied.TIED
    return name


def logic_levels(band, icode, ratio):
    """Static codes from the controller, as logic levels; code stands for every bit of the modulator code,
    and the phase code is 0"""
    logic = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
    logic |= {f"icode{index}": bit for index, bit in enumerate(bits(icode, 3))}
    logic |= {f"n{index}": bit for index, bit in enumerate(bits(ratio, 5))}
    logic |= {"code": 0, "phase0": 0, "phase1": 0}
    return logic | {"en": 1, "arm": 0, "precharge": 0, "slew": 0, "mod_hold": 0, "sel0": 0, "sel1": 1, "force_pll": 0}


def reset_wave(reset):
    return f"pwl(0 {{vdd}} {reset} {{vdd}} {reset + 20e-12} 0)"


def logic_sources(band, icode, ratio, reset=RESET_RELEASE):
    """Static codes from the controller, and the divider's reset release"""
    lines = [f"vl_{net} {net} vss {{{level}*vdd}}" for net, level in logic_levels(band, icode, ratio).items()]
    lines.append(f"vl_rst rst vss {reset_wave(reset)}")
    return lines


def control_inputs(band, icode, ratio, reset=RESET_RELEASE, nets=None, merged=()):
    """The controller's outputs through their port buffers, on the bench supply; nets picks some of them,
    and a net in merged has the buffer of fifteen times the fins"""
    levels = logic_levels(band, icode, ratio) | {"hold": 0}
    waves = {net: f"{{{level}*vdd}}" for net, level in levels.items()} | {"rst": reset_wave(reset)}
    unknown = sorted(set(nets or ()) - set(waves))
    if unknown:
        raise SimulationError(f"no control input {', '.join(unknown)}")
    lines = []
    for net, wave in waves.items():
        if nets is None or net in nets:
            driven = control_input(net, wave)
            if net in merged:
                driven[1] = driven[1].removesuffix(CONTROL_DRIVER) + tied.DRIVER_TIED
                driven[2] = driven[2].removesuffix("0.15f") + f"{{{tied.UNITS}*0.15f}}"
            lines += driven
    return lines


def top(choice, band, icode, ratio, fit=None, reset=RESET_RELEASE):
    """The PLL netlist with each block as transistors or as its behavioural stand-in"""
    name = cells(choice, BLOCKS)
    codes = " ".join(["code"] * 15)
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
        *logic_sources(band, icode, ratio, reset),
        "",
        "* blocks",
        f"xref ref_source ref vdd vss {name['ref_buffer']}",
        f"xpfd ref fb up upb dn dnb vdd vss {name['pfd']}",
        f"xguard up dn ref arm hold ret vdd vss {name['ref_guard']}",
        f"xbias en iref vdd vss {name['bias']}",
        f"xpump up upb dn dnb hold ret icode0 icode1 icode2 iref vctrl vdd vss {name['pump']}",
        f"xfilter vctrl precharge vdd vss {name['filter']}",
        f"xmod vctrl {codes} phase0 phase1 slew mod_hold vdd vss {name['modulator']}",
        *oscillator,
        *output,
    ]
    if "model" in choice.values():
        lines.insert(0, f".include {BEHAVIOURAL}")
    return "\n".join(lines)


def ring_start(choice, vdd, ring="xring"):
    """A definite start state for the ring; the stand-in's phase integrator starts at zero"""
    if choice.get("oscillator") == "model":
        return "v(xosc.phase)=0"
    if choice.get("ring") == "model":
        return "v(xring.phase)=0"
    return f"v({ring}.n1)=0 v({ring}.n2)={vdd} v({ring}.n3)=0 v({ring}.n4)={vdd}"


def pacing(first_edge, period, ratio):
    """Sources that hold the time step near 1.6 ps at power-up and around every reference and fb edge.

    The pace node is connected to nothing in the PLL. Its sine burst limits ngspice's step through
    the truncation error of its own capacitor, so the step may grow to the deck's largest between
    edges, where nothing switches. A step of more than a few picoseconds landing on a switching
    gate stalled ngspice on these models. The fb window reads the stand-in's phase, in vco cycles,
    so that it opens before each fb edge; both fb edges fall at ratio/4 modulo ratio/2.
    """
    start = first_edge - WINDOW_LEAD
    spacing = ratio / 2
    centre = ratio / 4 + sum(FB_WINDOW) / 2
    edge = math.cos(math.pi * (FB_WINDOW[1] - FB_WINDOW[0]) / spacing)
    fb_window = f"0.5 + 0.5 * tanh(300 * (cos(6.2831853 * (v(xosc.phase) - {centre:g}) / {spacing:g}) - {edge:.6f}))"
    return "\n".join([
        "* time-step pacing (not part of the PLL): bursts at power-up and around each reference and fb edge",
        f"vpace_power pace_power 0 pwl(0 1 {PACE_POWER * 1e9:.3f}n 1 {PACE_POWER * 1e9 + 0.01:.3f}n 0)",
        f"vpace_edges pace_edges 0 pulse(0 1 {start * 1e12:.0f}p 10p 10p {(WINDOW - 20e-12) * 1e12:.0f}p {REFERENCE_PERIOD / 2 * 1e12:.0f}p)",
        f"bpace_fb pace_fb 0 v = {fb_window}",
        "* the union of the three windows, so that overlapping windows do not shrink the step further",
        "bpace pace 0 v = (1 - (1 - v(pace_power)) * (1 - v(pace_edges)) * (1 - v(pace_fb)))"
        f" * sin(6.2831853 * time / {period * 1e12:.0f}p)",
        "cpace pace 0 1p",
    ])


def oscillator_bias(choice):
    """vco_bias for the op run when the ring is on transistors.

    Its twelve-times devices started from 0 V under uic kicked vctrl by 45 mV at t = 0, which left
    it about 1 mV high after the charge had spread into C1, so the ten transistor cycles pumped down
    against a reference that led.
    """
    if choice.get("oscillator") == "model" or choice.get("vco_bias") == "model":
        return []
    return ["xvbias vctrl vbn vbp vdd vss vco_bias"]


def preset_deck(choice, icode, vctrl):
    """Blocks with a unique operating point, idle at the lock voltage, for one op run"""
    name = cells(choice, PRESET_BLOCKS)
    codes = " ".join(["code"] * 15)
    logic = [line for line in logic_sources(0, icode, 16) if line.split()[1] in PRESET_LOGIC]
    lines = [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcontrol vctrl vss {vctrl}",
        *logic,
        "vl_up up vss 0",
        "vl_upb upb vss {vdd}",
        "vl_dn dn vss 0",
        "vl_dnb dnb vss {vdd}",
        "vl_ref ref vss 0",
        f"xguard up dn ref arm hold ret vdd vss {name['ref_guard']}",
        f"xbias en iref vdd vss {name['bias']}",
        f"xpump up upb dn dnb hold ret icode0 icode1 icode2 iref vctrl vdd vss {name['pump']}",
        f"xfilter vctrl precharge vdd vss {name['filter']}",
        f"xmod vctrl {codes} phase0 phase1 slew mod_hold vdd vss {name['modulator']}",
        *oscillator_bias(choice),
        ".option klu",
        ".control",
        "op",
        "print all",
        ".endc",
    ]
    if any(value.endswith("_model") for value in name.values()):
        lines.insert(0, f".include {BEHAVIOURAL}")
    return "\n".join(lines)


# Every net of the op run is preset but those that the PFD and reference drive in the loop.
# Under uic a capacitor starts from the preset voltages of its two nodes, so the supply and
# the logic levels are preset too: a node preset against a supply that starts at 0 is thrown
# by the supply's own step.
PRESET_LOGIC = {"en", "arm", "precharge", "slew", "mod_hold", "icode0", "icode1", "icode2", "code", "phase0", "phase1"}
PRESET_SKIPPED = {"up", "upb", "dn", "dnb", "ref", "vctrl", "vss"}
NODE_VOLTAGE = re.compile(r"(?m)^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def preset_nodes(text, choice):
    """.ic lines for every net of the op run on transistors, but those the PFD and reference drive"""
    skipped = tuple(f"{instance}." for block, instance in PRESET_BLOCKS.items() if choice.get(block) == "model")
    found = [(node, float(value)) for node, value in NODE_VOLTAGE.findall(text)
             if node not in PRESET_SKIPPED and not node.startswith(skipped)]
    wanted = ["vdd", "iref", "hold", "ret"] + [f"{instance}." for block, instance in PRESET_BLOCKS.items()
                                              if choice.get(block) != "model"]
    if oscillator_bias(choice):
        wanted += ["vbn", "vbp"]
    missing = [name for name in wanted if not any(node == name or node.startswith(name) and name.endswith(".")
                                                  for node, _ in found)]
    if missing:
        raise SimulationError(f"the preset op run printed no voltage for {', '.join(missing)}")
    return "\n".join(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in found[index:index + 8])
                     for index in range(0, len(found), 8))


def presets(ctx, choice, icode, vctrl, name="loop_preset"):
    return preset_nodes(ctx.simulate(name, preset_deck(choice, icode, vctrl)), choice)


def start_clamp(vctrl, node="vctrl"):
    """A current that holds vctrl at its preset through the start, and nothing after it"""
    return "\n".join([
        "* start clamp (not part of the PLL): 1 ohm to the preset for the first nanosecond",
        f"bstart {node} vss i = time < {START_CLAMP:g} ? (v({node}) - {vctrl}) : 0",
    ])


def deck(choice, band, icode, ratio, vctrl, vdd, first_edge, stop, step, fit=None, largest="2p", data="loop.dat",
         pace=None, preset="", reset=RESET_RELEASE, clamp=False):
    """Reference through a real edge into ref_buffer; vctrl and the top of C1 preset to the lock voltage"""
    return f"""
{pacing(first_edge, pace, ratio) if pace else ""}
vsupply vdd 0 {vdd}
vspine vdd_spine 0 {vdd}
vground vss 0 0
vreference ref_pulse vss pulse({vdd} 0 {first_edge * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {(REFERENCE_PERIOD / 2 - EDGE) * 1e12:.0f}p {REFERENCE_PERIOD * 1e12:.0f}p)
xreference vss vdd ref_pulse ref_source INVx2_ASAP7_75t_R
cw_ref_pulse ref_pulse vss 0.15f
cw_ref_source ref_source vss 0.15f
{top(choice, band, icode, ratio, fit, reset)}
.ic v(vctrl)={vctrl} v(xfilter.top)={vctrl} {ring_start(choice, vdd)}
{preset}
{start_clamp(vctrl) if clamp else ""}
.option method=trap itl1=2000 itl6=500 klu
.control
tran {step} {stop} 0 {largest} uic
rusage time
wrdata {data} v(ref) v(fb) v(vctrl) i(vsupply) v({"fb" if choice.get("oscillator") == "model" else "vco"})
.endc
"""


# Every code bit of the whole-PLL decks is tied to one net at code 0, so the merged modulator of
# pll_tied (pllbench/tied.py) stands in for the fifteen units there, as in the settling run.
WHOLE = tied.TOP_TIED
CONNECTIONS = {"ref_in": "ref_source"} | {f"code{index}": "code" for index in range(15)}
MERGED_NOTE = ("every code bit is tied to code 0, so the merged modulator (one unit of fifteen times the fins and "
               "capacitance) stands in for the fifteen units, driven by one port buffer of fifteen times the fins")


def whole_top(band, icode, ratio, reset=WHOLE_RESET):
    """pll on transistors with each controller output through its port buffer, and the spine's first stage"""
    return "\n".join([
        "* controller outputs through their port buffers, on the bench supply; code's buffer is fifteen in one",
        *control_inputs(band, icode, ratio, reset, merged=["code"]),
        "",
        f"* the whole PLL: {MERGED_NOTE}",
        analog_top.call("xpll", WHOLE, CONNECTIONS),
        "",
        "* spine input, on its own supply so that PLL power excludes it",
        "xspine vss vdd_spine out spine_in INVx4_ASAP7_75t_R",
        "cspine spine_in vss 2f",
    ])


def whole_deck(ctx, band, icode, ratio, vctrl, first_edge, stop, step, data, preset="", clamp=True,
               reset=WHOLE_RESET, solver="klu"):
    """The whole PLL from its own netlist, vctrl and the top of C1 preset to the lock voltage"""
    return f"""
{tied.include_pll(ctx)}
vsupply vdd 0 {ctx.vdd}
vdrive vdd_drive 0 {ctx.vdd}
vspine vdd_spine 0 {ctx.vdd}
vground vss 0 0
vreference ref_pulse vss pulse({ctx.vdd} 0 {first_edge * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {(REFERENCE_PERIOD / 2 - EDGE) * 1e12:.0f}p {REFERENCE_PERIOD * 1e12:.0f}p)
xreference vss vdd_drive ref_pulse ref_source INVx2_ASAP7_75t_R
cw_ref_pulse ref_pulse vss 0.15f
cw_ref_source ref_source vss 0.15f
{whole_top(band, icode, ratio, reset)}
.ic v(xpll.vctrl)={vctrl} v(xpll.xfilter.top)={vctrl} {ring_start({}, ctx.vdd, "xpll.xring")}
{preset}
{start_clamp(vctrl, "xpll.vctrl") if clamp else ""}
.option method=trap itl1=2000 itl6=500{solver_option(solver)}
.control
tran {step} {stop} 0 2p uic
rusage time
wrdata {data} v(xpll.ref) v(fb) v(xpll.vctrl) i(vsupply) v(xpll.vco)
.endc
"""


# The op run of the whole-PLL decks keeps the blocks that have an operating point, from pll's own
# lines, with the nets that the PFD and reference drive in the loop brought out as ports.
WHOLE_PRESET = "pll_preset"
WHOLE_PRESET_CALLS = ["xguard", "xbias", "xpump", "xfilter", "xmod", "xvbias"]
WHOLE_DRIVEN = ["up", "upb", "dn", "dnb", "ref", "vctrl"]
WHOLE_WANTED = ["vdd", "xpll.iref", "xpll.guard_hold", "xpll.pump_hold", "xpll.ret", "xpll.vbn", "xpll.vbp",
                "xpll.xguard.", "xpll.xbias.", "xpll.xpump.", "xpll.xfilter.", "xpll.xmod.", "xhold_port."]


def whole_preset_deck(ctx, band, icode, ratio, vctrl):
    """Blocks of pll with a unique operating point and every port buffer, idle at the lock voltage, for one op run"""
    text = analog_top.variant(analog_top.NETLIST.read_text(), WHOLE_PRESET, keep=WHOLE_PRESET_CALLS,
                              swap={tied.TOP: tied.TIED}, expose=WHOLE_DRIVEN)
    return "\n".join([
        tied.include(ctx),
        tied.include_driver(ctx),
        analog_top.write(ctx, WHOLE_PRESET, text),
        f"vsupply vdd 0 {ctx.vdd}",
        f"vdrive vdd_drive 0 {ctx.vdd}",
        "vground vss 0 0",
        f"vcontrol vctrl vss {vctrl}",
        *control_inputs(band, icode, ratio, merged=["code"]),
        "vl_up up vss 0",
        "vl_upb upb vss {vdd}",
        "vl_dn dn vss 0",
        "vl_dnb dnb vss {vdd}",
        "vl_ref ref vss 0",
        analog_top.call("xpll", WHOLE_PRESET, CONNECTIONS, analog_top.ports(text, WHOLE_PRESET)),
        ".option klu",
        ".control",
        "op",
        "print all",
        ".endc",
    ])


def whole_preset_nodes(text):
    """.ic lines for every net of the whole-PLL op run, but those the PFD and reference drive"""
    found = [(node, float(value)) for node, value in NODE_VOLTAGE.findall(text)
             if node not in WHOLE_DRIVEN and node != "vss"]
    missing = [name for name in WHOLE_WANTED
               if not any(node == name or name.endswith(".") and node.startswith(name) for node, _ in found)]
    if missing:
        raise SimulationError(f"the preset op run printed no voltage for {', '.join(missing)}")
    return "\n".join(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in found[index:index + 8])
                     for index in range(0, len(found), 8))


def whole_presets(ctx, band, icode, ratio, vctrl, name):
    return whole_preset_nodes(ctx.simulate(name, whole_preset_deck(ctx, band, icode, ratio, vctrl)))


def oscillator_deck(band, ratio, vctrl, vdd, stop, step, data="oscillator.dat", reset=RESET_RELEASE):
    """vco_bias, ring, divider and clock switch alone, with vctrl held, to time the first fb edge.

    The reset comes through a port buffer as in the whole PLL, so that its release reaches the divider
    as late as it does there. The static codes need no buffer to time the edge."""
    static = [line for line in logic_sources(band, 4, ratio, reset)
              if line.split()[1] in OSCILLATOR_INPUTS and line.split()[1] != "rst"]
    return f"""
vsupply vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vground vss 0 0
vcontrol vctrl vss {vctrl}
vreference ref vss 0
{chr(10).join(static + control_inputs(band, 4, ratio, reset, ["rst"]))}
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


OSCILLATOR_INPUTS = ["band0", "band1", "band2", "n0", "n1", "n2", "n3", "n4", "rst", "sel0", "sel1", "force_pll"]


def edges(ctx, vdd, file="loop.dat", reset=RESET_RELEASE):
    data = ctx.table(file, ["ref", "fb", "vctrl", "isupply", "vco"])
    level = vdd / 2

    # drop the edges of the power-up from uic, long before the reset is released
    reference, feedback = (measure.crossings(data["time"], data[name], level) for name in ("ref", "fb"))
    return data, reference[reference > reset / 2], feedback[feedback > reset / 2]


def on_grid(time):
    return round(time / GRID) * GRID


ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def analysis_seconds(text, name):
    """The run's own analysis time, as ngspice's rusage printed it"""
    found = ANALYSIS_TIME.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{name}: ngspice printed {len(found)} analysis times, not one")
    return float(found[0])


def deck_cpu(ctx, name):
    """ngspice CPU of the last run of the named deck; ngspice's own analysis time is elapsed time, not CPU"""
    found = [cpu for run, cpu in ctx.cpu if run == name]
    if not found:
        raise SimulationError(f"no CPU recorded for {name}")
    return found[-1]


def first_fb_edge(ctx, name, file="loop.dat", reset=RESET_RELEASE):
    _, _, feedback = edges(ctx, ctx.vdd, file, reset)
    feedback = feedback[feedback > reset]
    if len(feedback) < 1:
        raise SimulationError(f"{name}: no fb edge after the reset")
    return feedback[0]


def run(ctx, band, vctrl, icode=4, ratio=16, choice=None, lead=230e-12, cycles=72, step="2p", fit=None, check=True,
        largest="2p", pace=None):
    """Closed loop from a phase error of lead (fb lagging); returns its figures and the traces"""
    choice = choice or {}

    # preset the blocks that have an operating point
    preset = presets(ctx, choice, icode, vctrl)

    # find the first fb edge with the reference parked beyond it
    probe = deck(choice, band, icode, ratio, vctrl, ctx.vdd, 1.0, PROBE_STOP, step, fit, largest,
                 preset=preset)
    ctx.simulate("loop_probe", probe)

    # lead the first fb edge after the reset, so that no fb edge goes unanswered
    first_edge = on_grid(first_fb_edge(ctx, "loop_probe") - lead - REFERENCE_DELAY)

    # close the loop with the reference leading the first fb edge
    stop = first_edge + cycles * REFERENCE_PERIOD + 1e-9
    text = ctx.simulate("loop", deck(choice, band, icode, ratio, vctrl, ctx.vdd, first_edge, stop, step, fit,
                                     PACED_STEP if pace else largest, pace=pace, preset=preset))
    analysis_seconds(text, "loop")
    cpu = deck_cpu(ctx, "loop")
    data, reference, feedback = edges(ctx, ctx.vdd)
    errors = measure.phase_errors(reference, feedback)
    if not check:
        return {}, {"reference": reference, "errors": errors, "data": data}
    if len(errors) < SETTLED_CYCLES + 5:
        raise SimulationError(f"only {len(errors)} reference cycles")
    figures = {
        "settling_cpu_s": cpu,
        "start_error_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": measure.settled_error(errors, SETTLED_CYCLES) * 1e12,
        "vctrl_final_v": float(np.mean(data["vctrl"][-200:])),
        "cycles": len(errors),
    }
    return figures, {"reference": reference, "errors": errors, "data": data}


def keep_log(ctx, name, tag):
    """Keep a stopped run's log, which the repeated run would overwrite"""
    log = ctx.dir / f"{name}.log"
    kept = ctx.dir / f"{name}_{tag}.log"
    if log.exists():
        log.replace(kept)
    return kept.name


def settling(ctx, band, vctrl, gain, ratio=16, **options):
    """The settling run: ring, vco_bias and divider behavioural, fitted to the ring bench at this corner"""
    fit = (ratio * 1e9 / (REFERENCE_PERIOD * 1e9), gain, vctrl)
    periods = FAST_PACE_PERIODS if ctx.corner == "ff" else PACE_PERIODS
    for attempt, period in enumerate(periods):
        try:
            return run(ctx, band, vctrl, ratio=ratio, choice=SETTLING, fit=fit, largest=SETTLING_STEP, pace=period,
                       **options)
        except SimulationError as failure:
            if attempt == len(periods) - 1:
                raise
            kept = keep_log(ctx, "loop", f"pace{period * 1e12:.0f}p")
            print(f"# settling run stopped with a {period * 1e12:.0f} ps pace ({failure}; log kept as {kept}); "
                  f"repeated with {periods[attempt + 1] * 1e12:.0f} ps", flush=True)


def solver_option(solver):
    """The .option words that choose ngspice's linear solver"""
    options = {"klu": " klu", "sparse": ""}
    if solver not in options:
        raise SimulationError(f"no linear solver named {solver}")
    return options[solver]


def cycle_solvers(temp):
    """The ten cycles' linear solvers in the order tried at a temperature"""
    return COLD_SOLVERS if temp <= COLD_C else TRANSISTOR_SOLVERS


def transistor_cycles(ctx, band, vctrl, ratio=16, lead=60e-12, cycles=TRANSISTOR_CYCLES, solvers=None):
    """Ten reference cycles with every block on transistors, started at the lock voltage with fb lagging by lead.

    A run that ngspice stops is repeated once with the other linear solver, its log kept; a wrong count
    or sign raises.
    """
    solvers = solvers or cycle_solvers(ctx.temp)
    preset = whole_presets(ctx, band, 4, ratio, vctrl, "cycles_preset")
    ctx.simulate("cycles_oscillator", oscillator_deck(band, ratio, vctrl, ctx.vdd, WHOLE_PROBE_STOP, "2p",
                                                      reset=WHOLE_RESET))
    first_edge = on_grid(first_fb_edge(ctx, "cycles_oscillator", "oscillator.dat", WHOLE_RESET) - lead - REFERENCE_DELAY)
    stop = first_edge + cycles * REFERENCE_PERIOD + 0.5e-9
    for attempt, solver in enumerate(solvers):
        try:
            text = ctx.simulate("cycles_transistors",
                                whole_deck(ctx, band, 4, ratio, vctrl, first_edge, stop, "2p", "transistors.dat",
                                           preset, solver=solver))
            break
        except SimulationError as failure:
            if attempt == len(solvers) - 1:
                raise
            kept = keep_log(ctx, "cycles_transistors", solver)
            print(f"# ten transistor cycles: the {solver} run ended early (log kept as {kept}); "
                  f"repeated with the {solvers[attempt + 1]} solver", flush=True)
    analysis_seconds(text, "cycles_transistors")
    cpu = deck_cpu(ctx, "cycles_transistors")
    data, reference, feedback = edges(ctx, ctx.vdd, "transistors.dat", WHOLE_RESET)
    return transistor_verdict(transistor_figures(data, reference, feedback, ratio, ctx.vdd, cpu, WHOLE_RESET))


def transistor_verdict(figures):
    """The ten cycles must divide by the ratio every time and move vctrl the way that cuts the error"""
    if figures["transistor_count_errors"]:
        raise SimulationError(f"{figures['transistor_count_errors']} fb periods of the transistor run "
                              "did not hold the ratio's count of vco cycles")
    if figures["transistor_vctrl_step_mv"] * figures["transistor_start_error_ps"] <= 0:
        raise SimulationError(f"vctrl moved {figures['transistor_vctrl_step_mv']:.3f} mV after a start error of "
                              f"{figures['transistor_start_error_ps']:.1f} ps, which does not cut the error")
    return figures


def transistor_figures(data, reference, feedback, ratio, vdd, cpu, reset=RESET_RELEASE):
    """Count of vco cycles in each fb period, and the sign of the correction"""
    reference = reference[reference > reset]
    feedback = feedback[feedback > reset]
    if len(reference) < 3 or len(feedback) < 3:
        raise SimulationError("too few reference or fb edges in the transistor run")
    errors = measure.phase_errors(reference, feedback)
    vco = measure.crossings(data["time"], data["vco"], vdd / 2)
    counts = [int(np.sum((vco > start) & (vco <= end))) for start, end in zip(feedback, feedback[1:])]
    start = np.interp(reference[0], data["time"], data["vctrl"])
    end = np.interp(reference[-1], data["time"], data["vctrl"])
    try:
        offset = measure.static_phase_offset(errors, LAST_CYCLES)
        ripple = measure.ripple_peak_to_peak(data["time"], data["vctrl"], reference, LAST_CYCLES)
        fundamental = measure.ripple_fundamental(data["time"], data["vctrl"], reference, LAST_CYCLES)
    except measure.MeasurementError as error:
        raise SimulationError(f"transistor run: {error}") from None
    return {
        "transistor_cpu_s": cpu,
        "transistor_cycles": len(errors),
        "transistor_count_errors": sum(count != ratio for count in counts),
        "transistor_start_error_ps": errors[0] * 1e12,
        "transistor_end_error_ps": errors[-1] * 1e12,
        "transistor_vctrl_step_mv": (end - start) * 1e3,
        "static_phase_offset_ps": offset * 1e12,
        "ripple_mv": ripple * 1e3,
        "ripple_fundamental_mv": fundamental * 1e3,
    }


def power(ctx, band, vctrl, icode=4, ratio=16):
    """Supply power of pll on transistors in lock, over the second of two reference periods"""
    preset = whole_presets(ctx, band, icode, ratio, vctrl, "power_preset")
    ctx.simulate("power_oscillator", oscillator_deck(band, ratio, vctrl, ctx.vdd, WHOLE_PROBE_STOP, "2p",
                                                     reset=WHOLE_RESET))
    first_edge = on_grid(first_fb_edge(ctx, "power_oscillator", "oscillator.dat", WHOLE_RESET) - REFERENCE_DELAY)
    stop = first_edge + POWER_CYCLES * REFERENCE_PERIOD
    ctx.simulate("power", whole_deck(ctx, band, icode, ratio, vctrl, first_edge, stop, "2p", "power.dat", preset))
    data = ctx.table("power.dat", ["ref", "fb", "vctrl", "isupply", "vco"])

    # end the window on the last point written, which rounding can put a hair before stop
    end = data["time"][-1]
    if end < stop - GRID:
        raise SimulationError(f"power: the record ends at {end * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    try:
        return measure.average_power(data["time"], data["isupply"], ctx.vdd, end - REFERENCE_PERIOD, end) * 1e3
    except measure.MeasurementError as error:
        raise SimulationError(f"power: {error}") from None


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
