"""Phase noise by source and integrated jitter"""

import math

import numpy as np

from .loop import response
from .plant import BOLTZMANN, UNITS, ModelError, number

BAND_HZ = (10e3, 100e6)
POINTS = 2001
KEYS = ("ring_phase_white_rad2hz", "ring_flicker_corner_hz", "vco_bias_noise_white_v2hz", "vco_bias_flicker_corner_hz",
        "pump_noise_white_a2hz", "pump_flicker_corner_hz")
NAMES = {"ring": "ring", "vco_bias": "vco_bias input", "pump": "pump current", "resistor": "filter resistor"}


def check_sources(sources):
    """The measured sources as floats; a missing, extra, negative or non-finite entry raises"""
    if not isinstance(sources, dict):
        raise ModelError("noise sources must be a dict")
    missing = [key for key in KEYS if key not in sources]
    unknown = [key for key in sources if key not in KEYS]
    if missing or unknown:
        raise ModelError(f"noise sources: missing {missing}, unknown {unknown}")
    return {key: number(key, sources[key], low=0.0) for key in KEYS}


def transfers(plant, hz):
    """|H(f)|^2 from each source to the output phase: rad^2 per unit^2 of the source"""
    hz = np.asarray(hz, dtype=float)
    s = 2j * math.pi * hz
    loop = response(plant, hz)
    high_pass = 1 / (1 + loop)
    r, c1, cp = plant.r_ohm, plant.c1_f, plant.cp_f
    vco = 2 * math.pi * plant.gain_per_v * plant.f_out_hz / s
    impedance = (1 + s * r * c1) / (s * (c1 + cp) * (1 + s * r * c1 * cp / (c1 + cp)))

    # a voltage in series with R reaches vctrl through the divider of R, C1 and Cp
    resistor = c1 / (s * r * c1 * cp + c1 + cp)
    return {
        "ring": np.abs(high_pass) ** 2,
        "vco_bias": np.abs(vco * high_pass) ** 2,
        "pump": np.abs(impedance * vco * high_pass) ** 2,
        "resistor": np.abs(resistor * vco * high_pass) ** 2,
    }


def densities(plant, sources, hz):
    """One-sided power spectral density of each source: rad^2/Hz for the ring, V^2/Hz or A^2/Hz for the rest"""
    values = check_sources(sources)
    hz = np.asarray(hz, dtype=float)
    kelvin = plant.temp_c + 273.15
    return {
        "ring": values["ring_phase_white_rad2hz"] / hz ** 2 * (1 + values["ring_flicker_corner_hz"] / hz),
        "vco_bias": values["vco_bias_noise_white_v2hz"] * (1 + values["vco_bias_flicker_corner_hz"] / hz),
        "pump": values["pump_noise_white_a2hz"] * (1 + values["pump_flicker_corner_hz"] / hz),
        "resistor": np.full_like(hz, 4 * BOLTZMANN * kelvin * plant.r_ohm),
    }


def phase_noise(plant, sources, hz=None):
    """Output phase noise of each source and the total, one-sided, in rad^2/Hz"""
    hz = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), POINTS) if hz is None else np.asarray(hz, float)
    if np.any(hz <= 0) or not np.all(np.isfinite(hz)):
        raise ModelError("offset frequencies must be positive and finite")
    gains = transfers(plant, hz)
    output = {name: density * gains[name] for name, density in densities(plant, sources, hz).items()}
    output["total"] = sum(output.values())
    return hz, output


def jitter(plant, sources, band=BAND_HZ):
    """rms jitter (s) integrated over band, in total and by source (an estimate from the measured sources)"""
    low, high = (number("band edge", edge, positive=True) for edge in band)
    if not low < high:
        raise ModelError("the integration band is empty")
    hz = np.logspace(math.log10(low), math.log10(high), POINTS)
    _, output = phase_noise(plant, sources, hz)
    scale = 2 * math.pi * plant.f_out_hz
    return {name: math.sqrt(np.trapezoid(density, hz)) / scale for name, density in output.items()}


def phase_resistors(plant, resistance_ohm, cf_f, units, band=BAND_HZ):
    """rms jitter (s) from the thermal noise of the phase code's resistors in the pull-ups of units
    modulator units (an estimate).

    Each resistor's noise current 4kT/Rp into its unit's local node reaches vctrl through Cu, and the
    loop takes that current as it takes the pump's. Units held at vss take no supply from their node.
    """
    resistance = number("phase resistance", resistance_ohm, low=0.0)
    cf = number("Cf", cf_f, positive=True)
    if int(units) != units or not 0 <= units <= UNITS:
        raise ModelError(f"{units} units is outside 0 to {UNITS}")
    if resistance == 0 or units == 0:
        return 0.0
    low, high = (number("band edge", edge, positive=True) for edge in band)
    hz = np.logspace(math.log10(low), math.log10(high), POINTS)
    s = 2j * math.pi * hz
    kelvin = plant.temp_c + 273.15
    through = s * plant.cu_f / (1 / resistance + s * (cf + plant.cu_f))
    current = 4 * BOLTZMANN * kelvin / resistance * np.abs(through) ** 2
    density = units * current * transfers(plant, hz)["pump"]
    return math.sqrt(np.trapezoid(density, hz)) / (2 * math.pi * plant.f_out_hz)


def plot(plant, sources, path, title):
    """Single-sideband phase noise L(f) = S_phi / 2 of each source and the total"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hz, output = phase_noise(plant, sources)
    rms = jitter(plant, sources)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, density in output.items():
        if not np.any(density > 0):
            continue
        label = "total" if name == "total" else NAMES[name]
        axes.semilogx(hz, 10 * np.log10(density / 2), label=f"{label}, {rms[name] * 1e12:.2f} ps rms",
                      linewidth=2.0 if name == "total" else 1.2, color="black" if name == "total" else None)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
