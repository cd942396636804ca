"""tia_loop and replica_loop post: phase margin from Middlebrook's double injection."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import (MeasError, emit, find_plot, phase_margin, read_raw, run_dir,  # noqa: E402
                         tian_loop_gain, unity_gain_frequency)


def main():
    pv = find_plot(read_raw(os.path.join(run_dir(), "loop_v.raw")), "AC")
    pi = find_plot(read_raw(os.path.join(run_dir(), "loop_i.raw")), "AC")
    f = pv.scale.real
    if len(f) != len(pi.scale) or not np.allclose(f, pi.scale.real):
        raise MeasError("the two injections were not swept over the same frequencies")
    t = tian_loop_gain(pv["v(vf1)"], pv["v(vr1)"], pi["i(if2)"], pi["i(ir2)"])
    emit("t_dc_db", 20 * np.log10(abs(t[0])))
    emit("fc_mhz", unity_gain_frequency(f, t) / 1e6)
    emit("pm_deg", phase_margin(f, t))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"loop: {e}")
