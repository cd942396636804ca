"""model bench: fits the Verilog-A model (model/poplar.va) to the transistors at signoff's corner,
compares the fitted model with them where nothing was fitted, and runs the search against it."""
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
from poplar_meas import MeasError, bandwidth, emit, find_plot, read_raw, spot_noise, value_at, worst  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "poplar.osdi")
SOURCE = os.path.join(ROOT, "model", "poplar.va")
SAR_LIB = os.path.join(ROOT, "build", "sar", "sar_cosim.so")
MODEL_NAME = "poplar_fit"

DARK = 3e-6
LOAD = 0.5e-12
CPD_MAIN = 2e-12
CPD_FIT = (1e-12, 2e-12)
CPD_LOW, CPD_HIGH = 0.5e-12, 3e-12
CPDS = (CPD_LOW, 1e-12, CPD_MAIN, CPD_HIGH)
F_REF = 100e3
# the stage is fitted from a decade below the slow pair
F_FIT = 10e3
F_NOISE = 1e6
NOISE_CHECKS = (100e3, 10e6)
# noise points this close to a check frequency (in decades) are left out of the fit
NOISE_GUARD = 0.15
BAND_OVER_BW = 2.0
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DC_CODES = (0, 16, 32)
SWEEP = (DARK, DARK + 120e-6, 2e-6)
STEPS = (10e-6, 30e-6)
STEP_AT = 100e-9
STEP_END = 0.6e-6
SETTLE_BAND = 0.01
# light above the dark current at which the stage is fitted again: mid and top
LEVELS = (10e-6, 30e-6)

CMP_PERIOD = 100e-9
CMP_FIRST = 50e-9

SEARCH_PERIOD = 2.5e-6
SEARCH_DEFAULTS = {"search_start": "-4u", "search_step": "2u", "search_cases": "9"}
CODES = 64

STAGE = ("gmb", "ro", "rf", "cf", "cin", "co", "tau", "gslow", "tslow")
STAGE_LOWER = (1e-6, 100.0, 1e3, 1e-16, 1e-15, 1e-15, 1e-13, 1e-10, 1e-8)
STAGE_UPPER = (1.0, 1e8, 1e6, 1e-10, 1e-9, 1e-9, 1e-6, 1e-3, 1e-4)
# held at their values at rest when the stage is fitted again with light
HELD_AT_LEVELS = ("tau", "gslow", "tslow")
# values that follow the light, and the level each follows: the wells, out's fall, in - out
LEVEL_STAGE = {"gmb": "well", "ro": "fall", "cin": "well", "co": "fall", "cf": "span", "rf": "span"}
CLIP = ("ibranch", "vknee", "vclamp", "gclamp", "clamp_width")

# Physical ranges of the fitted values. A fit that lands outside one has found another circuit
# (an extra pole taken up by co and tau, a clamp that conducts at rest), however small its residual.
RANGES = {
    "gmb": (0.1e-3, 5e-3),
    "ro": (1e3, 1e6),
    "rf": (5e3, 50e3),
    "cf": (1e-15, 1e-12),
    "cin": (0.1e-12, 10e-12),
    "co": (0.01e-12, 5e-12),
    # the node between MA and MB: a few mS of MB into a few pF
    "tau": (1e-12, 2e-9),
    # the bias lines' kick from out: a few uS, recovering over a few hundred ns
    "gslow": (0.1e-6, 20e-6),
    "tslow": (50e-9, 5e-6),
    "vf": (0.1, 0.35),
    "vrep": (0.1, 0.35),
    "ioffset": (-2e-6, 2e-6),
    "inoise": (0.1e-12, 20e-12),
    "icorner": (0.0, 10e6),
    "enoise": (0.0, 100e-9),
    "ibranch": (20e-6, 1e-3),
    "vknee": (5e-3, 0.2),
    "vclamp": (0.3, 1.2),
    "gclamp": (1e-6, 0.1),
    "clamp_width": (5e-3, 0.1),
    "ipedestal": (0.5e-6, 10e-6),
    "ilsb": (20e-9, 1e-6),
    "isupply": (0.0, 500e-6),
    "rref": (100.0, 100e3),
    "lref": (0.0, 10e-3),
    "cref": (1e-12, 100e-12),
    "vcommon": (0.0, 10e-6),
    "common_corner": (0.0, 10e6),
    "common_exponent": (0.5, 2.0),
    "cmp_offset": (-20e-3, 20e-3),
}


# checks

def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a)
        if a.size == 0:
            raise MeasError(f"{name}: no data")
        if not np.all(np.isfinite(a)):
            raise MeasError(f"{name}: a value is not finite")


def _rising(name, f):
    if np.any(np.diff(f) <= 0):
        raise MeasError(f"{name}: frequencies must rise")


# two-node stage

def _nodes(f, p, cpd, cload):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g = p["gmb"] / (1 + s * p["tau"])
    y_in = s * (p["cin"] + cpd)
    y_f = 1 / p["rf"] + s * p["cf"]
    y_out = 1 / p["ro"] + s * (p["co"] + cload) + p["gslow"] * s * p["tslow"] / (1 + s * p["tslow"])
    det = y_in * y_out + y_in * y_f + y_out * y_f + g * y_f
    return g, y_in, y_f, y_out, det


def two_node(f, p, cpd, cload):
    """out per photocurrent into `in` of the two-node stage: gmb (lagging by tau) from in to out,
    ro and co at out, cin plus the photodiode at in, rf and cf between them, and the slow pair at
    out (gslow in series with tslow / gslow of capacitance)."""
    g, y_in, y_f, y_out, det = _nodes(f, p, cpd, cload)
    return -(g - y_f) / det


def two_node_in(f, p, cpd, cload):
    """`in` per photocurrent into it, in the same stage."""
    g, y_in, y_f, y_out, det = _nodes(f, p, cpd, cload)
    return (y_out + y_f) / det


def input_resistance(p):
    return (p["rf"] + p["ro"]) / (1 + p["gmb"] * p["ro"])


def transimpedance(p):
    return p["rf"] - input_resistance(p)


