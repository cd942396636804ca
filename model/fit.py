"""model bench: fits the Verilog-A model (model/poplar.va) to the transistors at signoff's corner
and compares the fitted model with them in the same fixture."""
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
from poplar_meas import MeasError, bandwidth, emit, find_plot, read_raw, spot_noise, value_at  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "poplar.osdi")
SOURCE = os.path.join(ROOT, "model", "poplar.va")
MODEL_NAME = "poplar_fit"

DARK = 3e-6
F_REF = 100e3
F_NOISE = 1e6
BAND_LOW = 100e3
BAND_OVER_BW = 2.0
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
DC_CODES = (0, 16, 32)


# fits

def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a)
        if a.size == 0:
            raise MeasError(f"{name}: no data")
        if not np.all(np.isfinite(a)):
            raise MeasError(f"{name}: a value is not finite")


def pole_pair(f, zt, f0, q):
    """out / i_in of the model: -zt / (1 + jf/(f0 q) - (f/f0)^2); photocurrent into `in` makes
    `out` fall."""
    x = 1j * np.asarray(f, dtype=float) / f0
    return -zt / (1 + x / q + x * x)


def poles(f0, q):
    """The two poles in Hz (negative real parts; a conjugate pair when q > 0.5)."""
    root = np.sqrt(complex(1 / (4 * q * q) - 1))
    return f0 * (-1 / (2 * q) + root), f0 * (-1 / (2 * q) - root)


def fit_pole_pair(f, h, f_low, f_high):
    """(zt, f0, q, rms relative error) of the pole pair that fits h over f_low..f_high, by least
    squares on the complex error relative to |h|."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    _finite("pole-pair fit", f, h)
    if f.shape != h.shape or f.ndim != 1:
        raise MeasError("pole-pair fit: frequency and response differ in length")
    if np.any(np.diff(f) <= 0):
        raise MeasError("pole-pair fit: frequencies must rise")
    keep = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(keep) < 6:
        raise MeasError(f"pole-pair fit: under 6 points between {f_low:g} and {f_high:g} Hz")
    f, h = f[keep], h[keep]
    if np.any(np.abs(h) == 0):
        raise MeasError("pole-pair fit: the response is zero at some frequency")

    # start: -zt = h (1 + a1 x + a2 x^2), x = jf/f_high, linear in (zt, a1, a2)
    scale = abs(h[0])
    x = 1j * f / f_high
    w = 1.0 / np.abs(h)
    rows = np.column_stack([np.full_like(x, -scale), -x * h, -x * x * h]) * w[:, None]
    rhs = h * w
    (zt0, a1, a2), *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                        np.concatenate([rhs.real, rhs.imag]), rcond=None)
    zt0 *= scale
    if zt0 > 0 and a1 > 0 and a2 > 0:
        f0_0, q0 = f_high / math.sqrt(a2), math.sqrt(a2) / a1
    else:
        zt0, f0_0, q0 = scale, f_high / 2, 0.7

    def error(p):
        e = (pole_pair(f, *np.exp(p)) - h) / np.abs(h)
        return np.concatenate([e.real, e.imag])

    result = least_squares(error, np.log([zt0, f0_0, q0]), method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasError(f"pole-pair fit did not converge: {result.message}")
    zt, f0, q = (float(v) for v in np.exp(result.x))
    rms = float(np.sqrt(2 * np.mean(result.fun ** 2)))
    for name, v in (("zt", zt), ("f0", f0), ("q", q), ("error", rms)):
        if not math.isfinite(v) or v <= 0:
            raise MeasError(f"pole-pair fit gave {name} = {v}")
    return zt, f0, q, rms


def fit_line(x, y):
    """(intercept, slope) of the least-squares line through (x, y); two distinct x at least."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("line fit", x, y)
    if x.shape != y.shape or np.unique(x).size < 2:
        raise MeasError("line fit: needs two distinct points of equal-length data")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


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


def top_deck(header, netlist, dc_codes):
    """The analog top as transistors in the calibrated fixture: search, DC levels at several
    codes, then .ac and .noise at the cancelling code."""
    lines = [
        "model fit: the analog top as transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/poplar.spice",
        f".include {ROOT}/benches/fixture.inc",
        f"ipd vdd in dc {DARK:g} ac 1",
        "cpd in vdd 2p",
        "xtop vdd 0 in out ref ibias clk rst_n b0 b1 b2 b3 b4 b5 cmp en poplar",
        "cl out 0 0.5p",
        "clr ref 0 0.5p",
        f".include {ROOT}/benches/search.ctl",
    ]
    return "\n".join(lines + _control(dc_codes, "tr")) + "\n.end\n"


def model_deck(header, model_card, dc_codes):
    lines = [
        "model fit: the fitted Verilog-A model in the same fixture",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".include {header}",
        f".include {ROOT}/benches/fixture.inc",
        model_card,
        f"ipd vdd in dc {DARK:g} ac 1",
        "cpd in vdd 2p",
        f"nmodel vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp {MODEL_NAME}",
        "cl out 0 0.5p",
        "clr ref 0 0.5p",
        f".include {ROOT}/benches/search.ctl",
    ]
    return "\n".join(lines + _control(dc_codes, "model")) + "\n.end\n"


