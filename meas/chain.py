"""chain post: the whole circuit's figures from its transient (benches/chain.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import (MeasError, emit, find_plot, held_error, pin_code, read_raw, rise_time,  # noqa: E402
                         run_dir, window_mean)

STEP_A = 30e-6


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "chain.raw")), "Transient")
    t = tr.scale.real
    if t[-1] < 4.1e-6 * 0.999:
        raise MeasError(f"the run stopped at {t[-1] * 1e6:.3f} us")
    out, ref = tr["v(out)"].real, tr["v(ref)"].real
    vdd = float(np.max(tr["v(vdd)"].real))
    t_rst = rise_time(t, tr["v(rst_n)"].real, 0.5 * vdd)
    if t_rst is None:
        raise MeasError("rst_n never rises")
    t_done = rise_time(t, tr["v(done)"].real, 0.5 * vdd, after=t_rst)
    if t_done is None or t_done > 2.9e-6:
        raise MeasError("done does not rise before 2.9 us")
    code = pin_code([np.interp(2.95e-6, t, tr[f"v(b{k})"].real) for k in range(6)], vdd)
    emit("code", code)
    # settled figures: the operating points that the deck takes after the run, with rst_n high
    # and the pins held at the code found and at code 0
    settled = held_error(os.path.join(run_dir(), "chain_settled.raw"), code)
    emit("err_mv", 1e3 * abs(settled))
    emit("err_signed_mv", 1e3 * settled)
    emit("err_precal_mv", 1e3 * abs(held_error(os.path.join(run_dir(), "chain_code0.raw"), 0)))
    # out - ref just after done, once the last trial's step has settled
    at_done = window_mean(t, out - ref, t_done + 0.2e-6, t_done + 0.3e-6)
    emit("err_done_mv", 1e3 * at_done)
    emit("drift_mv", 1e3 * abs(settled - at_done))
    emit("cal_us", (t_done - t_rst) * 1e6)
    emit("idd_ua", -1e6 * window_mean(t, tr["i(vdd)"].real, 2.7e-6, 3.0e-6))
    out_pre = window_mean(t, out, 2.9e-6, 3.0e-6)
    out_post = window_mean(t, out, 3.4e-6, 3.5e-6)
    emit("zt_kohm", (out_pre - out_post) / STEP_A / 1e3)
    pulse = t >= 3.0e-6
    ref_pre = window_mean(t, ref, 2.9e-6, 3.0e-6)
    emit("ref_shift_mv", 1e3 * float(np.max(np.abs(ref[pulse] - ref_pre))))
    after = t >= t_done
    emit("vfwd_v", float(np.max(tr["v(vdd)"].real[after] - tr["v(in)"].real[after])))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"chain: {e}")