def fit_two_node(responses, cload, rf_start, f_low=F_FIT, over_bw=BAND_OVER_BW, fixed=None, start=None,
                 ceiling=None):
    """(stage parameters, rms relative error) of the two-node stage that fits every
    {cpd: (f, h)} response at once, each from f_low to over_bw times its own bandwidth. Values
    in fixed are held; start, where given, is the one starting point of the others; ceiling
    lowers the upper bounds of the values it names."""
    if not responses:
        raise MeasError("two-node fit: no response")
    fixed = dict(fixed or {})
    free = [k for k in STAGE if k not in fixed]
    if not free:
        raise MeasError("two-node fit: nothing left to fit")
    bands = []
    for cpd, (f, h) in sorted(responses.items()):
        f = np.asarray(f, dtype=float)
        h = np.asarray(h, dtype=complex)
        _finite("two-node fit", f, h)
        if f.shape != h.shape or f.ndim != 1:
            raise MeasError("two-node fit: frequency and response differ in length")
        _rising("two-node fit", f)
        if np.any(np.abs(h) == 0):
            raise MeasError("two-node fit: the response is zero at some frequency")
        keep = (f >= f_low) & (f <= over_bw * bandwidth(f, h, F_REF))
        if np.count_nonzero(keep) < 10:
            raise MeasError(f"two-node fit: under 10 points in the band at {cpd * 1e12:g} pF")
        bands.append((cpd, f[keep], h[keep]))

    def error(x):
        p = dict(fixed, **dict(zip(free, np.exp(x))))
        parts = []
        for cpd, f, h in bands:
            e = (two_node(f, p, cpd, cload) - h) / np.abs(h)
            parts += [e.real, e.imag]
        return np.concatenate(parts)

    # several starts, since gmb and ro trade against each other; bounded to physical values, so
    # that a stage far from the design still gives a finite fit
    index = [STAGE.index(k) for k in free]
    upper = dict(zip(STAGE, STAGE_UPPER), **(ceiling or {}))
    bounds = (np.log(STAGE_LOWER)[index], np.log([upper[k] for k in free]))
    if start is None:
        starts = []
        for gmb in (0.5e-3, 1e-3, 2e-3):
            for ro in (5e3, 20e3):
                guess = dict(gmb=gmb, ro=ro, rf=rf_start, cf=0.2e-12, cin=2e-12, co=0.5e-12, tau=0.3e-9,
                             gslow=3e-6, tslow=0.3e-6)
                starts.append([guess[k] for k in free])
    else:
        starts = [[start[k] for k in free]]
    best = None
    for guess in starts:
        x0 = np.clip(np.log(guess), bounds[0] + 1e-9, bounds[1] - 1e-9)
        result = least_squares(error, x0, method="trf", bounds=bounds, xtol=1e-12, ftol=1e-12,
                               max_nfev=4000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasError("two-node fit: no start converged")
    p = dict(fixed, **{k: float(v) for k, v in zip(free, np.exp(best.x))})
    p = {k: float(p[k]) for k in STAGE}
    rms = float(np.sqrt(2 * np.mean(best.fun ** 2)))
    if not all(math.isfinite(v) and v > 0 for v in p.values()) or not math.isfinite(rms):
        raise MeasError(f"two-node fit gave {p}")
    if p["gmb"] * p["rf"] <= 1:
        raise MeasError(f"two-node fit: gmb rf = {p['gmb'] * p['rf']:.3g}, no transimpedance")
    return p, rms


def level_knots(sweep_current, vin, vout, dark, rest):
    """{well, fall, span: (mid, top)} of the wells' rise above rest, out's fall below it and
    in - out, read off the DC sweep at LEVELS above the dark current; each must grow with the
    light."""
    sweep_current = np.asarray(sweep_current, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    _finite("levels", sweep_current, vin, vout)
    if not sweep_current.shape == vin.shape == vout.shape:
        raise MeasError("levels: the sweep's vectors differ in length")
    _rising("levels", sweep_current)
    targets = [dark + light for light in LEVELS]
    if targets[0] < sweep_current[0] or targets[-1] > sweep_current[-1]:
        raise MeasError("levels: the sweep does not reach the fitted levels")
    at_in = np.interp(targets, sweep_current, vin)
    at_out = np.interp(targets, sweep_current, vout)
    knots = {"well": tuple(at_in - rest), "fall": tuple(rest - at_out), "span": tuple(at_in - at_out)}
    for name, (mid, top) in knots.items():
        if not 0 < mid < top:
            raise MeasError(f"levels: {name} is {mid * 1e3:.3g} mV at mid and {top * 1e3:.3g} mV at top")
    return knots


def level_params(stage, mid, top, knots):
    """The model's card entries for the stage at the mid and top levels."""
    params = {}
    for name, level in LEVEL_STAGE.items():
        params[f"{name}_mid"] = mid[name]
        params[f"{name}_top"] = top[name]
    for level, (x_mid, x_top) in knots.items():
        params[f"{level}_mid"] = x_mid
        params[f"{level}_top"] = x_top
    return params


def ramp_area(x, x1, x2, p0, p1, p2):
    """As in poplar.va: the area from 0 to x under a value that is p0 up to 0, a line through
    (x1, p1) and on to (x2, p2), and p2 beyond."""
    a1 = 0.5 * (p0 + p1) * x1
    if x <= 0:
        return p0 * x
    if x <= x1:
        return p0 * x + 0.5 * (p1 - p0) * x * x / x1
    if x <= x2:
        return a1 + p1 * (x - x1) + 0.5 * (p2 - p1) * (x - x1) ** 2 / (x2 - x1)
    return a1 + 0.5 * (p1 + p2) * (x2 - x1) + p2 * (x - x2)


def _rising_root(a, b, c):
    """The root of a x^2 + b x = c on the rising side, for b > 0."""
    if abs(a) < 1e-12 * abs(b):
        return c / b
    return 2 * c / (b + math.sqrt(max(b * b + 4 * a * c, 0.0)))


def ramp_inverse(y, x1, x2, p0, p1, p2):
    """The x at which ramp_area reaches y, for positive values."""
    a1 = 0.5 * (p0 + p1) * x1
    a2 = a1 + 0.5 * (p1 + p2) * (x2 - x1)
    if y <= 0:
        return y / p0
    if y <= a1:
        return _rising_root(0.5 * (p1 - p0) / x1, p0, y)
    if y <= a2:
        return x1 + _rising_root(0.5 * (p2 - p1) / (x2 - x1), p1, y - a1)
    return x2 + (y - a2) / p2


def _ramp(p, name, level, x, conductance=False, inverse=False):
    """ramp_area of a stage value over its level (or its inverse); a card without levels holds the
    value."""
    values = [p[name], p.get(f"{name}_mid", p[name]), p.get(f"{name}_top", p[name])]
    if conductance:
        values = [1 / v for v in values]
    x1, x2 = p.get(f"{level}_mid", 1.0), p.get(f"{level}_top", 2.0)
    return (ramp_inverse if inverse else ramp_area)(x, x1, x2, *values)


def out_of_range(params):
    """Names of the fitted values outside their physical range; a level's value is held to the
    range of its value at rest."""
    outside = []
    for name, value in params.items():
        base = name.rsplit("_", 1)[0] if name.endswith(("_mid", "_top")) else name
        if base not in RANGES:
            continue
        low, high = RANGES[base]
        if not (math.isfinite(value) and low <= value <= high):
            outside.append(name)
    return outside


# noise

def noise_gain(f, p, cpd, cload):
    """|input-referred current per volt of the stage's voltage noise|: g (y_in + y_f) / (g - y_f),
    1/rf below the loop's bandwidth, rising with the capacitance at `in` above it."""
    g, y_in, y_f, y_out, det = _nodes(f, p, cpd, cload)
    return np.abs(g * (y_in + y_f) / (g - y_f))


def noise_density(f, inoise, icorner, enoise, gain):
    f = np.asarray(f, dtype=float)
    return np.sqrt(inoise ** 2 * (1 + icorner / f) + (enoise * gain) ** 2)


def fit_noise(f, density, gain, skip=(), guard=NOISE_GUARD):
    """(inoise, icorner, enoise, rms relative error) of white and flicker input current noise and
    a white stage voltage noise seen through gain, fitted to the input-referred density in power,
    leaving out every point within guard decades of a frequency in skip."""
    f = np.asarray(f, dtype=float)
    density = np.abs(np.asarray(density, dtype=float))
    gain = np.asarray(gain, dtype=float)
    _finite("noise fit", f, density, gain)
    if not f.shape == density.shape == gain.shape:
        raise MeasError("noise fit: frequency, density and gain differ in length")
    _rising("noise fit", f)
    if np.any(density <= 0):
        raise MeasError("noise fit: a density is not positive")
    keep = np.ones(f.size, bool)
    for f_skip in skip:
        keep &= np.abs(np.log10(f / f_skip)) > guard
    if np.count_nonzero(keep) < 6:
        raise MeasError("noise fit: under 6 points left")
    f, density, gain = f[keep], density[keep], gain[keep]
    rows = np.column_stack([np.ones_like(f), 1 / f, gain ** 2]) / (density ** 2)[:, None]
    (white, flicker, stage), _ = nnls(rows, np.ones_like(f))
    if white <= 0:
        raise MeasError("noise fit: no white input noise")
    inoise, icorner, enoise = math.sqrt(white), flicker / white, math.sqrt(stage)
    rms = float(np.sqrt(np.mean((noise_density(f, inoise, icorner, enoise, gain) / density - 1) ** 2)))
    return inoise, icorner, enoise, rms


# levels and clipping

def fit_line(x, y):
    """(intercept, slope) of the least-squares line through (x, y); two distinct x at least."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("line fit", x, y)
    if x.shape != y.shape or np.unique(x).size < 2:
        raise MeasError("line fit: needs two distinct points of equal-length data")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def fit_levels(inet, vdd_in, out_in):
    """(vf, ioffset, dc feedback resistance) from vdd - in and out - in against the net current
    into `in`. All DC current into `in` leaves through rf, so out - in = -rf (inet + ioffset);
    vf is vdd - in where inet + ioffset is zero."""
    intercept, slope = fit_line(inet, out_in)
    if slope >= 0:
        raise MeasError(f"levels: out - in rises with input current ({slope:g} Ohm)")
    ioffset = intercept / slope
    level, level_slope = fit_line(inet, vdd_in)
    return level - level_slope * ioffset, ioffset, -slope


def _softplus(x, width):
    return width * np.logaddexp(0.0, x / width)


def load_current(v, p, rest):
    """The load's current at out = v, as in poplar.va: a line through ibranch at rest whose slope
    follows out's fall, less the floor's own slope at rest, times the floor."""
    floor_rest = 1 - math.exp(-rest / p["vknee"])
    slope_rest = p["ibranch"] * math.exp(-rest / p["vknee"]) / (p["vknee"] * floor_rest)
    if v > 0:
        line = p["ibranch"] - _ramp(p, "ro", "fall", rest - v, conductance=True) - (v - rest) * slope_rest
        current = line * (1 - math.exp(-v / p["vknee"]))
    else:
        line = p["ibranch"] - _ramp(p, "ro", "fall", rest, conductance=True) + rest * slope_rest
        current = line * v / p["vknee"]
    return current / floor_rest


def stack_current(v_well, p):
    """The stack's current for the wells' rise v_well above rest, as in poplar.va."""
    return _softplus(p["ibranch"] - _ramp(p, "gmb", "well", v_well), 0.05 * p["ibranch"])


def clamp_current(v, p, vdd):
    """The clamp's current from in to out at out = v."""
    return p["gclamp"] * _softplus(vdd - p["vclamp"] - v, p["clamp_width"])


def clamp_conductance(v, p, vdd):
    """The clamp's conductance at out = v, the slope of clamp_current."""
    return p["gclamp"] * 0.5 * (1 + math.tanh((vdd - p["vclamp"] - v) / (2 * p["clamp_width"])))


def dc_levels(inet, p, vdd):
    """(in, out) at DC for a net current into `in`, by the model's own equations: stack, load and
    clamp as in poplar.va, and what the clamp does not carry flows through rf."""
    rest = vdd - p["vf"]

    def level_in(v):
        through = inet - clamp_current(v, p, vdd)
        return v + _ramp(p, "rf", "span", through, conductance=True, inverse=True)

    def balance(v):
        return load_current(v, p, rest) - stack_current(level_in(v) - rest, p) - inet

    # Far above vdd the load's line outgrows any current, so the bracket is widened until it holds
    # one. The fits pass through such levels on their way to the sweep's.
    low, high = -1.0, vdd + 2.0
    while balance(high) <= 0:
        high *= 2
        if high > 1e3:
            raise MeasError(f"levels: the load sinks no {inet * 1e6:.3g} uA at any level of out")
    if balance(low) >= 0:
        raise MeasError(f"levels: the load sinks {inet * 1e6:.3g} uA below vss")
    out = brentq(balance, low, high, xtol=1e-9)
    return level_in(out), out


def out_level(inet, p, vdd):
    return dc_levels(inet, p, vdd)[1]


def fit_clip(inet, vin, vout, p, vdd):
    """({ibranch, vknee, vclamp, gclamp, clamp_width}, rms error of out in V, rms error of in in V)
    of the output's swing limit, the clamp beside the load's floor, fitted to out at DC over a
    sweep of input current that drives out into them."""
    inet = np.asarray(inet, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    _finite("clip fit", inet, vin, vout)
    if not inet.shape == vin.shape == vout.shape or inet.size < 6:
        raise MeasError("clip fit: needs six points of equal-length data")
    rest = vdd - p["vf"]
    if np.min(vout) > 0.5 * rest:
        raise MeasError("clip fit: the sweep never takes out below half its rest level")

    def levels(x):
        q = dict(p, **dict(zip(CLIP, np.exp(x))))
        return q, np.array([dc_levels(i, q, vdd) for i in inet])

    def error(x):
        return levels(x)[1][:, 1] - vout

    # The load must sink more than its output conductance does at vss. The upper bounds on ibranch
    # and vknee (rest / 10, where the floor's slope is 4.5e-4 ibranch / rest) keep the floor's slope
    # at rest under 3 % of 1/ro, so the load's line stays rising.
    least = 1.05 * _ramp(p, "ro", "fall", rest, conductance=True)
    most = 60 * rest / p["ro"]
    if least >= most:
        raise MeasError("clip fit: the load's line falls below zero before vss")
    lower = [least, 5e-3, p["vf"] + 0.1, 1e-6, 5e-3]
    upper = [most, rest / 10, vdd + 0.5, 0.1, 0.1]
    # The clamp's level starts 50 mV above the sweep's lowest out. ibranch and the clamp's level
    # trade against each other, and from a high ibranch the fit can settle on one far above the
    # stack's own current, so it starts from two.
    depth = float(np.clip(vdd - np.min(vout) - 0.05, 1.01 * lower[2], upper[2] / 1.01))
    best = None
    for branch in (100e-6, 250e-6):
        start = [float(np.clip(branch, 2 * least, 0.5 * most)), min(0.04, rest / 12), depth, 1e-3, 0.03]
        result = least_squares(error, np.log(start), method="trf", bounds=(np.log(lower), np.log(upper)),
                               xtol=1e-10)
        if not result.success:
            raise MeasError(f"clip fit did not converge: {result.message}")
        if best is None or result.cost < best.cost:
            best = result
    q, got = levels(best.x)
    clip = {k: float(q[k]) for k in CLIP}

    # the clamp must leave the small signal at rest alone
    at_rest = clamp_conductance(rest, clip, vdd)
    if at_rest * p["ro"] > 1e-3:
        raise MeasError(f"clip fit: the clamp conducts {at_rest * 1e6:.3g} uS at rest")
    rms_out = float(np.sqrt(np.mean((got[:, 1] - vout) ** 2)))
    rms_in = float(np.sqrt(np.mean((got[:, 0] - vin) ** 2)))
    return clip, rms_out, rms_in


# dac and search

def fit_dac(codes, isink):
    """(pedestal, lsb, worst residual in LSB) of the DAC's net sink isink = lsb * code - pedestal;
    the pedestal is the current that it sources into `in` at code 0."""
    codes = np.asarray(codes, dtype=float)
    isink = np.asarray(isink, dtype=float)
    _finite("DAC fit", codes, isink)
    intercept, lsb = fit_line(codes, isink)
    if lsb <= 0:
        raise MeasError(f"DAC fit: the sink falls with the code (LSB {lsb:g} A)")
    residual = np.max(np.abs(isink - (intercept + lsb * codes))) / lsb
    return -intercept, lsb, float(residual)


def ideal_code(dark, p):
    """The code at which out meets ref in the model, clipped to the DAC's range. out - ref =
    (vrep - vf) - zt (inet + ioffset), with inet = dark + pedestal - lsb code."""
    inet = (p["vrep"] - p["vf"] - p.get("cmp_offset", 0.0)) / transimpedance(p) - p["ioffset"]
    return float(np.clip((dark + p["ipedestal"] - inet) / p["ilsb"], 0, CODES - 1))


def judge(found, ideal, done):
    """A calibration passes when done is high and the code is within one LSB of the ideal one,
    or exactly at the end of the range that the ideal one lies beyond."""
    if not done:
        return False
    if ideal <= 0 or ideal >= CODES - 1:
        return found == round(ideal)
    return abs(found - ideal) <= 1


# transient

def step_figures(t, vin, vout, vdd, t_step, t_end, band=SETTLE_BAND):
    """(overshoot as a fraction of the step, least vdd - in, settling time) of out's fall after a
    step of photocurrent at t_step; the final level is out's mean over the last 100 ns before
    t_end, and out settles when it last enters the band (a fraction of the step) around it."""
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    _finite("step", t, vin, vout)
    if not t.shape == vin.shape == vout.shape:
        raise MeasError("step: time, in and out differ in length")
    before = (t > t_step - 50e-9) & (t < t_step)
    final = (t > t_end - 100e-9) & (t <= t_end)
    after = t > t_step
    if np.count_nonzero(before) < 2 or np.count_nonzero(final) < 2:
        raise MeasError("step: too few points before the step or at its end")
    level = np.mean(vout[before])
    end = np.mean(vout[final])
    swing = end - level
    if swing >= 0:
        raise MeasError("step: out did not fall")
    overshoot = max(0.0, float(np.max((vout[after] - level) / swing)) - 1)

    error = np.abs(vout - end) / abs(swing)
    outside = np.nonzero(after & (t <= t_end) & (error > band))[0]
    if outside.size == 0:
        raise MeasError("step: out never left the settling band")
    i = outside[-1]
    if i + 1 >= t.size or t[i + 1] > t_end:
        raise MeasError("step: out has not settled by the end of the run")
    crossing = t[i] + (error[i] - band) / (error[i] - error[i + 1]) * (t[i + 1] - t[i])
    return overshoot, float(vdd - np.max(vin[after])), float(crossing - t_step)


# reference output

def fit_reference(f, z, cload, f_low=1e3, f_high=30e6):
    """(rref, lref, cref, rms relative error) of ref's output impedance z (volts per ampere drawn
    out of ref): rref and lref in series, beside cref and the fixture's load, from f_low to
    f_high."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    _finite("reference fit", f, z)
    if f.shape != z.shape:
        raise MeasError("reference fit: frequency and impedance differ in length")
    _rising("reference fit", f)
    keep = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(keep) < 10 or np.any(np.abs(z[keep]) == 0):
        raise MeasError("reference fit: under 10 usable points in the band")
    f, z = f[keep], z[keep]

    def error(x):
        e = reference_impedance_model(f, *np.exp(x), cload) / z - 1
        return np.concatenate([e.real, e.imag])

    # start from the low-frequency resistance and the corner where |z| falls to half
    r0 = float(np.abs(z[0]))
    half = f[np.nonzero(np.abs(z) < 0.5 * r0)[0]]
    corner = half[0] if half.size else f[-1]
    start = np.log([r0, r0 / (2 * np.pi * corner), 1 / (2 * np.pi * corner * r0)])
    result = least_squares(error, start, method="trf", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise MeasError(f"reference fit did not converge: {result.message}")
    rref, lref, ctot = (float(v) for v in np.exp(result.x))
    if ctot <= cload:
        raise MeasError(f"reference fit: {ctot * 1e12:.3g} pF on ref, no more than the fixture's load")
    rms = float(np.sqrt(2 * np.mean(result.fun ** 2)))
    return rref, lref, ctot - cload, rms


def reference_impedance_model(f, rref, lref, ctot, cload=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 / (rref + s * lref) + s * (ctot + cload))


def reference_response(f, rref, lref, ctot):
    """ref per volt on the shared lines, through the replica's loop."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 + (rref + s * lref) * s * ctot)


def common_density(f, vcommon, corner, exponent):
    f = np.asarray(f, dtype=float)
    return vcommon * np.sqrt(1 + (corner / f) ** exponent)


def fit_common_noise(f, density, rref, lref, ctot):
    """(vcommon, its flicker corner, the flicker's exponent, rms relative error) of the voltage
    on the shared lines that gives ref's noise density through the replica's loop, up to where
    that loop passes half of it (above, ref's own noise is left and out - ref hardly sees it)."""
    f = np.asarray(f, dtype=float)
    density = np.abs(np.asarray(density, dtype=float))
    _finite("common noise fit", f, density)
    if f.shape != density.shape:
        raise MeasError("common noise fit: frequency and density differ in length")
    _rising("common noise fit", f)
    if np.any(density <= 0):
        raise MeasError("common noise fit: a density is not positive")
    passed = np.abs(reference_response(f, rref, lref, ctot))
    keep = np.cumprod(passed >= 0.5).astype(bool)
    if np.count_nonzero(keep) < 6:
        raise MeasError("common noise fit: under 6 points below the replica's corner")
    f = f[keep]
    source = density[keep] / passed[keep]

    def error(x):
        return np.log(common_density(f, math.exp(x[0]), math.exp(x[1]), x[2]) / source)

    start = [math.log(source[-1]), math.log(f[len(f) // 2]), 1.0]
    bounds = ([math.log(source.min()) - 5, math.log(f[0]) - 5, 0.3],
              [math.log(source.max()) + 5, math.log(f[-1]) + 5, 2.5])
    result = least_squares(error, start, method="trf", bounds=bounds, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasError(f"common noise fit did not converge: {result.message}")
    vcommon, corner, exponent = math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])
    rms = float(np.sqrt(np.mean((common_density(f, vcommon, corner, exponent) / source - 1) ** 2)))
    return vcommon, corner, exponent, rms


def common_leftover(f, p, cpd, cload):
    """|input-referred current of out - ref per volt on the shared lines|: ref takes them through
    the replica's loop, out through a copy of that loop (without the fixture's load) and
    (gmb + 1/ro) into its own impedance."""
    g, y_in, y_f, y_out, det = _nodes(f, p, cpd, cload)
    copy = reference_response(f, p["rref"], p["lref"], p["cref"])
    at_out = (p["gmb"] + 1 / p["ro"]) * (y_in + y_f) / det * copy
    at_ref = reference_response(f, p["rref"], p["lref"], p["cref"] + cload)
    return np.abs((at_out - at_ref) / two_node(f, p, cpd, cload))


# ngspice

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|transient op|could not find", re.I)


def run_ngspice(folder, name, text):
    """Writes NAME.sp in folder, runs ngspice on it and returns its log; any error raises."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as fh:
        fh.write(text)
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    out = open(log, errors="replace").read()
    bad = [line.strip() for line in out.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise MeasError(f"ngspice failed on {name}.sp: {detail} (see {log})")
    return out


def echoed(log, names):
    """{name: value} of the lines 'fit: name = value' in a log; every name must be there."""
    found = {}
    for m in re.finditer(r"^fit: (\w+) = (\S+)", log, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise MeasError(f"'{m.group(1)}' is not a number: {m.group(2)}")
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise MeasError(f"the log gives no value for {', '.join(missing)}")
    return found


def dark_code(log):
    m = re.findall(r"^dark_code = (\d+)\s*$", log, re.M)
    if not m:
        raise MeasError("the search printed no dark_code")
    return int(m[-1])


def _pf(c):
    return f"{c * 1e12:g}p"


def _fixture(title, header, front):
    return [
        title,
        f".include {header}",
        f".include {ROOT}/benches/fixture.inc",
        *front,
        f"ipd vdd in dc {DARK:g} ac 1",
        f"istep vdd in dc 0 pulse(0 {STEPS[-1]:g} {STEP_AT:g} 5n 5n 10u 20u)",
        f"cpd in vdd {_pf(CPD_MAIN)}",
        f"cl out 0 {_pf(LOAD)}",
        f"clr ref 0 {_pf(LOAD)}",
        "* a probe of ref's output impedance, off but for its own AC run",
        "iref ref 0 dc 0 ac 0",
        f".include {ROOT}/benches/search.ctl",
    ]


def _analyses(tag, dc_codes, levels=True):
    lines = [
        ".control",
        "set num_threads=1",
        "op",
        "let out_ref = v(out) - v(ref)",
        "let vdd_in = v(vdd) - v(in)",
        "let vdd_ref = v(vdd) - v(ref)",
        "let vdd_v = v(vdd)",
        "let idd = -i(vdd)",
        'echo "fit: out_ref_dark = $&out_ref"',
        'echo "fit: vdd_in_dark = $&vdd_in"',
        'echo "fit: vdd_ref_dark = $&vdd_ref"',
        'echo "fit: vdd = $&vdd_v"',
        'echo "fit: idd_dark = $&idd"',
    ]
    for cpd in CPDS:
        lines += [f"alter cpd = {_pf(cpd)}", "ac dec 40 1k 1g", f"write {tag}_ac_{_pf(cpd)}.raw v(out) v(in)"]
    lines += [f"alter cpd = {_pf(CPD_MAIN)}"]
    if levels:
        for light in LEVELS:
            lines += [f"alter ipd dc = {DARK + light:g}"]
            for cpd in CPD_FIT:
                lines += [f"alter cpd = {_pf(cpd)}", "ac dec 40 1k 1g",
                          f"write {tag}_level_{light * 1e6:g}u_{_pf(cpd)}.raw v(out) v(in)"]
        lines += [f"alter ipd dc = {DARK:g}", f"alter cpd = {_pf(CPD_MAIN)}"]
    lines += [
        "noise v(out,ref) ipd dec 20 1k 30meg",
        "setplot previous",
        f"write {tag}_noise.raw inoise_spectrum onoise_spectrum",
        "noise v(ref) ipd dec 20 1k 30meg",
        "setplot previous",
        f"write {tag}_ref_noise.raw onoise_spectrum",
        "alter @ipd[acmag] = 0",
        "alter @iref[acmag] = 1",
        "ac dec 20 1k 100meg",
        f"write {tag}_ref_ac.raw v(ref)",
        "alter @iref[acmag] = 0",
        "alter @ipd[acmag] = 1",
        f"dc ipd {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
        f"write {tag}_dc.raw v(in) v(out) v(ref)",
    ]
    for step in reversed(STEPS):
        lines += [
            f"alter @istep[pulse] = [ 0 {step:g} {STEP_AT:g} 5n 5n 10u 20u ]",
            f"tran 0.5n {STEP_END:g}",
            f"write {tag}_step_{step * 1e6:g}u.raw v(in) v(out) i(vdd)",
        ]
    for code in dc_codes:
        lines += [
            f"alter vcode dc = {code}",
            "op",
            "let out_ref = v(out) - v(ref)",
            "let vdd_in = v(vdd) - v(in)",
            "let out_in = v(out) - v(in)",
            f'echo "fit: out_ref_{code} = $&out_ref"',
            f'echo "fit: vdd_in_{code} = $&vdd_in"',
            f'echo "fit: out_in_{code} = $&out_in"',
        ]
    return lines + [".endc", ".end"]


def top_deck(header, netlist, dc_codes):
    """The analog top as transistors in the calibrated fixture: search, then the responses at
    every photodiode, noise, a DC sweep into overload, a full-scale step and levels at codes."""
    front = [
        f".include {netlist}",
        f".include {ROOT}/cells/poplar.spice",
        "xtop vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar",
    ]
    lines = _fixture("model fit: the analog top as transistors", header, front)
    return "\n".join(lines + _analyses("tr", dc_codes)) + "\n"


def model_deck(header, card, dc_codes):
    front = [
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        card,
        f"nmodel vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp {MODEL_NAME}",
    ]
    lines = _fixture("model fit: the fitted Verilog-A model in the same fixture", header, front)
    return "\n".join(lines + _analyses("model", dc_codes, levels=False)) + "\n"


def dac_deck(header, netlist, codes):
    """The DAC and the bias cell, `in` held at the bias cell's well level (vdd - Vf), as in
    benches/dac.sp; the net sink at each code."""
    lines = [
        "model fit: DAC net sink",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/fixture.inc",
        "* no replica here: the reference output's capacitor sits on vdd",
        "xbias vdd 0 ibias rst_n vdd vbp vbn vbnc vbnc_r vbp_ped vbn_dac bias",
        "xdac vdd 0 in b0 b1 b2 b3 b4 b5 0 vbn_dac vbp_ped dac",
        "ein ins 0 xbias.wl 0 1",
        "vin in ins 0",
        "* no comparator drives the fixture's cmp pin here",
        "rcmp cmp 0 1meg",
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        lines += [
            f"alter vcode dc = {code}",
            "op",
            "let isink = -i(vin)",
            f'echo "fit: isink_{code} = $&isink"',
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _comparator_levels():
    """The differential levels of the comparator's strobes: coarse far out, fine near zero."""
    fine = np.arange(-2.0e-3, 2.0e-3 + 1e-9, 0.5e-3)
    return np.concatenate([[-12e-3, -6e-3, -3e-3], fine, [3e-3, 6e-3, 12e-3]])


def comparator_deck(header, netlist, vdd, common):
    """The comparator alone, its inputs through 10 kOhm and 0.5 pF as in benches/comparator.sp,
    strobed at 10 MHz on one differential level a clock, each set 1 ns after the strobe before."""
    period = CMP_PERIOD
    plus = [f"0 {common + 0.5 * _comparator_levels()[0]:.6f}"]
    minus = [f"0 {common - 0.5 * _comparator_levels()[0]:.6f}"]
    for k, level in enumerate(_comparator_levels()[1:], start=1):
        t0 = CMP_FIRST + (k - 1) * period + 1e-9
        before = _comparator_levels()[k - 1]
        plus += [f"{t0:.4g} {common + 0.5 * before:.6f}", f"{t0 + 1e-9:.4g} {common + 0.5 * level:.6f}"]
        minus += [f"{t0:.4g} {common - 0.5 * before:.6f}", f"{t0 + 1e-9:.4g} {common - 0.5 * level:.6f}"]
    end = CMP_FIRST + len(_comparator_levels()) * period
    lines = [
        "model fit: comparator offset",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "xcmp vdd 0 inp inn clk en cmp comparator",
        "ccmp cmp 0 10f",
        f"vsp sp 0 pwl({' '.join(plus)})",
        f"vsn sn 0 pwl({' '.join(minus)})",
        "rsp sp inp 10k",
        "rsn sn inn 10k",
        "cinp inp 0 0.5p",
        "cinn inn 0 0.5p",
        f"vclk clks 0 pulse(0 {{vdd}} {CMP_FIRST:g} 1n 1n {period / 2 - 1e-9:g} {period:g})",
        "rclk clks clk 2k",
        "cclk clk 0 5f",
        "ven en 0 {vdd}",
        ".control",
        "set num_threads=1",
        f"tran 1n {end:g}",
        "write comparator.raw v(cmp) v(sp) v(sn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_offset(path):
    """V(inp) - V(inn) at which the comparator's decisions turn from low to high, halfway between
    the last low and the first high strobe; the decisions must turn exactly once."""
    tr = find_plot(read_raw(path), "Transient")
    t = tr.scale.real
    vdd = float(np.max(tr["v(cmp)"].real))
    levels = _comparator_levels()
    if t[-1] < CMP_FIRST + len(levels) * CMP_PERIOD - 2e-9:
        raise MeasError("comparator: the run stopped before its last decision")
    decisions = []
    for k in range(len(levels)):
        # read just before the clock falls, half a period after strobe k
        when = CMP_FIRST + k * CMP_PERIOD + 0.5 * CMP_PERIOD - 2e-9
        decisions.append(int(np.interp(when, t, tr["v(cmp)"].real) > 0.5 * vdd))
    turns = [k for k in range(1, len(levels)) if decisions[k] != decisions[k - 1]]
    if vdd < 0.5 or len(turns) != 1 or decisions[0] != 0:
        pattern = "".join(map(str, decisions))
        raise MeasError(f"comparator: decisions {pattern} do not turn once from low to high")
    k = turns[0]
    return float(0.5 * (levels[k - 1] + levels[k]))


def search_settings(environ):
    """Dark-current start, step and case count of the search, from signoff's parameters where
    given (SIGNOFF_SEARCH_START and so on), as SPICE numbers."""
    settings = {}
    for name, default in SEARCH_DEFAULTS.items():
        value = environ.get("SIGNOFF_" + name.upper(), default).strip()
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", value, re.I):
            raise MeasError(f"{name} = '{value}' is not a SPICE number")
        settings[name] = value
    if not re.fullmatch(r"\d+(\.0*)?", settings["search_cases"]) or float(settings["search_cases"]) < 1:
        raise MeasError(f"search_cases = '{settings['search_cases']}' is not a count")
    return settings


def search_deck(header, card, settings):
    """The search in d_cosim against the fitted model, a calibration every 2.5 us while the dark
    current steps; rst_n low for the first 0.5 us of each."""
    lines = [
        "model fit: the search in d_cosim against the fitted model",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".include {header}",
        f".param start = {settings['search_start']} step = {settings['search_step']} "
        f"cases = {int(float(settings['search_cases']))}",
        "vdd vdd 0 {vdd}",
        f"cpd in vdd {_pf(CPD_MAIN)}",
        "* the dark current as a node, stepping once a calibration, so that the post reads what the",
        "* photodiode carried",
        "bpd vdd in i = v(dark)",
        f"bdark dark 0 v = {{start}} + {{step}} * floor(time / {SEARCH_PERIOD:g})",
        f"vtend tend 0 {{cases * {SEARCH_PERIOD:g}}}",
        "vdrv vdrv 0 {vdd}",
        "vclk clks 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)",
        f"vrst rsts 0 pulse(0 {{vdd}} 0.5u 1n 1n 2u {SEARCH_PERIOD:g})",
        "xbclk clk clks vdrv 0 sg13g2_buf_1",
        "xbrst rst_n rsts vdrv 0 sg13g2_buf_1",
        "cwclk clk 0 10f",
        "cwrst rst_n 0 5f",
        card,
        f"nmodel vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp {MODEL_NAME}",
        f"cl out 0 {_pf(LOAD)}",
        f"clr ref 0 {_pf(LOAD)}",
        f'.model sar_logic d_cosim(simulation="{SAR_LIB}" delay=100p)',
        f".include {ROOT}/benches/logic.inc",
        ".save v(tend) v(vdd) v(out) v(ref) v(done) v(dark) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)",
        ".control",
        "set num_threads=1",
        "op",
        "let tend = v(tend)",
        "tran 0.2n $&tend 0 5n",
        "write search.raw v(vdd) v(done) v(dark) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_failures(path, p):
    """Failed calibrations in the search's raw file, each judged against the model's ideal code."""
    tr = find_plot(read_raw(path), "Transient")
    t = tr.scale.real
    cases = int(round(t[-1] / SEARCH_PERIOD))
    if cases < 1 or abs(t[-1] - cases * SEARCH_PERIOD) > 0.01 * SEARCH_PERIOD:
        raise MeasError(f"the search stopped at {t[-1] * 1e6:.2f} us, not at the end of a calibration")
    vdd = float(np.max(tr["v(vdd)"].real))

    def at(name, when):
        return float(np.interp(when, t, tr[name].real))

    failures = 0
    for case in range(cases):
        when = (case + 1) * SEARCH_PERIOD - 0.05e-6
        found = sum(1 << k for k in range(6) if at(f"v(b{k})", when) > 0.5 * vdd)
        dark = at("v(dark)", when)
        ideal = ideal_code(dark, p)
        done = at("v(done)", when) > 0.5 * vdd
        passed = judge(found, ideal, done)
        failures += not passed
        print(f"search case {case + 1}: dark {dark * 1e6:.2f} uA, code {found}, expected {ideal:.2f}, "
              f"done {int(done)}, {'pass' if passed else 'FAIL'}")
    return failures


def model_card(p):
    values = " ".join(f"{k}={v:.8g}" for k, v in p.items())
    return f".model {MODEL_NAME} poplar_model ({values})"


# raw files

def ac_response(path, node="v(out)"):
    ac = find_plot(read_raw(path), "AC")
    return ac.scale.real, np.asarray(ac[node])


def noise_spectrum(path):
    plot = find_plot(read_raw(path), "Noise Spectral")
    return plot.scale.real, plot["inoise_spectrum"].real


def dc_sweep(path):
    plot = find_plot(read_raw(path), "DC")
    return plot.scale.real, plot["v(in)"].real, plot["v(out)"].real


def step_response(path):
    plot = find_plot(read_raw(path), "Transient")
    return plot.scale.real, plot["v(in)"].real, plot["v(out)"].real


def reference_impedance(path):
    """ref's output impedance from the run that draws 1 A of AC out of ref."""
    f, h = ac_response(path, "v(ref)")
    return f, -h


def output_noise(path):
    plot = find_plot(read_raw(path), "Noise Spectral")
    return plot.scale.real, plot["onoise_spectrum"].real


class Run:
    """The figures of one fixture run (transistors or model) from its raw files."""

    def __init__(self, folder, tag, vdd):
        self.ac = {cpd: ac_response(os.path.join(folder, f"{tag}_ac_{_pf(cpd)}.raw")) for cpd in CPDS}
        self.bw = {cpd: bandwidth(f, h, F_REF) for cpd, (f, h) in self.ac.items()}
        f, h = self.ac[CPD_MAIN]
        self.zt = value_at(f, np.abs(h), F_REF)
        self.noise = noise_spectrum(os.path.join(folder, f"{tag}_noise.raw"))
        self.spots = {f0: spot_noise(*self.noise, f0) for f0 in (F_NOISE, *NOISE_CHECKS)}
        self.ref_noise = output_noise(os.path.join(folder, f"{tag}_ref_noise.raw"))
        self.ref_z = reference_impedance(os.path.join(folder, f"{tag}_ref_ac.raw"))
        self.ref_bw = bandwidth(*self.ref_z, 1e3)
        self.ref_spot = spot_noise(*self.ref_noise, F_NOISE)
        self.sweep = dc_sweep(os.path.join(folder, f"{tag}_dc.raw"))
        self.steps = {}
        for step in STEPS:
            path = os.path.join(folder, f"{tag}_step_{step * 1e6:g}u.raw")
            t, vin, vout = step_response(path)
            self.steps[step] = step_figures(t, vin, vout, vdd, STEP_AT, STEP_END)
        plot = find_plot(read_raw(os.path.join(folder, f"{tag}_step_{STEPS[-1] * 1e6:g}u.raw")), "Transient")
        t = plot.scale.real
        self.idd_full = -float(np.mean(plot["i(vdd)"].real[(t > STEP_END - 100e-9) & (t <= STEP_END)]))


def _error_pct(model, transistor):
    return abs(model / transistor - 1) * 100


# bench

def supply_deck(header, card):
    """The fitted model in the fixture, for its own supply current at the dark current."""
    front = [".control", f"pre_osdi {OSDI}", ".endc", card,
             f"nmodel vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp {MODEL_NAME}"]
    lines = _fixture("model fit: the model's own supply current", header, front)
    lines += [".control", "set num_threads=1", "op", "let idd = -i(vdd)", 'echo "fit: idd_dark = $&idd"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        raise MeasError(f"{e.args[0]} is not set: run this bench through signoff")
    for path in (header, netlist, SOURCE, OSDI, SAR_LIB):
        if not os.path.isfile(path):
            raise MeasError(f"'{path}' is missing (the model is built by 'make model', the logic by 'make sar-lib')")
    if os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        raise MeasError(f"'{OSDI}' is older than '{SOURCE}': run 'make model'")
    settings = search_settings(os.environ)

    # transistors
    log = run_ngspice(folder, "top", top_deck(header, netlist, DC_CODES))
    dark = dark_code(log)
    names = ["out_ref_dark", "vdd_in_dark", "vdd_ref_dark", "vdd", "idd_dark"]
    names += [f"{n}_{c}" for c in DC_CODES for n in ("out_ref", "vdd_in", "out_in")]
    top = echoed(log, names)
    vdd = top["vdd"]
    transistors = Run(folder, "tr", vdd)

    dac_codes = sorted(set(DAC_CODES) | set(DC_CODES) | {dark})
    log = run_ngspice(folder, "dac", dac_deck(header, netlist, dac_codes))
    isink = echoed(log, [f"isink_{c}" for c in dac_codes])

    # comparator, at ref's level
    run_ngspice(folder, "comparator", comparator_deck(header, netlist, vdd, vdd - top["vdd_ref_dark"]))
    cmp_offset = comparator_offset(os.path.join(folder, "comparator.raw"))

    # stage at rest, on the responses at 1 and 2 pF
    pedestal, lsb, dac_residual = fit_dac(DAC_CODES, [isink[f"isink_{c}"] for c in DAC_CODES])
    inet = [DARK - isink[f"isink_{c}"] for c in DC_CODES]
    vf_dc, ioffset, rf_dc = fit_levels(inet, [top[f"vdd_in_{c}"] for c in DC_CODES],
                                       [top[f"out_in_{c}"] for c in DC_CODES])
    stage, fit_rms = fit_two_node({cpd: transistors.ac[cpd] for cpd in CPD_FIT}, LOAD, rf_dc)

    # stage at mid and top light, tau and the slow pair held
    current, vin, vout = transistors.sweep
    knots = level_knots(current, vin, vout, DARK, vdd - vf_dc)
    held = {k: stage[k] for k in HELD_AT_LEVELS}
    at_level = []
    for light in LEVELS:
        responses = {cpd: ac_response(os.path.join(folder, f"tr_level_{light * 1e6:g}u_{_pf(cpd)}.raw"))
                     for cpd in CPD_FIT}
        # With light the loop gain rises until ro no longer shows in the response, so ro stops at
        # the top of its range rather than drifting off to the bound.
        at_level.append(fit_two_node(responses, LOAD, stage["rf"], fixed=held, start=stage,
                                     ceiling={"ro": RANGES["ro"][1]}))
    (mid, mid_rms), (full, full_rms) = at_level
    level_rms = worst({"mid": mid_rms, "top": full_rms})[1]

    params = dict(stage)
    params.update(level_params(stage, mid, full, knots))
    params["vf"] = vf_dc
    params["vrep"] = top["vdd_ref_dark"]
    params["ioffset"] = ioffset

    # ref: the replica's loop, and the shared lines' noise that it carries
    rref, lref, cref, ref_rms = fit_reference(*transistors.ref_z, LOAD)
    vcommon, common_corner, common_exponent, common_rms = fit_common_noise(*transistors.ref_noise, rref, lref,
                                                                           cref + LOAD)
    params.update(rref=rref, lref=lref, cref=cref, vcommon=vcommon, common_corner=common_corner,
                  common_exponent=common_exponent)

    # The stage's own noise is what out - ref carries beside the shared lines' remainder, fitted
    # away from the frequencies it is checked at.
    f, density = transistors.noise
    remainder = common_leftover(f, params, CPD_MAIN, LOAD) * common_density(f, vcommon, common_corner,
                                                                           common_exponent)
    own = density ** 2 - remainder ** 2
    if np.any(own <= 0.1 * density ** 2):
        raise MeasError("noise fit: the shared lines' remainder takes up out - ref's noise")
    gain = noise_gain(f, stage, CPD_MAIN, LOAD)
    inoise, icorner, enoise, noise_rms = fit_noise(f, np.sqrt(own), gain, skip=NOISE_CHECKS)
    params.update(inoise=inoise, icorner=icorner, enoise=enoise)

    # clamp and floor, on the DC sweep into overload
    sweep_inet = current - isink[f"isink_{dark}"] + ioffset
    clip, clip_rms, clip_in_rms = fit_clip(sweep_inet, vin, vout, params, vdd)
    params.update(clip, ipedestal=pedestal, ilsb=lsb, cmp_offset=cmp_offset)

    # supply current beside the stack, at the dark current
    params["isupply"] = 0.0
    own_idd = echoed(run_ngspice(folder, "supply", supply_deck(header, model_card(params))), ["idd_dark"])
    params["isupply"] = top["idd_dark"] - own_idd["idd_dark"]

    outside = out_of_range(params)
    card = model_card(params)
    with open(os.path.join(folder, "poplar_fit.mod"), "w") as fh:
        fh.write("* generated by model/fit.py from the transistors at this corner\n" + card + "\n")

    # fitted model in the same fixture
    log = run_ngspice(folder, "fitted", model_deck(header, card, (0,)))
    model_levels = echoed(log, ["out_ref_0", "vdd_in_dark", "idd_dark"])
    dark_model = dark_code(log)
    model = Run(folder, "model", vdd)

    # search against the fitted model
    run_ngspice(folder, "search", search_deck(header, card, settings))
    failures = search_failures(os.path.join(folder, "search.raw"), params)

    print(f"model card: {card}")
    print(f"stage fitted at {', '.join(_pf(c) for c in CPD_FIT)} with no light and with "
          f"{', '.join(f'{light * 1e6:g} uA' for light in LEVELS)}; noise fitted from 1 kHz to "
          f"30 MHz less {NOISE_GUARD:g} decades around {', '.join(f'{c:g}' for c in NOISE_CHECKS)} Hz")
    if outside:
        print(f"fitted values outside their physical range: {', '.join(outside)}")
    emit("bw_mhz", model.bw[CPD_MAIN] / 1e6)
    emit("bw_transistor_mhz", transistors.bw[CPD_MAIN] / 1e6)
    emit("bw_error_pct", _error_pct(model.bw[CPD_MAIN], transistors.bw[CPD_MAIN]))
    emit("bw_low_cpd_transistor_mhz", transistors.bw[CPD_LOW] / 1e6)
    emit("bw_low_cpd_mhz", model.bw[CPD_LOW] / 1e6)
    emit("bw_error_low_cpd_pct", _error_pct(model.bw[CPD_LOW], transistors.bw[CPD_LOW]))
    emit("bw_high_cpd_transistor_mhz", transistors.bw[CPD_HIGH] / 1e6)
    emit("bw_high_cpd_mhz", model.bw[CPD_HIGH] / 1e6)
    emit("bw_error_high_cpd_pct", _error_pct(model.bw[CPD_HIGH], transistors.bw[CPD_HIGH]))
    emit("zt_error_db", abs(20 * math.log10(model.zt / transistors.zt)))
    emit("noise_1m_transistor_pa", transistors.spots[F_NOISE] * 1e12)
    emit("noise_1m_pa", model.spots[F_NOISE] * 1e12)
    emit("noise_error_pct", _error_pct(model.spots[F_NOISE], transistors.spots[F_NOISE]))
    emit("noise_100k_transistor_pa", transistors.spots[100e3] * 1e12)
    emit("noise_100k_pa", model.spots[100e3] * 1e12)
    emit("noise_error_100k_pct", _error_pct(model.spots[100e3], transistors.spots[100e3]))
    emit("noise_10m_transistor_pa", transistors.spots[10e6] * 1e12)
    emit("noise_10m_pa", model.spots[10e6] * 1e12)
    emit("noise_error_10m_pct", _error_pct(model.spots[10e6], transistors.spots[10e6]))
    for step in STEPS:
        size = f"{step * 1e6:g}u"
        shoot, least, settle = model.steps[step]
        shoot_tr, least_tr, settle_tr = transistors.steps[step]
        emit(f"overshoot_{size}_pct", shoot * 100)
        emit(f"overshoot_{size}_transistor_pct", shoot_tr * 100)
        emit(f"overshoot_error_{size}_pts", abs(shoot - shoot_tr) * 100)
        emit(f"settle_{size}_ns", settle * 1e9)
        emit(f"settle_{size}_transistor_ns", settle_tr * 1e9)
        emit(f"settle_error_{size}_pct", _error_pct(settle, settle_tr))
    emit("vdd_in_step_v", model.steps[STEPS[-1]][1])
    emit("vdd_in_step_transistor_v", transistors.steps[STEPS[-1]][1])
    emit("idd_ua", model_levels["idd_dark"] * 1e6)
    emit("idd_transistor_ua", top["idd_dark"] * 1e6)
    emit("idd_full_ua", model.idd_full * 1e6)
    emit("idd_full_transistor_ua", transistors.idd_full * 1e6)
    emit("idd_error_pct", worst({"dark": _error_pct(model_levels["idd_dark"], top["idd_dark"]),
                                 "full": _error_pct(model.idd_full, transistors.idd_full)})[1])
    emit("ref_bw_mhz", model.ref_bw / 1e6)
    emit("ref_bw_transistor_mhz", transistors.ref_bw / 1e6)
    emit("ref_noise_1m_nv", model.ref_spot * 1e9)
    emit("ref_noise_1m_transistor_nv", transistors.ref_spot * 1e9)
    emit("ref_noise_error_pct", _error_pct(model.ref_spot, transistors.ref_spot))
    emit("search_failures", failures)
    emit("fit_error_pct", fit_rms * 100)
    emit("level_fit_error_pct", level_rms * 100)
    emit("noise_fit_error_pct", noise_rms * 100)
    emit("clip_fit_error_mv", clip_rms * 1e3)
    emit("clip_in_error_mv", clip_in_rms * 1e3)
    emit("dac_fit_error_lsb", dac_residual)
    emit("ref_fit_error_pct", ref_rms * 100)
    emit("common_noise_fit_error_pct", common_rms * 100)
    emit("fit_out_of_range", len(outside))
    emit("gmb_ms", stage["gmb"] * 1e3)
    emit("gmb_top_ms", full["gmb"] * 1e3)
    emit("ro_kohm", stage["ro"] / 1e3)
    emit("ro_top_kohm", full["ro"] / 1e3)
    emit("rf_kohm", stage["rf"] / 1e3)
    emit("rf_dc_kohm", rf_dc / 1e3)
    emit("cf_ff", stage["cf"] * 1e15)
    emit("cf_top_ff", full["cf"] * 1e15)
    emit("cin_pf", stage["cin"] * 1e12)
    emit("cin_top_pf", full["cin"] * 1e12)
    emit("co_pf", stage["co"] * 1e12)
    emit("co_top_pf", full["co"] * 1e12)
    emit("tau_ns", stage["tau"] * 1e9)
    emit("gslow_us", stage["gslow"] * 1e6)
    emit("tslow_ns", stage["tslow"] * 1e9)
    emit("zt_kohm", transimpedance(stage) / 1e3)
    emit("rin_ohm", input_resistance(stage))
    emit("inoise_pa", inoise * 1e12)
    emit("icorner_khz", icorner / 1e3)
    emit("enoise_nv", enoise * 1e9)
    emit("rref_kohm", rref / 1e3)
    emit("lref_uh", lref * 1e6)
    emit("cref_pf", cref * 1e12)
    emit("vcommon_nv", vcommon * 1e9)
    emit("common_corner_khz", common_corner / 1e3)
    emit("common_exponent", common_exponent)
    emit("ibranch_ua", clip["ibranch"] * 1e6)
    emit("vknee_mv", clip["vknee"] * 1e3)
    emit("clamp_level_mv", (vdd - clip["vclamp"]) * 1e3)
    emit("gclamp_ms", clip["gclamp"] * 1e3)
    emit("clamp_width_mv", clip["clamp_width"] * 1e3)
    emit("isupply_ua", params["isupply"] * 1e6)
    emit("cmp_offset_mv", cmp_offset * 1e3)
    emit("vf_mv", params["vf"] * 1e3)
    emit("vrep_mv", params["vrep"] * 1e3)
    emit("ioffset_na", ioffset * 1e9)
    emit("ipedestal_ua", pedestal * 1e6)
    emit("ilsb_na", lsb * 1e9)
    emit("dark_code", dark)
    emit("dark_code_model", dark_model)
    emit("precal_error_mv", abs(model_levels["out_ref_0"] - top["out_ref_0"]) * 1e3)
    emit("vdd_in_error_mv", abs(model_levels["vdd_in_dark"] - top["vdd_in_dark"]) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"model: {e}")
