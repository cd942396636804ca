"""tia_pulse post: how far out stands from its level before a 40 us full-scale pulse, after it."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, run_dir, window_mean  # noqa: E402

T_START = 2e-6
T_END = 42.005e-6
# 30 uA moves out by about 0.4 V; less than this and the pulse did not arrive
MIN_SWING_V = 0.2


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "pulse.raw")), "Transient")
    t = tr.scale.real
    if t[-1] < T_END + 5.5e-6:
        raise MeasError(f"the run stopped at {t[-1] * 1e6:.3f} us")
    out = tr["v(out)"].real
    before = window_mean(t, out, T_START - 0.5e-6, T_START)
    swing = before - window_mean(t, out, T_END - 1.0e-6, T_END - 0.1e-6)
    if swing < MIN_SWING_V:
        raise MeasError(f"out moved by {swing * 1e3:.1f} mV during the pulse")
    emit("swing_v", swing)
    for delay, name in ((1e-6, "memory_mv"), (5e-6, "memory_5us_mv")):
        emit(name, 1e3 * abs(float(np.interp(T_END + delay, t, out)) - before))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"tia_pulse: {e}")
