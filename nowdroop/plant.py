"""Loop plant: oscillator, pump and filter"""

import math
import re
from dataclasses import dataclass, fields
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REF_HZ = 250e6
ICP_UNIT_A = 15e-6
UNITS = 15
TYPICAL_VDD = 0.7
BOLTZMANN = 1.380649e-23

# the project's own subcircuits, read at scale 1 where no corner's cell netlist is at hand
SCHEMATIC = [Path(__file__).resolve().parents[1] / "spice" / name for name in ("filter.sp", "modulator.sp")]

# devices of the cell netlist that the model takes its passives from
FILTER = "filter"
UNIT = "modulator_unit"
TOP = "modulator"


class ModelError(ValueError):
    pass


def number(name, value, low=None, positive=False):
    """A finite float, or ModelError naming the value"""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value:g}")
    if low is not None and value < low:
        raise ModelError(f"{name} must be at least {low:g}, not {value:g}")
    return value


def figure(figures, name, **checks):
    """One figure from a bench's dict; a missing or garbled one raises"""
    if name not in figures:
        raise ModelError(f"figure {name} is missing")
    return number(name, figures[name], **checks)


def pump_current(icode, icode4_a):
    """Pump current of a code, scaled from the current measured at icode 4"""
    if int(icode) != icode or not 0 <= icode <= 7:
        raise ModelError(f"icode {icode} is not a 3-bit code")
    return number("pump current at icode 4", icode4_a, positive=True) * (icode + 1) / 5


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
VALUE = re.compile(rf"(?i)^(?:(?P<bare>{NUMBER})(?P<bare_suffix>meg|[tgkmunpf])?"
                   rf"|\{{\s*(?P<number>{NUMBER})(?P<suffix>meg|[tgkmunpf])?\s*(?:\*\s*(?P<scale>\w+)\s*)?\}})$")


def netlist_text(netlist):
    """The text of a netlist file, or of several files in turn"""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not paths:
        raise ModelError("no netlist given")
    try:
        return "\n".join(Path(path).read_text() for path in paths)
    except OSError as error:
        raise ModelError(f"cannot read the netlist: {error}") from None


