"""Noise sources for the jitter estimate"""

import math
import sys
import tempfile
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from pllbench import pfd
    from pllbench.common import Context, SimulationError
else:
    from . import pfd
    from .common import Context, SimulationError

import numpy as np

REFERENCE_PERIOD = 4e-9
TARGET_HZ = 4.0e9
STAGES = 5
ICODE = 4

# spectra and the band over which white plus flicker is fitted
SWEEP = "dec 10 10k 1g"
FIT_LOW = 100e3
FIT_HIGH = 300e6
FIT_TOLERANCE = 0.3
NEGLIGIBLE = 0.01
PUMP_FIT_LOW = 10e3
PUMP_FIT_HIGH = 100e6

# shunt on every node of the bias deck
SHUNT_OHM = 1e9

# impulse sensitivity run
KICKS = 24
KICK_GAP_CYCLES = 3
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 1e-12
SETTLE = 2e-9
MAX_STEP = "1p"

# reset pulse run, paced as the PFD bench's gain deck
PULSE_EDGE = 16e-12


class NoiseError(SimulationError):
    pass


def read_spectrum(path, columns=1):
    """Frequencies and one or more spectra (V or A per root hertz) that wrdata wrote after .noise"""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path.name} was not written, so the .noise analysis gave nothing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < 3:
        raise NoiseError(f"{path.name} holds {data.shape[1]} columns and {len(data)} rows, "
                         f"not {2 * columns} columns of a frequency sweep")
    frequency = data[:, 0]
    spectra = data[:, 1::2]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError(f"{path.name}: frequencies are not a rising sweep of finite numbers")
    if np.any(spectra < 0):
        raise NoiseError(f"{path.name}: a negative noise density")
    return frequency, spectra if columns > 1 else spectra[:, 0]


