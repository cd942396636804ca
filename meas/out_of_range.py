"""range post: the out-of-range flag at the end of a calibration against the dark current's place."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, pin_code, read_raw, rise_time, run_dir  # noqa: E402

# The DAC's range that the specification asks for, -2 to 6 uA, and the widest it reaches at any
# corner (the dac bench: code 0 down to -2.7 uA, code 63 up to 11 uA). A current between the two
# may or may not be nulled, so the bench has no answer for it.
RANGE_A = (-2e-6, 6e-6)
REACH_A = (-2.7e-6, 11e-6)


def expected_flag(idark):
    if REACH_A[0] <= idark < RANGE_A[0] or RANGE_A[1] < idark <= REACH_A[1]:
        raise MeasError(f"{idark * 1e6:g} uA lies between the range asked for and the DAC's reach")
    return idark < RANGE_A[0] or idark > RANGE_A[1]


def main():
    setting = os.environ.get("SIGNOFF_IDARK")
    if not setting:
        raise MeasError("SIGNOFF_IDARK is not set")
    idark = float(setting.lower().replace("u", "e-6"))
    tr = find_plot(read_raw(os.path.join(run_dir(), "range.raw")), "Transient")
    t = tr.scale.real
    if t[-1] < 2.6e-6 * 0.999:
        raise MeasError(f"the run stopped at {t[-1] * 1e6:.3f} us")
    vdd = float(np.max(tr["v(vdd)"].real))
    t_rst = rise_time(t, tr["v(rst_n)"].real, 0.5 * vdd)
    t_done = None if t_rst is None else rise_time(t, tr["v(done)"].real, 0.5 * vdd, after=t_rst)
    flag = tr["v(range)"].real[-1] > 0.5 * vdd
    code = pin_code([tr[f"v(b{k})"].real[-1] for k in range(6)], vdd)
    emit("code", code)
    emit("flag", int(flag))
    emit("err_mv", 1e3 * (tr["v(out)"].real[-1] - tr["v(ref)"].real[-1]))
    emit("failures", int(t_done is None) + int(flag != expected_flag(idark)))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"range: {e}")
