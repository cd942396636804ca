"""poplar-sense measurements: the figures that ngspice's .meas can't give."""
import math
import os

import numpy as np


class MeasError(Exception):
    """A figure could not be measured from its input."""


# ngspice raw files

class Plot:
    """One plot of a raw file: name, flags and its vectors by lower-case name."""

    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __getitem__(self, key):
        key = key.lower()
        if key not in self.data:
            raise MeasError(f"plot '{self.name}' has no vector '{key}' (it has: {', '.join(self.names)})")
        return self.data[key]

    def __contains__(self, key):
        return key.lower() in self.data

    @property
    def scale(self):
        return self.data[self.names[0]]


def read_raw(path):
    """All plots of an ngspice raw file, in file order."""
    if not os.path.isfile(path):
        raise MeasError(f"raw file '{path}' is missing")
    blob = open(path, "rb").read()
    if not blob:
        raise MeasError(f"raw file '{path}' is empty")
    plots = []
    pos = 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
    if not plots:
        raise MeasError(f"raw file '{path}' holds no plot")
    return plots


def _readline(blob, pos, path):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise MeasError(f"raw file '{path}' is truncated in a header")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(blob, pos, path):
    header = {}
    names = []
    while True:
        line, pos = _readline(blob, pos, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            nvars = int(header.get("no. variables", "0"))
            if nvars <= 0:
                raise MeasError(f"raw file '{path}' gives no variable count")
            for _ in range(nvars):
                vline, pos = _readline(blob, pos, path)
                fields = vline.split()
                if len(fields) < 3:
                    raise MeasError(f"raw file '{path}' has an unreadable variable line: {vline!r}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    try:
        npoints = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasError(f"raw file '{path}' gives no point count")
    flags = header.get("flags", "real").lower()
    cplx = "complex" in flags
    nv = len(names)
    if key == "binary":
        width = 16 if cplx else 8
        need = npoints * nv * width
        chunk = blob[pos:pos + need]
        if len(chunk) < need:
            raise MeasError(
                f"raw file '{path}' is truncated: plot '{header.get('plotname', '?')}' needs "
                f"{need} bytes of data, has {len(chunk)}")
        arr = np.frombuffer(chunk, dtype="<f8")
        if cplx:
            arr = arr[0::2] + 1j * arr[1::2]
        arr = arr.reshape(npoints, nv)
        pos += need
    else:
        rows = []
        values = []
        while len(rows) < npoints:
            if pos >= len(blob):
                raise MeasError(f"raw file '{path}' is truncated after {len(rows)} of {npoints} points")
            line, pos = _readline(blob, pos, path) if blob.find(b"\n", pos) >= 0 else (
                blob[pos:].decode("latin-1"), len(blob))
            fields = line.split()
            if not fields:
                continue
            if not values:
                fields = fields[1:]  # the point index
            for f in fields:
                if cplx:
                    re_, _, im_ = f.partition(",")
                    values.append(complex(float(re_), float(im_ or 0.0)))
                else:
                    values.append(float(f))
            if len(values) == nv:
                rows.append(values)
                values = []
            elif len(values) > nv:
                raise MeasError(f"raw file '{path}' has a malformed point {len(rows)}")
        arr = np.array(rows)
    data = {n: arr[:, i] for i, n in enumerate(names)}
    if not cplx:
        data = {n: np.real(v) for n, v in data.items()}
    return Plot(header.get("plotname", ""), flags, names, data), pos


def find_plot(plots, kind):
    """The last plot whose name starts with `kind` ('AC', 'Noise Spectral', 'Transient', ...)."""
    hits = [p for p in plots if p.name.lower().startswith(kind.lower())]
    if not hits:
        raise MeasError(f"no '{kind}' plot among: {', '.join(p.name for p in plots)}")
    return hits[-1]


# Frequency-domain figures

def _check_freq(f, h):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if f.ndim != 1 or f.size < 3 or f.size != h.size:
        raise MeasError("a frequency response needs at least three points and equal lengths")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(h)):
        raise MeasError("a frequency response holds a non-finite value")
    if np.any(np.diff(f) <= 0):
        raise MeasError("frequencies must rise")
    return f, h


def value_at(f, y, f0):
    """y at f0, interpolated in log frequency."""
    f, y = _check_freq(f, y)
    if not f[0] <= f0 <= f[-1]:
        raise MeasError(f"{f0:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(f), np.asarray(y, dtype=float)))


def bandwidth(f, h, f_ref):
    """The first frequency above f_ref where |h| falls 3 dB below |h(f_ref)|."""
    f, h = _check_freq(f, h)
    mag = 20 * np.log10(np.abs(h))
    ref = value_at(f, mag, f_ref)
    target = ref - 3.0
    above = np.nonzero(f >= f_ref)[0]
    for i in above[:-1]:
        if mag[i] >= target > mag[i + 1]:
            x0, x1 = math.log10(f[i]), math.log10(f[i + 1])
            t = (mag[i] - target) / (mag[i] - mag[i + 1])
            return 10 ** (x0 + t * (x1 - x0))
    raise MeasError(f"the response never falls 3 dB below its {f_ref:g} Hz value within the sweep")


def tian_loop_gain(v_fwd, v_ret, i_fwd, i_ret):
    """Loop gain (return ratio) from Middlebrook's double injection at one break point.

    Voltage injection, a series source from the driving side (the amplifier's output) to the
    driven side (the feedback network): v_fwd is the voltage on the driven side, v_ret the one
    returned on the driving side; Tv = -v_ret / v_fwd. Current injection, a shunt source into the
    break with the series source at zero: i_fwd is the current from the break into the driven
    side, i_ret the current from the break into the driving side; Ti = i_ret / i_fwd. Then
    T = (Tv Ti - 1) / (Tv + Ti + 2) (R. D. Middlebrook, 'Measurement of loop gain in feedback
    systems', 1975). tests/test_meas.py checks it against a loop solved by nodal analysis.
    """
    tv = -np.asarray(v_ret) / np.asarray(v_fwd)
    ti = np.asarray(i_ret) / np.asarray(i_fwd)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def _unity_crossing(f, t):
    """Index i and fraction x in log frequency where |t| first falls through 1 between points
    i and i+1 (interpolated in log-log)."""
    mag = np.abs(t)
    idx = np.nonzero((mag[:-1] > 1.0) & (mag[1:] <= 1.0))[0]
    if idx.size == 0:
        raise MeasError("the loop gain never falls through one within the sweep")
    i = idx[0]
    m0, m1 = math.log10(mag[i]), math.log10(mag[i + 1])
    return i, m0 / (m0 - m1)


def phase_margin(f, t):
    """Phase margin in degrees of loop gain t(f): 180 + phase of t where |t| first falls
    through 1. The loop gain is taken as the return ratio (positive at low frequency for
    negative feedback)."""
    f, t = _check_freq(f, t)
    mag = np.abs(t)
    if mag[0] <= 1.0:
        raise MeasError(f"the loop gain is below one at the first frequency ({mag[0]:.3g})")
    ph = np.unwrap(np.angle(t))
    ph = ph - 2 * math.pi * round(ph[0] / (2 * math.pi))
    i, x = _unity_crossing(f, t)
    return 180.0 + math.degrees(ph[i] + x * (ph[i + 1] - ph[i]))


def unity_gain_frequency(f, t):
    """The frequency where |t| first falls through 1."""
    f, t = _check_freq(f, t)
    i, x = _unity_crossing(f, t)
    x0, x1 = math.log10(f[i]), math.log10(f[i + 1])
    return 10 ** (x0 + x * (x1 - x0))


def spot_noise(f, density, f0):
    """A noise density (V/rtHz or A/rtHz) at f0, interpolated in log-log."""
    f, d = _check_freq(f, np.abs(np.asarray(density, dtype=float)))
    if np.any(d <= 0):
        raise MeasError("a noise density must be positive")
    return 10 ** value_at(f, np.log10(d), f0)


def band_max(f, density, f0, f1):
    """The largest noise density between f0 and f1, the band's ends interpolated."""
    f, d = _check_freq(f, np.abs(np.asarray(density, dtype=float)))
    if not f[0] <= f0 < f1 <= f[-1]:
        raise MeasError(f"the band {f0:g} to {f1:g} Hz is not inside the sweep {f[0]:g} to {f[-1]:g} Hz")
    inside = d[(f > f0) & (f < f1)]
    ends = [spot_noise(f, d, f0), spot_noise(f, d, f1)]
    return float(max(np.max(inside, initial=0.0), *ends))


def integrated_noise(f, density, f0, f1):
    """The rms of a noise density (per rtHz) over f0 to f1, by the trapezoidal rule in log
    frequency on the density squared."""
    f, d = _check_freq(f, np.abs(np.asarray(density, dtype=float)))
    if not f[0] <= f0 < f1 <= f[-1]:
        raise MeasError(f"the band {f0:g} to {f1:g} Hz is not inside the sweep {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f0) & (f < f1)
    fb = np.concatenate(([f0], f[inside], [f1]))
    db = np.concatenate(([spot_noise(f, d, f0)], d[inside], [spot_noise(f, d, f1)]))
    return float(math.sqrt(np.trapezoid(db ** 2 * fb, np.log(fb))))


def rejection_db(f, h, f0, f1=None):
    """Rejection in dB (positive when rejected) of the response h to a unit source: -20 log10 |h|
    at f0, or at the largest |h| from f0 to f1, the band's ends interpolated in log-log."""
    f, h = _check_freq(f, h)
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasError("a response of zero has no rejection in dB")
    peak = spot_noise(f, mag, f0) if f1 is None else band_max(f, mag, f0, f1)
    return -20 * math.log10(peak)


# Transient figures

def window_mean(t, y, t0, t1):
    """Time average of y between t0 and t1."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasError(f"fewer than two points between {t0 * 1e6:.2f} and {t1 * 1e6:.2f} us")
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def rise_time(t, y, level, after=0.0):
    """First rising crossing of level after a time, interpolated; None if there is none."""
    idx = np.nonzero((t[1:] > after) & (y[:-1] < level) & (y[1:] >= level))[0]
    if not idx.size:
        return None
    i = idx[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def step_overshoot(t, y, t_step, settle):
    """Overshoot of a step that starts at t_step, as a fraction of the step: the level before
    is the mean over the 25 ns before t_step, the final level the mean over the last `settle`
    seconds of the run. Zero where the response never passes its final level."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    before = window_mean(t, y, t_step - 25e-9, t_step - 1e-9)
    final = window_mean(t, y, t[-1] - settle, t[-1])
    step = final - before
    tail = y[t >= t[-1] - settle]
    if step == 0 or np.ptp(tail) > 0.02 * abs(step):
        raise MeasError("the step has not settled to 2 % within the run")
    after = (y[t > t_step] - before) / step
    return max(0.0, float(np.max(after)) - 1.0), step


def damping_from_overshoot(overshoot):
    """Damping ratio of the second-order response with this step overshoot (a fraction); 1 for
    none."""
    if not 0 <= overshoot < 1:
        raise MeasError(f"an overshoot of {overshoot:g} has no second-order damping")
    if overshoot == 0:
        return 1.0
    x = math.log(overshoot)
    return -x / math.sqrt(math.pi ** 2 + x * x)


def margin_from_damping(zeta):
    """Phase margin in degrees of the two-pole loop (an integrator and one pole) whose closed
    loop has damping ratio zeta."""
    if zeta <= 0:
        raise MeasError("the damping ratio must be positive")
    z2 = zeta * zeta
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * z2 * z2) - 2 * z2)))