def fit_flicker(frequency, density, low=FIT_LOW, high=FIT_HIGH, tolerance=FIT_TOLERANCE):
    """White level and flicker corner of a power spectral density S(f) = white (1 + corner / f).

    The fit is linear in 1/f and weighted by 1/S, so every decade counts alike."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 3:
        raise NoiseError(f"fewer than three points between {low:g} and {high:g} Hz")
    f, s = frequency[keep], density[keep]
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise NoiseError("a noise density that is zero, negative or not a number")
    design = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, slope), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white <= 0:
        raise NoiseError("no white floor in the spectrum")

    # allow a rounding error of slope below zero for a purely white spectrum
    if slope < 0:
        if -slope / white > 0.01 * low:
            raise NoiseError("the spectrum rises with frequency, so it is not white plus flicker")
        slope = 0.0
    model = white + slope / f
    worst = float(np.max(np.abs(model / s - 1)))
    if tolerance is not None and worst > tolerance:
        raise NoiseError(f"white plus flicker misses the spectrum by {100 * worst:.0f}%")
    return float(white), float(slope / white)


def density_at(white, corner, frequency):
    return white * (1 + corner / frequency)


# vco_bias input noise, gain, bandwidth and leakage

def _band_sources(band):
    """DC sources on band0 to band2; a bit given as a node name would float"""
    return [f"vband{bit} band{bit} 0 dc {'{vdd}' if (band >> bit) & 1 else 0}" for bit in range(3)]


def _bias_deck(ctx, band, vctrl, tag):
    """vco_bias into the ring at its DC point; noise at vbn against vbp, referred to vctrl"""

    # The bias supply carries the input's current and its equal mirror into the nmos diode, so
    # the input's gm is half the supply current's gain at 1 MHz.
    #
    # The ring's heads and feet mirror the same current, so its frequency follows vbn - vbp,
    # and that is where the input noise is referred. vbn alone carries every device of
    # vco_bias and is reported beside it.
    lines = [
        "vsupply vdd 0 {vdd}",
        "vbias_supply vdd_bias 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        *_band_sources(band),
        "xbias vctrl vbn vbp vdd_bias 0 vco_bias",
        "xring vbn vbp band0 band1 band2 vco vdd 0 ring",
        "cload vco 0 {1f*cap_scale}",
        "",
        "* The capacitors of a band that is switched out sit behind off switches, and at ss and 0 C",
        "* their leakage is too small for Newton to settle the ring's DC point. A 1 Gohm shunt on every",
        "* node lets it converge, and moves vbn and vbp by microvolts.",
        f".option rshunt={SHUNT_OHM:g}",
        ".control",
        "op",
        "let bias_current = -i(vbias_supply)",
        "let vbn_op = v(vbn)",
        "let vbp_op = v(vbp)",
        "print bias_current vbn_op vbp_op",
        f"noise v(vbn,vbp) vctrl {SWEEP}",
        f"wrdata {tag}.dat noise1.inoise_spectrum",
        f"noise v(vbn) vctrl {SWEEP}",
        f"wrdata {tag}_vbn.dat noise3.inoise_spectrum",
        "ac dec 20 1meg 100g",
        "let gain = mag(v(vbn,vbp))",
        "let gain_dc = gain[0]",
        "meas ac bandwidth when gain=0.7071*gain_dc fall=1",
        "let supply_gain = mag(i(vbias_supply))",
        "let input_gm = supply_gain[0] / 2",
        "print gain_dc bandwidth input_gm",
        ".endc",
    ]
    return "\n".join(lines)


def _leakage_deck(vctrl):
    """vco_bias alone, for its input current"""
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6f}",
        "xbias vctrl vbn vbp vdd 0 vco_bias",
        "cload_vbn vbn 0 1f",
        "cload_vbp vbp 0 1f",
        ".control",
        "op",
        "let leakage = abs(i(vctrl))",
        "print leakage",
        ".endc",
    ]
    return "\n".join(lines)


def measure_bias(ctx, band, vctrl):
    tag = "noise_bias"
    print(f"noise {ctx.corner}: vco_bias at {vctrl:.3f} V into band {band}", flush=True)
    text = ctx.simulate(tag, _bias_deck(ctx, band, vctrl, tag))
    values = ctx.measures(text, ["bias_current", "vbn_op", "vbp_op", "gain_dc", "bandwidth", "input_gm"])

    # Take the input current from vco_bias alone. With the ring at its DC point in the same
    # deck, the operating point is only good to about 1 nA at this node.
    values |= ctx.measures(ctx.simulate("noise_leakage", _leakage_deck(vctrl)), ["leakage"])
    frequency, density = read_spectrum(ctx.dir / f"{tag}.dat")
    _, single = read_spectrum(ctx.dir / f"{tag}_vbn.dat")
    white, corner = fit_flicker(frequency, density ** 2)
    figures = {
        "vco_bias_noise_white_v2hz": white,
        "vco_bias_flicker_corner_hz": corner,
        "vco_bias_noise_nv_1mhz": 1e9 * float(np.interp(6, np.log10(frequency), density)),
        "vco_bias_noise_nv_10mhz": 1e9 * float(np.interp(7, np.log10(frequency), density)),
        "vco_bias_noise_vbn_nv_1mhz": 1e9 * float(np.interp(6, np.log10(frequency), single)),
        "vco_bias_noise_vbn_nv_10mhz": 1e9 * float(np.interp(7, np.log10(frequency), single)),
        "vco_bias_current_ma": 1e3 * values["bias_current"],
        "vco_bias_power_mw": 1e3 * values["bias_current"] * ctx.vdd,
        "vco_bias_leakage_na": 1e9 * values["leakage"],
        "vco_bias_bandwidth_ghz": values["bandwidth"] / 1e9,
        "vco_bias_gm_ms": 1e3 * values["input_gm"],
    }
    return figures, values, (frequency, density)


# ring impulse sensitivity

def _ring_pair(ctx, band, vctrl, kicks, stop):
    """Two identical rings on the same time steps, the second with charge kicks into n1"""
    vdd = ctx.vdd
    lines = [f"vctrl vctrl 0 dc {vctrl:.6f}", *_band_sources(band)]
    for copy in ("ref", "kick"):
        lines += [
            f"vsupply_{copy} vdd_{copy} 0 {{vdd}}",
            f"xbias_{copy} vctrl vbn_{copy} vbp_{copy} vdd_{copy} 0 vco_bias",
            f"xring_{copy} vbn_{copy} vbp_{copy} band0 band1 band2 vco_{copy} vdd_{copy} 0 ring",
            f"cload_{copy} vco_{copy} 0 {{1f*cap_scale}}",
            f"xload_{copy} 0 vdd_{copy} vco_{copy} load_{copy} INVx2_ASAP7_75t_R",
            f"cw_load_{copy} load_{copy} 0 0.15f",
            f".ic v(xring_{copy}.n1)=0 v(xring_{copy}.n2)={vdd} v(xring_{copy}.n3)=0 v(xring_{copy}.n4)={vdd}",
        ]

    # triangular kicks, each of charge KICK_CHARGE
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in kicks:
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    lines += [f"ikick 0 xring_kick.n1 pwl({' '.join(points)})",
              ".control",
              f"tran 0.5p {stop:.6e} 0 {MAX_STEP}",
              "wrdata noise_isf.dat v(vco_ref) v(vco_kick) v(xring_ref.n1) v(xring_kick.n1) v(xring_ref.n5)",
              ".endc"]
    return "\n".join(lines)


def _edges(time, wave, level):
    """Rising crossings of level, interpolated between samples"""
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_shifts(time, reference, kicked, kicks, level, period):
    """Phase step (rad, positive when the kicked ring runs ahead) caused by each kick.

    The delay of the kicked ring's rising edges behind the reference is averaged over the
    last two cycles before the next kick, and each kick takes the change since the last."""
    time = np.asarray(time, dtype=float)
    ref_edges = _edges(time, np.asarray(reference, dtype=float), level)
    kick_edges = _edges(time, np.asarray(kicked, dtype=float), level)
    if len(ref_edges) < 4 or len(kick_edges) < 4:
        raise NoiseError("fewer than four edges, so the ring is not running")
    kicks = np.asarray(kicks, dtype=float)
    windows = list(kicks[1:]) + [time[-1]]
    delays = [0.0]
    for start, end in zip(kicks, windows):
        chosen = ref_edges[(ref_edges > end - 2.2 * period) & (ref_edges < end - 0.2 * period)]
        if len(chosen) < 1 or chosen[0] < start + period:
            raise NoiseError(f"no settled edge between the kick at {start * 1e9:.3f} ns and the next")
        matched = []
        for edge in chosen:
            nearest = kick_edges[np.argmin(np.abs(kick_edges - edge))]
            if abs(nearest - edge) > period / 4:
                raise NoiseError(f"the kicked ring lost its edge near {edge * 1e9:.3f} ns, so the kick is too large")
            matched.append(nearest - edge)
        delays.append(float(np.mean(matched)))
    return -2 * math.pi * np.diff(delays) / period


def kick_phases(time, reference, kicks, level):
    """Where in the reference's cycle each kick lands, from 0 to 1 after a rising edge of the kicked node"""
    edges = _edges(np.asarray(time, dtype=float), np.asarray(reference, dtype=float), level)
    phases = []
    for kick in np.asarray(kicks, dtype=float) + KICK_WIDTH / 2:
        before = edges[edges <= kick]
        after = edges[edges > kick]
        if not len(before) or not len(after):
            raise NoiseError(f"no whole cycle around the kick at {kick * 1e9:.3f} ns")
        phases.append((kick - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


def circular_weights(phases):
    """Share of the cycle that each phase stands for, half the gap to each neighbour"""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1]]))
    shares = 0.5 * (gaps + np.roll(gaps, 1))
    weights = np.empty_like(shares)
    weights[order] = shares
    return weights


