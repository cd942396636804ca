"""tia_overload post: the shift of ref and the recovery of out after a 100 uA pulse of 1 us."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, run_dir, window_mean  # noqa: E402

T_START = 2e-6
T_END = 3.005e-6
RECOVERY = 1e-6
# 100 uA drives out far beyond full scale; less than this and the pulse did not arrive
MIN_SWING_V = 0.3


def overload_figures(t, out, ref, t_start, t_end, recovery):
    """(swing of out, largest |ref - its level before| from the start to `recovery` after the end,
    |out - its level before| at `recovery` after the end); levels before are 0.5 us means."""
    t = np.asarray(t, dtype=float)
    if t[-1] < t_end + recovery:
        raise MeasError(f"the run stopped at {t[-1] * 1e6:.3f} us")
    out_before = window_mean(t, out, t_start - 0.5e-6, t_start - 1e-9)
    ref_before = window_mean(t, ref, t_start - 0.5e-6, t_start - 1e-9)
    during = (t >= t_start) & (t <= t_end + recovery)
    swing = out_before - float(np.min(np.asarray(out)[during]))
    shift = float(np.max(np.abs(np.asarray(ref)[during] - ref_before)))
    left = abs(float(np.interp(t_end + recovery, t, out)) - out_before)
    return swing, shift, left


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "overload.raw")), "Transient")
    t = tr.scale.real
    out, ref = tr["v(out)"].real, tr["v(ref)"].real
    swing, shift, left = overload_figures(t, out, ref, T_START, T_END, RECOVERY)
    if swing < MIN_SWING_V:
        raise MeasError(f"out moved by {swing * 1e3:.1f} mV during the pulse")
    emit("swing_v", swing)
    emit("ref_shift_mv", 1e3 * shift)
    emit("recovery_mv", 1e3 * left)
    emit("in_above_vdd_v", float(np.max(tr["v(in)"].real - tr["v(vdd)"].real)))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"tia_overload: {e}")
