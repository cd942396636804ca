"""powerup post: the search's result after a supply ramp (benches/powerup.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, rise_time, run_dir, window_mean  # noqa: E402


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "powerup.raw")), "Transient")
    t = tr.scale.real
    vdd = float(np.max(tr["v(vdd)"].real))
    t_rst = rise_time(t, tr["v(rst_n)"].real, 0.5 * vdd)
    if t_rst is None:
        raise MeasError("rst_n never rises")
    t_done = rise_time(t, tr["v(done)"].real, 0.5 * vdd, after=t_rst)
    if t_done is None or t_done > t[-1] - 0.3e-6:
        raise MeasError("done does not rise in time")
    code = sum(1 << k for k in range(6) if tr[f"v(b{k})"].real[-1] > 0.5 * vdd)
    out, ref = tr["v(out)"].real, tr["v(ref)"].real
    emit("code", code)
    emit("cal_us", (t_done - t_rst) * 1e6)
    emit("err_mv", 1e3 * window_mean(t, np.abs(out - ref), t[-1] - 0.2e-6, t[-1]))
    supply = tr["v(vdd)"].real
    emit("vfwd_v", max(float(np.max(supply - tr[name].real)) for name in ("v(in)", "v(xtop.xtop.in_r)")))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"powerup: {e}")
