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


# ---- pole pair -----------------------------------------------------------------------------------

def test_two_real_poles_and_transimpedance_within_1_percent():
    f = _freqs()
    zt, fa, fb = 12.5e3, 8e6, 40e6
    h = -zt / ((1 + 1j * f / fa) * (1 + 1j * f / fb))
    got_zt, f0, q, rms = fit.fit_pole_pair(f, h, 100e3, 20e6)
    p1, p2 = fit.poles(f0, q)
    assert abs(p1.imag) < 1e-6 * f0 and abs(p2.imag) < 1e-6 * f0
    slow, fast = sorted((-p1.real, -p2.real))
    assert slow == pytest.approx(fa, rel=0.01)
    assert fast == pytest.approx(fb, rel=0.01)
    assert got_zt == pytest.approx(zt, rel=0.01)
    # f0 = sqrt(8 * 40) MHz and q = sqrt(8 * 40) / (8 + 40), worked by hand
    assert f0 == pytest.approx(17.889e6, rel=0.01)
    assert q == pytest.approx(0.3727, rel=0.01)
    assert rms < 1e-3


def test_complex_pair_within_1_percent():
    f = _freqs()
    zt, f0, q = 13e3, 18e6, 0.7
    x = 1j * f / f0
    h = -zt / (1 + x / q + x * x)
    got = fit.fit_pole_pair(f, h, 100e3, 36e6)
    assert got[0] == pytest.approx(zt, rel=0.01)
    assert got[1] == pytest.approx(f0, rel=0.01)
    assert got[2] == pytest.approx(q, rel=0.01)


def test_inverted_response_is_not_a_positive_transimpedance():
    # out rising with photocurrent: the fit can't give a positive zt near the truth
    f = _freqs()
    h = 12.5e3 / ((1 + 1j * f / 8e6) * (1 + 1j * f / 40e6))
    try:
        zt, _, _, rms = fit.fit_pole_pair(f, h, 100e3, 20e6)
    except MeasError:
        return
    assert rms > 0.5


@pytest.mark.parametrize("case", ["nan", "empty", "short_band", "falling_f"])
def test_garbled_response_fails(case):
    f = _freqs()
    h = -12.5e3 / ((1 + 1j * f / 8e6) * (1 + 1j * f / 40e6))
    if case == "nan":
        h[100] = np.nan
    elif case == "empty":
        f, h = f[:0], h[:0]
    elif case == "short_band":
        f, h = f[:3], h[:3]
    else:
        f = f[::-1]
    with pytest.raises(MeasError):
        fit.fit_pole_pair(f, h, 100e3, 20e6)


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


# ---- DAC line ------------------------------------------------------------------------------------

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


# ---- the Verilog-A model in ngspice --------------------------------------------------------------

def test_verilog_a_model_known_levels_and_response(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = tmp_path / "poplar.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "poplar.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    card = ".model known poplar_model (zt=10k f0=20meg q=0.5 vos=5m vrep=0.2 vf=0.2 rin=1k " \
           "ipedestal=2u ilsb=100n inoise=3p)"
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
ac lin 1 100k 100k
let zt = mag(v(out))
let ph = cph(v(out)) * 180 / pi
echo "fit: zt_100k = $&zt"
echo "fit: phase_100k = $&ph"
ac lin 1 20meg 20meg
let zt = mag(v(out))
echo "fit: zt_f0 = $&zt"
noise v(out) ipd dec 10 100k 10meg
setplot previous
let in_pa = inoise_spectrum[10] * 1e12
echo "fit: in_pa = $&in_pa"
.endc
.end
"""
    log = fit.run_ngspice(str(tmp_path), "known", deck)
    got = fit.echoed(log, ["out_ref", "vdd_in", "vdd_ref", "cmp_low", "cmp_high",
                           "zt_100k", "phase_100k", "zt_f0", "in_pa"])
    # code 5 sinks 0.5 uA against a 2 uA pedestal: 1 + 2 - 0.5 = 2.5 uA net into `in`
    assert got["out_ref"] == pytest.approx(5e-3 - 10e3 * 2.5e-6, abs=0.1e-3)
    assert got["vdd_in"] == pytest.approx(0.2 - 1e3 * 2.5e-6, abs=0.1e-3)
    assert got["vdd_ref"] == pytest.approx(0.2, abs=0.1e-3)
    # -2 uA: 0.5 uA net out of `in`, so out sits 10 mV above ref
    assert got["cmp_low"] < 0.01
    assert got["cmp_high"] > 1.19
    assert got["zt_100k"] == pytest.approx(10e3, rel=0.01)
    assert abs(abs(got["phase_100k"]) - 180) < 2
    # at f0 the pair gives zt q
    assert got["zt_f0"] == pytest.approx(10e3 * 0.5, rel=0.01)
    # the eleventh point of the sweep is 1 MHz
    assert got["in_pa"] == pytest.approx(3.0, rel=0.01)
