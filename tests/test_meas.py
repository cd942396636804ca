"""Known-answer tests of the measurement code in meas/ (run by `make test`)."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
from poplar_meas import (MeasError, bandwidth, find_plot, phase_margin, read_raw,  # noqa: E402
                         spot_noise, tian_loop_gain, worst)

K_BOLTZMANN = 1.380649e-23


def _freqs(per_decade=40, f0=1e3, f1=1e9):
    n = int(round(per_decade * math.log10(f1 / f0))) + 1
    return np.logspace(math.log10(f0), math.log10(f1), n)


def write_raw(path, plotname, names, kinds, columns, cplx=False):
    """An ngspice-style binary raw file of one plot (the scale first)."""
    npts = len(columns[0])
    head = [
        "Title: test", "Date: today", f"Plotname: {plotname}",
        f"Flags: {'complex' if cplx else 'real'}",
        f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:",
    ]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    head.append("Binary:")
    data = np.column_stack([np.asarray(c, dtype=complex if cplx else float) for c in columns])
    if cplx:
        flat = np.column_stack([data.real, data.imag]).reshape(npts, 2, len(names))
        flat = flat.transpose(0, 2, 1).reshape(-1)
    else:
        flat = data.reshape(-1)
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\n").encode())
        fh.write(flat.astype("<f8").tobytes())


# bandwidth

def test_one_pole_bandwidth_within_2_percent(tmp_path):
    fp = 12.3e6
    f = _freqs()
    h = 11.9e3 / (1 + 1j * f / fp)
    path = tmp_path / "one_pole.raw"
    write_raw(path, "AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"], [f, h], cplx=True)
    ac = find_plot(read_raw(str(path)), "AC")
    bw = bandwidth(ac.scale.real, ac["v(out)"], 100e3)
    # |h| falls 3 dB from its 100 kHz value where (1 + (f/fp)^2) = 2 (1 + (100k/fp)^2)
    expect = fp * math.sqrt(2 * (1 + (100e3 / fp) ** 2) - 1)
    assert abs(bw / expect - 1) < 0.02


# phase margin

def test_two_pole_phase_margin_within_1_degree():
    a0, p1, p2 = 300.0, 50e3, 20e6
    f = _freqs(f0=1e2, f1=1e10)
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    # crossover by bisection on |t| = 1, then the phase of the two poles there
    lo, hi = p1, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = a0 / math.sqrt((1 + (mid / p1) ** 2) * (1 + (mid / p2) ** 2))
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    expect = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    assert abs(phase_margin(f, t) - expect) < 1.0


def test_phase_margin_refuses_a_loop_that_never_crosses():
    f = _freqs()
    with pytest.raises(MeasError):
        phase_margin(f, 0.5 / (1 + 1j * f / 1e6))


# double injection against nodal analysis

def test_double_injection_matches_nodal_return_ratio():
    """A transconductor (gm from node x into node o, output impedance Zo) fed back through Zf to x,
    with Zx from x to ground; the loop is broken between o (driving side) and f (driven side)."""
    f = _freqs(f0=1e3, f1=1e10)
    s = 2j * math.pi * f
    gm = 2e-3
    zo = 1 / (1 / 8e3 + s * 0.8e-12)
    zf = 1 / (1 / 13.5e3 + s * 0.2e-12)
    zx = 1 / (1 / 50e3 + s * 3e-12)
    zfb = zf + zx                         # the driven side, seen from f
    kx = zx / zfb                         # v_x / v_f
    # true return ratio: a unit test current in place of the controlled source
    t_true = gm * (zo * zfb / (zo + zfb)) * kx
    # voltage injection: v_f - v_o = 1; KCL at o: -gm v_x - v_o/zo - i_s = 0, i_s = v_f / zfb
    v_f = 1 / (1 + (1 / zfb + gm * kx) * zo)
    v_o = v_f - 1
    # current injection of 1 A at the joined break node v: i_fwd + i_ret = 1
    v = 1 / (1 / zfb + 1 / zo + gm * kx)
    i_fwd = v / zfb
    i_ret = v / zo + gm * kx * v
    t = tian_loop_gain(v_f, v_o, i_fwd, i_ret)
    assert np.allclose(t, t_true, rtol=1e-9, atol=0)
    assert t_true[0].real > 1  # negative feedback: a positive return ratio at low frequency


# noise: ngspice's .noise of a lone resistor

NOISE_DECK = """lone resistor noise
{models}
iin 0 a dc 0 ac 1
{resistor}
.temp 27
.control
op
let r_ohm = v(a) / 1e-6
print r_ohm
noise v(a) iin dec 10 100k 10meg 1
setplot previous
write noise.raw inoise_spectrum
.endc
.end
"""


def _run_noise(tmp_path, resistor, models="", spinit=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + spinit)
    # a 1 uA DC current gives the resistance by the operating point
    deck = NOISE_DECK.format(models=models, resistor=resistor).replace("dc 0 ac 1", "dc 1u ac 1")
    (tmp_path / "r.sp").write_text(deck)
    env = dict(os.environ, HOME=str(tmp_path))
    res = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=env, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    r_line = [ln for ln in res.stdout.splitlines() if ln.strip().startswith("r_ohm")]
    assert r_line, res.stdout
    r_ohm = float(r_line[-1].split("=")[1])
    p = find_plot(read_raw(str(tmp_path / "noise.raw")), "Noise Spectral")
    return r_ohm, spot_noise(p.scale.real, p["inoise_spectrum"].real, 1e6)


def _expect(r_ohm):
    return math.sqrt(4 * K_BOLTZMANN * (27 + 273.15) / r_ohm)


def test_ideal_resistor_noise_is_4kt_over_r(tmp_path):
    r_ohm, i_n = _run_noise(tmp_path, "r1 a 0 10k")
    assert abs(r_ohm / 10e3 - 1) < 1e-3
    assert abs(i_n / _expect(r_ohm) - 1) < 0.02


def test_kit_rppd_noise_is_4kt_over_r(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    mdir = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    models = f".lib {mdir}/models/cornerRES.lib res_typ"
    spinit = f"osdi {mdir}/osdi/r3_cmc.osdi\n"
    r_ohm, i_n = _run_noise(tmp_path, "xr1 a 0 0 rppd w=1u l=58u", models, spinit)
    assert 10e3 < r_ohm < 20e3   # 58 squares of about 260 Ohm
    assert abs(i_n / _expect(r_ohm) - 1) < 0.02


# worst-of

def test_worst_gives_one_answer_in_both_orders():
    values = {"tia_ma_source": 0.21, "replica_mb_drain": 0.19, "bias_ma_source": 0.23,
              "tia_mb_drain": 0.23, "replica_ma_source": -0.4}
    fwd = worst(dict(values.items()), higher_is_worse=True)
    rev = worst(dict(reversed(list(values.items()))), higher_is_worse=True)
    assert fwd == rev == ("bias_ma_source", 0.23)
    low_fwd = worst(dict(values.items()), higher_is_worse=False)
    low_rev = worst(dict(reversed(list(values.items()))), higher_is_worse=False)
    assert low_fwd == low_rev == ("replica_ma_source", -0.4)


# broken inputs fail clearly

def test_truncated_raw_file_fails(tmp_path):
    f = _freqs()
    path = tmp_path / "cut.raw"
    write_raw(path, "AC Analysis", ["frequency", "v(out)"], ["frequency", "voltage"],
              [f, 1 / (1 + 1j * f / 1e7)], cplx=True)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(MeasError, match="truncated"):
        read_raw(str(path))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        read_raw(str(tmp_path / "nothing.raw"))


# noise contributors

def _noise_plot(tmp_path, dummy):
    from noise import contributions  # noqa: E402
    f = _freqs(10, 1e5, 1e7)
    gain = 1e4                                   # V/A from the input to the output
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rf", "onoise_xm1",
             "onoise_xm1_id", "onoise_dummy"]
    rf = np.full_like(f, 3e-12 * gain)           # 3 pA/rtHz at the input
    xm1 = np.full_like(f, 4e-12 * gain)          # 4 pA/rtHz at the input
    total = np.hypot(rf, xm1)
    columns = [f, total / gain, total, rf, xm1, xm1, dummy(f)]
    path = tmp_path / "noise.raw"
    write_raw(path, "Noise Spectral Density Curves", names, ["frequency"] + ["voltage"] * 6, columns)
    return contributions(find_plot(read_raw(str(path)), "Noise Spectral"), 1e6)


def test_noise_contributors_refer_to_the_input(tmp_path):
    i_in, devices = _noise_plot(tmp_path, lambda f: np.zeros_like(f))
    assert i_in == pytest.approx(5e-12, rel=1e-6)
    assert devices == {"rf": pytest.approx(3e-12, rel=1e-6), "xm1": pytest.approx(4e-12, rel=1e-6),
                       "dummy": 0.0}


def test_noise_contributor_zero_at_some_frequencies_fails(tmp_path):
    with pytest.raises(MeasError):
        _noise_plot(tmp_path, lambda f: np.where(f > 1e6, 0.0, 1e-9))


# dac linearity

def test_dac_linearity_known_steps(tmp_path):
    from dac_sweep import linearity, read_sweep
    # 200 nA steps from -2.5 uA, but the MSB's step is 0.5 LSB too long: the end-point line then
    # has a LSB of (63*0.2 + 0.1)/63 uA, the step at 31->32 a DNL of 1.5/1.00794 - 1
    codes = np.arange(64)
    isink = -2.5 + 0.2 * codes + 0.1 * (codes >= 32)
    lsb, dnl, inl = linearity(isink)
    expected_lsb = (63 * 0.2 + 0.1) / 63
    assert lsb == pytest.approx(expected_lsb, rel=1e-9)
    assert dnl == pytest.approx(0.3 / expected_lsb - 1, rel=1e-6)
    assert inl == pytest.approx((0.1 - 32 * 0.1 / 63) / expected_lsb, rel=1e-6)
    path = tmp_path / "dac_sweep.txt"
    path.write_text("".join(f"{k} {v}\n" for k, v in zip(codes, isink)))
    assert np.allclose(read_sweep(str(path)), isink)
    path.write_text("".join(f"{k} {v}\n" for k, v in zip(codes[:40], isink)))
    with pytest.raises(MeasError):
        read_sweep(str(path))
    with pytest.raises(MeasError):
        linearity(isink[::-1])


# noise over a band

def test_band_max_takes_the_peak_inside_and_the_ends():
    from poplar_meas import band_max
    f = _freqs(per_decade=20, f0=1e3, f1=30e6)
    peak = 1e-12 * (1 + 4 * np.exp(-np.log10(f / 1e6) ** 2 / 0.01))
    assert band_max(f, peak, 100e3, 10e6) == pytest.approx(5e-12, rel=0.01)
    falling = 1e-12 * (1e5 / f) ** 0.5
    assert band_max(f, falling, 100e3, 10e6) == pytest.approx(1e-12, rel=0.01)
    assert band_max(f, falling[::-1].copy(), 100e3, 10e6) == pytest.approx(
        spot_noise(f, falling[::-1].copy(), 10e6), rel=1e-9)
    with pytest.raises(MeasError):
        band_max(f, falling, 100e3, 100e6)


def test_integrated_white_and_pink_noise():
    from poplar_meas import integrated_noise
    f = _freqs(per_decade=20, f0=1e3, f1=30e6)
    white = np.full(f.size, 2e-12)
    assert integrated_noise(f, white, 10e3, 10e6) == pytest.approx(2e-12 * math.sqrt(10e6 - 10e3), rel=0.005)
    # 1/f in power: the rms over a band is k sqrt(ln(f1/f0))
    pink = 3e-12 * np.sqrt(1e6 / f)
    assert integrated_noise(f, pink, 10e3, 10e6) == pytest.approx(
        3e-12 * math.sqrt(1e6 * math.log(1000)), rel=0.005)
    with pytest.raises(MeasError):
        integrated_noise(f, white, 10e3, 1e9)


# damping from a step

def _second_order_step(zeta, f0=20e6, step=-13e-3, t_step=50e-9, t_end=1.05e-6):
    t = np.linspace(0, t_end, 20001)
    w = 2 * math.pi * f0
    x = np.clip(t - t_step, 0, None)
    if zeta < 1:
        wd = w * math.sqrt(1 - zeta ** 2)
        y = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    else:
        y = 1 - np.exp(-w * x) * (1 + w * x)
    return t, 0.9 + step * y


def test_step_overshoot_and_damping_of_a_second_order_step():
    from poplar_meas import damping_from_overshoot, step_overshoot
    for zeta in (0.3, 0.5, 0.7):
        for step in (-13e-3, 13e-3):
            t, y = _second_order_step(zeta, step=step)
            overshoot, measured = step_overshoot(t, y, 50e-9, 250e-9)
            assert measured == pytest.approx(step, rel=1e-3)
            assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=2e-3)
            assert damping_from_overshoot(overshoot) == pytest.approx(zeta, abs=0.01)
    t, y = _second_order_step(1.0)
    assert step_overshoot(t, y, 50e-9, 250e-9)[0] == 0
    assert damping_from_overshoot(0.0) == 1.0
    with pytest.raises(MeasError):
        damping_from_overshoot(1.2)


def test_step_overshoot_refuses_a_step_still_moving():
    from poplar_meas import step_overshoot
    t, y = _second_order_step(0.05, f0=2e6)
    with pytest.raises(MeasError):
        step_overshoot(t, y, 50e-9, 250e-9)


def test_margin_of_the_two_pole_loop():
    from poplar_meas import margin_from_damping
    # L(s) = w^2 / (s (s + 2 zeta w)): solved for its crossover by bisection
    for zeta in (0.3, 0.5, 0.7071, 1.0):
        lo, hi = 1e-3, 1e3
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if 1 / (mid * math.hypot(mid, 2 * zeta)) > 1 else (lo, mid)
        expect = 90 - math.degrees(math.atan(lo / (2 * zeta)))
        assert margin_from_damping(zeta) == pytest.approx(expect, abs=0.1)
    assert margin_from_damping(0.5) == pytest.approx(51.8, abs=0.1)
    with pytest.raises(MeasError):
        margin_from_damping(0)


# the tail of a long pulse

def _pulse_raw(path, tail_mv, t_end=50e-6):
    t = np.linspace(0, t_end, 50001)
    out = np.full(t.size, 0.9)
    during = (t >= 2e-6) & (t < 42.005e-6)
    out[during] = 0.5
    after = t >= 42.005e-6
    out[after] = 0.9 - tail_mv * 1e-3 * np.exp(-(t[after] - 42.005e-6) / 10e-6) / math.exp(-0.1)
    write_raw(path, "Transient Analysis", ["time", "v(out)", "v(ref)"], ["time", "voltage", "voltage"],
              [t, out, np.full(t.size, 0.9)])


def test_pulse_memory_reads_the_tail(tmp_path, monkeypatch, capsys):
    import pulse
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _pulse_raw(tmp_path / "pulse.raw", 3.0)
    pulse.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["memory_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(printed["memory_5us_mv"]) == pytest.approx(3.0 * math.exp(-0.4), rel=1e-3)
    assert float(printed["swing_v"]) == pytest.approx(0.4, rel=1e-3)
    _pulse_raw(tmp_path / "pulse.raw", 3.0, t_end=45e-6)
    with pytest.raises(MeasError):
        pulse.main()


# an overload pulse

def test_overload_figures_known_shift_and_tail():
    from overload import overload_figures
    t = np.linspace(0, 6e-6, 60001)
    out = np.full(t.size, 0.9)
    ref = np.full(t.size, 0.95)
    out[(t >= 2e-6) & (t < 3e-6)] = 0.2
    after = t >= 3e-6
    out[after] = 0.9 - 0.5 * np.exp(-(t[after] - 3e-6) / 0.1e-6)
    ref[(t >= 2.5e-6) & (t < 2.6e-6)] = 0.95 + 4e-3
    swing, shift, left = overload_figures(t, out, ref, 2e-6, 3e-6, 1e-6)
    assert swing == pytest.approx(0.7, rel=1e-6)
    assert shift == pytest.approx(4e-3, rel=1e-6)
    assert left == pytest.approx(0.5 * math.exp(-10), rel=1e-2)
    with pytest.raises(MeasError):
        overload_figures(t[t < 3.5e-6], out[t < 3.5e-6], ref[t < 3.5e-6], 2e-6, 3e-6, 1e-6)

# supply rejection

def test_rejection_of_a_zero_and_a_pole():
    from poplar_meas import rejection_db
    f = _freqs(per_decade=40, f0=1e3, f1=30e6)
    h = 0.02 * (1 + 1j * f / 100e3) / (1 + 1j * f / 10e6)
    # |h| rises through the band, so the worst is at its top end
    low = -20 * math.log10(abs(0.02 * (1 + 1j) / (1 + 0.01j)))
    assert rejection_db(f, h, 1e3, 100e3) == pytest.approx(low, abs=0.01)
    assert rejection_db(f, h, 10e6) == pytest.approx(-20 * math.log10(abs(0.02 * (1 + 100j) / (1 + 1j))), abs=0.01)
    assert rejection_db(f, h, 1e3) == pytest.approx(-20 * math.log10(0.02), abs=0.01)


def test_rejection_takes_a_peak_inside_the_band():
    from poplar_meas import rejection_db
    f = _freqs(per_decade=40, f0=1e3, f1=30e6)
    h = 0.01 + 0.05 * np.exp(-np.log10(f / 10e3) ** 2 / 0.005)
    assert rejection_db(f, h, 1e3, 100e3) == pytest.approx(-20 * math.log10(0.06), abs=0.02)
    with pytest.raises(MeasError):
        rejection_db(f, h, 1e3, 100e6)
    with pytest.raises(MeasError):
        rejection_db(f, np.zeros(f.size), 10e6)


def _supply_raw(path, out, ref, f):
    write_raw(path, "AC Analysis", ["frequency", "v(out)", "v(ref)"], ["frequency", "voltage", "voltage"],
              [f, out, ref], cplx=True)


def test_supply_post_reads_both_runs(tmp_path, monkeypatch, capsys):
    import supply
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    f = _freqs(per_decade=40, f0=1e3, f1=30e6)
    ref = np.full(f.size, 0.98 + 0j)
    _supply_raw(tmp_path / "supply_vdd.raw", ref + 0.01 * (1 + 1j * f / 100e3), ref, f)
    _supply_raw(tmp_path / "supply_quiet.raw", ref + 0.05, ref, f)
    supply.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rej_low_db"]) == pytest.approx(-20 * math.log10(0.01 * math.sqrt(2)), abs=0.01)
    assert float(printed["rej_10m_db"]) == pytest.approx(-20 * math.log10(0.01 * abs(1 + 100j)), abs=0.01)
    assert float(printed["rej_out_1k_db"]) == pytest.approx(-20 * math.log10(abs(0.99 + 1e-4j)), abs=0.001)
    assert float(printed["rej_low_quiet_db"]) == pytest.approx(-20 * math.log10(0.05), abs=0.01)
    assert float(printed["rej_10m_quiet_db"]) == pytest.approx(-20 * math.log10(0.05), abs=0.01)
    os.remove(tmp_path / "supply_quiet.raw")
    with pytest.raises(MeasError):
        supply.main()


# settled figures from the operating points after a search

def _held_op(path, out, ref, code, vdd=1.2):
    bits = [vdd if code >> k & 1 else 0.0 for k in range(6)]
    names = ["v(out)", "v(ref)", "v(vdd)"] + [f"v(b{k})" for k in range(6)]
    write_raw(path, "Operating Point", names, ["voltage"] * len(names),
              [[out], [ref], [vdd]] + [[b] for b in bits])


def test_pin_code_reads_each_bit_against_half_the_supply():
    from poplar_meas import pin_code
    assert pin_code([1.2, 0, 0, 1.2, 0, 1.2], 1.2) == 41
    assert pin_code([0.59, 0.61, 0, 0, 0, 0], 1.2) == 2
    with pytest.raises(MeasError):
        pin_code([1.2] * 5, 1.2)


def test_held_error_is_out_minus_ref_at_the_held_code(tmp_path):
    from poplar_meas import held_error
    path = str(tmp_path / "held.raw")
    _held_op(path, 0.9987, 1.0, 27)
    assert held_error(path, 27) == pytest.approx(-1.3e-3, abs=1e-9)
    _held_op(path, 1.0021, 1.0, 27)
    assert held_error(path, 27) == pytest.approx(2.1e-3, abs=1e-9)


def test_held_error_fails_on_another_code_or_no_file(tmp_path):
    from poplar_meas import held_error
    path = str(tmp_path / "held.raw")
    _held_op(path, 0.9987, 1.0, 26)
    with pytest.raises(MeasError):
        held_error(path, 27)
    with pytest.raises(MeasError):
        held_error(str(tmp_path / "missing.raw"), 27)


# the out-of-range flag's expected value

def test_range_flag_expected_outside_the_range_asked_for():
    from out_of_range import expected_flag
    assert expected_flag(12e-6) and expected_flag(-3e-6)
    assert not expected_flag(3e-6) and not expected_flag(-1.9e-6) and not expected_flag(5.9e-6)


def test_range_flag_has_no_answer_between_the_range_and_the_reach():
    from out_of_range import expected_flag
    for idark in (8e-6, -2.5e-6):
        with pytest.raises(MeasError):
            expected_flag(idark)