def _control(dc_codes, tag):
    lines = [
        ".control",
        "set num_threads=1",
        "op",
        "let out_ref = v(out) - v(ref)",
        "let vdd_in = v(vdd) - v(in)",
        "let vdd_ref = v(vdd) - v(ref)",
        'echo "fit: out_ref_dark = $&out_ref"',
        'echo "fit: vdd_in_dark = $&vdd_in"',
        'echo "fit: vdd_ref_dark = $&vdd_ref"',
        "ac dec 40 1k 1g",
        f"write {tag}_ac.raw v(out)",
        "noise v(out) ipd dec 10 100k 10meg",
        "setplot previous",
        f"write {tag}_noise.raw inoise_spectrum onoise_spectrum",
    ]
    for code in dc_codes:
        lines += [
            f"alter vcode dc = {code}",
            "op",
            "let out_ref = v(out) - v(ref)",
            "let vdd_in = v(vdd) - v(in)",
            f'echo "fit: out_ref_{code} = $&out_ref"',
            f'echo "fit: vdd_in_{code} = $&vdd_in"',
        ]
    return lines + [".endc"]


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


def model_card(p):
    values = " ".join(f"{k}={v:.8g}" for k, v in p.items())
    return f".model {MODEL_NAME} poplar_model ({values})"


def ac_response(path):
    ac = find_plot(read_raw(path), "AC")
    return ac.scale.real, np.asarray(ac["v(out)"])


def input_noise(path):
    plot = find_plot(read_raw(path), "Noise Spectral")
    return spot_noise(plot.scale.real, plot["inoise_spectrum"].real, F_NOISE)


# bench

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        raise MeasError(f"{e.args[0]} is not set: run this bench through signoff")
    for path in (header, netlist, SOURCE, OSDI):
        if not os.path.isfile(path):
            raise MeasError(f"'{path}' is missing (the model is built by 'make model')")
    if os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        raise MeasError(f"'{OSDI}' is older than '{SOURCE}': run 'make model'")

    # transistors
    log = run_ngspice(folder, "top", top_deck(header, netlist, DC_CODES))
    dark = dark_code(log)
    codes = sorted(set(DC_CODES) | {dark})
    names = ["out_ref_dark", "vdd_in_dark", "vdd_ref_dark"]
    names += [f"{n}_{c}" for c in DC_CODES for n in ("out_ref", "vdd_in")]
    top = echoed(log, names)
    top["out_ref_" + str(dark)] = top["out_ref_dark"]
    top["vdd_in_" + str(dark)] = top["vdd_in_dark"]

    dac_codes = sorted(set(DAC_CODES) | set(codes))
    log = run_ngspice(folder, "dac", dac_deck(header, netlist, dac_codes))
    isink = echoed(log, [f"isink_{c}" for c in dac_codes])

    f, h = ac_response(os.path.join(folder, "tr_ac.raw"))
    bw_tr = bandwidth(f, h, F_REF)
    zt_tr = value_at(f, np.abs(h), F_REF)
    in_tr = input_noise(os.path.join(folder, "tr_noise.raw"))

    # fit
    zt, f0, q, fit_rms = fit_pole_pair(f, h, BAND_LOW, BAND_OVER_BW * bw_tr)
    pedestal, lsb, dac_residual = fit_dac(DAC_CODES, [isink[f"isink_{c}"] for c in DAC_CODES])
    inet = [DARK - isink[f"isink_{c}"] for c in codes]
    vos, slope = fit_line(inet, [top[f"out_ref_{c}"] for c in codes])
    vf, rin_slope = fit_line(inet, [top[f"vdd_in_{c}"] for c in codes])
    rin = -rin_slope
    if rin <= 0:
        raise MeasError(f"the input resistance came out {rin:g} Ohm: `in` falls with input current")
    params = {
        "zt": zt, "f0": f0, "q": q, "inoise": in_tr,
        "vf": vf, "rin": rin, "vrep": top["vdd_ref_dark"], "vos": vos,
        "ipedestal": pedestal, "ilsb": lsb,
    }
    card = model_card(params)
    with open(os.path.join(folder, "poplar_fit.mod"), "w") as fh:
        fh.write(card + "\n")

    # fitted model
    log = run_ngspice(folder, "fitted", model_deck(header, card, (0,)))
    model = echoed(log, ["out_ref_0"])
    dark_model = dark_code(log)
    fm, hm = ac_response(os.path.join(folder, "model_ac.raw"))
    bw_model = bandwidth(fm, hm, F_REF)
    zt_model = value_at(fm, np.abs(hm), F_REF)
    in_model = input_noise(os.path.join(folder, "model_noise.raw"))

    print(f"model card: {card}")
    print(f"fit band {BAND_LOW / 1e6:g} to {BAND_OVER_BW * bw_tr / 1e6:.4g} MHz; DC codes {codes}")
    emit("bw_mhz", bw_model / 1e6)
    emit("bw_transistor_mhz", bw_tr / 1e6)
    emit("bw_error_pct", abs(bw_model / bw_tr - 1) * 100)
    emit("zt_error_db", abs(20 * math.log10(zt_model / zt_tr)))
    emit("noise_error_pct", abs(in_model / in_tr - 1) * 100)
    emit("fit_error_pct", fit_rms * 100)
    emit("zt_kohm", zt / 1e3)
    emit("f0_mhz", f0 / 1e6)
    emit("q", q)
    emit("inoise_pa", in_tr * 1e12)
    emit("vos_mv", vos * 1e3)
    emit("zt_dc_kohm", -slope / 1e3)
    emit("vrep_mv", params["vrep"] * 1e3)
    emit("vf_mv", vf * 1e3)
    emit("rin_ohm", rin)
    emit("ipedestal_ua", pedestal * 1e6)
    emit("ilsb_na", lsb * 1e9)
    emit("dac_fit_error_lsb", dac_residual)
    emit("dark_code", dark)
    emit("dark_code_model", dark_model)
    emit("precal_error_mv", abs(model["out_ref_0"] - top["out_ref_0"]) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"model: {e}")