def measure_isf(ctx, band, vctrl):
    period = 1 / TARGET_HZ

    # step the kick phase by the golden ratio of a cycle, which spreads the kicks evenly over
    # the cycle whatever their number and wherever the ring runs near the target
    step = (KICK_GAP_CYCLES + (math.sqrt(5) - 1) / 2) * period
    kicks = SETTLE + step * np.arange(KICKS)
    stop = kicks[-1] + step
    print(f"noise {ctx.corner}: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into the ring at band {band}, "
          f"{vctrl:.3f} V", flush=True)
    ctx.simulate("noise_isf", _ring_pair(ctx, band, vctrl, kicks, stop))
    data = ctx.table("noise_isf.dat", ["vco_ref", "vco_kick", "n1_ref", "n1_kick", "n5_ref"])
    time = data["time"]
    level = ctx.vdd / 2
    edges = _edges(time, data["vco_ref"], level)
    edges = edges[edges > SETTLE]
    measured = (len(edges) - 1) / (edges[-1] - edges[0])
    shifts = phase_shifts(time, data["vco_ref"], data["vco_kick"], kicks, level, 1 / measured)
    phases = kick_phases(time, data["n1_ref"], kicks, level)
    sensitivity = shifts / KICK_CHARGE

    # node capacitance from the step each kick makes where the node sits at a rail
    capacitances = []
    for kick in kicks:
        window = (time >= kick) & (time <= kick + 3 * KICK_WIDTH)
        at_rail = np.interp(kick, time, data["n1_ref"])
        if min(at_rail, ctx.vdd - at_rail) < 0.1 * ctx.vdd:
            step_v = np.max(np.abs(data["n1_kick"][window] - data["n1_ref"][window]))
            if step_v > 0:
                capacitances.append(KICK_CHARGE / step_v)
    if not capacitances:
        raise NoiseError("no kick landed where n1 sits at a rail, so its capacitance is unknown")
    bias = {"n5": np.interp(kicks + KICK_WIDTH / 2, time, data["n5_ref"]),
            "n1": np.interp(kicks + KICK_WIDTH / 2, time, data["n1_ref"])}
    return {"frequency": measured, "phases": phases, "sensitivity": sensitivity, "bias": bias,
            "capacitance": float(np.median(capacitances))}


