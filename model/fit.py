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
from poplar_meas import MeasError, bandwidth, emit, find_plot, read_raw, spot_noise, value_at  # noqa: E402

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
F_NOISE = 1e6
NOISE_CHECKS = (100e3, 10e6)
# noise points this close to a check frequency (in decades) are left out of the fit
NOISE_GUARD = 0.15
BAND_OVER_BW = 2.0
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DC_CODES = (0, 16, 32)
SWEEP = (DARK, DARK + 120e-6, 2e-6)
STEP = 30e-6
STEP_AT = 100e-9
STEP_END = 1.1e-6

SEARCH_PERIOD = 2.5e-6
SEARCH_DEFAULTS = {"search_start": "-4u", "search_step": "2u", "search_cases": "9"}
CODES = 64

STAGE = ("gmb", "ro", "rf", "cf", "cin", "co", "tau")
STAGE_LOWER = (1e-6, 100.0, 1e3, 1e-16, 1e-15, 1e-15, 1e-13)
STAGE_UPPER = (1.0, 1e8, 1e6, 1e-10, 1e-9, 1e-9, 1e-6)
CLIP = ("ibranch", "vknee", "vclamp", "gclamp", "clamp_width")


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
    y_out = 1 / p["ro"] + s * (p["co"] + cload)
    det = y_in * y_out + y_in * y_f + y_out * y_f + g * y_f
    return g, y_in, y_f, y_out, det


def two_node(f, p, cpd, cload):
    """out per photocurrent into `in` of the two-node stage: gmb (lagging by tau) from in to out,
    ro and co at out, cin plus the photodiode at in, rf and cf between them."""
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


