"""Charge pump, bias and loop filter testbench"""

import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench import analog_top
    from pllbench.common import Context, SimulationError, control_input, pacing
else:
    from . import analog_top
    from .common import Context, SimulationError, control_input, pacing

LOCK_LOW = 0.20
LOCK_HIGH = 0.50
CENTRE = 0.35
SWEEP_LOW = 0.02
SWEEP_HIGH = 0.70
SWEEP_STEP = 0.005
MISMATCH_LIMIT_PCT = 5.0
CURRENT_SPREAD = 0.10
SUPPLY_SANE_A = 5e-3

# The BSIM-CMG model can converge at a point with amperes of gate current, so
# every deck prints its supply current and a run that shows one is rejected.


def _inputs(up, dn, hold, ret, code=4):
    bits = [(code >> bit) & 1 for bit in range(3)]
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "hold": hold, "ret": ret,
              "icode0": bits[0], "icode1": bits[1], "icode2": bits[2]}
    return "\n".join(f"v{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items())


def _set_input(ctx, name, level):
    high, low = (ctx.vdd, 0) if level else (0, ctx.vdd)
    return f"alter v{name} dc={high}\nalter v{name}b dc={low}"


def _pump_deck(up, dn, hold, ret, code=4):
    return f"""
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
{_inputs(up, dn, hold, ret, code)}
xbias en iref vdd 0 bias
xpump up upb dn dnb hold ret icode0 icode1 icode2 iref vctrl vdd 0 pump
vctrl vctrl 0 {CENTRE}
"""


def _simulate(ctx, name, body):
    text = ctx.simulate(name, body)
    if "failed!" in text:
        raise SimulationError(f"{name}: a measurement failed; see {ctx.dir / name}.log")
    return text


def _check_supply(ctx, text, name):
    supply = ctx.measures(text, [name])[name]
    if not abs(supply) < SUPPLY_SANE_A:
        raise SimulationError(f"{name} = {supply:g} A: the operating point is not physical")


def pump_currents(ctx, code=4):
    """Up and dn currents over the control voltage, and the compliance window"""
    sweep = f"dc vctrl {SWEEP_LOW} {SWEEP_HIGH} {SWEEP_STEP}"
    file = f"pump_sweep_{code}.dat"
    body = _pump_deck(1, 0, 0, 0, code) + f"""
.control
{sweep}
let up_ua = i(vctrl)*1e6
let supply_abs = abs(i(vsupply))
meas dc up_supply max supply_abs
print up_supply
{_set_input(ctx, "up", 0)}
{_set_input(ctx, "dn", 1)}
{sweep}
let dn_ua = -i(vctrl)*1e6
let up_ua = dc1.up_ua
let supply_abs = abs(i(vsupply))
meas dc dn_supply max supply_abs
print dn_supply
wrdata {file} up_ua dn_ua
.endc
"""
    # remove the last run's sweep so that a run that writes none cannot pass
    (ctx.dir / file).unlink(missing_ok=True)
    text = _simulate(ctx, f"pump_currents_{code}", body)
    _check_supply(ctx, text, "up_supply")
    _check_supply(ctx, text, "dn_supply")
    data = ctx.table(file, ["up", "dn"])
    return pump_figures(data["time"], data["up"], data["dn"])


def pump_figures(sweep, up, dn):
    """Currents at the centre, worst mismatch over the lock window and the compliance window, in uA and V"""
    sweep, up, dn = (np.asarray(values, dtype=float) for values in (sweep, up, dn))
    if sweep.ndim != 1 or not sweep.shape == up.shape == dn.shape or len(sweep) < 2:
        raise SimulationError("the control voltage and the up and dn currents are not sweeps of one length")
    if not all(np.all(np.isfinite(values)) for values in (sweep, up, dn)):
        raise SimulationError("a swept pump current is not finite")
    if np.any(np.diff(sweep) <= 0) or not sweep[0] <= CENTRE <= sweep[-1]:
        raise SimulationError(f"the sweep does not rise through {CENTRE} V")
    up_centre = float(np.interp(CENTRE, sweep, up))
    dn_centre = float(np.interp(CENTRE, sweep, dn))
    if up_centre <= 0 or dn_centre <= 0:
        raise SimulationError("pump current of the wrong sign at the centre of the window")

    # mismatch over the lock window, the larger of either sign
    with np.errstate(divide="ignore", invalid="ignore"):
        mismatch = 200 * (up - dn) / (up + dn)
    lock = (sweep >= LOCK_LOW - 1e-9) & (sweep <= LOCK_HIGH + 1e-9)
    if not np.all(np.isfinite(mismatch[lock])):
        raise SimulationError("up and dn cancel inside the lock window")
    worst = float(mismatch[lock][np.argmax(np.abs(mismatch[lock]))])

    # walk out from the centre while every condition holds, and give an empty window zero width at the centre
    inside = ((np.abs(mismatch) <= MISMATCH_LIMIT_PCT) & (np.abs(up / up_centre - 1) <= CURRENT_SPREAD)
              & (np.abs(dn / dn_centre - 1) <= CURRENT_SPREAD))
    centre = int(np.argmin(np.abs(sweep - CENTRE)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(inside) - 1 and inside[high + 1]:
        high += 1
    window = (float(sweep[low]), float(sweep[high])) if inside[centre] else (CENTRE, CENTRE)
    return {"pump_up_ua": up_centre, "pump_dn_ua": dn_centre, "pump_mismatch_pct": worst,
            "pump_window_low_v": window[0], "pump_window_high_v": window[1]}


HELD_STATES = [(0, 0), (1, 0), (0, 1)]


def _held_sweeps(ctx, result, probes=()):
    """Control lines that sweep vctrl over the window in each up/dn state and print as result the
    held leakage of largest magnitude, in nA; each probe node's lowest and highest voltage is printed too"""
    sweep = f"dc vctrl {LOCK_LOW} {LOCK_HIGH} 0.05"
    lines = []
    for index, (up, dn) in enumerate(HELD_STATES):
        lines += [_set_input(ctx, "up", up), _set_input(ctx, "dn", dn), sweep,
                  "let leak = i(vctrl)*1e9",
                  f"meas dc leak_high{index} max leak",
                  f"meas dc leak_low{index} min leak",
                  "let supply_abs = abs(i(vsupply))",
                  f"meas dc hold_supply{index} max supply_abs",
                  f"print hold_supply{index}"]
        for label, node in probes:
            lines += [f"let probe = v({node})", f"meas dc {label}_high{index} max probe",
                      f"meas dc {label}_low{index} min probe", f"print {label}_high{index} {label}_low{index}"]
    extremes = " ".join(f"dc{index + 1}.leak_high{index} dc{index + 1}.leak_low{index}"
                        for index in range(len(HELD_STATES)))
    lines += [f"let {result} = 0",
              f"foreach name {extremes}",
              "  let value = $name",
              f"  if abs(value) gt abs({result})",
              f"    let {result} = value",
              "  end",
              "end",
              f"print {result}"]
    return "\n".join(lines)


def pump_hold(ctx):
    """Held leakage into vctrl, worst sign over the window and the up/dn states, and the return current"""
    body = _pump_deck(0, 0, 1, 0) + f"""
.control
{_held_sweeps(ctx, "pump_leak_na")}

* supply while idle, at the centre
alter vhold dc=0
{_set_input(ctx, "up", 0)}
{_set_input(ctx, "dn", 0)}
op
let pump_supply_uw = -i(vsupply)*{ctx.vdd}*1e6
print pump_supply_uw

* return current while held, at the centre
alter vhold dc={ctx.vdd}
alter vret dc={ctx.vdd}
op
let pump_ret_ua = i(vctrl)*1e6
let ret_supply = abs(i(vsupply))
print pump_ret_ua ret_supply
.endc
"""
    text = _simulate(ctx, "pump_hold", body)
    for index in range(len(HELD_STATES)):
        _check_supply(ctx, text, f"hold_supply{index}")
    _check_supply(ctx, text, "ret_supply")
    return ctx.measures(text, ["pump_leak_na", "pump_ret_ua", "pump_supply_uw"])


# The controller's hold reaches the pump through pll's own gate, beside the guard's. The run keeps
# pll's guard, bias, pump and that gate, from pll's own lines, with the guard disarmed.
HELD = "pll_held"
HELD_CALLS = ["xguard", "xbias", "xpump"]
HELD_DRIVEN = ["up", "upb", "dn", "dnb", "ref", "vctrl"]
HELD_PROBES = [("guard_hold", "xpll.guard_hold"), ("pump_hold", "xpll.pump_hold")]
LOGIC_MARGIN = 0.1


def controller_hold_deck(ctx, code=4):
    text = analog_top.variant(analog_top.NETLIST.read_text(), HELD, keep=HELD_CALLS, expose=HELD_DRIVEN)
    levels = {"en": 1, "arm": 0, "hold": 1} | {f"icode{bit}": (code >> bit) & 1 for bit in range(3)}
    buffered = [line for net, level in levels.items() for line in control_input(net, f"{{{level}*vdd}}")]
    pfd = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "ref": 0}
    return "\n".join([
        analog_top.write(ctx, HELD, text),
        "vsupply vdd 0 {vdd}",
        "vdrive vdd_drive 0 {vdd}",
        "vground vss 0 0",
        *buffered,
        *(f"v{net} {net} 0 {{{level}*vdd}}" for net, level in pfd.items()),
        f"vctrl vctrl 0 {CENTRE}",
        analog_top.call("xpll", HELD, {}, analog_top.ports(text, HELD)),
        ".control",
        _held_sweeps(ctx, "pump_leak_controller_na", HELD_PROBES),
        ".endc",
    ])


def controller_hold(ctx):
    """Held leakage into vctrl with the pump held by pll's hold input alone, the guard idle"""
    text = _simulate(ctx, "pump_hold_controller", controller_hold_deck(ctx))
    for index in range(len(HELD_STATES)):
        _check_supply(ctx, text, f"hold_supply{index}")
    names = [f"{label}_{side}{index}" for label, _ in HELD_PROBES for side in ("high", "low")
             for index in range(len(HELD_STATES))]
    levels = ctx.measures(text, names)
    return controller_hold_figures(ctx.measures(text, ["pump_leak_controller_na"])["pump_leak_controller_na"],
                                   levels, ctx.vdd)


# The guard's hold reaches the pump a gate later than the guard bench times it. The gate is driven
# by an edge of 20 ps, about the guard's own output edge, with the pump's hold gates as its load.
GATE = "pll_gate"
GATE_CALLS = ["xbias", "xpump"]
GATE_DRIVEN = ["up", "upb", "dn", "dnb", "ret", "guard_hold", "vctrl"]
GATE_EDGE = 20e-12


def hold_gate_deck(ctx):
    text = analog_top.variant(analog_top.NETLIST.read_text(), GATE, keep=GATE_CALLS, expose=GATE_DRIVEN)
    half = ctx.vdd / 2
    levels = {"en": 1, "hold": 0, "icode0": 0, "icode1": 0, "icode2": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
              "ret": 0}
    return "\n".join([
        analog_top.write(ctx, GATE, text),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *(f"v{net} {net} 0 {{{level}*vdd}}" for net, level in levels.items()),
        f"vctrl vctrl 0 {CENTRE}",
        f"vguard guard_hold 0 pulse(0 {{vdd}} 100p {GATE_EDGE * 1e12:.0f}p {GATE_EDGE * 1e12:.0f}p 480p 1n)",
        analog_top.call("xpll", GATE, {}, analog_top.ports(text, GATE)),
        ".control",
        "tran 0.1p 1n",
        f"meas tran hold_gate_rise trig v(guard_hold) val={half} rise=1 targ v(xpll.pump_hold) val={half} rise=1",
        f"meas tran hold_gate_fall trig v(guard_hold) val={half} fall=1 targ v(xpll.pump_hold) val={half} fall=1",
        "print hold_gate_rise hold_gate_fall",
        ".endc",
    ])


def hold_gate_delay(ctx):
    """Delay of pll's gate from the guard's hold to the pump's hold input, each edge, in ps"""
    values = ctx.measures(_simulate(ctx, "hold_gate", hold_gate_deck(ctx)), ["hold_gate_rise", "hold_gate_fall"])
    return hold_gate_figures(values["hold_gate_rise"], values["hold_gate_fall"])


def hold_gate_figures(rise, fall):
    figures = {"hold_gate_rise_ps": rise * 1e12, "hold_gate_fall_ps": fall * 1e12}
    for name, value in figures.items():
        if not (np.isfinite(value) and 0 < value < 1e3):
            raise SimulationError(f"{name} is {value:g}, not a gate delay")
    return figures


def controller_hold_figures(leak, levels, vdd):
    """The held leakage, once the guard's hold is seen low and the pump's hold high through every sweep"""
    for label, _ in HELD_PROBES:
        if not any(name.startswith(label) for name in levels):
            raise SimulationError(f"no level of {label} was printed")
    guard = max(value for name, value in levels.items() if name.startswith("guard_hold_high"))
    held = min(value for name, value in levels.items() if name.startswith("pump_hold_low"))
    if not guard < LOGIC_MARGIN * vdd:
        raise SimulationError(f"the guard's hold rose to {guard:.3f} V with the guard disarmed")
    if not held > (1 - LOGIC_MARGIN) * vdd:
        raise SimulationError(f"the pump's hold fell to {held:.3f} V with the controller's hold high")
    if not np.isfinite(leak):
        raise SimulationError("the held leakage is not a number")
    return {"pump_leak_controller_na": leak, "guard_hold_high_v": guard, "pump_hold_low_v": held}


# The enable edge through the kit inverters is paced at 20 ps from 100 ps before it to 400 ps after,
# because at ff the 0.2 ns step stopped ngspice 14 ps into the edge (timestep too small on stepb).
ENABLE_EDGE = 10e-9
ENABLE_PACE = 20e-12
ENABLE_WINDOW = (ENABLE_EDGE - 100e-12, ENABLE_EDGE + 400e-12)


def bias_settling(ctx):
    """Time from the enable edge until iref stays within 1% of its final value"""
    pace = "\n".join(pacing([ENABLE_WINDOW], ENABLE_PACE))
    body = f"""
.option method=trap
vsupply vdd 0 {{vdd}}
vstep step 0 pwl(0 0 10n 0 10.02n {{vdd}})
{pace}
xdrive_a 0 vdd step stepb INVx2_ASAP7_75t_R
xdrive_b 0 vdd stepb en INVx2_ASAP7_75t_R
{_inputs(0, 0, 0, 0)}
xbias en iref vdd 0 bias
vmeter iref iref_pump 0
xpump up upb dn dnb hold ret icode0 icode1 icode2 iref_pump vctrl vdd 0 pump
vctrl vctrl 0 {CENTRE}
.control
tran 0.1n 2u 0 0.2n
let iref_ua = i(vmeter)*1e6
meas tran final avg iref_ua from=1.8u to=2u
meas tran edge when v(en)={ctx.vdd / 2} rise=1
let error = abs(iref_ua/final - 1)
meas tran settled when error=0.01 cross=last
let bias_settle_us = (settled - edge)*1e6
print bias_settle_us final
.endc
"""
    text = _simulate(ctx, "bias_settling", body)
    figures = ctx.measures(text, ["final", "bias_settle_us"])
    if figures["final"] <= 0:
        raise SimulationError("no reference current after enable")
    return {"bias_settle_us": figures["bias_settle_us"], "bias_iref_ua": figures["final"]}


def filter_switch(ctx):
    """Precharge switch resistance in the window and its leakage when open"""
    body = f"""
vsupply vdd 0 {{vdd}}
vprecharge precharge 0 {{vdd}}
xfilter vctrl precharge vdd 0 filter
vctrl vctrl 0 {CENTRE}
.nodeset v(xfilter.prechargeb)=0
.control
* keep 20 mV away from vmid, where the ratio has no current to work on
dc vctrl {LOCK_LOW} {LOCK_HIGH} 0.01
let current = -i(vctrl)
let across = v(xfilter.top) - v(xfilter.vmid)
let resistance = abs(across)/(abs(current) + 1e-15)
let usable = abs(v(vctrl) - v(xfilter.vmid)) ge 0.02
let filter_switch_ohm = 0
let index = 0
while index lt length(resistance)
  if usable[index] and (resistance[index] gt filter_switch_ohm)
    let filter_switch_ohm = resistance[index]
  end
  let index = index + 1
end
let supply_abs = abs(i(vsupply))
meas dc on_supply max supply_abs
print on_supply
print filter_switch_ohm
alter vprecharge dc=0
dc vctrl {LOCK_LOW} {LOCK_HIGH} 0.05
let leak = i(vctrl)*1e9
meas dc leak_high max leak
meas dc leak_low min leak
let supply_abs = abs(i(vsupply))
meas dc off_supply max supply_abs
print off_supply
if abs(leak_high) ge abs(leak_low)
  let filter_leak_na = leak_high
else
  let filter_leak_na = leak_low
end
print filter_leak_na
.endc
"""
    text = _simulate(ctx, "filter_switch", body)
    _check_supply(ctx, text, "on_supply")
    _check_supply(ctx, text, "off_supply")
    figures = ctx.measures(text, ["filter_switch_ohm", "filter_leak_na"])
    if figures["filter_switch_ohm"] <= 0:
        raise SimulationError("no precharge current flowed")
    return figures


def filter_precharge(ctx):
    """Time for the top of C1 to come from 0 V to within 5 mV of vmid"""
    body = f"""
.option method=trap
vsupply vdd 0 {{vdd}}
vstep step 0 pwl(0 0 10n 0 10.02n {{vdd}})
xdrive_a 0 vdd step stepb INVx2_ASAP7_75t_R
xdrive_b 0 vdd stepb precharge INVx2_ASAP7_75t_R
xfilter vctrl precharge vdd 0 filter
.ic v(xfilter.top)=0 v(vctrl)=0
.control
tran 1n 2u 0 2n
meas tran edge when v(precharge)={ctx.vdd / 2} rise=1
meas tran target find v(xfilter.vmid) at=2u
let error = abs(v(xfilter.top) - target)
meas tran settled when error=5m cross=last
let filter_precharge_us = (settled - edge)*1e6
print filter_precharge_us target
.endc
"""
    text = _simulate(ctx, "filter_precharge", body)
    figures = ctx.measures(text, ["filter_precharge_us", "target"])
    return {"filter_precharge_us": figures["filter_precharge_us"], "filter_vmid_v": figures["target"]}


def measure(ctx):
    figures = {}
    for step in (pump_currents, pump_hold, bias_settling, filter_switch, filter_precharge):
        print(f"pump bench: {step.__name__} at {ctx.corner}", file=sys.stderr, flush=True)
        figures.update(step(ctx))
    return figures


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    folder = f"/tmp/pump_bench/{corner}" if temp is None else f"/tmp/pump_bench/{corner}_{temp:g}"
    context = Context.by_hand(corner, folder, temp=temp)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    results = measure(context)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_s = {spent:.1f}")