# ring device noise at the cycle's bias points

def _stage_deck(ctx, band, vbn, vbp, inputs, outputs):
    """One ring stage held at each bias point; the short-circuit noise current into its output"""
    selects = []
    for bit in range(3):
        high = (band >> bit) & 1
        selects += ["0" if high else "{vdd}", "{vdd}" if high else "0"]

    # Hold vbn and vbp at vco_bias's operating point from noiseless sources, because
    # vco_bias's noise is a source of its own in the model.
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vbn vbn 0 dc {vbn:.6f}",
        f"vbp vbp 0 dc {vbp:.6f}",
        "vin in 0 dc 0 ac 1",
        "vhold out 0 dc 0",
        "hsense sense 0 vhold 1",
    ]
    lines += [f"vsel{index} sel{index} 0 dc {level}" for index, level in enumerate(selects)]
    lines += ["xstage in out vbn vbp sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 ring_stage", ".control"]
    for index, (vin, vout) in enumerate(zip(inputs, outputs)):
        lines += [f"alter vin dc={vin:.6f}", f"alter vhold dc={vout:.6f}",
                  f"noise v(sense) vin {SWEEP} 1",
                  f"wrdata noise_stage_{index}.dat " +
                  " ".join(f"noise{2 * index + 1}.{name}" for name in ["onoise_spectrum"] + [f"onoise_{d}" for d in DEVICES])]
    lines.append(".endc")
    return "\n".join(lines)


# every noisy device of a stage, by its instance name
DEVICES = ["n.xstage.npi", "n.xstage.nni", "n.xstage.nps", "n.xstage.nns", "n.xstage.nfh", "n.xstage.nff",
           "n.xstage.nb0n", "n.xstage.nb0p", "n.xstage.nb1n", "n.xstage.nb1p", "n.xstage.nb2n", "n.xstage.nb2p",
           "r.xstage.rhead", "r.xstage.rfoot"]