def fit_two_node(responses, cload, rf_start, f_low=F_REF, over_bw=BAND_OVER_BW):
    """(stage parameters, rms relative error) of the two-node stage that fits every
    {cpd: (f, h)} response at once, each from f_low to over_bw times its own bandwidth."""
    if not responses:
        raise MeasError("two-node fit: no response")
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
        keep = (f >= f_low) & (f <= over_bw * bandwidth(f, h, f_low))
        if np.count_nonzero(keep) < 10:
            raise MeasError(f"two-node fit: under 10 points in the band at {cpd * 1e12:g} pF")
        bands.append((cpd, f[keep], h[keep]))

    def error(x):
        p = dict(zip(STAGE, np.exp(x)))
        parts = []
        for cpd, f, h in bands:
            e = (two_node(f, p, cpd, cload) - h) / np.abs(h)
            parts += [e.real, e.imag]
        return np.concatenate(parts)

    # several starts, since gmb and ro trade against each other; bounded to physical values, so
    # that a stage far from the design still gives a finite fit
    best = None
    bounds = (np.log(STAGE_LOWER), np.log(STAGE_UPPER))
    for gmb in (0.5e-3, 1e-3, 2e-3):
        for ro in (5e3, 20e3):
            start = np.log([gmb, ro, rf_start, 0.2e-12, 2e-12, 0.5e-12, 0.3e-9])
            start = np.clip(start, bounds[0] + 1e-9, bounds[1] - 1e-9)
            result = least_squares(error, start, method="trf", bounds=bounds, xtol=1e-12, ftol=1e-12,
                                   max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    p = {k: float(v) for k, v in zip(STAGE, np.exp(best.x))}
    rms = float(np.sqrt(2 * np.mean(best.fun ** 2)))
    if not all(math.isfinite(v) and v > 0 for v in p.values()) or not math.isfinite(rms):
        raise MeasError(f"two-node fit gave {p}")
    if p["gmb"] * p["rf"] <= 1:
        raise MeasError(f"two-node fit: gmb rf = {p['gmb'] * p['rf']:.3g}, no transimpedance")
    return p, rms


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
    """The load's current at out = v, as in poplar.va: a line through ibranch at rest, less the
    floor's own slope there, times the floor."""
    floor_rest = 1 - math.exp(-rest / p["vknee"])
    line = 1 / p["ro"] - p["ibranch"] * math.exp(-rest / p["vknee"]) / (p["vknee"] * floor_rest)
    if v > 0:
        current = (p["ibranch"] + (v - rest) * line) * (1 - math.exp(-v / p["vknee"]))
    else:
        current = (p["ibranch"] - rest * line) * v / p["vknee"]
    return current / floor_rest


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
        return v + p["rf"] * (inet - clamp_current(v, p, vdd))

    def balance(v):
        stack = _softplus(p["ibranch"] - p["gmb"] * (level_in(v) - rest), 0.05 * p["ibranch"])
        return load_current(v, p, rest) - stack - inet

    out = brentq(balance, -1.0, vdd + 2.0, xtol=1e-9)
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
    # and vknee keep the floor's slope at rest under 3 % of 1/ro, so the load's line stays rising.
    least = 1.05 * rest / p["ro"]
    lower = [least, 5e-3, p["vf"] + 0.1, 1e-6, 5e-3]
    upper = [10 * least, rest / 8, vdd + 0.5, 0.1, 0.1]
    # the clamp's level starts 50 mV above the sweep's lowest out
    depth = float(np.clip(vdd - np.min(vout) - 0.05, 1.01 * lower[2], upper[2] / 1.01))
    start = [min(max(250e-6, 2 * least), 5 * least), min(0.05, rest / 10), depth, 1e-3, 0.03]
    result = least_squares(error, np.log(start), method="trf", bounds=(np.log(lower), np.log(upper)),
                           xtol=1e-10)
    q, got = levels(result.x)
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

def step_figures(t, vin, vout, vdd, t_step, t_end):
    """(overshoot as a fraction of the step, least vdd - in) of out's fall after a step of
    photocurrent at t_step; the final level is out's mean over the last 100 ns before t_end."""
    t = np.asarray(t, dtype=float)
    _finite("step", t, vin, vout)
    before = (t > t_step - 50e-9) & (t < t_step)
    final = (t > t_end - 100e-9) & (t <= t_end)
    after = t > t_step
    if np.count_nonzero(before) < 2 or np.count_nonzero(final) < 2:
        raise MeasError("step: too few points before the step or at its end")
    level = np.mean(vout[before])
    swing = np.mean(vout[final]) - level
    if swing >= 0:
        raise MeasError("step: out did not fall")
    overshoot = max(0.0, float(np.max((vout[after] - level) / swing)) - 1)
    return overshoot, float(vdd - np.max(vin[after]))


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
        f"istep vdd in dc 0 pulse(0 {STEP:g} {STEP_AT:g} 5n 5n 10u 20u)",
        f"cpd in vdd {_pf(CPD_MAIN)}",
        f"cl out 0 {_pf(LOAD)}",
        f"clr ref 0 {_pf(LOAD)}",
        f".include {ROOT}/benches/search.ctl",
    ]