def subcircuit(text, name):
    """The device lines of one subcircuit, continuation lines joined and comments dropped"""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends\b", joined)
    if len(found) != 1:
        raise ModelError(f"the netlist defines subcircuit {name} {len(found)} times, not once")
    lines = [line.split("$")[0].strip() for line in found[0].splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def device_value(text, cell, device, scales):
    """The value of a two-terminal device of a subcircuit at the corner's scales.

    A value is a number with an optional SPICE suffix, or {number*scale} with the scale that the
    device's kind carries (res_scale for R, cap_scale for C); anything else raises.
    """
    lines = [line.split() for line in subcircuit(text, cell)]
    found = [fields for fields in lines if fields[0].lower() == device.lower()]
    if len(found) != 1:
        raise ModelError(f"{cell} holds {len(found)} devices named {device}, not one")
    fields = found[0]
    if len(fields) != 4:
        raise ModelError(f"{cell}.{device}: '{' '.join(fields)}' is not two nodes and a value")
    wanted = {"r": "res_scale", "c": "cap_scale"}.get(device[0].lower())
    if wanted is None:
        raise ModelError(f"{cell}.{device} is not a resistor or capacitor")
    parsed = VALUE.match(fields[3])
    if not parsed:
        raise ModelError(f"{cell}.{device}: value '{fields[3]}' is not a number or {{number*{wanted}}}")
    digits = parsed["bare"] or parsed["number"]
    suffix = (parsed["bare_suffix"] or parsed["suffix"] or "").lower()
    value = float(digits) * SUFFIX.get(suffix, 1.0)
    scale = parsed["scale"]
    if scale is not None and scale.lower() != wanted:
        raise ModelError(f"{cell}.{device}: scaled by {scale}, not {wanted}")
    if scale is not None:
        value *= number(wanted, scales[wanted], positive=True)
    return number(f"{cell}.{device}", value, positive=True)


def unit_count(text):
    """How many modulator units the modulator calls"""
    calls = [line for line in subcircuit(text, TOP) if line.lower().startswith("x") and line.split()[-1].lower() == UNIT]
    if not calls:
        raise ModelError(f"{TOP} calls no {UNIT}")
    return len(calls)


def passives(netlist, res_scale, cap_scale):
    """Filter and modulator values of a cell netlist at a corner's spread"""
    text = netlist_text(netlist)
    scales = {"res_scale": res_scale, "cap_scale": cap_scale}
    unit = device_value(text, UNIT, "Cu", scales)
    return {"r_ohm": device_value(text, FILTER, "Rzero", scales), "c1_f": device_value(text, FILTER, "C1", scales),
            "c2_f": device_value(text, FILTER, "C2", scales), "cs_f": unit_count(text) * unit, "cu_f": unit}


def precharge_divider(netlist, res_scale, vdd):
    """vmid and the divider's source resistance; the header and footer drop alike, so they cancel"""
    text = netlist_text(netlist)
    scales = {"res_scale": res_scale, "cap_scale": 1.0}
    upper = device_value(text, FILTER, "Rupper", scales)
    lower = device_value(text, FILTER, "Rlower", scales)
    return {"vmid_v": number("vdd", vdd, positive=True) * lower / (upper + lower),
            "divider_ohm": upper * lower / (upper + lower)}


class Exponential:
    """f(v) = hz x exp(gain (v - volts)), with K = gain the same everywhere"""

    def __init__(self, hz, volts, gain_per_v):
        self.hz = number("oscillator frequency", hz, positive=True)
        self.volts = number("oscillator voltage", volts)
        self.gain_per_v = number("oscillator gain", gain_per_v, positive=True)

    def frequency(self, volts):
        return self.hz * np.exp(self.gain_per_v * (np.asarray(volts, dtype=float) - self.volts))

    def gain(self, volts):
        return self.gain_per_v

    def voltage(self, hz):
        return self.volts + math.log(hz / self.hz) / self.gain_per_v


class Curve:
    """ln f through the measured points of a band, straight beyond the ends.

    Three points give a quadratic. More points give a monotone cubic (PCHIP) in ln f, because the
    ring's tuning is S-shaped over the pump's window and a quadratic through three points misses
    K at the lock points by about 20% there.
    """

    def __init__(self, volts, hz):
        volts = [number("tuning voltage", value) for value in volts]
        hz = [number("tuning frequency", value, positive=True) for value in hz]
        if len(volts) != len(hz) or len(volts) < 3:
            raise ModelError(f"a tuning curve takes three or more points, not {len(volts)} voltages "
                             f"and {len(hz)} frequencies")
        if any(lower >= upper for lower, upper in zip(volts, volts[1:])):
            raise ModelError(f"tuning voltages {volts} do not rise")
        if any(lower >= upper for lower, upper in zip(hz, hz[1:])):
            raise ModelError(f"tuning frequencies {hz} do not rise with the voltage")
        self.low, self.high = volts[0], volts[-1]
        if len(volts) == 3:
            poly = np.polyfit(volts, np.log(hz), 2)
            self._value = lambda v: np.polyval(poly, v)
            self._slope = lambda v: np.polyval(np.polyder(poly), v)
        else:
            spline = PchipInterpolator(volts, np.log(hz))
            self._value = spline
            self._slope = spline.derivative()
        if min(self._slope(self.low), self._slope(self.high)) <= 0:
            raise ModelError("the fitted tuning curve is not monotonic over the window")

    def _log(self, volts):
        volts = np.asarray(volts, dtype=float)
        clipped = np.clip(volts, self.low, self.high)
        return self._value(clipped) + self._slope(clipped) * (volts - clipped)

    def frequency(self, volts):
        return np.exp(self._log(volts))

    def gain(self, volts):
        return float(self._slope(np.clip(volts, self.low, self.high)))

    def voltage(self, hz):
        """Control voltage for hz, or None outside the curve's window"""
        target = math.log(number("target frequency", hz, positive=True))
        if not self._log(self.low) <= target <= self._log(self.high):
            return None
        low, high = self.low, self.high
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self._log(middle) < target else (low, middle)
        return 0.5 * (low + high)


def ring_curves(figures, low, high):
    """Tuning curve of every band from the ring bench's grid points, or from the window's bottom, middle and top"""
    if "tuning_point0_v" in figures:
        count = sum(1 for index in range(32) if f"tuning_point{index}_v" in figures)
        volts = [figure(figures, f"tuning_point{index}_v") for index in range(count)]
        if abs(volts[0] - low) > 1e-6 or abs(volts[-1] - high) > 1e-6:
            raise ModelError(f"tuning grid {volts[0]:.3f} to {volts[-1]:.3f} V is not the window "
                             f"{low:.3f} to {high:.3f} V")
        points = [f"point{index}" for index in range(count)]
    else:
        volts = (low, 0.5 * (low + high), high)
        points = ("low", "centre", "high")
    curves = {}
    for band in range(8):
        hz = [figure(figures, f"band{band}_{point}_ghz", positive=True) * 1e9 for point in points]
        curves[band] = Curve(volts, hz)
    return curves


@dataclass
class Plant:
    """Everything the loop needs at one operating point"""

    oscillator: object
    ratio: int
    icp_up_a: float
    icp_dn_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    cs_f: float
    cu_f: float
    ref_hz: float = REF_HZ
    vdd: float = 0.7
    code: int = 0
    reset_s: float = 0.0
    held_leak_a: float = 0.0
    s0: float = 0.0
    temp_c: float = 25.0

    def __post_init__(self):
        if int(self.ratio) != self.ratio or not 1 <= self.ratio <= 64:
            raise ModelError(f"division ratio {self.ratio} is not a small positive integer")
        for name in ("icp_up_a", "icp_dn_a", "r_ohm", "c1_f", "ref_hz", "vdd"):
            setattr(self, name, number(name, getattr(self, name), positive=True))
        for name in ("c2_f", "cs_f", "cu_f", "reset_s"):
            setattr(self, name, number(name, getattr(self, name), low=0.0))
        for name in ("held_leak_a", "s0", "temp_c"):
            setattr(self, name, number(name, getattr(self, name)))
        if self.c2_f + self.cs_f <= 0:
            raise ModelError("the control node has no shunt capacitance")
        if not 0 <= self.code <= UNITS:
            raise ModelError(f"modulator code {self.code} is outside 0 to {UNITS}")

    @property
    def icp_a(self):
        return 0.5 * (self.icp_up_a + self.icp_dn_a)

    @property
    def cp_f(self):
        """Shunt capacitance at vctrl: C2 and every modulator unit"""
        return self.c2_f + self.cs_f

    @property
    def f_out_hz(self):
        return self.ratio * self.ref_hz

    @cached_property
    def lock_v(self):
        volts = self.oscillator.voltage(self.f_out_hz)
        if volts is None:
            raise ModelError(f"the oscillator does not reach {self.f_out_hz / 1e9:g} GHz")
        return volts

    @cached_property
    def gain_per_v(self):
        return self.oscillator.gain(self.lock_v)

    def replace(self, **changes):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        return Plant(**(values | changes))


def typical_parameters(netlist=SCHEMATIC):
    """Typical plant for the behavioural PLL of the logic bench, with the passives of the project's
    own subcircuits at scale 1.

    Band centres are the second cut's ring at vmid (0.35 V) at tt, and K is the mean of its gains at
    the 3.0, 4.0 and 4.5 GHz lock points (4.74, 4.44 and 4.29 /V), from ring runs by hand on the ring
    netlist of 507d586, unchanged since (schematic). Adjacent bands sit 1.2 to 2.1% apart there.
    """
    values = passives(netlist, 1.0, 1.0)
    return {
        "ref_hz": REF_HZ,
        "gain_per_v": TYPICAL_GAIN_PER_V,
        "icp_unit_a": ICP_UNIT_A,
        "r_ohm": values["r_ohm"],
        "c1_f": values["c1_f"],
        "c2_f": values["c2_f"],
        "cs_f": values["cs_f"],
        "vmid_v": precharge_divider(netlist, 1.0, TYPICAL_VDD)["vmid_v"],
        "band_centre_hz": list(TYPICAL_BAND_CENTRE_HZ),
    }


TYPICAL_GAIN_PER_V = 4.49
TYPICAL_BAND_CENTRE_HZ = (3.886e9, 3.959e9, 4.005e9, 4.082e9, 4.131e9, 4.214e9, 4.266e9, 4.355e9)
