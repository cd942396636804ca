"""search_model post: each calibration's code against the code the front end's dac calls for."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, run_dir  # noqa: E402

PERIOD = 2.5e-6
CODES = 64


def expected_code(dark, pedestal, lsb, offset):
    """The code at which the dac's net sink meets the dark current, clipped to the dac's range."""
    return float(np.clip((dark + pedestal - offset) / lsb, 0, CODES - 1))


def judge(found, ideal, done):
    """A calibration passes when done is high and the code is within one LSB of the ideal one,
    or exactly at the end of the range that the ideal one lies beyond."""
    if not done:
        return False
    if ideal <= 0 or ideal >= CODES - 1:
        return found == round(ideal)
    return abs(found - ideal) <= 1


def main():
    tr = find_plot(read_raw(os.path.join(run_dir(), "search_model.raw")), "Transient")
    t = tr.scale.real
    cases = int(round(t[-1] / PERIOD))
    if cases < 1 or abs(t[-1] - cases * PERIOD) > 0.01 * PERIOD:
        raise MeasError(f"the run stopped at {t[-1] * 1e6:.2f} us, not at the end of a calibration")
    vdd = float(np.max(tr["v(vdd)"].real))

    def at(name, when):
        return float(np.interp(when, t, tr[name].real))

    failures = 0
    for case in range(cases):
        when = (case + 1) * PERIOD - 0.05e-6
        found = sum(1 << k for k in range(6) if at(f"v(b{k})", when) > 0.5 * vdd)
        ideal = expected_code(at("v(dark)", when), at("v(pped)", when), at("v(plsb)", when), at("v(poff)", when))
        done = at("v(done)", when) > 0.5 * vdd
        passed = judge(found, ideal, done)
        failures += not passed
        print(f"case {case + 1}: dark {1e6 * at('v(dark)', when):.2f} uA, code {found}, "
              f"expected {ideal:.2f}, done {int(done)}, {'pass' if passed else 'FAIL'}")
    emit("failures", failures)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"search_model: {e}")
