"""Known-answer tests of the model fit (model/fit.py) and of the Verilog-A model (model/poplar.va)."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "meas"))
import fit  # noqa: E402
from poplar_meas import MeasError  # noqa: E402

from test_meas import write_raw  # noqa: E402


def _freqs(per_decade=40, f0=1e3, f1=1e9):
    n = int(round(per_decade * math.log10(f1 / f0))) + 1
    return np.logspace(math.log10(f0), math.log10(f1), n)


STAGE = {"gmb": 0.9e-3, "ro": 12e3, "rf": 14.4e3, "cf": 0.16e-12, "cin": 1.6e-12, "co": 0.6e-12,
         "tau": 0.3e-9, "gslow": 3.5e-6, "tslow": 0.4e-6}


def _responses(p, cpds, f=None):
    f = _freqs() if f is None else f
    return {cpd: (f, fit.two_node(f, p, cpd, 0.5e-12)) for cpd in cpds}


# two-node stage

def test_two_node_dc_by_hand():
    p = dict(STAGE, gmb=1e-3, ro=10e3, rf=14e3)
    # rin = (14 + 10) / (1 + 10) kOhm and zt = rf - rin, worked by hand
    assert fit.input_resistance(p) == pytest.approx(2181.82, rel=1e-5)
    assert fit.transimpedance(p) == pytest.approx(11818.18, rel=1e-5)
    h = fit.two_node([1.0], p, 2e-12, 0.5e-12)[0]
    assert h.real == pytest.approx(-11818.18, rel=1e-5)
    assert fit.two_node_in([1.0], p, 2e-12, 0.5e-12)[0].real == pytest.approx(2181.82, rel=1e-5)


def test_slow_pair_by_hand():
    # no capacitance but the slow pair's: at DC zt is rf - rin; far above 1 / (2 pi tslow) ro is
    # shunted by 1 / gslow = 40 kOhm, so rin = (14 + 8) / (1 + 8) kOhm
    p = dict(STAGE, gmb=1e-3, ro=10e3, rf=14e3, cf=1e-21, cin=1e-21, co=1e-21, tau=0.0, gslow=25e-6,
             tslow=0.4e-6)
    far = 1000 / (2 * math.pi * p["tslow"])
    low, high = fit.two_node([0.01, far], p, 0.0, 0.0)
    assert low.real == pytest.approx(-11818.18, rel=1e-5)
    assert high.real == pytest.approx(-11555.56, rel=1e-4)
    corner = fit.two_node([1 / (2 * math.pi * p["tslow"])], p, 0.0, 0.0)[0]
    assert 11555.56 < abs(corner) < 11818.18


def test_two_node_fit_recovers_the_stage_and_other_photodiodes():
    got, rms = fit.fit_two_node(_responses(STAGE, (1e-12, 2e-12)), 0.5e-12, rf_start=13e3)
    assert rms < 1e-4
    for name, value in STAGE.items():
        assert got[name] == pytest.approx(value, rel=0.02), name
    f = _freqs()
    for cpd in (0.5e-12, 3e-12):
        truth = fit.bandwidth(f, fit.two_node(f, STAGE, cpd, 0.5e-12), 100e3)
        model = fit.bandwidth(f, fit.two_node(f, got, cpd, 0.5e-12), 100e3)
        assert model == pytest.approx(truth, rel=0.005)


def test_bandwidth_falls_with_the_photodiode():
    f = _freqs()
    bw = [fit.bandwidth(f, fit.two_node(f, STAGE, cpd, 0.5e-12), 100e3) for cpd in (0.5e-12, 2e-12, 3e-12)]
    assert bw[0] > bw[1] > bw[2]


@pytest.mark.parametrize("case", ["nan", "empty", "short_band", "falling_f", "none"])
def test_garbled_response_fails(case):
    f = _freqs()
    h = fit.two_node(f, STAGE, 2e-12, 0.5e-12)
    if case == "nan":
        h[100] = np.nan
    elif case == "empty":
        f, h = f[:0], h[:0]
    elif case == "short_band":
        f, h = f[:3], h[:3]
    elif case == "falling_f":
        f = f[::-1]
    responses = {} if case == "none" else {2e-12: (f, h)}
    with pytest.raises(MeasError):
        fit.fit_two_node(responses, 0.5e-12, rf_start=13e3)


def test_truncated_ac_raw_fails(tmp_path):
    f = _freqs()
    h = -12.5e3 / (1 + 1j * f / 8e6)
    path = tmp_path / "tr_ac.raw"
    write_raw(path, "AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"], [f, h], cplx=True)
    fit.ac_response(str(path))
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(MeasError):
        fit.ac_response(str(path))


# noise

def test_noise_gain_limits_by_hand():
    p = dict(STAGE, tau=0.0)
    # below the loop's bandwidth: 1 / (rf - 1/gmb); far above it: 2 pi f (cin + cpd + cf) gmb / gmb
    low = fit.noise_gain([1.0], p, 2e-12, 0.5e-12)[0]
    assert low == pytest.approx(1 / (14.4e3 - 1 / 0.9e-3), rel=1e-4)
    f = 10e9
    high = fit.noise_gain([f], p, 2e-12, 0.5e-12)[0]
    cap = 1.6e-12 + 2e-12 + 0.16e-12
    assert high == pytest.approx(2 * math.pi * f * cap * 0.9e-3 / abs(0.9e-3 - 2j * math.pi * f * 0.16e-12),
                                 rel=0.01)


def test_noise_fit_recovers_white_flicker_and_voltage_noise():
    f = _freqs(per_decade=20, f0=1e3, f1=30e6)
    gain = fit.noise_gain(f, STAGE, 2e-12, 0.5e-12)
    density = fit.noise_density(f, 2.9e-12, 130e3, 13e-9, gain)
    inoise, icorner, enoise, rms = fit.fit_noise(f, density, gain, skip=(100e3, 10e6))
    assert inoise == pytest.approx(2.9e-12, rel=0.01)
    assert icorner == pytest.approx(130e3, rel=0.01)
    assert enoise == pytest.approx(13e-9, rel=0.01)
    assert rms < 1e-6


def test_noise_fit_leaves_out_the_check_frequencies():
    # a spike at 100 kHz alone must not move the fit
    f = _freqs(per_decade=20, f0=1e3, f1=30e6)
    gain = fit.noise_gain(f, STAGE, 2e-12, 0.5e-12)
    density = fit.noise_density(f, 2.9e-12, 130e3, 13e-9, gain)
    density[np.argmin(np.abs(f - 100e3))] *= 10
    inoise, icorner, enoise, _ = fit.fit_noise(f, density, gain, skip=(100e3, 10e6))
    assert inoise == pytest.approx(2.9e-12, rel=0.01)
    assert enoise == pytest.approx(13e-9, rel=0.01)


@pytest.mark.parametrize("case", ["nan", "zero", "length", "all_skipped"])
def test_garbled_noise_fails(case):
    f = _freqs(per_decade=20, f0=1e3, f1=30e6)
    gain = fit.noise_gain(f, STAGE, 2e-12, 0.5e-12)
    density = fit.noise_density(f, 2.9e-12, 130e3, 13e-9, gain)
    skip = (100e3, 10e6)
    if case == "nan":
        density[5] = np.nan
    elif case == "zero":
        density[5] = 0
    elif case == "length":
        gain = gain[:-1]
    else:
        skip = tuple(np.logspace(3, 7.5, 20))
    with pytest.raises(MeasError):
        fit.fit_noise(f, density, gain, skip=skip)


# levels and clipping

def test_levels_from_lines():
    # rf 14.4 kOhm, ioffset -40 nA, vf 0.2 V where inet + ioffset = 0, rin 2.2 kOhm
    inet = np.array([-2e-6, 0.5e-6, 3e-6])
    out_in = -14.4e3 * (inet - 40e-9)
    vdd_in = 0.2 - 2.2e3 * (inet - 40e-9)
    vf, ioffset, rf = fit.fit_levels(inet, vdd_in, out_in)
    assert vf == pytest.approx(0.2, abs=1e-9)
    assert ioffset == pytest.approx(-40e-9, rel=1e-6)
    assert rf == pytest.approx(14.4e3, rel=1e-6)
    with pytest.raises(MeasError):
        fit.fit_levels(inet, vdd_in, -out_in)


def _clip_stage(**clamp):
    # no clamp unless given: gclamp 0
    return {**STAGE, "vf": 0.2, "ibranch": 290e-6, "vknee": 0.09, "vclamp": 0.85, "gclamp": 0.0,
            "clamp_width": 0.03, **clamp}


CLAMP = {"vclamp": 0.85, "gclamp": 0.8e-3, "clamp_width": 0.028}

# the model named "known" at code 0 with clk and en low, for the decks that run the Verilog-A itself
KNOWN_INSTANCE = """vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vclk clk 0 0
ven en 0 0
nm vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp known"""


def test_out_level_by_hand():
    p = _clip_stage()
    # no net current: out rests vf below vdd; a small current moves it by zt
    assert fit.out_level(0.0, p, 1.2) == pytest.approx(1.0, abs=1e-6)
    step = fit.out_level(1e-6, p, 1.2) - 1.0
    assert step == pytest.approx(-fit.transimpedance(p) * 1e-6, rel=0.01)
    # far past full scale out sits near vss, never below
    assert 0 < fit.out_level(150e-6, p, 1.2) < 0.2


def test_clamp_by_hand():
    p = _clip_stage(**CLAMP)
    # the clamp's level is 1.2 - 0.85 = 0.35 V: there it carries gclamp width ln 2 at half its slope
    assert fit.clamp_current(0.35, p, 1.2) == pytest.approx(0.8e-3 * 0.028 * math.log(2), rel=1e-9)
    assert fit.clamp_conductance(0.35, p, 1.2) == pytest.approx(0.4e-3, rel=1e-9)
    # 0.2 V below its level it is a line of slope gclamp from the level
    assert fit.clamp_current(0.15, p, 1.2) == pytest.approx(0.8e-3 * 0.2, rel=1e-3)
    # at rest it is off
    assert fit.clamp_conductance(1.0, p, 1.2) < 1e-12
    # at 150 uA the clamp holds out above its level less 0.2 V, where 160 uA would flow
    vin, vout = fit.dc_levels(150e-6, p, 1.2)
    assert 0.15 < vout < 0.35
    assert (vin - vout) / p["rf"] + fit.clamp_current(vout, p, 1.2) == pytest.approx(150e-6, rel=1e-6)


@pytest.mark.parametrize("clip", [
    {"ibranch": 290e-6, "vknee": 0.09},
    {"ibranch": 90e-6, "vknee": 0.01},
    {"ibranch": 875e-6, "vknee": 0.125, "vclamp": 0.5, "gclamp": 5e-3, "clamp_width": 0.02},
])
def test_small_signal_at_rest_ignores_the_clip(clip):
    # the slope of out at rest is the two-node stage's zt, whatever the floor and the clamp
    p = dict(_clip_stage(**CLAMP), **clip)
    step = 1e-8
    slope = (fit.out_level(step, p, 1.2) - fit.out_level(-step, p, 1.2)) / (2 * step)
    assert slope == pytest.approx(-fit.transimpedance(p), rel=1e-4)


def _sweep(p, top=120e-6):
    inet = np.arange(0, top, 2e-6)
    levels = np.array([fit.dc_levels(i, p, 1.2) for i in inet])
    return inet, levels[:, 0], levels[:, 1]


def _start(p):
    return {k: v for k, v in p.items() if k not in fit.CLIP}


def test_clip_fit_recovers_the_load():
    p = _clip_stage()
    inet, vin, vout = _sweep(p)
    clip, rms, rms_in = fit.fit_clip(inet, vin, vout, _start(p), 1.2)
    assert clip["ibranch"] == pytest.approx(290e-6, rel=0.01)
    assert clip["vknee"] == pytest.approx(0.09, rel=0.01)
    assert rms < 1e-4 and rms_in < 1e-3


def test_clip_fit_recovers_the_clamp():
    p = _clip_stage(**CLAMP)
    inet, vin, vout = _sweep(p)
    clip, rms, rms_in = fit.fit_clip(inet, vin, vout, _start(p), 1.2)
    for name, value in CLAMP.items():
        assert clip[name] == pytest.approx(value, rel=0.01), name
    assert rms < 1e-4 and rms_in < 1e-3


def test_clip_fit_recovers_a_small_branch_current():
    p = _clip_stage(ibranch=120e-6, vknee=0.04, **CLAMP)
    inet, vin, vout = _sweep(p)
    clip, rms, rms_in = fit.fit_clip(inet, vin, vout, _start(p), 1.2)
    assert clip["ibranch"] == pytest.approx(120e-6, rel=0.01)
    assert rms < 1e-4


def test_clip_fit_needs_the_floor():
    p = _clip_stage()
    inet, vin, vout = _sweep(p, top=20e-6)
    with pytest.raises(MeasError):
        fit.fit_clip(inet, vin, vout, _start(p), 1.2)


@pytest.mark.parametrize("case", ["nan", "length"])
def test_garbled_sweep_fails(case):
    p = _clip_stage(**CLAMP)
    inet, vin, vout = _sweep(p)
    if case == "nan":
        vin[7] = np.nan
    else:
        vin = vin[:-1]
    with pytest.raises(MeasError):
        fit.fit_clip(inet, vin, vout, _start(p), 1.2)


# step

def test_step_overshoot_of_a_second_order_fall():
    zeta, wn = 0.6, 2 * math.pi * 20e6
    t = np.linspace(0, 1.1e-6, 22001)
    x = np.clip(t - 100e-9, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    unit = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    vout = 1.0 - 0.37 * unit
    vin = 1.0 + 0.06 * unit
    overshoot, least, settle = fit.step_figures(t, vin, vout, 1.2, 100e-9, 1.1e-6)
    assert overshoot == pytest.approx(math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2)), rel=0.01)
    assert least == pytest.approx(1.2 - 1.06 - 0.06 * overshoot, rel=0.01)
    # the last time the error's envelope-bounded ringing leaves 1 %, found on a fine grid of the
    # closed form: 2.02 / (zeta wn) lies in the third lobe here
    fine = np.linspace(0, 300e-9, 300001)
    error = np.exp(-zeta * wn * fine) * (np.cos(wd * fine) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * fine))
    expected = fine[np.nonzero(np.abs(error) > 0.01)[0][-1]]
    assert settle == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasError):
        fit.step_figures(t, vin, 2.0 - vout, 1.2, 100e-9, 1.1e-6)


def test_step_that_has_not_settled_fails():
    t = np.linspace(0, 0.6e-6, 1201)
    vout = 1.0 - 0.1 * np.clip((t - 100e-9) / 0.5e-6, 0, 1)
    with pytest.raises(MeasError):
        fit.step_figures(t, np.ones_like(t), vout, 1.2, 100e-9, 0.6e-6)


# DAC line

def test_dac_line_gives_pedestal_and_lsb():
    codes = [0, 1, 2, 4, 8, 16, 32, 63]
    isink = [-2.6e-6 + 150e-9 * c for c in codes]
    pedestal, lsb, residual = fit.fit_dac(codes, isink)
    assert pedestal == pytest.approx(2.6e-6, rel=1e-6)
    assert lsb == pytest.approx(150e-9, rel=1e-6)
    assert residual < 1e-6


def test_dac_line_with_one_bit_off():
    # bit 5 sinks 31 LSB in place of 32: the line fit leaves it as the worst residual
    codes = [0, 1, 2, 4, 8, 16, 32, 63]
    isink = [-2.6e-6 + 150e-9 * (c - (c >= 32)) for c in codes]
    pedestal, lsb, residual = fit.fit_dac(codes, isink)
    assert 0.3 < residual < 1.0
    assert lsb == pytest.approx(150e-9, rel=0.02)


@pytest.mark.parametrize("codes, isink", [
    ([0, 1, 2], [-2.6e-6, float("nan"), -2.3e-6]),
    ([], []),
    ([5, 5], [1e-6, 1e-6]),
    ([0, 63], [6e-6, -2e-6]),
])
def test_garbled_dac_data_fails(codes, isink):
    with pytest.raises(MeasError):
        fit.fit_dac(codes, isink)


# search

def _search_params():
    # rf 14.2 kOhm gives zt = rf - (rf + ro) / 11 = 12 kOhm; (vrep - vf) / zt = 1 uA, so with
    # ioffset 0 the DAC meets 3 uA of dark current with 2.5 uA of pedestal at (3 + 2.5 - 1) / 0.2
    return {"gmb": 1e-3, "ro": 10e3, "rf": 14.2e3, "vrep": 0.212, "vf": 0.2,
            "ioffset": 0.0, "ipedestal": 2.5e-6, "ilsb": 200e-9}


def test_ideal_code_by_hand():
    p = _search_params()
    assert fit.transimpedance(p) == pytest.approx(12e3, rel=1e-9)
    assert fit.ideal_code(3e-6, p) == pytest.approx(22.5)
    assert fit.ideal_code(3e-6, dict(p, ioffset=0.2e-6)) == pytest.approx(23.5)
    assert fit.ideal_code(-5e-6, p) == 0
    assert fit.ideal_code(20e-6, p) == 63


def test_judge():
    assert fit.judge(22, 22.5, True) and fit.judge(23, 22.5, True) and not fit.judge(24, 22.5, True)
    assert not fit.judge(22, 22.5, False)
    assert fit.judge(0, 0.0, True) and not fit.judge(1, 0.0, True)
    assert fit.judge(63, 63.0, True) and not fit.judge(62, 63.0, True)


def _search_raw(path, codes, dones, darks):
    per = 200
    t = np.linspace(0, len(codes) * 2.5e-6, len(codes) * per + 1)
    case = np.minimum((t / 2.5e-6).astype(int), len(codes) - 1)
    columns = [t, np.full(t.size, 1.2), 1.2 * np.array(dones, float)[case], np.array(darks)[case]]
    columns += [1.2 * ((np.array(codes)[case] >> k) & 1) for k in range(6)]
    names = ["time", "v(vdd)", "v(done)", "v(dark)"] + [f"v(b{k})" for k in range(6)]
    write_raw(path, "Transient Analysis", names, ["time"] + ["voltage"] * 9, columns)


def test_search_failures_from_a_raw_file(tmp_path):
    p = _search_params()
    path = tmp_path / "search.raw"
    # right, one LSB off, two LSB off, no done, beyond the range at 63
    _search_raw(path, [22, 23, 25, 22, 63], [1, 1, 1, 0, 1], [3e-6, 3e-6, 3e-6, 3e-6, 20e-6])
    assert fit.search_failures(str(path), p) == 2


def test_search_settings():
    got = fit.search_settings({})
    assert got == {"search_start": "-4u", "search_step": "2u", "search_cases": "9"}
    got = fit.search_settings({"SIGNOFF_SEARCH_START": "-3u", "SIGNOFF_SEARCH_STEP": "40n",
                               "SIGNOFF_SEARCH_CASES": "64.0"})
    assert got["search_start"] == "-3u" and got["search_cases"] == "64.0"
    with pytest.raises(MeasError):
        fit.search_settings({"SIGNOFF_SEARCH_START": "3u; .include x"})
    with pytest.raises(MeasError):
        fit.search_settings({"SIGNOFF_SEARCH_CASES": "2.5"})


def test_missing_value_in_log_fails():
    log = "fit: out_ref_dark = -1.0e-03\nfit: vdd_in_dark = nan\n"
    assert fit.echoed(log, ["out_ref_dark"])["out_ref_dark"] == -1e-3
    with pytest.raises(MeasError):
        fit.echoed(log, ["out_ref_dark", "vdd_in_dark"])
    with pytest.raises(MeasError):
        fit.echoed(log, ["vdd_ref_dark"])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasError):
        fit.main()


# the Verilog-A model in ngspice

# the second set has the floor and the clamp at the ends of the fit's bounds
@pytest.mark.parametrize("clip", [
    {"ibranch": 290e-6, "vknee": 0.09, **CLAMP},
    {"ibranch": 875e-6, "vknee": 0.125, "vclamp": 0.5, "gclamp": 5e-3, "clamp_width": 0.02},
])
def test_verilog_a_model_against_its_equations(tmp_path, clip):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = tmp_path / "poplar.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "poplar.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    p = dict(STAGE, vf=0.2, vrep=0.21, ioffset=0.0, **clip, inoise=3e-12, icorner=100e3, enoise=12e-9,
             ipedestal=2e-6, ilsb=100e-9)
    card = fit.model_card(p).replace(fit.MODEL_NAME, "known")
    deck = f"""model known answer