def phase_noise(phases, sensitivity, white, flicker, stages=STAGES):
    """White level a (rad^2 Hz) and flicker corner of S_phi(f) = a / f^2 (1 + corner / f).

    The linear time-variant model of Hajimiri and Lee ("A general theory of phase noise in
    electrical oscillators", IEEE JSSC, 1998), with h = dphi/dq the measured sensitivity
    (Gamma / qmax) and each device d's noise current white_dj + flicker_dj / f at bias
    point j of the cycle, N stages alike:
        a = N / (2 pi)^2 * sum_j w_j h_j^2 sum_d white_dj
        a corner = N / (2 pi)^2 * sum_d (sum_j w_j h_j sqrt(flicker_dj))^2
    where w_j is the share of the cycle that point j stands for. Flicker is slow, so it sees
    the cycle average of h times its own modulation, and devices are independent."""
    weights = circular_weights(phases)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.ndim != 2 or white.shape != flicker.shape or not len(white) == len(sensitivity) == len(weights):
        raise NoiseError(f"{len(sensitivity)} sensitivities for noise of shape {white.shape} and {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a negative noise density")
    scale = stages / (2 * math.pi) ** 2
    level = scale * float(np.sum(weights * sensitivity ** 2 * white.sum(axis=1)))
    if level <= 0:
        raise NoiseError("no white noise reaches the phase")
    slow = scale * float(np.sum(((weights * sensitivity) @ np.sqrt(flicker)) ** 2))
    return level, slow / level


def measure_ring(ctx, band, vctrl, bias):
    isf = measure_isf(ctx, band, vctrl)
    inputs, outputs = isf["bias"]["n5"], isf["bias"]["n1"]
    print(f"noise {ctx.corner}: .noise of one stage at {len(inputs)} bias points of the cycle", flush=True)
    ctx.simulate("noise_stage", _stage_deck(ctx, band, bias["vbn_op"], bias["vbp_op"], inputs, outputs))
    white = np.zeros((len(inputs), len(DEVICES)))
    flicker = np.zeros_like(white)
    for index in range(len(inputs)):
        frequency, spectra = read_spectrum(ctx.dir / f"noise_stage_{index}.dat", 1 + len(DEVICES))
        total, _ = fit_flicker(frequency, spectra[:, 0] ** 2)
        band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
        for column in range(len(DEVICES)):
            density = spectra[:, 1 + column] ** 2

            # The band switches couple through their capacitors, so their noise rises with
            # frequency. It is four decades below the stage's, and is taken as white.
            if density[band].max() < NEGLIGIBLE * total:
                white[index, column] = density[band].mean()
                continue
            level, corner = fit_flicker(frequency, density)
            white[index, column], flicker[index, column] = level, level * corner
        if abs(white[index].sum() / total - 1) > 0.05:
            raise NoiseError(f"bias point {index}: the listed devices give {white[index].sum():.3g} A^2/Hz "
                             f"of the stage's {total:.3g}")
    level, corner = phase_noise(isf["phases"], isf["sensitivity"], white, flicker)
    offset = 1e6
    qmax = isf["capacitance"] * ctx.vdd
    weights = circular_weights(isf["phases"])
    return {
        "ring_phase_white_rad2hz": level,
        "ring_flicker_corner_hz": corner,
        "ring_phase_noise_dbc_1mhz": 10 * math.log10(density_at(level, corner, offset) / offset ** 2 / 2),
        "ring_isf_rms": float(np.sqrt(np.sum(weights * isf["sensitivity"] ** 2))) * qmax,
        "ring_isf_dc": float(np.sum(weights * isf["sensitivity"])) * qmax,
        "ring_node_ff": 1e15 * isf["capacitance"],
        "ring_free_running_ghz": isf["frequency"] / 1e9,
    }


