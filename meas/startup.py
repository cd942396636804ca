"""startup post: settling time from the supply at 90 % (benches/startup.sp)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, run_dir  # noqa: E402

SIGNALS = ["v(out)", "v(ref)", "v(xtop.xtop.vbp)", "v(xtop.xtop.vbn)", "v(xtop.xtop.vbn_dac)"]
TOL = 1e-3
TAIL = 2e-6


def settle_time(t, y, tol, tail):
    tail_mask = t >= t[-1] - tail
    if not tail_mask.any():
        raise MeasError("the run is shorter than its settling window")
    final = float(np.mean(y[tail_mask]))
    if np.ptp(y[tail_mask]) > 0.2 * tol:
        raise MeasError(f"still moving by {np.ptp(y[tail_mask]) * 1e3:.3f} mV at the end of the run")
    outside = np.nonzero(np.abs(y - final) > tol)[0]
    return float(t[outside[-1] + 1]) if outside.size else float(t[0]), final


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "startup.raw")), "Transient")
    t = tr.scale.real
    vdd = tr["v(vdd)"].real
    above = np.nonzero(vdd >= 0.9 * vdd[-1])[0]
    if not above.size:
        raise MeasError("the supply never reaches 90 %")
    t90 = float(t[above[0]])
    worst = 0.0
    for name in SIGNALS:
        ts, final = settle_time(t, tr[name].real, TOL, TAIL)
        emit("final_" + name[2:-1].split(".")[-1] + "_v", final)
        worst = max(worst, ts - t90)
    emit("settle_us", worst * 1e6)
    emit("vfwd_v", max(float(np.max(vdd - tr[name].real)) for name in ("v(in)", "v(xtop.xtop.in_r)")))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"startup: {e}")