.control
pre_osdi {osdi}
.endc
vdd vdd 0 1.2
ipd vdd in dc 1u ac 1
cpd in vdd 2p
vb0 b0 0 1.2
vb1 b1 0 0
vb2 b2 0 1.2
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vclk clk 0 0
ven en 0 0
nm vdd 0 in out ref clk en b0 b1 b2 b3 b4 b5 cmp known
{card}
cl out 0 0.5p
.control
op
let out_ref = v(out) - v(ref)
let vdd_in = v(vdd) - v(in)
let vdd_ref = v(vdd) - v(ref)
let cmp = v(cmp)
echo "fit: out_ref = $&out_ref"
echo "fit: vdd_in = $&vdd_in"
echo "fit: vdd_ref = $&vdd_ref"
echo "fit: cmp_low = $&cmp"
alter ipd dc = -2u
op
let cmp = v(cmp)
echo "fit: cmp_high = $&cmp"
alter ipd dc = 101.5u
op
let out_clip = v(out)
echo "fit: out_clip = $&out_clip"
alter ipd dc = 1u
ac lin 1 100k 100k
let zt = mag(v(out))
let ph = cph(v(out)) * 180 / pi
echo "fit: zt_100k = $&zt"
echo "fit: phase_100k = $&ph"
ac lin 1 30meg 30meg
let zt = mag(v(out))
echo "fit: zt_30m = $&zt"
noise v(out,ref) ipd dec 10 10k 100meg
setplot previous
let in_10k = inoise_spectrum[0] * 1e12
let in_1m = inoise_spectrum[20] * 1e12
let in_32m = inoise_spectrum[35] * 1e12
echo "fit: in_10k = $&in_10k"
echo "fit: in_1m = $&in_1m"
echo "fit: in_32m = $&in_32m"
.endc
.end
"""
    log = fit.run_ngspice(str(tmp_path), "known", deck)
    got = fit.echoed(log, ["out_ref", "vdd_in", "vdd_ref", "cmp_low", "cmp_high", "out_clip",
                           "zt_100k", "phase_100k", "zt_30m", "in_10k", "in_1m", "in_32m"])
    # code 5 sinks 0.5 uA against a 2 uA pedestal: 1 + 2 - 0.5 = 2.5 uA net into `in`
    zt, rin = fit.transimpedance(p), fit.input_resistance(p)
    assert got["out_ref"] == pytest.approx(0.21 - 0.2 - zt * 2.5e-6, abs=0.1e-3)
    assert got["vdd_in"] == pytest.approx(0.2 - rin * 2.5e-6, abs=0.1e-3)
    assert got["vdd_ref"] == pytest.approx(0.21, abs=0.1e-3)
    # -2 uA: 0.5 uA net out of `in`, so out sits above ref
    assert got["cmp_low"] < 0.01
    assert got["cmp_high"] > 1.19
    assert got["out_clip"] == pytest.approx(fit.out_level(101.5e-6 + 2e-6 - 0.5e-6, p, 1.2), abs=1e-3)
    for f, name in ((100e3, "zt_100k"), (30e6, "zt_30m")):
        assert got[name] == pytest.approx(abs(fit.two_node([f], p, 2e-12, 0.5e-12)[0]), rel=0.01)
    assert abs(abs(got["phase_100k"]) - 180) < 2
    # the model's noise is the fit's own density: points 0, 20 and 35 are 10 kHz, 1 MHz and 31.6 MHz
    for f, name in ((10e3, "in_10k"), (1e6, "in_1m"), (10 ** 7.5, "in_32m")):
        gain = fit.noise_gain([f], p, 2e-12, 0.5e-12)
        want = fit.noise_density([f], 3e-12, 100e3, 12e-9, gain)[0] * 1e12
        assert got[name] == pytest.approx(want, rel=0.01), name


# levels of light

def test_ramp_area_by_hand():
    # value 1 up to 0, 0.5 at 0.1, 0.2 at 0.3, then held
    assert fit.ramp_area(-0.2, 0.1, 0.3, 1.0, 0.5, 0.2) == pytest.approx(-0.2)
    assert fit.ramp_area(0.1, 0.1, 0.3, 1.0, 0.5, 0.2) == pytest.approx(0.075)
    assert fit.ramp_area(0.3, 0.1, 0.3, 1.0, 0.5, 0.2) == pytest.approx(0.075 + 0.07)
    assert fit.ramp_area(0.5, 0.1, 0.3, 1.0, 0.5, 0.2) == pytest.approx(0.145 + 0.04)
    for y in (-0.3, 0.01, 0.1, 0.16, 0.4):
        x = fit.ramp_inverse(y, 0.1, 0.3, 1.0, 0.5, 0.2)
        assert fit.ramp_area(x, 0.1, 0.3, 1.0, 0.5, 0.2) == pytest.approx(y, abs=1e-12)


def test_level_knots_from_a_sweep():
    current = np.arange(3e-6, 40e-6, 2e-6)
    vin = 1.0 + 2e3 * (current - 3e-6)
    vout = 1.0 - 12e3 * (current - 3e-6)
    knots = fit.level_knots(current, vin, vout, 3e-6, 1.0)
    assert knots["well"] == pytest.approx((0.02, 0.06))
    assert knots["fall"] == pytest.approx((0.12, 0.36))
    assert knots["span"] == pytest.approx((0.14, 0.42))
    with pytest.raises(MeasError):
        fit.level_knots(current, 2.0 - vin, vout, 3e-6, 1.0)
    with pytest.raises(MeasError):
        fit.level_knots(current[:10], vin[:10], vout[:10], 3e-6, 1.0)


def test_level_fit_stops_ro_at_its_ceiling():
    # beyond 1 MOhm at a gmb of 0.6 mS ro hardly shows in the response: the fit holds it there
    full = dict(STAGE, gmb=0.6e-3, ro=20e6, rf=14.3e3, cin=1.9e-12, co=0.33e-12, cf=0.15e-12)
    responses = _responses(full, (1e-12, 2e-12))
    held = {k: STAGE[k] for k in fit.HELD_AT_LEVELS}
    got, rms = fit.fit_two_node(responses, 0.5e-12, 14e3, fixed=held, start=STAGE, ceiling={"ro": 1e6})
    assert got["ro"] == pytest.approx(1e6, rel=1e-6)
    assert got["gmb"] == pytest.approx(0.6e-3, rel=0.02)
    assert rms < 2e-3


def test_level_fit_recovers_the_stage_at_full_scale():
    full = dict(STAGE, gmb=0.6e-3, ro=70e3, rf=14.3e3, cin=1.9e-12, co=0.33e-12, cf=0.15e-12)
    responses = _responses(full, (1e-12, 2e-12))
    got, rms = fit.fit_two_node(responses, 0.5e-12, 14e3, fixed={"tau": STAGE["tau"]}, start=STAGE)
    assert rms < 1e-4
    for name in ("gmb", "ro", "rf", "cin", "co", "cf"):
        assert got[name] == pytest.approx(full[name], rel=0.02), name


# fits judged

def _row_limit(name):
    import tomllib
    with open(os.path.join(ROOT, "signoff", "poplar.toml"), "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def test_extra_pole_at_15_mhz_is_flagged():
    # a stage with a pole at 15 MHz beyond the two nodes is another circuit: the fit must fail or
    # land outside the physical ranges
    f = _freqs()
    pole = 1 / (1 + 1j * f / 15e6)
    responses = {cpd: (f, fit.two_node(f, STAGE, cpd, 0.5e-12) * pole) for cpd in (1e-12, 2e-12)}
    try:
        got, rms = fit.fit_two_node(responses, 0.5e-12, rf_start=13e3)
    except MeasError:
        return
    assert fit.out_of_range(got) or rms * 100 > _row_limit("model_stage_fit")


def test_nonsense_clip_curve_is_flagged():
    p = _clip_stage(**CLAMP)
    inet, vin, _ = _sweep(p)
    vout = 0.6 + 0.4 * np.sin(inet / 7e-6)
    try:
        _, rms, _ = fit.fit_clip(inet, vin, vout, _start(p), 1.2)
    except MeasError:
        return
    assert rms * 1e3 > _row_limit("model_clip_fit")


def test_out_of_range_names_each_value_outside():
    good = dict(STAGE, vf=0.2, cmp_offset=1e-3, gmb_top=0.5e-3)
    assert fit.out_of_range(good) == []
    bad = dict(good, co=12.5e-12, tau=6e-9, gmb_top=20e-3, cmp_offset=-50e-3, vf=float("nan"))
    assert sorted(fit.out_of_range(bad)) == ["cmp_offset", "co", "gmb_top", "tau", "vf"]


def test_fit_stops_on_no_convergence(monkeypatch):
    class Failed:
        success = False
        message = "the iteration limit was reached"
    monkeypatch.setattr(fit, "least_squares", lambda *a, **k: Failed())
    with pytest.raises(MeasError):
        fit.fit_two_node(_responses(STAGE, (1e-12, 2e-12)), 0.5e-12, rf_start=13e3)
    p = _clip_stage()
    inet, vin, vout = _sweep(p)
    with pytest.raises(MeasError):
        fit.fit_clip(inet, vin, vout, _start(p), 1.2)


# reference output

def test_reference_fit_recovers_the_replica_loop():
    f = _freqs(per_decade=20, f0=1e3, f1=100e6)
    z = fit.reference_impedance_model(f, 2.5e3, 110e-6, 21e-12, 0.5e-12)
    rref, lref, cref, rms = fit.fit_reference(f, z, 0.5e-12)
    assert rref == pytest.approx(2.5e3, rel=0.01)
    assert lref == pytest.approx(110e-6, rel=0.01)
    assert cref == pytest.approx(21e-12, rel=0.01)
    assert rms < 1e-4
    # the pole by hand: 1 / (2 pi 2.5 kOhm 21.5 pF) = 2.96 MHz, where |1/(1 + s r c)| is 1/sqrt(2)
    assert abs(fit.reference_response([2.961e6], 2.5e3, 0.0, 21.5e-12)[0]) == pytest.approx(0.7071, rel=0.002)


@pytest.mark.parametrize("case", ["nan", "no_capacitor", "length"])
def test_garbled_reference_fails(case):
    f = _freqs(per_decade=20, f0=1e3, f1=100e6)
    z = fit.reference_impedance_model(f, 2.5e3, 110e-6, 21e-12, 0.5e-12)
    if case == "nan":
        z[10] = np.nan
    elif case == "no_capacitor":
        z = np.full(f.size, 2.5e3 + 0j)
    else:
        z = z[:-1]
    with pytest.raises(MeasError):
        fit.fit_reference(f, z, 0.5e-12)


def test_common_noise_fit_recovers_the_source():
    f = _freqs(per_decade=20, f0=1e3, f1=30e6)
    density = fit.common_density(f, 25e-9, 1.5e6, 1.1) * np.abs(fit.reference_response(f, 2.5e3, 110e-6, 21.5e-12))
    vcommon, corner, exponent, rms = fit.fit_common_noise(f, density, 2.5e3, 110e-6, 21.5e-12)
    assert vcommon == pytest.approx(25e-9, rel=0.01)
    assert corner == pytest.approx(1.5e6, rel=0.02)
    assert exponent == pytest.approx(1.1, rel=0.01)
    with pytest.raises(MeasError):
        fit.fit_common_noise(f, -density * 0, 2.5e3, 110e-6, 21.5e-12)


def test_common_noise_cancels_in_out_minus_ref_at_low_frequency():
    p = dict(STAGE, rref=2.5e3, lref=110e-6, cref=21e-12)
    low, high = fit.common_leftover([1e3, 10e6], p, 2e-12, 0.5e-12)
    # at 1 kHz out and ref carry the same volt, so little is left against the 12 kOhm stage
    assert low < 1e-3 / 12e3
    assert high > 10 * low


# comparator

def _comparator_raw(path, decisions):
    levels = fit._comparator_levels()
    t = np.linspace(0, fit.CMP_FIRST + len(levels) * fit.CMP_PERIOD, 20001)
    strobe = np.clip(np.floor((t - fit.CMP_FIRST) / fit.CMP_PERIOD), 0, len(levels) - 1).astype(int)
    cmp = 1.2 * np.array(decisions, float)[strobe]
    write_raw(path, "Transient Analysis", ["time", "v(cmp)"], ["time", "voltage"], [t, cmp])


def test_comparator_offset_from_the_turning_strobe(tmp_path):
    levels = fit._comparator_levels()
    turn = int(np.argmin(np.abs(levels - 1e-3)))
    path = tmp_path / "comparator.raw"
    _comparator_raw(path, [int(k >= turn) for k in range(len(levels))])
    assert fit.comparator_offset(str(path)) == pytest.approx(0.5 * (levels[turn - 1] + levels[turn]))
    assert 0.5e-3 < fit.comparator_offset(str(path)) < 1e-3


@pytest.mark.parametrize("pattern", ["never", "twice", "falling"])
def test_comparator_that_does_not_turn_once_fails(tmp_path, pattern):
    n = len(fit._comparator_levels())
    decisions = {"never": [0] * n,
                 "twice": [int(k in (3, 4) or k > 8) for k in range(n)],
                 "falling": [int(k < 6) for k in range(n)]}[pattern]
    path = tmp_path / "comparator.raw"
    _comparator_raw(path, decisions)
    with pytest.raises(MeasError):
        fit.comparator_offset(str(path))


def test_verilog_a_model_levels_and_reference(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = tmp_path / "poplar.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "poplar.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    levels = {"gmb_mid": 0.6e-3, "gmb_top": 0.55e-3, "ro_mid": 40e3, "ro_top": 70e3, "rf_mid": 14.3e3,
              "rf_top": 14.1e3, "well_mid": 0.02, "well_top": 0.06, "fall_mid": 0.12, "fall_top": 0.36,
              "span_mid": 0.14, "span_top": 0.42}
    p = dict(STAGE, vf=0.2, vrep=0.21, ioffset=0.0, ibranch=290e-6, vknee=0.05, **CLAMP, inoise=3e-12,
             icorner=100e3, enoise=12e-9, ipedestal=0.0, ilsb=100e-9, rref=2.5e3, lref=110e-6, cref=21e-12,
             vcommon=25e-9, common_corner=1.5e6, common_exponent=1.1, isupply=200e-6, **levels)
    card = fit.model_card(p).replace(fit.MODEL_NAME, "known")
    deck = f"""model known answer with levels