# pump noise in lock

def _pulse_deck(ctx, pace=pfd.PACE_PERIODS[0]):
    """Coincident ref and fb edges through kit inverters; the PFD's reset pulse on up and dn"""
    edges = [1e-9, 1e-9 + REFERENCE_PERIOD]
    stop = edges[-1] + REFERENCE_PERIOD / 2
    lines = ["vsupply vdd 0 {vdd}", "vdriver vdrive 0 {vdd}"]
    for name in ("ref", "fb"):
        points = ["0 {vdd}"]
        for rise in edges:
            fall = rise + REFERENCE_PERIOD / 2
            points += [f"{(rise - PULSE_EDGE / 2) * 1e12:.3f}p {{vdd}}", f"{(rise + PULSE_EDGE / 2) * 1e12:.3f}p 0",
                       f"{(fall - PULSE_EDGE / 2) * 1e12:.3f}p 0", f"{(fall + PULSE_EDGE / 2) * 1e12:.3f}p {{vdd}}"]
        lines += [f"v{name}_in {name}_in 0 pwl({' '.join(points)} {stop * 1e12:.3f}p {{vdd}})",
                  f"x{name}_drive 0 vdrive {name}_in {name} INVx2_ASAP7_75t_R", f"cload_{name} {name} 0 3f"]
    lines += [f"cload_{net} {net} 0 0.5f" for net in ("up", "upb", "dn", "dnb")]
    window = edges[1] - 1e-9
    half = ctx.vdd / 2
    paced, step = pfd.paced_lines([edge + shift for edge in edges for shift in (0, REFERENCE_PERIOD / 2)], edges[0],
                                  pace)
    lines += paced
    lines += ["xpfd ref fb up upb dn dnb vdd 0 pfd", ".control", f"tran 0.5p {stop * 1e9:.3f}n 0 {step}"]
    lines += [f"meas tran {net}_width trig v({net}) val={half} td={window:.4e} rise=1 "
              f"targ v({net}) val={half} td={window:.4e} fall=1" for net in ("up", "dn")]
    lines += ["print up_width dn_width", ".endc"]
    return "\n".join(lines)


def _pump_deck(ctx, vctrl, tag):
    """Pump and its bias with up and dn both on and vctrl held; the noise current into vctrl"""
    # Tie the code bits to the vdd net itself. A {vdd} in a node's place would name a new net
    # that nothing drives, and its gates would float.
    codes = ["vdd" if (ICODE >> bit) & 1 else "0" for bit in range(3)]
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vhold vctrl 0 dc {vctrl:.6f} ac 1",
        "hsense sense 0 vhold 1",
        "xbias vdd iref vdd 0 bias",
        f"xpump vdd 0 vdd 0 0 0 {' '.join(codes)} iref vctrl vdd 0 pump",
        ".control",
        "op",
        f"noise v(sense) vhold {SWEEP}",
        f"wrdata {tag}.dat noise1.onoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def pump_average(white, corner, pulse, period=REFERENCE_PERIOD):
    """Pump noise averaged over the reference period, for a pump that conducts for pulse seconds.

    Gated white noise keeps its level times the duty d. Flicker is slow, so its gated
    average is d times the flicker current and its density falls by d squared. The corner
    therefore falls by d."""
    if not 0 < pulse < period:
        raise NoiseError(f"a reset pulse of {pulse * 1e12:.1f} ps does not fit a {period * 1e9:g} ns period")
    duty = pulse / period
    return white * duty, corner * duty


