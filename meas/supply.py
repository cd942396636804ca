"""supply post: rejection of 1 V on vdd by out - ref, with the cathode on vdd and held still."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, rejection_db, run_dir  # noqa: E402

LOW_BAND = (1e3, 100e3)
HIGH = 10e6


def response(name):
    ac = find_plot(read_raw(os.path.join(run_dir(), name)), "AC")
    return ac.scale.real, ac["v(out)"], ac["v(ref)"]


def main():
    f, out, ref = response("supply_vdd.raw")
    emit("rej_low_db", rejection_db(f, out - ref, *LOW_BAND))
    emit("rej_10m_db", rejection_db(f, out - ref, HIGH))
    emit("rej_out_1k_db", rejection_db(f, out, LOW_BAND[0]))

    f, out, ref = response("supply_quiet.raw")
    emit("rej_low_quiet_db", rejection_db(f, out - ref, *LOW_BAND))
    emit("rej_10m_quiet_db", rejection_db(f, out - ref, HIGH))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"supply: {e}")