def pin_code(bits, vdd):
    """The code on the DAC's pins b0 to b5 (a list of levels, b0 first), each read against vdd/2."""
    if len(bits) != 6:
        raise MeasError(f"{len(bits)} bit levels, not 6")
    return sum(1 << k for k, level in enumerate(bits) if level > 0.5 * vdd)


def held_error(path, code):
    """out - ref in the operating point of a raw file written with the logic's pins held, after
    checking that the pins carried `code` there."""
    op = find_plot(read_raw(path), "Operating Point")
    vdd = float(op["v(vdd)"].real[0])
    held = pin_code([float(op[f"v(b{k})"].real[0]) for k in range(6)], vdd)
    if held != code:
        raise MeasError(f"'{os.path.basename(path)}' holds code {held}, not {code}")
    return float(op["v(out)"].real[0] - op["v(ref)"].real[0])


# Worst cases

def worst(values, higher_is_worse=True):
    """(name, value) of the worst of a {name: value} mapping. Ties go to the name that sorts
    first, so the answer doesn't hang on the order the values came in."""
    if not values:
        raise MeasError("no values to take a worst of")
    items = []
    for name, v in values.items():
        v = float(v)
        if not math.isfinite(v):
            raise MeasError(f"value '{name}' is not finite")
        items.append((name, v))
    key = (lambda nv: (-nv[1], nv[0])) if higher_is_worse else (lambda nv: (nv[1], nv[0]))
    return sorted(items, key=key)[0]


# Printing figures for signoff

def emit(name, value, fmt="{:.6g}"):
    if not math.isfinite(value):
        raise MeasError(f"figure {name} is not finite")
    print(f"{name} = {fmt.format(value)}")


def run_dir():
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return d

