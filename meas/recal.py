"""recal post: the codes and settled errors of a calibration and of the one after rst_n's second rise."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, held_error, pin_code, read_raw, rise_time, run_dir  # noqa: E402

RESETS = ((0.9e-6, 2.95e-6, "recal_first.raw"), (3.9e-6, 5.85e-6, "recal_second.raw"))


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "recal.raw")), "Transient")
    t = tr.scale.real
    if t[-1] < 5.9e-6 * 0.999:
        raise MeasError(f"the run stopped at {t[-1] * 1e6:.3f} us")
    vdd = float(np.max(tr["v(vdd)"].real))
    errors = []
    for k, (t_from, t_code, raw) in enumerate(RESETS, 1):
        t_rst = rise_time(t, tr["v(rst_n)"].real, 0.5 * vdd, after=t_from)
        t_done = None if t_rst is None else rise_time(t, tr["v(done)"].real, 0.5 * vdd, after=t_rst)
        if t_done is None or t_done > t_code - 0.1e-6:
            raise MeasError(f"calibration {k} has no done before {t_code * 1e6:.2f} us")
        code = pin_code([np.interp(t_code, t, tr[f"v(b{b})"].real) for b in range(6)], vdd)
        errors.append(held_error(os.path.join(run_dir(), raw), code))
        emit(f"code_{k}", code)
        emit(f"err_{k}_mv", 1e3 * errors[-1])
    emit("err_diff_mv", 1e3 * abs(errors[1] - errors[0]))
    wells = np.maximum(tr["v(vdd)"].real - tr["v(in)"].real, tr["v(vdd)"].real - tr["v(xtop.xtop.in_r)"].real)
    emit("vfwd_v", float(np.max(wells[t > 0.9e-6])))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"recal: {e}")
