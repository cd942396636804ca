"""settling post: out - ref from done to 60 us after it, beside the operating point at the code found."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import (MeasError, emit, find_plot, held_error, pin_code, read_raw, rise_time,  # noqa: E402
                         run_dir, window_mean)

AFTER_DONE = (0.25e-6, 1e-6, 3e-6, 10e-6, 30e-6, 55e-6)


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "settling.raw")), "Transient")
    t = tr.scale.real
    vdd = float(np.max(tr["v(vdd)"].real))
    t_rst = rise_time(t, tr["v(rst_n)"].real, 0.5 * vdd)
    t_done = None if t_rst is None else rise_time(t, tr["v(done)"].real, 0.5 * vdd, after=t_rst)
    if t_done is None:
        raise MeasError("done never rises")
    if t[-1] < t_done + AFTER_DONE[-1] + 0.1e-6:
        raise MeasError(f"the run stops {(t[-1] - t_done) * 1e6:.1f} us after done")
    code = pin_code([tr[f"v(b{k})"].real[-1] for k in range(6)], vdd)
    emit("code", code)
    diff = tr["v(out)"].real - tr["v(ref)"].real
    for delay in AFTER_DONE:
        level = window_mean(t, diff, t_done + delay - 0.05e-6, t_done + delay + 0.05e-6)
        emit(f"err_{delay * 1e6:g}us_mv".replace(".", "p"), 1e3 * level)
    settled = held_error(os.path.join(run_dir(), "settling_settled.raw"), code)
    at_done = window_mean(t, diff, t_done + 0.2e-6, t_done + 0.3e-6)
    emit("err_mv", 1e3 * abs(settled))
    emit("err_signed_mv", 1e3 * settled)
    emit("drift_mv", 1e3 * abs(settled - at_done))
    emit("tail_to_op_mv", 1e3 * (window_mean(t, diff, t[-1] - 0.1e-6, t[-1]) - settled))
    for line in ("vbn", "vbn_dac", "vbp_ped", "vbp"):
        v = tr[f"v(xtop.xtop.{line})"].real
        moved = v[t > t_done + 0.2e-6][-1] - window_mean(t, v, t_done + 0.2e-6, t_done + 0.3e-6)
        emit(f"{line}_after_done_mv", 1e3 * moved)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"settling: {e}")