.control
pre_osdi {osdi}
.endc
vdd vdd 0 1.2
ipd vdd in dc 0 ac 0
iref ref 0 dc 0 ac 1
{KNOWN_INSTANCE}
{card}
clr ref 0 0.5p
.control
op
let idd = -i(vdd)
echo "fit: idd = $&idd"
foreach light 5u 15u 31u
  alter ipd dc = $light
  op
  let vout = v(out)
  echo "fit: out_$light = $&vout"
end
alter ipd dc = 0
ac lin 3 10k 3meg
let z0 = mag(v(ref)[0])
let z2 = mag(v(ref)[2])
echo "fit: zref_10k = $&z0"
echo "fit: zref_3m = $&z2"
noise v(ref) ipd lin 2 100k 1meg
setplot previous
let n0 = onoise_spectrum[0] * 1e9
let n1 = onoise_spectrum[1] * 1e9
echo "fit: nref_100k = $&n0"
echo "fit: nref_1m = $&n1"
.endc
.end
"""
    log = fit.run_ngspice(str(tmp_path), "known_levels", deck)
    got = fit.echoed(log, ["idd", "out_5u", "out_15u", "out_31u", "zref_10k", "zref_3m", "nref_100k", "nref_1m"])
    # at no light the stack carries ibranch: the supply gives it and isupply
    assert got["idd"] == pytest.approx(290e-6 + 200e-6, rel=0.01)
    for light in (5e-6, 15e-6, 31e-6):
        assert got[f"out_{light * 1e6:g}u"] == pytest.approx(fit.out_level(light, p, 1.2), abs=0.5e-3), light
    for f, name in ((10e3, "zref_10k"), (3e6, "zref_3m")):
        want = abs(fit.reference_impedance_model([f], 2.5e3, 110e-6, 21e-12, 0.5e-12)[0])
        assert got[name] == pytest.approx(want, rel=0.01), name
    for f, name in ((100e3, "nref_100k"), (1e6, "nref_1m")):
        want = fit.common_density([f], 25e-9, 1.5e6, 1.1)[0] * abs(
            fit.reference_response([f], 2.5e3, 110e-6, 21.5e-12)[0]) * 1e9
        assert got[name] == pytest.approx(want, rel=0.02), name


def test_verilog_a_slow_pair(tmp_path):
    # a slow pair of 25 uS, so that zt falls by about 2 % above its corner
    osdi = tmp_path / "poplar.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "poplar.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    p = dict(STAGE, gslow=25e-6, vf=0.2, vrep=0.2, ioffset=0.0, ibranch=290e-6, vknee=0.05, **CLAMP,
             inoise=0.0, ipedestal=0.0, ilsb=100e-9)
    card = fit.model_card(p).replace(fit.MODEL_NAME, "known")
    deck = f"""model known answer of the slow pair
.control
pre_osdi {osdi}
.endc
vdd vdd 0 1.2
ipd vdd in dc 0 ac 1
cpd in vdd 2p
{KNOWN_INSTANCE}
{card}
cl out 0 0.5p
.control
ac lin 3 1k 4meg
let z_low = mag(v(out)[0])
let z_high = mag(v(out)[2])
echo "fit: z_low = $&z_low"
echo "fit: z_high = $&z_high"
.endc
.end
"""
    got = fit.echoed(fit.run_ngspice(str(tmp_path), "slow_pair", deck), ["z_low", "z_high"])
    for f, name in ((1e3, "z_low"), (4e6, "z_high")):
        assert got[name] == pytest.approx(abs(fit.two_node([f], p, 2e-12, 0.5e-12)[0]), rel=1e-3), name
    without = abs(fit.two_node([4e6], dict(p, gslow=1e-12), 2e-12, 0.5e-12)[0])
    assert abs(got["z_high"] / without - 1) > 0.01