def _analyses(tag, dc_codes):
    lines = [
        ".control",
        "set num_threads=1",
        "op",
        "let out_ref = v(out) - v(ref)",
        "let vdd_in = v(vdd) - v(in)",
        "let vdd_ref = v(vdd) - v(ref)",
        "let vdd_v = v(vdd)",
        'echo "fit: out_ref_dark = $&out_ref"',
        'echo "fit: vdd_in_dark = $&vdd_in"',
        'echo "fit: vdd_ref_dark = $&vdd_ref"',
        'echo "fit: vdd = $&vdd_v"',
    ]
    for cpd in CPDS:
        lines += [f"alter cpd = {_pf(cpd)}", "ac dec 40 1k 1g", f"write {tag}_ac_{_pf(cpd)}.raw v(out) v(in)"]
    lines += [
        f"alter cpd = {_pf(CPD_MAIN)}",
        "noise v(out,ref) ipd dec 20 1k 30meg",
        "setplot previous",
        f"write {tag}_noise.raw inoise_spectrum onoise_spectrum",
        f"dc ipd {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
        f"write {tag}_dc.raw v(in) v(out) v(ref)",
        f"tran 0.5n {STEP_END:g}",
        f"write {tag}_step.raw v(in) v(out)",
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
    return "\n".join(lines + _analyses("model", dc_codes)) + "\n"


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
        "xdac vdd 0 in b0 b1 b2 b3 b4 b5 vbn_dac vbp_ped dac",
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


class Run:
    """The figures of one fixture run (transistors or model) from its raw files."""

    def __init__(self, folder, tag, vdd):
        self.ac = {cpd: ac_response(os.path.join(folder, f"{tag}_ac_{_pf(cpd)}.raw")) for cpd in CPDS}
        self.bw = {cpd: bandwidth(f, h, F_REF) for cpd, (f, h) in self.ac.items()}
        f, h = self.ac[CPD_MAIN]
        self.zt = value_at(f, np.abs(h), F_REF)
        self.noise = noise_spectrum(os.path.join(folder, f"{tag}_noise.raw"))
        self.spots = {f0: spot_noise(*self.noise, f0) for f0 in (F_NOISE, *NOISE_CHECKS)}
        self.sweep = dc_sweep(os.path.join(folder, f"{tag}_dc.raw"))
        t, vin, vout = step_response(os.path.join(folder, f"{tag}_step.raw"))
        self.overshoot, self.vdd_in_least = step_figures(t, vin, vout, vdd, STEP_AT, STEP_END)


def _error_pct(model, transistor):
    return abs(model / transistor - 1) * 100


# bench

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
    names = ["out_ref_dark", "vdd_in_dark", "vdd_ref_dark", "vdd"]
    names += [f"{n}_{c}" for c in DC_CODES for n in ("out_ref", "vdd_in", "out_in")]
    top = echoed(log, names)
    vdd = top["vdd"]
    transistors = Run(folder, "tr", vdd)

    dac_codes = sorted(set(DAC_CODES) | set(DC_CODES) | {dark})
    log = run_ngspice(folder, "dac", dac_deck(header, netlist, dac_codes))
    isink = echoed(log, [f"isink_{c}" for c in dac_codes])

    # stage, on the responses at 1 and 2 pF
    pedestal, lsb, dac_residual = fit_dac(DAC_CODES, [isink[f"isink_{c}"] for c in DAC_CODES])
    inet = [DARK - isink[f"isink_{c}"] for c in DC_CODES]
    vf_dc, ioffset, rf_dc = fit_levels(inet, [top[f"vdd_in_{c}"] for c in DC_CODES],
                                       [top[f"out_in_{c}"] for c in DC_CODES])
    stage, fit_rms = fit_two_node({cpd: transistors.ac[cpd] for cpd in CPD_FIT}, LOAD, rf_dc)

    # levels, anchored where the net input current is nulled
    params = dict(stage)
    params["vf"] = vf_dc
    params["vrep"] = top["vdd_ref_dark"]
    params["ioffset"] = ioffset

    # noise, away from the frequencies it is checked at
    f, density = transistors.noise
    gain = noise_gain(f, stage, CPD_MAIN, LOAD)
    inoise, icorner, enoise, noise_rms = fit_noise(f, density, gain, skip=NOISE_CHECKS)
    params.update(inoise=inoise, icorner=icorner, enoise=enoise)

    # clamp and floor, on the DC sweep into overload
    current, vin, vout = transistors.sweep
    sweep_inet = current - isink[f"isink_{dark}"] + ioffset
    clip, clip_rms, clip_in_rms = fit_clip(sweep_inet, vin, vout, params, vdd)
    params.update(clip, ipedestal=pedestal, ilsb=lsb)

    card = model_card(params)
    with open(os.path.join(folder, "poplar_fit.mod"), "w") as fh:
        fh.write("* generated by model/fit.py from the transistors at this corner\n" + card + "\n")

    # fitted model in the same fixture
    log = run_ngspice(folder, "fitted", model_deck(header, card, (0,)))
    model_levels = echoed(log, ["out_ref_0", "vdd_in_dark"])
    dark_model = dark_code(log)
    model = Run(folder, "model", vdd)

    # search against the fitted model
    run_ngspice(folder, "search", search_deck(header, card, settings))
    failures = search_failures(os.path.join(folder, "search.raw"), params)

    print(f"model card: {card}")
    print(f"stage fitted at {', '.join(_pf(c) for c in CPD_FIT)}; noise fitted from 1 kHz to 30 MHz "
          f"less {NOISE_GUARD:g} decades around {', '.join(f'{c:g}' for c in NOISE_CHECKS)} Hz")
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
    emit("noise_error_pct", _error_pct(model.spots[F_NOISE], transistors.spots[F_NOISE]))
    emit("noise_100k_transistor_pa", transistors.spots[100e3] * 1e12)
    emit("noise_100k_pa", model.spots[100e3] * 1e12)
    emit("noise_error_100k_pct", _error_pct(model.spots[100e3], transistors.spots[100e3]))
    emit("noise_10m_transistor_pa", transistors.spots[10e6] * 1e12)
    emit("noise_10m_pa", model.spots[10e6] * 1e12)
    emit("noise_error_10m_pct", _error_pct(model.spots[10e6], transistors.spots[10e6]))
    emit("overshoot_pct", model.overshoot * 100)
    emit("overshoot_transistor_pct", transistors.overshoot * 100)
    emit("vdd_in_step_v", model.vdd_in_least)
    emit("vdd_in_step_transistor_v", transistors.vdd_in_least)
    emit("search_failures", failures)
    emit("fit_error_pct", fit_rms * 100)
    emit("noise_fit_error_pct", noise_rms * 100)
    emit("clip_fit_error_mv", clip_rms * 1e3)
    emit("clip_in_error_mv", clip_in_rms * 1e3)
    emit("gmb_ms", stage["gmb"] * 1e3)
    emit("ro_kohm", stage["ro"] / 1e3)
    emit("rf_kohm", stage["rf"] / 1e3)
    emit("rf_dc_kohm", rf_dc / 1e3)
    emit("cf_ff", stage["cf"] * 1e15)
    emit("cin_pf", stage["cin"] * 1e12)
    emit("co_pf", stage["co"] * 1e12)
    emit("tau_ns", stage["tau"] * 1e9)
    emit("zt_kohm", transimpedance(stage) / 1e3)
    emit("rin_ohm", input_resistance(stage))
    emit("inoise_pa", inoise * 1e12)
    emit("icorner_khz", icorner / 1e3)
    emit("enoise_nv", enoise * 1e9)
    emit("ibranch_ua", clip["ibranch"] * 1e6)
    emit("vknee_mv", clip["vknee"] * 1e3)
    emit("clamp_level_mv", (vdd - clip["vclamp"]) * 1e3)
    emit("gclamp_ms", clip["gclamp"] * 1e3)
    emit("clamp_width_mv", clip["clamp_width"] * 1e3)
    emit("vf_mv", params["vf"] * 1e3)
    emit("vrep_mv", params["vrep"] * 1e3)
    emit("ioffset_na", ioffset * 1e9)
    emit("ipedestal_ua", pedestal * 1e6)
    emit("ilsb_na", lsb * 1e9)
    emit("dac_fit_error_lsb", dac_residual)
    emit("dark_code", dark)
    emit("dark_code_model", dark_model)
    emit("precal_error_mv", abs(model_levels["out_ref_0"] - top["out_ref_0"]) * 1e3)
    emit("vdd_in_error_mv", abs(model_levels["vdd_in_dark"] - top["vdd_in_dark"]) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"model: {e}")