def measure_pump(ctx, vctrl):
    print(f"noise {ctx.corner}: reset pulse, then the pump with up and dn on at {vctrl:.3f} V", flush=True)
    widths = ctx.measures(pfd.simulate_paced(ctx, "noise_pulse", lambda pace: _pulse_deck(ctx, pace)),
                          ["up_width", "dn_width"])
    pulse = 0.5 * (widths["up_width"] + widths["dn_width"])
    tag = "noise_pump"
    ctx.simulate(tag, _pump_deck(ctx, vctrl, tag))
    frequency, density = read_spectrum(ctx.dir / f"{tag}.dat")

    # The pump's code switches add noise that falls faster than 1/f below about 300 kHz, so
    # the fit spans the band of the jitter row without a tolerance and reports how far it misses.
    on_white, on_corner = fit_flicker(frequency, density ** 2, PUMP_FIT_LOW, PUMP_FIT_HIGH, tolerance=None)
    fitted = density_at(on_white, on_corner, frequency)
    band = (frequency >= PUMP_FIT_LOW) & (frequency <= PUMP_FIT_HIGH)
    miss = float(np.max(np.abs(np.log10(fitted[band] / density[band] ** 2))))
    white, corner = pump_average(on_white, on_corner, pulse)
    return {
        "pump_noise_white_a2hz": white,
        "pump_flicker_corner_hz": corner,
        "pump_on_noise_pa_10khz": 1e12 * float(np.interp(4, np.log10(frequency), density)),
        "pump_on_noise_pa_1mhz": 1e12 * float(np.interp(6, np.log10(frequency), density)),
        "pump_fit_miss_db": 10 * miss,
        "pump_reset_ps": 1e12 * pulse,
    }


def measure(ctx, band, vctrl):
    """Noise sources at one lock point, as one-sided densities S(f) = white (1 + corner / f)"""
    figures = {}
    mark = len(ctx.cpu)
    found, bias, _ = measure_bias(ctx, band, vctrl)
    figures |= found
    figures["noise_bias_cpu_s"] = ctx.cpu_since(mark, ("noise_bias", "noise_leakage"))

    mark = len(ctx.cpu)
    figures |= measure_ring(ctx, band, vctrl, bias)
    figures["noise_ring_cpu_s"] = ctx.cpu_since(mark, ("noise_isf", "noise_stage"))

    mark = len(ctx.cpu)
    figures |= measure_pump(ctx, vctrl)
    figures["noise_pump_cpu_s"] = ctx.cpu_since(mark, ("noise_pulse", "noise_pump"))
    return figures


def plot_bias(spectra, path, title):
    """vco_bias input noise against frequency, one curve a corner"""
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for label, (frequency, density) in spectra.items():
        axes.loglog(frequency, density * 1e9, label=label)
    axes.axhline(4.1, color="black", linestyle="--", linewidth=1, label="budget 4.1 nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([1, 2, 4.1, 10, 20])
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(arguments):
    # noise.py CORNER BAND VCTRL, or noise.py --plot FILE RUN CORNER:BAND:VCTRL ...
    if arguments and arguments[0] == "--plot":
        path, run, points = arguments[1], arguments[2], arguments[3:]
        spectra = {}
        for point in points:
            corner, band, vctrl = point.split(":")
            ctx = Context.by_hand(corner, Path(tempfile.gettempdir()) / "pllbench" / f"noise_plot_{corner}")
            found, _, spectrum = measure_bias(ctx, int(band), float(vctrl))
            spectra[f"{corner}, {float(vctrl):.3f} V"] = spectrum
            print(f"{corner}: {found['vco_bias_noise_nv_1mhz']:.2f} nV/rtHz at 1 MHz, "
                  f"{found['vco_bias_noise_nv_10mhz']:.2f} at 10 MHz", flush=True)
        plot_bias(spectra, path, f"vco_bias input noise at the 4.0 GHz lock point\n{run} (schematic, estimate)")
        print(f"wrote {path}")
        return
    corner = arguments[0] if arguments else "tt"
    band = int(arguments[1]) if len(arguments) > 1 else 4
    vctrl = float(arguments[2]) if len(arguments) > 2 else 0.35
    folder = Path(tempfile.gettempdir()) / "pllbench" / f"noise_{corner}"
    for name, value in measure(Context.by_hand(corner, folder), band, vctrl).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
